# Read energy

The read energy is the charge drawn from the supply over one whole 10 ns read
cycle of the read bench (the last read, rising edge to rising edge), times the
supply, at tt, 1.2 V and 27 C. The limit is 1.2 pJ.

The read bench with the extracted slice in every column gives 2.50 pJ at tt
(`signoff sim signoff/sram32x8.toml read --corner tt,ss_cold,ff_hot,sf_hot,fs_cold`
on commit 4f9e60b), so the row is missed. The limit is out of reach with the
untrimmed StrongARM that the specification names, sized for its offset: the
blocks' floors add to about 1.9 pJ (section The floor). The locked limits file
holds the row out of reach, with attempts 3, 13 and 14 below as its records,
and the row still runs in every CI run and is printed on signoff/pending with
its best figure.

The split of the read deck by block, from `make energy-split
PYTHON=.venv/bin/python` at tt on commit 4f9e60b. The diagnostic copy splits
the slice's own supply, so it runs on the schematic slices and adds to 2.28 pJ;
the 0.22 pJ between it and the read bench is the drawn slice's own wire. The
budget column is the first plan's.

| block | budget (pJ) | now (pJ) | over by (pJ) |
| --- | --- | --- | --- |
| sense amplifiers (8), cores, SR latches and outputs | 0.62 | 1.22 | 0.60 |
| control | 0.17 | 0.53 | 0.36 |
| row decoder with replica row | 0.10 | 0.22 | 0.12 |
| SAE chain | 0.04 | 0.11 | 0.07 |
| column slices without sense amplifiers | 0.12 | 0.21 | 0.09 |
| array | 0 | 0.00 | |
| total, schematic slices | 1.05 | 2.28 | 1.23 |

Within control and the decoder the split goes stage by stage (fJ, same run):

| stage | fJ | stage | fJ |
| --- | --- | --- | --- |
| SAE gate and driver | 186 | wordline drivers | 59 |
| PRE_N driver | 104 | replica row | 79 |
| wordline kill gate | 65 | predecode drivers | 39 |
| latch gate (gate, gaten, WLR buffer) | 63 | predecode gates | 22 |
| WLEN gate and driver | 59 | row gates | 18 |
| done latch | 36 | chain delay stages | 41 |
| clock buffer | 17 | chain tap output (TAP) | 43 |
| input latches, WDEN, selects | 1 | chain normal, early and write taps | 25 |

The PRE_N driver took 48 fJ in attempt 12. It now drives the 2.1 um data-line
pull-ups that hold the lines near VDD against the sense amplifier's reset
(doc/sense_amp.md, Reset), and those pull-ups are also most of the slices'
rise from 0.14 to 0.21 pJ.

## How the split is made

`make energy-split` (benches/energy_split.py) writes a diagnostic copy of the
top under build/energy_split/ in which every block draws from its own 0 V
source off the one supply: control, row decoder, SAE chain, array, the column
slices without their sense amplifiers, and the eight sense amplifiers. Control,
the row decoder and the SAE chain are split further, one source for each stage
group (for example the WLEN gate and driver, or the replica row). The script
runs the read deck on that copy through signoff at one corner (`CORNER=tt` by
default), integrates each source over the energy cycle and prints the shares
next to read.energy_pj of the same run. The parts add up to the total to
within about 3 fJ.

Note that the energy cycle is the last read of the bench, so nothing is latched
in its low phase. The column selects follow the A0 latch, which is transparent
while CLK is low, so an A0 change is paid in the cycle before the access that
uses it. In a stream of reads that alternate A0, each cycle would also carry
the select swing, about 80 fJ estimated from the loads of the select and
the complement that rise (about 55 fF with their wire). The bench does not
measure it.

## What moved the figure

The first cut spent most of its energy after sensing had finished. The
wordline stayed open about 0.5 ns after SAE, so the unselected column of every
pair ran to 0 V and the differential at SAE was 490 to 714 mV against 90 mV
needed. We changed four things.

The bitcell's read current went from 48 uA to 18 uA at tt (access device
0.15/1.0 um, pull-up 0.15/0.5 um), so that a sensing window of about 0.4 ns
gives about 200 mV and both taps of the chain stay at or after the replica
wordline. This alone saves little, because the wordline and the replica
wordline now carry more gate.

