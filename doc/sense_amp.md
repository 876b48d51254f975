# Sense amplifier

Each column slice reads its data lines with a StrongARM latch whose tail limits
the current, followed by a NAND SR latch and a two-stage output buffer. The tail
is a long, narrow NMOS with SAE on its gate and no bias circuit. When SAE rises
it draws about 120 uA at tt, so each pair device starts its evaluation near
inversion level 11. When SAE falls, four PMOS reset the inner nodes to VDD and a
fifth shorts the two outputs, and the SR latch holds DOUT until the next read.

| port | direction | function |
| --- | --- | --- |
| DL, DLB | in | data lines from the column mux, precharged to VDD |
| SAE | in | high evaluates, low resets |
| DOUT | out | high when DL > DLB at the last rise of SAE |
| VDD, VSS | supply | |

## Devices

| device | W/L (um) | reason |
| --- | --- | --- |
| tail XM0 | 1/0.5 | limits the current to about twice that of the 1/1 um tail of the table below, which puts the pair near inversion level 20; with the drawn slice's wiring the weaker tails were too slow for the access at tt |
| pair XM1, XM2 | 8/0.25, ng=2 | 2 um2 a device, 3.58 mV of pair offset from the fitted A_VT of 5.05 mV um |
| latch NMOS XM3, XM4 | 6/0.5 | 3 um2 a device, because their threshold difference reaches the input almost undivided |
| latch PMOS XM5, XM6 | 2/0.3 | divided by the gain before regeneration, so 0.6 um2 is enough; 1/0.3 saved 6 fJ but cost 80 ps at tt and 160 ps at ss_cold |
| reset XM7 to XM10 | 0.15/0.13 | minimum width, so that the pair's channel charge reaches the data lines slowly enough for their pull-ups (see Reset) |
| equalizer XM25 | 0.5/0.13 | brings the outputs back to equal about 1.5 ns after SAE falls at tt, inside the offset testbench's 2.1 ns |
| SR latch XM11 to XM18 | 0.5/0.13 PMOS, 0.6/0.13 NMOS | the StrongARM outputs drive the bottom NMOS of each stack |
| buffer XM19 to XM24 | 0.6 and 0.3 um, then 1.6 and 0.8 um (PMOS and NMOS, L = 0.13 um) | small first stage on q, dummy first stage on qb, 2:1 last stage into 10 fF |

The tail is the only knob for the inversion level, since the pair's gate sits
at the data-line level. A tail that switches (the first cut's 3/0.13 um) leaves
the pair where its own gate drive puts it, near level 50 to 100.

## Inversion level and the latch's share

In a StrongARM the input difference is integrated on the inner nodes until the
outputs have fallen by about the PMOS threshold, which gives a gain before
regeneration of about gm/ID of the pair times that threshold. We expected both
latch devices' offsets to be divided by that gain, so that a lower inversion
level would let the latch shrink. To check this we stepped the threshold of one
latch device by 10 mV (a source in series with its gate) and measured how far
the nominal offset on the offset testbench moved. This is the latch device's
weight at the input, and its share of the offset is that weight times its own
threshold sigma.

Four tails on the present cell with the first cut's latch (4/0.3 um NMOS,
3/0.3 um PMOS) and a 5/0.25 um pair, from strong to moderate inversion, with
`.venv/bin/python -m sizing.sense_point --pair 5,0.25 --latch-n 4,0.3 --latch-p 3,0.3 --tail W,L`
at tt:

