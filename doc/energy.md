# Read energy

The read energy is the charge drawn from the supply over one whole 10 ns read
cycle of the read bench (the last read, rising edge to rising edge), times the
supply, at tt, 1.2 V and 27 C. The limit is 1.2 pJ and the budget on the
schematic is 1.05 pJ, which leaves room for the drawn slice's own wiring.

The read bench now gives 2.25 pJ at tt, against 2.62 pJ for the first cut, so
the row is still not met. The split of that run by block, from
`make energy-split` on the tree as it stands:

| block | budget (pJ) | now (pJ) | over by (pJ) |
| --- | --- | --- | --- |
| sense amplifiers (8), cores, SR latches and outputs | 0.62 | 1.21 | 0.59 |
| control | 0.17 | 0.57 | 0.40 |
| row decoder with replica row | 0.10 | 0.23 | 0.13 |
| SAE chain | 0.04 | 0.11 | 0.07 |
| column slices without sense amplifiers | 0.12 | 0.14 | 0.02 |
| array | 0 | 0.00 | |
| total | 1.05 | 2.25 | 1.20 |

Within control and the decoder the split goes stage by stage (fJ):

| stage | fJ | stage | fJ |
| --- | --- | --- | --- |
| SAE gate and driver | 277 | wordline drivers | 61 |
| latch gate (gate, gaten, WLR buffer) | 63 | replica row | 84 |
| wordline kill gate | 63 | predecode drivers | 40 |
| WLEN gate and driver | 59 | predecode gates | 22 |
| PRE_N driver | 48 | row gates | 20 |
| done latch | 36 | chain delay stages | 39 |
| clock buffer | 22 | chain tap output (TAP) | 43 |
| input latches, WDEN, selects | 1 | chain normal and write taps | 24 |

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

The split of attempt 3 is the one from the first revision of this note, made
on a copy of the top kept outside the repository. Attempt 10 drew less than 12
only because its differential was 284 mV at tt, above the 250 mV that the
window row allows. Attempts 11 and 12 moved the normal tap and sped up the
early tap path to bring it back to 237 mV at 45.0%, and the larger SAE driver
of attempt 11 cost 0.15 pJ (0.08 pJ in the driver, the rest in the sense
amplifiers' faster edge), so it was taken out again.

## What is left

Fourteen attempts, eleven of them with the levers of this revision, leave the
figure at 2.12 pJ on the schematic and 2.46 pJ with the extracted slice in every
column, 1.26 pJ above the limit. The extracted slice adds about 15 fF of wire on
each data line and 10 fF on each StrongARM output, and it needed a stronger
sense-amplifier tail to keep the access at tt under 2.0 ns (attempt 14). The
split of attempt 14 was run on the schematic slices, because the diagnostic copy
splits the slice's own supply, and adds to 2.24 pJ, so its block columns show
where the schematic's energy goes and not the extracted wire. Every budget line is over, and two
of them carry most of the gap.

The sense amplifiers draw 1.16 pJ against their line of 0.62 pJ (0.44 pJ for the
StrongARM cores and 0.18 pJ for the SR latches, buffers and DOUT). Their budget
assumed that the latch's share of the offset falls with the pair's inversion
level, so that the latch devices could shrink. The offset testbench showed that
the latch NMOS still reach the input almost undivided (doc/sense_amp.md), so
their gate area stayed and each amplifier draws about 141 fJ on a repeated read.
Closing this line needs another latch topology (a double-tail latch), which was
not tried.

Control draws 0.49 pJ against 0.17 pJ. About 0.2 pJ of it is the SAE gate, its
driver and the SAE net, which carries about 80 fF with the 0.5/0.5 um tails and
the resets, against the 40 to 80 fF the budget assumed. The driver can't be made
smaller without lengthening the delay that both windows share, which would move
the margin ratio above 45% or the differential above 250 mV.

The row decoder is 0.13 pJ over. The 1.0 um access device puts about 35 fF of
gate on the wordline, and the replica carries the same per column, so those
two nets alone take about 0.12 pJ. Halving the replica saved 0.05 pJ.

The chain is 0.07 pJ over, mostly the TAP net, which carries the done latch,
the kill gate and the SAE gate. The slices are within 0.02 pJ of their line
now that the wordline closes 0.04 to 0.11 ns after SAE.
