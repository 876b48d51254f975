# Read energy with the drivers sized to their load

The first cut drew 2.75 pJ a read at tt against the 1.2 pJ limit (read bench).
Most of it was switched by the clock, PRE_N and SAE drivers and by the sense
amplifiers, so we sized the PRE_N and clock drivers to their measured load and
made the sense amplifier's input pair 12/0.25 um.

| run | read energy at tt | sense amplifiers | control | decoder | slices | chain |
| --- | --- | --- | --- | --- | --- | --- |
| read bench, commit af3932a (attempt 3 of the energy note) | 2.62 pJ | 1.13 pJ | 0.77 pJ | 0.25 pJ | 0.39 pJ | 0.08 pJ |

It fell short because the drivers were never the main cost. The wordline stayed
open about 0.5 ns after SAE, so the unselected column of every pair ran to 0 V
and the differential at SAE was 490 to 714 mV against the 90 mV needed, and the
eight amplifiers drew more than the whole limit on their own. The later
attempts closed the wordline at SAE and cut the cell's read current
(doc/energy.md, What moved the figure).
