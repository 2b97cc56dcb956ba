# Mismatch samples rerun by hand

A sample deck copied from a signoff mismatch run and rerun with plain ngspice gave an offset of 0.04 mV where signoff had reported 8.1 mV. signoff writes a .spiceinit that sets ngbehavior=hsa, and only under that setting did the rerun reproduce the sample. When you rerun a signoff deck by hand, use the same .spiceinit lines (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10 and ngbehavior=hsa).
