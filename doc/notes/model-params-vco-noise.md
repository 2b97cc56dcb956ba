# Parameter sets without the ring's noise

The model refuses a parameter file without `vco_noise`, and the block measurements now write it from model/vco_noise.txt. The three committed parameter sets in tests/cases (from `make model-params`) and the jitter budget's frozen slow-corner set predate the key, so every model run on them stopped.

`make model-params` was not run again for this change (about 15 CPU minutes a corner). The `vco_noise` line of each committed set was added by hand with the value of model/vco_noise.txt at its corner, below `vco_temp_hot`, where the generator writes it. Every other line is as generated, and the next `make model-params` writes the same line itself. The test set tests/cases/model_params_valid.txt carries a made-up 1e-15 s.
