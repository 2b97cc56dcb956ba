# Model bench past its time bound in a loaded CI run

In the clean-clone CI run of 3d9c9db the model bench at tt_27C_1v80 and ff_n40C_1v89 had not finished after its 30-minute bound, so jtf_bandwidth, jtf_peaking, jitter_tolerance and the model's own rows gave no value at those corners. The bench at ss_95C_1v71 finished, with 25.7 CPU minutes, of which 25.5 were block measurements. The machine ran at a load of 20 to 30 on 8 cores, because nine other simulations of the same session ran beside the three sign-off runs.

The cause is the block measurements' growth with this release: eight bands about vmid, the supply-step deck (the ring with every clock load, 50 ns of settling and 32 periods either side of the step, about 9 CPU minutes alone at tt), and the ring over temperature. In the CI run of 18cec37 they took about 9 CPU minutes a corner and the bench about 8 to 9 minutes of wall time.

No fix is in this release. The bound was not raised. The ways left are KLU on the block measurements' two largest decks (the clock and supply decks, which the lane already solves with KLU with equal figures), a shorter settling of the supply deck, and one run of the block measurements for the model and lane benches at a corner, which signoff's benches cannot share today. A CI run with the machine to itself must show whether 30 minutes holds.
