# Channel pulse check

The first pulse comparison disagreed by 7.7 % of the peak. The deck's pulse fell 10 ps later than the one the S21 prediction assumed, so its 50 % points were 810 ps apart instead of 800 ps. The test now builds the deck and the prediction from the same start, width and edge, and the two agree to 0.05 % of the peak.

The tolerance is 0.5 % of the peak. A 1 ps shift of the pulse moves it by 0.8 %, a 2 % gain error by 2 %, and leaving out the 200 fF pads by 8 %, so each of those slips fails the test.