| tail W/L (um) | inversion level | gm/ID, measured (all-region) (1/V) | gain before regeneration | NMOS weight | PMOS weight | NMOS share (mV) | PMOS share (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 3/0.13 | 102 | 5.3 (5.7) | 1.94 | 1.10 | 0.175 | 5.09 | 0.57 |
| 1/0.13 | 47 | 7.0 (8.1) | 2.57 | 1.04 | 0.141 | 4.80 | 0.46 |
| 0.5/0.5 | 13 | 9.5 (13.4) | 3.49 | 0.93 | 0.102 | 4.26 | 0.33 |
| 0.3/1 | 4.7 | 12.6 (18.8) | 4.64 | 0.78 | 0.070 | 3.59 | 0.23 |

The inversion level is the pair current halfway through the integration over
the specific current of the pair (164.6 nA a square at L = 0.25 um, from the
nominal device that `sizing.pairs` characterises). The gain is the measured
gm/ID times the latch PMOS threshold (0.37 V). The shares take the fitted
A_VT for the NMOS (4.61 mV for a 1.2 um2 pair of devices) and the kit's
3.1 mV um a pair for the PMOS (3.28 mV at 0.9 um2). The PMOS weight times the
gain stays at 0.32 to 0.36, so the PMOS share falls with the gain as expected.
The NMOS weight times the gain grows from 2.1 to 3.6, so its share falls only
from 5.1 to 3.6 mV while the gain rises 2.4 times.

The NMOS weight stays between 0.8 and 1.1 at every level. At the start of the evaluation the
pair's gate is within 50 mV of VDD, so its source sits near 0.7 V and the pair
leaves saturation as soon as its drains fall below about 0.75 V. The latch NMOS
only turn on once their sources are a threshold (with body effect, about 0.55 V)
below VDD, by which time the pair acts as a pair of resistors and the two latch
NMOS compare their own gate voltages. So the latch's share does not fall with
the inversion level, and the NMOS could not be made smaller. They were made
larger and longer instead (L = 0.5 um weighs slightly less than 0.3 um at the
same area), and only the PMOS were made smaller.

## Chosen point and neighbours

The three columns differ only in the tail. The pair share is the fit's, the
latch share is the measured weight times the threshold sigma of each latch
device (A_VT 5.05 mV um for the NMOS, the kit's 3.1 mV um a pair for the PMOS),
and "expected" adds the two with the pair. Offset sigma is from the offset
testbench with mismatch on every device.

| | neighbour | chosen | neighbour |
| --- | --- | --- | --- |
| tail W/L (um) | 0.5/1 | 1/1 | 2/1 |
| inversion level | 5.1 | 11.3 | 21.8 |
| gm/ID, measured (1/V) | 13.8 | 12.1 | 10.3 |
| gain before regeneration | 5.1 | 4.5 | 3.8 |
| pair share, fit (mV) | 3.58 | 3.58 | 3.59 |
| latch NMOS weight, PMOS weight | 0.85, 0.14 | 0.97, 0.19 | 1.07, 0.24 |
| latch share, expected (mV) | 2.54 | 2.92 | 3.26 |
| offset sigma, expected (mV) | 4.39 | 4.62 | 4.84 |
| offset sigma, 40 samples, tt (mV) | 3.76 | 3.95 | 4.22 |
| latch share from the samples, with the fit's pair share (mV) | 1.2 | 1.7 | 2.2 |
| energy a read, flipping / repeated, tt (fJ) | 142 / 125 | 164 / 148 | 176 / 161 |
| SAE to DOUT at 20 mV, tt (ps) | 1462 | 1091 | 912 |
| SAE to DOUT at 90 mV (margin mode), tt (ps) | 1264 | 915 | 751 |
| SAE to DOUT at 20 mV, ss_cold (ps) | 1857 | 1400 | 1200 |

Runs: inversion level, gm/ID, gain and weights from
`.venv/bin/python -m sizing.sense_point --tail W,L` (tt, nominal). The offset
sigma of the chosen point is from
`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40`, and that of
the neighbours from the sense_point command with `--samples 40` added, which
runs the same testbench on a copy of the cell library with the tail changed.

With the drawn slice extracted, the data lines carry about 15 fF of wire and
the StrongARM outputs about 10 fF, and the macro's access at tt rose to 1.97 ns
with the 0.5/0.5 um tail. The tail is now 1/0.5 um. On the sense_amp testbench
(schematic) it gives 8.3 fF on SAE, 166 / 150 fJ a read and 898 ps from SAE to
DOUT at 20 mV at tt (1204 ps at ss_cold), and the offset testbench on the
extracted slice gives 5.06 mV over 40 samples at tt. The runs were
`signoff sim signoff/sram32x8.toml sense_amp --corner tt,ss_cold` and `offset
--corner tt --samples 40` (5.07 mV in CI, after the search was given a 20 ps step ceiling and nine halvings). The chosen point of the table above is therefore
not the one that was built: the macro needed the speed more than the offset
margin.
Energy and delays are from `signoff sim signoff/sram32x8.toml sense_amp --corner tt`
(and `--corner ss_cold`) with the tail edited in the cell. The gain is the
measured gm/ID times the latch PMOS threshold (0.37 V). gm/ID is measured
halfway through the integration, where the all-region relation gives 18.4,
14.2 and 11.1 /V at the three levels, so the measured device is
further from weak inversion than its current alone says.

The 40 samples of the chosen point give 3.95 mV against 4.62 mV expected from
the kit's statistics. The 40 fixed seeds happen to draw less than the kit's spread on the latch NMOS
(in the first cut, the operating-point threshold difference of its two latch
NMOS was 3.7 mV over seeds 1 to 40, against 5.0 mV from the kit, in a diagnostic
run kept outside the repository), so we size from the expected figure, not from
the sample.

## Delay and corners

SAE to DOUT, sense_amp testbench (input on 20 fF behind 1 kOhm, DOUT into 10 fF
and a register input):

| corner | 20 mV (ps) | 50 mV (ps) | 90 mV (ps) | 200 mV (ps) | energy, flipping / repeated (fJ) |
| --- | --- | --- | --- | --- | --- |
| tt | 1091 | 982 | 915 | 848 | 164 / 148 |
| ss_cold | 1400 | 1263 | 1191 | 1137 | 120 / 106 |
| ff_hot | 1053 | 946 | 878 | 798 | 227 / 201 |
| sf_hot | 1518 | 1358 | 1261 | 1164 | 123 / 110 |
| fs_cold | 800 | 725 | 678 | 630 | 207 / 187 |

Each line is `signoff sim signoff/sram32x8.toml sense_amp --corner CORNER`.
The first cut gave 496 ps at 20 mV and 418 ps at 100 mV at tt on the same
testbench.

The amplifier resolves 20 mV at every corner, in 1.52 ns at worst (sf_hot).
The delay at the macro's differential is about 0.45 ns longer than the first
cut's. On the read testbench, with the other blocks as they stood in the
working tree at the time (about 240 mV normal differential at tt), the access
was 1.67 ns at tt and 2.51 ns at ss_cold with no read errors
(`signoff sim signoff/sram32x8.toml read --corner tt`, and `--corner ss_cold`),
against 2.0 ns and 3.5 ns.

## Loads for the control

| load | value | source |
| --- | --- | --- |
| SAE gate load a sense amplifier | 11.5 fF at tt, 10.3 fF at ss_cold, 12.5 fF at ff_hot | sense_amp testbench, `sae_cin_ff` |
| DL or DLB input capacitance | 9.5 fF | sense_amp testbench, `dl_cin_ff` |

The SAE figure is the charge into SAE during its rise, so it includes the
reset devices, the equalizer and the tail's gate. It was measured with 0.5 um
resets, so the present amplifier loads SAE slightly less. Eight amplifiers put about
92 fF on SAE at tt (100 fF at ff_hot), before wire. The first cut had 8.8 fF on
SAE and 14.2 fF on each data line.

The table above was measured with a 1/1 um tail. The tail was then made 0.5/0.5 um,
which carries about the same current with a quarter of the gate. On the same
testbench at tt this gave 5.8 fF on SAE a sense amplifier, 158 / 141 fJ a read
(flipping / repeated) and 1124 ps from SAE to DOUT at 20 mV (1493 ps at
ss_cold). The offset testbench gave 3.89 mV over 40 samples at tt, and the read
bench 1.67 ns of access and 2.12 pJ at tt (2.55 ns at ss_cold). These runs were
`signoff sim signoff/sram32x8.toml sense_amp --corner tt,ss_cold`, `offset
--corner tt --samples 40` and `read --corner tt,ss_cold`, on a copy of the tree
with the tail changed.

## Reset

When SAE falls, the resets pull the inner nodes (xdl, xdlb) and the outputs
back to VDD and the tail follows through the pair. At the end of an evaluation
the pair is fully on with its source and drains near 0 V. As they rise to about
a threshold below DL, the pair's channel disappears and its charge leaves
through the gates onto DL and DLB, and through the open mux onto the selected
bitlines. With the first cut's 0.5 um resets this happened within about 0.3 ns,
faster than the 0.15 um precharge devices could take it away, and the lines went
165 mV above VDD at tt and 210 mV at ff_hot. The read bench's row
read_line_over_vdd now holds every data line and bitline within 50 mV of VDD
over each read cycle.

Note that the write driver's keepers do not bring the high data line back to VDD
during the high phase. In the first read at tt (bit 7, on the diagnostic copy
below) the data lines sit at 0.69 V and 0.87 V when CLK falls, so the precharge still has most of its work to do when
the reset starts.

Three changes hold the push:

| change | block | effect |
| --- | --- | --- |
| resets XM7 to XM10 from 0.5 to 0.15 um | sense amplifier | the inner nodes rise over about 1 ns and are back at VDD about 1.5 ns after SAE falls at tt |
| data-line pull-ups (XM1, XM2 of xpred) from 0.15 to 2 um | column slice | hold DL and DLB, and through the mux the bitlines, against the charge |
| PRE_N driver NMOS from 2 to 0.4 um | control | the precharge comes on more slowly, so part of the charge refills lines still below VDD |

Weaker resets alone can't do it. At 0.15/0.3 um for all five devices, with
0.3 um pull-ups, the push stayed under 50 mV at tt, ss_cold and ff_hot (52 mV at
fs_cold), but the reset took 3.3 ns at tt and every offset sample failed,
because the testbench leaves only 2.1 ns between its set read and its test read
(failure note Slow resets failed the offset testbench).
The wider pull-ups then take the faster charge. On their own they cost about
80 fJ a read at tt, nearly all of it in the low phase, and the slower PRE_N fall
recovers it. On diagnostic copies of the read bench (first read, bit 7, device
lines of the extracted slice and of control edited, kept outside the
repository) the resets and pull-ups gave 37 mV at ff_hot, and with the slower
PRE_N fall 40 mV at the first cut's read energy with a 0.5 um NMOS, and 25 fJ
less with 0.4 um for 1 mV more at fs_cold. Slowing SAE's falling
edge instead did not help (failure note Slower SAE fall did not limit the reset
push).

Read bench, extracted slice, `signoff sim signoff/sram32x8.toml read --corner C`,
before (commit c328701, the design of 4b78c66 with the new row) and after (commit
968f7be). sf_hot was not run before; CI gave 110 mV of normal differential there
at 9b16c27 (README).

| corner | lines above VDD (mV) | access (ns) | normal differential, least (mV) | margin ratio (%) | data-line dip (%) | read energy (pJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 165.3 / 36.5 | 1.762 / 1.755 | 135.5 / 130.6 | 45.9 / 44.7 to 45.5 | 32.2 / 30.8 | 2.465 / 2.438 |
| ss_cold | 124.4 / 34.0 | 2.743 / 2.714 | 168.5 / 160.2 | 46.8 / 46.6 to 46.8 | 30.3 / 28.5 | 1.929 / 1.884 |
| ff_hot | 209.7 / 41.6 | 1.413 / 1.421 | 116.4 / 117.2 | 41.5 to 41.8 / 39.1 to 39.6 | 31.1 / 30.0 | 3.356 / 3.367 |
| sf_hot | / 31.9 | / 2.379 | / 99.5 | / 44.0 to 44.5 | / 28.4 | / 1.973 |
| fs_cold | 184.2 / 41.0 | 1.358 / 1.346 | 166.1 / 157.1 | 48.5 to 48.6 / 48.4 to 48.7 | 34.0 / 32.6 | 3.046 / 3.019 |

Every other row of the read bench holds at every corner, with no read errors.
ff_hot and fs_cold are now about equal, and at both the highest level comes
about as much from PRE_N's rise as from the reset. The rising PRE_N couples onto
the data lines through the pull-ups' gate overlap, and with 2 um pull-ups this
takes them 35 mV to 40 mV above VDD about 0.4 ns after CLK rises, against about
19 mV before (diagnostic copy, first read, bit 7). Wider pull-ups would trade
one for the other.

The normal differential lost 5 to 9 mV at tt, ss_cold and fs_cold, and the
margin ratio 2.4 points at ff_hot. We expect most of it from the pull-ups'
junctions on the data lines, since a faster PRE_N rise (a 6 um PMOS in its
driver) recovered only 0.3 mV at tt on the diagnostic copy. At sf_hot the least
normal differential is 99.5 mV. There SAE also rises about 20 ps earlier with
the 0.4 um PRE_N driver NMOS than with 0.5 um (bit 7 of the normal read gave
99.5 against 106.8 mV on the diagnostic copy). The SAE chain's taps were not
retuned for any of this.

The taps were then moved for the designed window (next table), and that
brought the push at ff_hot to 49.3 mV with the 0.4 um PRE_N driver NMOS, 0.7 mV
inside the row. The highest level was now on the low data line about 0.56 ns
after CLK fell, while the resets were still pushing and the precharge was
coming on. A later precharge made it worse (failure note A later precharge
made the reset push worse), so the PRE_N driver NMOS went the other way. Read
bench, extracted slice, at ff_hot, each on a copy of the tree of commit
4f9e60b with only that width changed, kept outside the repository:

| PRE_N driver NMOS | lines above VDD, ff_hot (mV) | read energy, ff_hot (pJ) | normal differential, ff_hot, least (mV) | margin ratio, ff_hot (%) |
| --- | --- | --- | --- | --- |
| 0.4 um | 49.3 | 3.414 | 137.8 | 40.8 |
| 0.5 um, built | 43.0 | 3.444 | 138.3 | 40.9 |
| 0.7 um | 36.9 | 3.470 | 138.9 | 38.6 |
| 1.0 um | 36.9 | 3.493 | 152.2 | 38.6 |

From 0.7 um on, the highest level is PRE_N's rising kick, about 37 mV, and the
reset's push is below it. At tt 1.0 um cost 0.11 pJ against 0.4 um (2.590
against 2.478 pJ). The built 0.5 um keeps 7 mV of the row at ff_hot for 30 fJ
a read there (25 fJ at tt: 2.503 against 2.478 pJ).

The taps. The normal tap had been on stage 6 behind a 0.6 um NAND and the
early tap on the replica wordline behind 0.8 um, for 130.6 mV at tt against the
designed 150 to 250 mV. Both now sit on stages of the chain: the normal NAND on
stage 8 with a 0.3 um stack and the early NAND on stage 2 with 0.6 um, so that
the early tap tracks the chain as the normal one does. Read bench at tt,
extracted slice, on copies of the tree of commit 4f9e60b with the normal tap
and the PRE_N driver NMOS as given:

| normal tap | PRE_N NMOS | normal differential, tt (mV) | access, tt (ns) | margin ratio, tt (%) | margin ratio, ff_hot (%) | read energy, tt (pJ) |
| --- | --- | --- | --- | --- | --- | --- |
| stage 8, 0.3 um, built | 0.5 um | 164.1 | 1.885 | 44.7 | 40.9 | 2.503 |
| stage 10, 0.6 um | 0.4 um | 169.1 | 1.900 | 43.4 | | 2.485 |
| stage 10, 0.3 um | 0.5 um | 188.4 | 1.954 | 39.0 | 35.3 | 2.525 |

The design review asked for about 180 mV. It assumed 1.76 ns of access at tt,
but the reset's repairs above took the access to 1.885 ns at 164 mV, and
188 mV costs 69 ps more, leaving 46 ps against the 2.0 ns row, with the ratio
at ff_hot on its 35% floor unless the early tap moves too. We kept stage 8.

Read bench, extracted slice, `signoff sim signoff/sram32x8.toml read --corner
tt,ss_cold,ff_hot,sf_hot,fs_cold` on commit 4f9e60b:

| corner | lines above VDD (mV) | access (ns) | normal differential, least (mV) | margin ratio (%) | data-line dip (%) | read energy (pJ) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 36.9 | 1.777 to 1.885 | 164.1 | 44.7 to 44.9 | 29.1 | 2.503 |
| ss_cold | 34.6 | 2.784 to 2.956 | 201.0 | 47.9 to 48.0 | 27.3 | 1.946 |
| ff_hot | 43.0 | 1.419 to 1.496 | 138.3 | 40.9 | 28.5 | 3.444 |
| sf_hot | 31.3 | 2.435 to 2.568 | 134.1 | 43.0 | 26.7 | 2.025 |
| fs_cold | 41.1 | 1.360 to 1.439 | 193.0 | 46.5 to 47.7 | 30.9 | 3.089 |

Every row of the read bench holds at every corner, with no read errors. The
least normal differential is now 134.1 mV at sf_hot, against 99.5 mV before.

The inner-node resets XM7 and XM8 must stay. Without them the inner nodes come
up only through the latch NMOS to about a threshold below VDD, and the offset
testbench loses its range. Offset testbench, `signoff sim signoff/sram32x8.toml
offset --corner tt --samples 40 -j 2`, extracted slice, and the weights that
`make model-bench PYTHON=.venv/bin/python` prints at tt:

| design | offset sigma, 40 samples (mV) | samples outside 25 mV | XM1, XM2 | XM3, XM4 | XM5, XM6 | XM7, XM8 | XM9, XM10 | predicted sigma (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| present, offset at commit 762617d, weights at 968f7be | 4.66 | 0 | 1.006 | 1.50 | 0.288, 0.282 | 0.0010 | 0.011 | 5.80 |
| present, offset and weights at commit 4f9e60b | 4.90 | 0 | 1.005 | 1.51 | 0.288, 0.280 | 0.0006 | 0.0099 | 5.82 |
| without XM7, XM8, commit a5785d1 | not measured | 13 | 1.146 | 1.32, 1.317 | 0.252, 0.246 | | 0.0045 | 5.73 |
| without XM7, XM8, 0.5 um XM9, XM10, commit 0cb8cbe | not measured, 5.34 over the other 38 | 2 | | | | | | |

The weights deck makes a single read from rest and predicts no loss, so it does
not see what the testbench's earlier read leaves behind in an amplifier whose
inner nodes start low. Both trial commits are reverted on the branch. The figure
before the reset change was 5.07 mV (CI run of 9b16c27, README).

The sense_amp testbench's figures in the sections above were taken with 0.5 um
resets and have not been rerun.

## Energy

The energy a read is the supply charge of one amplifier over a whole 4 ns cycle
at 100 mV input, tt. The read that flips DOUT includes the SR latch, the buffer
and DOUT's 10 fF, and the repeated read is the amplifier with the latch holding.

| design | flipping read | repeated read |
| --- | --- | --- |
| first cut (3/0.13 um switch tail, 12/0.25 um pair) | 173 fJ | 156 fJ |
| 1/1 um tail, 8/0.25 um pair | 164 fJ | 148 fJ |
| 0.5/0.5 um tail, 8/0.25 um pair | 158 fJ | 141 fJ |
| present (1/0.5 um tail, 8/0.25 um pair) | 166 fJ | 150 fJ |

The budget was 55 fJ a core. It rested on the latch's share falling with the
level, which the weights above show it does not. With the latch NMOS at 3 um2
and the pair at 2 um2 the gate area is about what the first cut had, so the
energy is about the same. It also rises with the tail current (125 fJ at
0.5/1 um, 161 fJ at 2/1 um), because the latch PMOS and NMOS conduct together
for longer while the tail limits the pull-down. Eight amplifiers need 1.2 to
1.3 pJ at tt for this read, against 0.44 pJ planned. To go lower at this offset the latch's threshold must be divided by a
gain, which we expect from a double-tail latch (its latch is driven by the
integrated inner nodes) or from a pair that stays in saturation until the
latch NMOS conduct. Neither has been tried.

The table above was taken with the first cut's 0.5 um resets and has not been
rerun. With the present 0.15 um resets, the charge split in the energy note
(`make sense-amp-split`, commit dd4cbe9, 20 mV in, 35 fF a data line) gives
137.9 fC of core charge on a repeated read, about 165 fJ.

## Offset testbench

benches/offset.sp finds each sample's offset by bisection on a column slice.
Every read is made as in the macro: the bitlines and data lines are precharged
to VDD, the precharge is released, and two current sources discharge bl0 and
blb0 through the mux for 0.9 ns and stop 50 ps before SAE. From there the data
lines float on their own charge through the kickback, as they do behind a cell.
The test read drops the pair by about 35 mV and splits it by the searched
amount, and the offset is the differential measured on the bitlines just before
SAE rises, so the estimate of the line capacitance drops out. A first read with
a large differential clears DOUT, so no inner node of the slice needs an
initial condition and the same deck runs on the extracted slice. The decision
is read on DOUT 3.5 ns after SAE and must be within 10% of a rail. The ends of
the 25 mV range must decide their own way, and a failed measure or an undecided
read prints an error and no figure.

The earlier testbench held the lines through 1 kOhm from ideal sources during
the evaluation. On the present amplifier, the first 12 samples of both:

| sample | held inputs (mV) | floating inputs (mV) |
| --- | --- | --- |
| 1 | 0.85 | 0.24 |
| 2 | 1.54 | 0.40 |
| 3 | -1.01 | -0.76 |
| 4 | -0.63 | 0.08 |
| 5 | -0.69 | 1.09 |
| 6 | -0.01 | -0.11 |
| 7 | -2.13 | -0.66 |
| 8 | -2.35 | -4.11 |
| 9 | 1.72 | 1.49 |
| 10 | 6.54 | 7.52 |
| 11 | -4.23 | -4.20 |
| 12 | 4.19 | 5.50 |
| sigma | 2.94 | 3.34 |

The two agree in sign and order (correlation 0.95), but the floating version
reads 8% larger offsets (slope 1.08) and scatters from the held one by 1.1 mV a
sample, so its sigma is 13% higher over these 12 seeds. The held lines absorb
part of the kickback's differential through their sources, which the data lines
in the macro can't. The held figures are from the earlier testbench (benches/offset.sp as of
commit 09f8df1, which needs the slice's inner nets) run with signoff on the
present cell, 12 samples at tt, and the floating ones are samples 1 to 12 of the 40-sample run
above. The locked offset row reads the floating testbench.
