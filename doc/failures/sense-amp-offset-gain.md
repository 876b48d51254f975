# Sense amplifier offset 7.8 mV

The first sizing gave an offset sigma of 7.8 mV over 40 samples (offset bench,
tt), against 3.2 mV expected from its input pair (6/0.5 um) alone. The
cross-coupled devices (1.2/0.3 um) were too small, and their mismatch reached
the input with little reduction. The pair was made 16/0.25 um and the latch
devices 4/0.3 um (NMOS) and 3/0.3 um (PMOS), which gives 4.57 mV on the same
bench. Halving the tail, to raise the pair's gm/ID, moved the sigma by less than
0.1 mV and cost 0.12 ns at ss_cold, so the tail stayed at 3 um.
