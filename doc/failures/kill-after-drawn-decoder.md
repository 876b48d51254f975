# Wordline open too long after SAE with the decoder drawn

With the drawn decoder extracted and the array's wire taken from the assembled extraction, the wordline stayed open 0.155 to 0.157 ns after SAE at ss_cold, against the own row's 0.15 ns (read bench on a trial copy with the retuned chain). KILLN carries 36 fF of wire in the drawn decoder against the 6.4 fF estimated, and each wordline about 15 fF against 9 fF, so the kill reached the wordline later. On the decoder testbench at ss_cold the row gate's output took 80 ps to rise after KILLN and the wordline another 110 ps to fall.

The row gate's kill PMOS was widened from 0.8u to 1.6u, in two fingers (the replica's half gate from 0.4u to 0.8u). On a trial netlist with that change the wordline closed 0.118 to 0.120 ns after SAE at ss_cold.
