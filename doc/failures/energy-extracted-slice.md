# Read energy with the extracted slice

With the column slice drawn, its extracted netlist stands in all 8 columns.
We kept the 1/0.5 um tail, moved the normal tap to stage 6 and set the early
NAND to 0.8 um, and measured the read on the extracted slice.

| run | read energy at tt | sense amplifiers | control | decoder | slices | chain |
| --- | --- | --- | --- | --- | --- | --- |
| read bench in CI, commit 9b16c27 (attempt 14 of the energy note) | 2.46 pJ | 1.26 pJ | 0.49 pJ | 0.22 pJ | 0.16 pJ | 0.11 pJ |

The drawn slice adds about 15 fF to each data line and 10 fF to each StrongARM
output, about 0.22 pJ a read beyond the schematic. The floor of the
specification's untrimmed StrongARM at its offset is about 1.9 pJ: eight
amplifiers at the offset-limited latch areas draw 1.0 to 1.3 pJ however their
tail is timed, and the SAE net, the wordline and the replica wordline add
about 0.6 pJ more (doc/energy.md, The floor). Meeting 1.2 pJ needs another
latch topology or a trimmed offset, which the specification does not name.
