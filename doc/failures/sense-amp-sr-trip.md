# Skewed SR latch missed a read

To let the slow falling output set the SR latch earlier, we widened the set PMOS of
each NAND to 1 um and narrowed its bottom NMOS to 0.3 um. With a 1.5/1 um tail, DOUT
then failed to switch at 20 mV (sense_amp testbench, tt). Both StrongARM outputs fall
by about 0.5 V together before they split, which took both NAND inputs below the raised
trip point, so the latch saw a set and a reset at once. It was also slower than the
original sizing on the testbench (1.32 ns against 1.20 ns at 20 mV with the 1/1 um
tail). The NAND devices are back at 0.5 um (PMOS) and 0.6 um (NMOS).
