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
| whole deck at tt, `signoff sim signoff/sram32x8.toml pattern --corner tt` | commit 8f03270, extracted slice, decoder, chain and control as schematics with estimated wire | trapezoidal, 1 ns ceiling, KLU | 7,066 | 46,990 | 641 s |
| whole deck, CI run, five corners side by side | commit 984b82e, slices, decoder, chain and control extracted | trapezoidal with xmu 0.45, 1 ns ceiling, KLU | 6,780 to 7,512 (7,374 at tt) | 42,111 to 48,157 (46,177 at tt) | 680 to 788 s (762 s at tt) |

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

One `bash .ci/run` in a clean clone of commit 984b82e, with an empty HOME, on 8 cores: 21 min 52 s of wall time and 109.4 min of CPU (6,506 s user and 57 s system, from /usr/bin/time around the run). The seven configurations ran side by side, the macro's with 6 cores. The macro's ended SIGNOFF OPEN with read energy on signoff/pending (recorded as out of reach) and the two stretch rows printed as missed; the bitcell, column slice, row decoder, SAE chain, control and assembled macro each ended SIGNOFF PASS. Nothing else ran on the machine during it.

With the decoder, chain and control extracted, the pattern bench at tt took 4% more accepted points and 2% fewer iterations than with them as schematics, and 19% more CPU time (762 s against 641 s), since every iteration now solves the extracted blocks' wire. The read bench doubled its time (128 to 148 s a corner against 101 to 113 s).

| bench or configuration | runs | CPU a run |
| --- | --- | --- |
| pattern | 5 corners | 680 to 788 s (fs_cold the longest) |
| read | 5 corners | 128 to 148 s |
| model | 5 corners | 147 to 171 s (tt the longest) |
| screen | tt | 202 s |
| read of the assembled macro (signoff/sram32x8_assembled.toml) | tt | 41 s |
| planted faults of the macro | wordline_pulldown, bist_last_address, early_tap_stage | 150 s of wall time for the three, run after the rows |
| row decoder, SAE chain, control, bitcell, column slice configurations | DRC, LVS, extraction, one row at three corners, the decoder's and the slice's planted layout faults | each under 3 minutes of wall time beside the macro |

The CI run of commit 3954dd3, with only the slice drawn, took 20 min 29 s of wall time and 100 min of CPU. The first CI run of these circuits (commit 08f682c) stopped the pattern bench at ff_hot on trapezoidal ringing (doc/failures/pattern-latch-ringing.md) and read the whole assembled macro at three corners. It took 106 min of CPU without that pattern run, with other simulations beside it. Its other figures equal those of the run of commit 984b82e, to the last digit.

The last CI run, of commit 8b47554 (the same circuits, with the assembly script made to stop on a missing block and documentation changes), took 21 min 14 s and 108.1 min of CPU (6,435 s user and 52 s system) and gave every figure of the macro's and the assembled macro's configurations to the last digit. All seven configurations ended as in the run of 984b82e.

On a machine 1.9 times slower, the slowest seen for this kind, this CI run would take about 208 core-minutes, or about 104 minutes on 2 cores, inside the 120-minute limit. The pattern bench is 62 of the 109 core-minutes here. At that revision the whole extracted macro was read at tt only for this budget; `make setup-hold` and the screen at ss_cold and ff_hot stay outside CI.

### The read benches at reltol 1e-4

From commit d63d50d the read bench and the assembled macro's two decks run with reltol 1e-4, because at 1e-3 the chain's stage delays wandered by up to 40 ps from one read to the next (doc/failures/margin-ratio-drawn-macro.md). On the read bench's ss_cold deck that took 3,236 accepted points against 1,376 at 1e-3, and 383 s of analysis against 201 s, with other runs beside both. The same deck with reltol 1e-3 and trtol 1 took 2,839 points and 330 s and gave the wordline's close within 2 ps of the 1e-4 run.

| bench, commit d63d50d | runs | accepted points | analysis a run, with other runs beside it |
| --- | --- | --- | --- |
| read, `signoff sim signoff/sram32x8.toml read model screen -j 6` | 5 corners | 3,013 to 3,362 | 415 to 455 s |
| read and read_solid of the assembled macro, `signoff run signoff/sram32x8_assembled.toml -j 2` | 5 (the checkerboard at 3 corners, solid rows at 2) | 1,385 to 1,485 | 159 to 252 s |

Both ran with about ten simulations on the 8 cores, so their seconds are high against the table above.

One `bash .ci/run` in a clean clone of commit 2220592, with an empty HOME, on 8 cores, took 37 min 37 s of wall time and 206 min of CPU (12,285 s user and 87 s system, from /usr/bin/time around the run), and exited 0. The macro's configuration ended SIGNOFF OPEN with read energy on signoff/pending, and the other six each ended SIGNOFF PASS. The machine was slower that day. The pattern bench took 1,033 to 1,166 s of analysis a corner for 6,728 to 7,463 accepted points, about 1.5 times the 680 to 788 s that the same points took in the run of commit 984b82e. The read bench took 420 to 472 s a corner for 3,013 to 3,362 points, and the assembled macro's four reads 172 to 224 s each. Scaled to the speed of the run of commit 984b82e, this CI run would take about 137 core-minutes. A 2-core machine 1.9 times slower than that would then need about 130 minutes, over the 120-minute limit. A 2-core machine of this day's speed would need about 103 minutes.

Each bench's `minutes` is at least three times its longest run in the run of commit 984b82e, and the read bench's three times its longest in the run of commit 2220592: pattern 45 (2.3 times its longest of that slower day), read 25, model 12, screen 20, flow 20, bist 5, offset and the block testbenches 5, leakage and bitcell_mismatch 6, the assembled macro's reads 15. `make setup-hold` is not part of CI: it took about 22 minutes of CPU a corner on the drawn periphery (doc/setup_hold.md).
