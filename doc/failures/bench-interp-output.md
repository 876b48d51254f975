# Interpolated output with a large time step

The read bench wrote its vectors on a 10 ps grid with `.options interp` and let the time step grow to 200 ps, to keep the output small while the simulation ran fast. At tt the saved CLK pin then swung to -100 V and +320 V in the first nanoseconds, the bench counted 639 wordline pulses in the first cycle and no read afterwards (read bench, tt). A copy of the same deck without interp showed a clean first cycle.

Cause: ngspice's interpolation onto the output grid misbehaves when the internal step is larger than the grid. Only the saved vectors were wrong, but every measure reads them.

Fix: no interp. The benches measure on the simulator's own points and `linearize` a copy onto the grid only for the cell-node checks, which run last.
