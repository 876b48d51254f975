# Pattern bench stopped by trapezoidal ringing

The CI run of commit 08f682c, the first with the drawn control extracted in every macro bench, lost the pattern bench at ff_hot: ngspice stopped 0.25 ns into the run with "Timestep too small", naming the storage node of the DIN6 input latch (xdut.xcontrol.xld6_m). The bench runs with trapezoidal steps, which can ring on a node with little capacitance, and the extracted latch's storage node is one. The same deck passed the start with gear steps, with trtol = 1, and with xmu = 0.45, which damps the trapezoidal rule slightly.

The bench now sets xmu = 0.45. The same deck at ff_hot then read all 384 bits with 0 errors in 7,395 accepted points and 45,307 iterations (678 s of analysis with other runs beside it), against 7,503 points and 43,250 iterations for the earlier control with plain trapezoidal steps.
