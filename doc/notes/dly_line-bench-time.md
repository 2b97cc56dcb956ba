# Delay bench run time

With a 2 ps transient step and six clock periods for each code, the first delay bench took about five minutes at one corner, against a budget of about one minute. It then ran four clock periods for each code with a 10 ps step and measured the delay on the third rising input crossing, which took about one minute a corner for 32 codes. The 10 ps step shifts every delay by about 1 ps against a 2 ps step and changes no step by more than 0.1 ps.

The 63-wire line delays by up to 2.1 ns at the slow corner, more than a clock period. Run on its own from the operating point, each code then needs several periods before the edge that is timed has settled. At code 62 at the slow corner the edge of the third input crossing came out 29 ps later than that of the fourth, more than a step. Timing later edges would have taken about 9 ns of transient a code, 64 times over.

The bench therefore runs every code in one transient, so that the line is settled when each code begins, and steps the code up by one wire at a time. Each code lasts long enough for a 150 ps guard after its load is switched, one clock period in which one rising and one falling edge enter the line, and the code's own delay, so every timed edge passes the whole line at that code. The code's length grows by 30 ps a code, which covers the largest step at the slow corner. The output edge is looked for near the previous code's delay, because the delay exceeds a clock period at the longer codes. The transient is 235 ns long, and the bench took 5.6 CPU minutes at the typical corner, 5.1 at the slow corner and 5.4 at the fast corner with other simulations sharing the machine, against about 10 CPU s a code (some 11 CPU minutes for 64 codes) for separate runs of 7.2 ns each.
