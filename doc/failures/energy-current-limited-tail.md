# Read energy with a current-limited StrongARM tail

After twelve attempts on the schematic (wordline killed at SAE, column selects
on A0, every control and decoder stage sized to its load) the read drew
2.25 pJ at tt. The eight sense amplifiers were the largest part, so we gave the
StrongARM a weak tail, 0.5/0.5 um for 1/1 um, which passes the same current on
a quarter of the gate and loads SAE less.

| run | read energy at tt | sense amplifiers | control | decoder | slices | chain |
| --- | --- | --- | --- | --- | --- | --- |
| make energy-split on the schematic slices, commit 7f175fd (attempt 13 of the energy note) | 2.12 pJ | 1.16 pJ | 0.49 pJ | 0.23 pJ | 0.14 pJ | 0.11 pJ |

This was the lowest figure of every attempt, and still 0.92 pJ over the limit.
The tail sets how fast the latch decides, not how much charge it moves: each
amplifier still recharges its latch outputs, about 50 fF of latch gate and
wire, from 0 V every read, and the latch devices can't shrink, because the
offset testbench showed that their mismatch reaches the input almost undivided
(doc/sense_amp.md). The drawn slice that followed went back to a 1/0.5 um
tail (doc/failures/energy-extracted-slice.md).
