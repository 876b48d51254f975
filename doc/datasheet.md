# sram32x8 datasheet

sram32x8 is a 32 x 8 single-port 6T SRAM on IHP SG13G2 (sg13_lv devices only), 1.08 V to 1.32 V, -40 C to 105 C. An access starts at the rising edge of CLK and the array precharges while CLK is low. TM = 1 selects the early sense-enable tap for margin testing.

The column slice (precharges, mux, write driver, sense amplifier, SR latch and output buffer) and the bitcell are drawn. Every macro figure below is simulated with the extracted slice (capacitance only) in all 8 columns and the array, decoder, control and chain as transistor schematics, whose wire loads come from the drawn bitcell. Unless a row says otherwise, the figures are from one `signoff run signoff/sram32x8.toml` in a clean clone through `bash .ci/run` (signoff 1.6c, ngspice 45), which ended SIGNOFF OPEN with the unmet rows on signoff/pending.

## Ports

| port | direction | meaning |
| --- | --- | --- |
| CLK | in | clock; an access starts at the rising edge, precharge while low |
| A0 to A4 | in | word address, captured at the rising edge; A4 to A1 select the row, A0 the column of each pair |
| DIN0 to DIN7 | in | write data, captured at the rising edge |
| WE | in | 1 writes, 0 reads, captured at the rising edge |
| TM | in | 1 selects the early sense tap (margin mode), captured at the rising edge |
| DOUT0 to DOUT7 | out | read data, held from one read to the next |
| VDD, VSS | supply | one supply, 1.08 V to 1.32 V |

## Operation

| CLK | WE | TM | operation |
| --- | --- | --- | --- |
| rising | 0 | 0 | read, sense amplifiers fire from the normal tap |
| rising | 0 | 1 | margin read, sense amplifiers fire from the early tap |
| rising | 1 | x | write DIN to the addressed word; DOUT holds |
| low | x | x | precharge; input latches transparent once the replica wordline is low |

```
CLK    ____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________
PRE_N  _____/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\_________
WLEN   _____/‾‾‾‾‾‾‾‾‾‾‾‾\______________________
WL     _______/‾‾‾‾‾‾‾‾\_________________________   falls at the kill, 0.04 to 0.11 ns after SAE
SAE    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________   held by the done latch until CLK falls
DOUT   XXXXXXXXXXXXXXXXXXXX< new data >>>>>>>>>>>   held to the next read
```

Inputs are captured by latches that close at the rising edge and stay closed while the replica wordline is up. The benches change every input 0.1 ns after CLK crosses 50%. The latches closed 41 ps after the edge at tt and 58 ps at ss_cold (control testbench), so the hold time is below 0.1 ns at every corner. Setup has not been characterised, and the benches give 9.9 ns.

## Read

Access is taken from CLK at 50% to every DOUT bit at 50% into 10 fF and a register input, for both edges. The bitline differential is read at the sense-amplifier inputs (DL, DLB) when SAE crosses 50%, on all 8 bits and both polarities, and the margin ratio bit by bit. All figures in this table are from the read bench with the extracted slice.

| corner | access (ns) | normal differential (mV) | margin over normal | wordline open after SAE (ns) | read energy (pJ) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 1.65 to 1.76 | 136 to 137 | 45.9% | 0.063 to 0.064 | 2.46 |
| ss_cold, 1.08 V, -40 C | 2.56 to 2.74 | 169 to 170 | 46.8% | 0.104 to 0.105 | 1.93 |
| ff_hot, 1.32 V, 105 C | 1.33 to 1.41 | 116 to 117 | 41.5% to 41.8% | 0.041 to 0.044 | 3.36 |
| sf_hot, 1.08 V, 105 C | 2.26 to 2.40 | 110 to 114 | 41.7% to 42.5% | 0.078 to 0.081 | 1.98 |
| fs_cold, 1.32 V, -40 C | 1.27 to 1.36 | 166 to 167 | 48.5% to 48.6% | 0.050 to 0.052 | 3.05 |
| limit | 2.0 at tt, 3.5 everywhere | at least 90 | 35% to 55% | own row, at most 0.15 | at most 1.2 at tt |

