# Settling run: a B-source phase integrator lost its fb edges

The first behavioural ring and divider for the settling run integrated the frequency into a 1 F capacitor and drew fb as the tanh of a sine of that phase, with the step limit lifted to 2 ns. On its own at a fixed vctrl, this integrator put out fb periods of 34.4, 32.5 and 33.8 ns where 33.33 ns was right. ngspice's truncation-error control did not cut the step at the tanh edges, even with a 1 nF copy of the edge added for it to see, and with 2 ns steps each edge was crossed in one step. Only trtol=0.1 brought the edges within a picosecond, and that setting applies to every transistor of the run. A train of breakpoints around each reference edge (a repeating PWL source) did force short steps, but ngspice cuts the step to a tenth after every breakpoint, which cost more points than a fixed 40 ps limit. We replaced the integrator with XSPICE's d_osc and d_fdiv and a dac_bridge for fb. These place breakpoints at their own edges, and at a fixed vctrl the fb periods come out within 0.5 ps (tests/test_settle.py). d_osc sums its frequency once a step, so the step stays at 0.5 ns or less while vctrl moves.
