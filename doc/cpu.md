# Simulation time

The pattern bench is the longest run: the whole macro (about 1,540 transistors
in the array and 800 in the periphery, with the extracted slices) over 96
cycles at 100 MHz, 966 ns of transient. Its cost is given here in accepted time
points and Newton iterations, which do not depend on the machine, and in CPU
seconds, which do. ngspice's `rusage everything` at the end of every macro deck
prints the counts into each run's log.

Wall time on a loaded machine is a poor measure. The read bench at tt took 129
to 146 s on this machine in the first cut's CI and 215 to 264 s on another of
the same kind, so every bench's `minutes` in signoff/sram32x8.toml is at least
three times the longest time measured here.

## Pattern bench

| run | design | solver settings | accepted points | iterations | transient CPU |
| --- | --- | --- | --- | --- | --- |
| 200 ns of the deck, `ngspice -b` on a copy | first cut | gear, 200 ps ceiling, Sparse | 2,498 | 12,644 | 252 s |
| the same | first cut | gear, 200 ps ceiling, KLU | | | 208 s |
| the same | first cut | gear, 1 ns ceiling | 2,056 | 11,418 | 230 s |
| the same | first cut | trapezoidal, 200 ps ceiling, KLU | 1,989 | 11,072 | 201 s |
| 60 ns of the deck | first cut | gear, 200 ps ceiling, KLU | 753 | 3,803 | 73 s |
| the same | first cut | trapezoidal, 200 ps ceiling, KLU | 596 | 3,212 | 64 s |
| the same | first cut | trapezoidal, 1 ns ceiling, KLU | 461 | 2,834 | 43 s |
| whole deck | first cut | gear, 200 ps ceiling, Sparse | | about 61,000 (scaled from 200 ns) | 1,162 s wall |
| whole deck | first cut | trapezoidal, 1 ns ceiling, KLU | 7,654 | 47,294 | 767 s |
| whole deck, `signoff sim ... pattern`, five corners side by side | the revision that moved to trapezoidal steps, schematic slice | trapezoidal, 1 ns ceiling, KLU | 7,131 to 7,773 | 43,101 to 50,975 | 722 to 844 s |
| whole deck, `signoff sim signoff/sram32x8.toml pattern`, five corners side by side | commit 531bf18, extracted slice | trapezoidal, 1 ns ceiling, KLU | 6,804 to 7,430 | 42,548 to 52,603 | 635 to 776 s |

The runs were made while other simulations shared the 8 cores, so the CPU
seconds of different rows are only roughly comparable. The counts are exact.

Most of the points sat in the first 0.5 ns after each clock edge, where the
wordline, bitlines and sense amplifiers move (about 27 points a cycle), and
at the falling edge (about 16). Between them the 200 ps ceiling forced about
36 points a cycle while nothing moved. With a 1 ns ceiling and trapezoidal
integration, which takes longer steps than gear on the same tolerance, the
deck took 25% fewer iterations, and KLU made each iteration about 8% cheaper.
The pattern bench judges only logic levels, so the coarser steps between edges
lose nothing it measures. The read bench keeps gear with a 200 ps ceiling,
since it measures differentials and energy, and uses KLU.

Counting a bit as read used to test that its measured level was not negative.
Trapezoidal steps leave a low DOUT a few microvolts below zero, which counted
192 of 384 bits as unread on the first whole run, so a bit now counts as read
when its measure replaced the -1 it starts from.

The trapezoidal pattern bench was run at all five corners on that revision with
the schematic slice, and read 384 bits with no error at each. On commit 531bf18,
with the extracted slice, it read 384 bits with no error at each corner, in 635
to 776 s of ngspice's analysis time with five runs side by side on 8 cores.

## CI

One `bash .ci/run` in a clean clone of commit d8ce578, with an empty HOME, on
8 cores: 18 min 26 s of wall time and 90 min of CPU (user). The three
configurations ran side by side, the macro's with 6 cores; it ended SIGNOFF
OPEN with read energy and the two stretch rows on signoff/pending, and the
drawn cells SIGNOFF PASS. Its figures are those of the runs that the README and
the datasheet name, to the last digit. The times below are ngspice's own
analysis times or each command's own CPU count, from the run's folder; the
rows marked 9b16c27 are from the CI run of that commit and were not read again.

| bench | runs | CPU a run |
| --- | --- | --- |
| pattern | 5 corners | 563 to 715 s (ss_cold the longest) |
| read | 5 corners | 101 to 113 s |
| offset | 40 samples at tt | 13 s at most (9b16c27) |
| bitcell_mismatch | 6 runs | 34 s at most (9b16c27) |
| model | 5 corners | 118 to 142 s (fs_cold the longest) |
| screen | tt | 186 s |
| flow | 1 | 97 s of wall time, with NUM_CORES = 2 (9b16c27) |
| bist | 1 | 2 s (9b16c27) |
| row_decoder, leakage | 1 each | under 30 s (9b16c27) |
| planted faults | wordline_pulldown, bist_last_address, early_tap_stage | 128 s of wall time for the three, run after the rows |

The drawn-cell configurations took under a minute each beside the macro.

On a machine 1.9 times slower, the slowest seen for this kind, this CI run
would take about 171 core-minutes, or about 86 minutes on 2 cores, inside the
120-minute limit but above the 150 core-minutes aimed at. The pattern bench is
53 of the 90 core-minutes here, and its ss_cold run (12 minutes) sets the wall
time on 8 cores. The model bench adds 11 core-minutes and the screen 3.

Each bench's `minutes` is at least three times its longest run here: pattern
45, read 15, model 12, screen 20, flow 20, bist 5, offset and the block
testbenches 5, leakage and bitcell_mismatch 6. `make setup-hold` is not part of
CI: it took about 19 minutes of CPU a corner (doc/setup_hold.md).
