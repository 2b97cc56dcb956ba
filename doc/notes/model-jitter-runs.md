# Jitter runs from the trained state

The first tolerance search ran its trials one after another on the same lane. On a development set with the fast corner's scaling, the 1.5 UIpp trial made the loop slip cycles and left the ring off frequency, and every later trial down to 0.0004 UIpp read an error rate near 1e-2, so the search reported no tolerance at all. The Hogge detector has no frequency acquisition, so a slip at a large amplitude is not recovered within a trial.

Every jitter-transfer point and every tolerance trial now starts from a copy of the lane as the training left it. The trials then see the same random jitter and the same start, and the estimate rises with the amplitude.
