# Control variable swallowed the node name

The first cut of the mismatch margin bench built node names in its control loop as `v(xr$&k.xa.qb)`. Every save and every write measure failed with "&k.xa.qb: no such variable", and all 40 cells were reported as not flipped (bitcell_mismatch, tt, two mismatch runs).

Cause: ngspice takes the dot as part of a variable name, so it looked up a vector called `k.xa.qb`.

Fix: the loop copies the index into a string variable and writes it in braces, as in `v(xr{$cell}.xa.qb)`.