The wordline now falls at SAE. The selected tap drives a kill gate (an AOI22
of TAP and read, TAPW and write) whose output, KILLN, turns off the top device
of every row gate's stack and pulls the row gate high, so the wordline falls
three stages after the tap instead of seven through WLEN. The replica row is
not killed and closes through WLEN as before. The wordline closes 0.06 ns after
SAE at tt and at most 0.11 ns after it at ss_cold.

The normal tap moved from stage 8 to stage 4 of the chain, and the early path
(the early NAND on the replica wordline and the tap output NAND) was made
faster, so that the normal window gives 237 mV at tt with the margin ratio at
45.0%. The column selects follow the A0 latch and no longer pulse every cycle.

Every stage of control and of the row decoder was then sized to the load that
the split showed: the WLEN gate and driver, the latch gate, the done latch,
the SAE gate's done input, the predecode gates and drivers and the row gates.
The mux devices went from 1.2/0.6 um to 0.8/0.4 um. The replica row from its
row gate on is a half-size copy of a real row (half the widths, half the
columns of load), which keeps its edge within 17 ps behind the wordline at
every corner (row decoder testbench) and halves its largest net.

## Attempts

Each figure is read.energy_pj of the run named, at tt. From attempt 4 on,
every run is the read deck inside `make energy-split`, whose total equals the
read bench's own figure (the copy changes no device), and the block columns
come from the same run. Attempts 10 to 12 include the new sense amplifier.

| attempt | change | read energy | sense amplifiers | control | decoder | slices | chain |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | first cut of every block | 2.75 pJ (read bench) | | | | | |
| 2 | SAE and WLEN taken from the tap directly, normal tap at stage 8 | 2.86 pJ (read bench) | | | | | |
| 3 | PRE_N and clock drivers sized to their load, sense-amplifier pair 12/0.25 um | 2.62 pJ (read bench) | 1.13 | 0.77 | 0.25 | 0.39 | 0.08 |
| 4 | cell read current 48 to 18 uA, taps unchanged | 2.60 pJ | 1.18 | 0.77 | 0.31 | 0.26 | 0.08 |
| 5 | wordline kill at SAE, column selects on A0, lighter row gates and predecode | 2.47 pJ | 1.22 | 0.68 | 0.27 | 0.20 | 0.10 |
| 6 | latch gate, done latch and WLEN sized to their load, 2.4u tap output, normal tap at stage 6 | 2.37 pJ | 1.24 | 0.58 | 0.28 | 0.17 | 0.11 |
| 7 | narrower latch switches, small done input on the SAE gate, mux 0.8/0.4 um, smaller WLEN driver | 2.38 pJ | 1.28 | 0.55 | 0.28 | 0.17 | 0.11 |
| 8 | faster kill (4u gate, 3u wordline pull-down), smaller done latch and predecode | 2.35 pJ | 1.29 | 0.53 | 0.27 | 0.15 | 0.11 |
| 9 | half-size replica row, narrow write branch in the kill gate | 2.30 pJ | 1.29 | 0.52 | 0.22 | 0.16 | 0.10 |
| 10 | smaller latch gate and WLEN gate, new sense amplifier | 2.19 pJ | 1.17 | 0.54 | 0.22 | 0.15 | 0.10 |
| 11 | 2u early NAND, 3.6u tap output, SAE driver 9/18 um, normal tap at stage 4 | 2.33 pJ | 1.23 | 0.62 | 0.23 | 0.14 | 0.11 |
| 12 | SAE driver back to 6/12 um | 2.25 pJ | 1.21 | 0.57 | 0.23 | 0.14 | 0.11 |
| 13 | sense-amplifier tail 1/1 to 0.5/0.5 um, the same current on a quarter of the gate | 2.12 pJ | 1.16 | 0.49 | 0.23 | 0.14 | 0.11 |
| 14 | extracted slice in every column, tail 1/0.5 um, normal tap at stage 6, early NAND 0.8 um | 2.46 pJ (read bench in CI, extracted slice) | 1.26 | 0.49 | 0.22 | 0.16 | 0.11 |
| 15 | 0.15 um resets, 2.1 um data-line pull-ups and a 0.5 um PRE_N driver NMOS to hold the lines near VDD; normal tap on stage 8 behind a 0.3 um NAND, early tap on stage 2 | 2.50 pJ (read bench, extracted slice, commit 4f9e60b) | 1.22 | 0.53 | 0.22 | 0.21 | 0.11 |

