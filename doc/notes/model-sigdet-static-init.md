# Signal detect that never dropped in the model

The model's signal detect first declared its time as `real now = seconds();` inside an `always` block. A declaration with an initialiser in a static block is initialised once, at time zero, so the rectifier saw no time pass, the detected swing never fell after the input was killed, and sig_det stayed high for 8,192 words. The time is now assigned on every word clock, and the dead-input case flags a lost signal 10 words after the input stops.