The accessed cells' high nodes dip by at most 4.6% of VDD and their low nodes rise by at most 4.4% during a read, and the high data line dips by at most 34% (own rows, every corner). At ss, 1.08 V and 105 C, a crossing outside the sign-off corners, the read gave 2.98 ns of access, 127 mV and a ratio of 41.8% to 42.3% (doc/crossings.md).

The normal differential misses its designed window of 150 to 250 mV at tt (own row, on the pending list). The drawn data lines carry about 15 fF of wire each, and a longer window would push the access at tt towards its 2.0 ns limit.

The read energy is integrated over one whole 10 ns read cycle, precharge included, and misses the limit. The split by block and the fourteen attempts are in doc/energy.md. The sense amplifiers take about 1.16 pJ of it.

![A normal and a margin-mode read at tt](read_tt.png)

The plot (doc/plot_read.py, from the CI run's read deck at tt) shows a read of 0x00 in each mode. The wordline falls shortly after SAE. Both data lines keep falling for about a nanosecond after SAE, by 0.35 to 0.5 V, while the StrongARM regenerates and the mux is still open.

## Margin mode on a tester

Read the array once with TM = 0 and once with TM = 1. In margin mode the sense amplifier fires with 41.5% to 48.6% of the normal differential at the five corners (45.9% at tt), so a column whose cell current or sense-amplifier offset leaves less than about half the normal window reads wrong only in margin mode. A column that fails in margin mode and passes in normal mode has a weak cell or a poor sense amplifier. The screen that shows such a column on transistors, and the self-test controller that runs March C- with TM = 1, are not built yet.

## Write and function

The pattern bench writes a physical checkerboard (each word 0x00 or 0xFF) to all 32 words at 100 MHz and reads it back, then writes the inverse to the 16 words with A0 = 0 and reads those back, so 384 bits are compared. Every read expects the complement of the read before it, and every cell starts from the complement of the first value written to it. At all five corners it read 384 bits with 0 errors, with the extracted slice.

## Sense amplifier offset

Input-referred offset of the extracted column slice, untrimmed, by a binary search of the bitline differential that flips the decision, with the data lines floating from a precharged level and a real discharge: sigma 5.07 mV over 40 mismatch samples at tt, against the 6 mV limit, with a mean of -2.95 mV. The stretch target of 4 mV is not met. The schematic slice gave 3.95 mV with the 1/1 um tail and 3.89 mV with the 0.5/0.5 um tail (doc/sense_amp.md). The input pair was sized from our own A_VT fit (doc/avt_fit.md).

## Bitcell margins

Mean minus 5 sigma over 40 cells with the kit's mismatch, two runs each, schematic cell with the drawn junctions (doc/bitcell_margins.md).

| condition | read noise margin | write margin |
| --- | --- | --- |
| tt, 1.20 V, 27 C | 258 to 270 mV | 262 to 267 mV |
| fs, 1.32 V, 105 C | 243 to 252 mV | not judged |
| sf, 1.08 V, -40 C | not judged | 189 to 195 mV |

The drawn cell's read current, on its extracted netlist (signoff/bitcell.toml): 18.3 uA at tt, 12.9 uA at ss_cold and 21.2 uA at ff_hot.

## Standby

Array leakage with the clock stopped low, bitlines precharged and every wordline held low, cells set to the checkerboard: 3.11 uA at ff_hot (leakage bench, schematic array). The stretch target is 1 uA. The first cut's cell gave 1.30 uA, and the 1.0 um access device of this one leaks more (doc/failures/bitcell-long-access-leakage.md).

## Area

| part | size | area |
| --- | --- | --- |
| bitcell, drawn | 2.80 x 3.965 um | 11.10 um2 |
| column slice, drawn | 5.60 x 54.195 um | 303.5 um2 |
| array and 8 slices, from the drawn pitches | 44.8 x 117.6 um | 5,270 um2 |
| macro, estimate | | about 7,300 um2 |

The macro estimate adds about 2,000 um2 for the 515 transistors of the decoder, control and chain, at the drawn slice's density of 3.9 um2 a transistor. Those blocks are not drawn.

## Not yet reported

The real-number model and its agreement with the transistors, the margin-mode screen, the self-test controller and its flow, and setup and hold are not built yet. They are listed on signoff/pending.