The split of attempt 3 is the one from the first revision of this note, made
on a copy of the top kept outside the repository. Attempt 10 drew less than 12
only because its differential was 284 mV at tt, above the 250 mV that the
window row allows. Attempts 11 and 12 moved the normal tap and sped up the
early tap path to bring it back to 237 mV at 45.0%, and the larger SAE driver
of attempt 11 cost 0.15 pJ (0.08 pJ in the driver, the rest in the sense
amplifiers' faster edge), so it was taken out again.

## The floor

The limit can't be met with the untrimmed StrongARM that the specification
names, sized for its offset. The architecture's Energy budget section sets out
the argument; this section gives our measurements behind it.

### One sense amplifier

`make sense-amp-split PYTHON=.venv/bin/python` (benches/sense_amp_split.py,
commit dd4cbe9, cell as at 4f9e60b) runs the sense_amp testbench at tt with
20 mV between the data lines and 35 fF on each, on copies of the cell in which
each device group draws from its own supply: the latch PMOS (XM5, XM6), the
inner-node resets (XM7, XM8), the output resets and equalizer (XM9, XM10,
XM25), and the SR latch with its buffers and DOUT. Each figure is the charge of
one read, in fC, on a read that repeats the last one (rep) and, for the output
stage, on one that flips it. Core is the latch PMOS and both resets.

| tail (W/L) | SAE to DOUT | latch PMOS | inner resets | output resets | output stage, rep | output stage, flip | core |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.5/1 um | 1.427 ns | 41.6 | 47.1 | 18.5 | 0.9 | 29.1 | 107.3 |
| 1/0.5 um, as built | 0.765 ns | 59.2 | 55.7 | 23.0 | 3.2 | 28.6 | 137.9 |
| 3/0.13 um, switch | decided wrong | 70.8 | 56.6 | 23.4 | 7.8 | 28.0 | 150.9 |
| 1/0.5 um, inner nodes not reset | 0.702 ns | 67.8 | 0 | 59.3 | 2.7 | 28.5 | 127.1 |

The stronger the tail, the more the latch PMOS draw. Both outputs fall
together until the latch takes over, and the PMOS then pull the winner back up
from wherever it got to, so a faster tail spends more and not less (and, we
expect, so would a second, later tail; not run). The resets put back what the evaluation took, the inner nodes
and the output that fell, whose load is mostly the opposite latch NMOS gate;
they hardly depend on the tail. Left unreset, the inner nodes save 10.8 fC
(8%) and 63 ps, but the output resets then draw 36 fC more, because the inner
nodes recharge through the latch NMOS from the outputs. We kept the inner
resets for the offset (doc/sense_amp.md, Reset).

With the switch tail the testbench's first read decided against its 20 mV
input, so the script prints the charges and fails; we did not find out why.
With the first cut's 0.5 um resets the same variant read correctly in 0.437 ns
and drew 152.3 fC of core charge (commit ac7f4ea), within 1.4 fC of the figure
above.

At 1.2 V the built amplifier's core draws 165 fJ here, and eight of them
1.32 pJ. In the read bench's split the eight amplifiers with their SR latches
and outputs draw 1.22 pJ: there the input is about 164 mV and not 20 mV, and we
expect the faster decision to let the outputs dip less. The weakest tail takes
22% off the core, but costs 0.66 ns of SAE to DOUT, which the 2.0 ns access at
tt can't give (1.885 ns today).

### Offset-limited areas

The offset sets the device areas. With A_VT = 5.05 mV um from our fit
(doc/avt_fit.md) and the latch NMOS reaching the input with a weight w, the
input-referred sigma is

    sigma = A_VT * sqrt(1 / A_pair + w^2 / A_latch)

With the built pair of 2 um2 (8/0.25 um), 5.0 mV needs A_latch = w^2 / 0.4803
um2 for each latch NMOS:

| latch weight w | latch NMOS area for 5.0 mV |
| --- | --- |
| 0.8 | 1.33 um2 |
| 1.0 | 2.08 um2 |
| 1.2 | 3.00 um2 |
| 1.34 | 3.74 um2 |
| 1.5 | 4.69 um2 |

The built latch NMOS are 3 um2 (6/0.5 um). The model bench at tt on commit
4f9e60b measured their weight at 1.51 and the pair's at 1.005, for which the
formula gives 5.67 mV; with every device's weight the model bench predicts
5.82 mV. The offset testbench measured 4.90 mV over 40 samples on the same
commit (`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40`),
just inside the 95% interval of a 40-sample sigma around the prediction; we
have not traced the difference. Either way the latch can't shrink by much. The
design review's estimate (finding R28) is that the losing output alone, about
40 fF of latch gate and 10 fF of wire, costs about 0.58 pJ for eight
amplifiers every read.

### Each block's floor

The today column is `make energy-split PYTHON=.venv/bin/python` at tt on
commit 4f9e60b (schematic slices; see What is left). The floors are estimates
from the loads each block must switch, as in the architecture's Energy budget
section.

| block | today (pJ) | floor (pJ) | reason |
| --- | --- | --- | --- |
| 8 sense amplifiers, SR latches, buffers, DOUT | 1.22 | about 1.0 | the offset-limited latch of the section above; the weak tail that draws least costs 0.66 ns of access |
| control | 0.53 | about 0.38 | the SAE net carries at least 61 fF (88 fJ before its driver); latch gate, kill, WLEN, PRE_N, done latch and clock buffer drew about 0.29 pJ in the split |
| row decoder with replica row | 0.22 | about 0.18 | the wordline and the replica wordline carry about 35 fF of gate each; the predecode lines |
| SAE chain | 0.11 | about 0.08 | the TAP net carries the done latch, the kill gate and the SAE gate |
| column slices without sense amplifiers | 0.21 | about 0.11 | the selected bitline pairs, the data lines' swing and the precharge gates |
| the drawn slice's wire beyond the schematic | 0.22 | about 0.15 | about 15 fF on each data line and 10 fF on each StrongARM output |
| total | 2.50 (read bench) | about 1.9 | against 1.2 |

Closing the gap would need a sense amplifier whose latch does not reach the
input undivided (a preamplifier or a double-tail latch) or a trimmed offset.
Each is another circuit than the specification's, so the row stays unmet and
printed.

## With the drawn periphery

With the decoder, chain and control drawn and extracted beside the slices, the read bench at tt gives 3.22 pJ (`signoff sim signoff/sram32x8.toml read --corner tt` on commit 209fb58), against 2.50 pJ with the extracted slices alone and the rest as schematics (commit 4f9e60b). The extra 0.7 pJ is the drawn wire that the estimates left out: 463 fF in control (48 fF of it on CLK, 35 fF on the latch gate's WLR copy), 334 fF in the decoder (30 fF on WLEN, 36 fF on KILLN, 18.5 fF on each predecode line), and the heavier bitlines and wordlines of the assembled array. The wider drivers that the access time needed with that wire (the WLEN and SAE drivers, the decoder's predrivers and row gates) add their own share. The split above was made on the schematic periphery and was not redone.

## What is left

Fifteen attempts leave the figure at 2.12 pJ on the schematic (attempt 13) and
2.50 pJ with the extracted slice in every column (attempt 15), 1.30 pJ above
the limit and about 0.6 pJ above the floor. Attempt 15 drew 0.04 pJ more than
attempt 14, with the normal tap later for 164 mV at tt against 136 mV. Against
attempt 12's split, the SAE gate and driver draw 91 fJ less, with 0.15 um
resets on the SAE net, and the PRE_N driver 56 fJ and the slices 70 fJ more,
with the 2.1 um pull-ups.

Where the gap to the floor is, block by block:

- The sense amplifiers draw 1.22 pJ against about 1.0 pJ. The weak tail that
  would reach the floor costs 0.66 ns of SAE to DOUT, and the access at tt
  is 1.885 ns against 2.0 ns.
- Control draws 0.53 pJ against about 0.38 pJ. The SAE gate and driver take
  186 fJ, and the PRE_N driver 104 fJ now that it drives the 2.1 um
  pull-ups. A smaller PRE_N driver NMOS saves about 30 fJ at ff_hot but
  brings the lines to 49.3 mV above VDD there (doc/sense_amp.md, Reset).
- The row decoder is 0.04 pJ over its floor: the 1.0 um access device puts
  about 35 fF of gate on the wordline and the replica row carries the same
  per column.
- The slices are 0.10 pJ over, most of it the data-line pull-ups.
- The drawn slice's wire adds 0.22 pJ against about 0.15 pJ.

No attempt here changes the circuit that the specification names, so the row
stays unmet.
