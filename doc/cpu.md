# Simulation time

The pattern bench is the longest run: the whole macro (about 1,540 transistors in the array and 700 in the periphery) over 96 cycles at 100 MHz, 966 ns of transient.

## Measured

| run | corner | CPU time | what it ran |
| --- | --- | --- | --- |
| `signoff sim` of benches/pattern.sp, first version of the periphery | tt | 15 min 40 s | 0 bit errors, 384 bits read |
| `signoff sim` of benches/read.sp, output on a 10 ps grid, reltol 1e-4 | tt | 8 min 52 s | 126 ns |
| `signoff sim` of benches/read.sp, step up to 200 ps, reltol 1e-3, uic | tt | 2 min 39 s | 126 ns |
| `bash .ci/run` in a clean clone, pattern bench | tt, ss_cold, ff_hot, sf_hot, fs_cold | 1005, 1034, 972, 930 and 993 s | eight ngspice runs side by side on 8 cores |
| `bash .ci/run` in a clean clone, read bench | the five corners | 129 to 146 s | |
| `bash .ci/run` in a clean clone, whole | | 19 min 12 s of wall time, 98 min of CPU | every bench and row |

A short copy of the read deck (36 ns) showed where the time goes. ngspice spent 96 of 109 s loading the matrix, about 18 ms an iteration for the kit's PSP devices, and 40 s of a run went into the operating point with gmin stepping. The transient took 4.9 iterations a point at reltol 1e-4 and 4.0 at 1e-3.

## What was changed

- The maximum time step is set apart from the output step (`.tran 10p 126n 0 200p`). By default ngspice caps the step at the output step, which forced 10 ps steps through the whole run.
- reltol is 1e-3 in the macro benches, which halved the iterations. The block benches keep 1e-4.
- The benches start with `uic` from the .ic state of the cells, which skips the 40 s operating point. The first clock edge comes 5 ns later, so every node has settled by then.

## Proposal

The pattern bench stays above the 10 minute aim at 15.5 to 17 minutes a corner. CI runs the five corners side by side, so its wall time is set by the slowest corner. The next step, if CI time grows, would be to run the two phases of the pattern as two decks, the second one starting from the .ic state that the first one leaves, which halves the wall time without shortening the sequence that each word sees.
