# Read energy

The read energy is the charge drawn from the supply over one whole 10 ns read
cycle (115 ns to 125 ns of the read bench), at tt, 1.2 V and 27 C. The limit is
1.2 pJ. The macro does not meet it yet. The read bench gave 2.75 pJ for the first
cut and gives 2.62 pJ now.

## Where it goes

We split the supply of the read bench's top into one source a block (control,
row decoder, SAE chain, array, column slices without their sense amplifiers, and
the eight sense amplifiers) and integrated each over the same cycle. This is a
diagnostic copy of the top, kept outside the repository. The split adds up to
the read bench's figure to within 1%.

| block | first cut (pJ) | now (pJ) |
| --- | --- | --- |
| sense amplifiers (8) | 1.26 | 1.13 |
| control | 0.86 | 0.77 |
| column slices without sense amplifiers (8) | 0.41 | 0.39 |
| row decoder | 0.25 | 0.25 |
| SAE chain | 0.08 | 0.08 |
| array | 0.00 | 0.00 |
| total | 2.86 | 2.62 |

The first-cut column is the split run on the tree as it stood before these
changes, which already had a later control than the 2.75 pJ run.

## Sense amplifier

Nearly all of a sense amplifier's energy is channel charge. When SAE rises, the
tail falls and the input pair and latch devices turn fully on. When SAE falls,
the reset devices pull the inner nodes back to VDD and that charge is lost. The
junctions matter little, so a longer and narrower pair of the same area saves
only a few percent. What saves energy is less gate area, at about 4 fJ a read
for each um of pair width.

The gate area is bounded by the offset. The latch devices (1.2 um2 NMOS, 0.9 um2
PMOS) set most of it, and halving them raised the sigma by 2 mV, so they stay.
The pair was narrowed from 16/0.25 um to 12/0.25 um, the narrowest width that
kept the sigma at 5.0 mV on the offset bench.

| pair (W/L, um) | offset sigma, tt, 40 samples (mV) |
| --- | --- |
| 16/0.25 | 4.57 |
| 14/0.25 | 4.74 |
| 12/0.25 | 4.99 |
| 10/0.25 | 5.29 |

With the 12/0.25 um pair, SAE to DOUT at 100 mV is 0.42 ns at tt, the amplifier
still resolves 20 mV at ss_cold (0.78 ns), and access is 1.25 ns on the read
bench at tt.

## Control

The PRE_N driver was sized for 110 fF, but PRE_N carries 24 precharge cells at
0.6 fF and 48 um of wire, about 25 fF. It is now 2/4 um, and the clock inverter
in front of it 1/2 um. The select and WDEN stages already matched their loads
and were left alone.

## What is left

Resizing alone cannot reach 1.2 pJ. Without the sense amplifiers the other
blocks draw 1.49 pJ. The bitline differential at SAE is about 600 mV on the
read bench at tt, against 90 mV needed, so the wordline stays on far longer than
sensing needs, and all 16 columns discharge that far before the precharge
restores them. The normal tap can't simply move earlier, because the margin
ratio would then rise above 55%: the early tap already sits on the replica
wordline itself, and the delay from the tap to SAE (about 120 ps at tt) adds
to both windows. A shorter wordline pulse after SAE (about 430 ps at tt) and a
shorter SAE path should cut the column-slice and decoder shares. Below that,
the eight sense amplifiers need a topology whose offset does not rest on gate
area.

## Attempts

| attempt | change | read energy at tt |
| --- | --- | --- |
| 1 | first cut of every block | 2.75 pJ (read bench) |
| 2 | SAE and WLEN taken from the tap directly, normal tap moved to stage 8 for the margin ratio | 2.86 pJ (read bench) |
| 3 | PRE_N and clock drivers sized to their real load, sense-amplifier pair 16/0.25 to 12/0.25 um | 2.62 pJ (read bench) |

The row stays on the pending list with 2.62 pJ as its best figure.
