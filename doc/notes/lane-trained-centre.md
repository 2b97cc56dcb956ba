# Trained code against the transistor lane's eye centre

The training finds both edges of the error-free window on the model and centres the code in delay from the line's delay-per-code table. The transistor lane then starts from that code, and the lane bench prints centre_error_steps: half the difference of the lane's early and late sampling margins, over the decision line's step at the trained code.

At tt_27C_1v80 (lane bench with the training on the model, outside CI) the training chose code 32 in the window 17 to 49, and the lane had 0 errors in 264 bits with margins of 0.476 UI early and 0.423 UI late. Half the difference is 21.2 ps, and the line's step at code 32 is 19.8 ps, so the code sits 1.09 steps from the centre, against the row's 1 step.

The cause is the model's eye, not the search: the model's window edges sit about 21 ps off the transistor lane's, so the centre in delay on the model lands one step late of the lane's centre. The model's margin at the same corner is 0.451 UI against the lane's 0.423 UI (6.7 %), within the 20 % agreement row but wider than the step. The next attempts are the model's latch aperture and the converter delays taken at the trained code rather than at code 32, or one lane run at the trained code and one step either side at bring-up, which costs CPU time.
