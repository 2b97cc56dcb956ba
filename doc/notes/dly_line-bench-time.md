# Delay bench run time

With a 2 ps transient step and six clock periods for each code, the delay bench took about five minutes at one corner, against a budget of about one minute.

The bench now runs four clock periods for each code with a 10 ps step and measures the delay on the third rising input crossing, because the line starts from its operating point and is settled by then. It takes about one minute a corner. The 10 ps step shifts every delay by about 1 ps against a 2 ps step and changes no step by more than 0.1 ps, as a run of the first four codes at both steps at the typical corner showed.
