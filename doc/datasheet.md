# sram32x8 datasheet

sram32x8 is a 32 x 8 single-port 6T SRAM on IHP SG13G2 (sg13_lv devices only), 1.08 V to 1.32 V, -40 C to 105 C. An access starts at the rising edge of CLK and the array precharges while CLK is low. TM = 1 selects the early sense-enable tap for margin testing.

Every figure here comes from the transistor schematic with estimated wire loads, not from a layout, which is not drawn yet. Unless a row says otherwise, the figures are from one `signoff run signoff/sram32x8.toml` in a clean clone through `bash .ci/run` (signoff 1.6c, ngspice 45), which ended SIGNOFF OPEN with the unmet rows on signoff/pending.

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

Inputs are captured by latches that close at the rising edge and stay closed while the replica wordline is up. The benches change every input 0.1 ns after CLK crosses 50%, and the latches closed 47 ps after the edge at tt and 65 ps at ss_cold (control bench), so the hold time is below 0.1 ns at every corner. Setup was not characterised; the benches give 9.9 ns.

## Read

Access is taken from CLK at 50% to every DOUT bit at 50% into 10 fF and a register input, for both edges. The bitline differential is read at the sense-amplifier inputs (DL, DLB) when SAE crosses 50%, on all 8 bits and both polarities. The near bit (0) and far bit (7) agree to within 0.01 mV because the schematic carries no wire resistance.

| corner | access (ns) | normal differential, least (mV) | margin differential (mV) | margin over normal | read energy (pJ) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 1.25 | 607 | 258 | 42.5% | 2.62 |
| ss_cold, 1.08 V, -40 C | 2.00 | 507 | 227 | 44.5% to 44.8% | 2.00 |
| ff_hot, 1.32 V, 105 C | 0.94 | 655 | 254 | 38.8% to 39.3% | 3.48 |
| sf_hot, 1.08 V, 105 C | 1.61 | 492 | 199 | 40.4% to 40.5% | 2.13 |
| fs_cold, 1.32 V, -40 C | 0.99 | 712 | 314 | 44.0% to 44.1% | 3.20 |
| limit | 2.0 at tt, 3.5 everywhere | at least 90 | | 35% to 55% | at most 1.2 at tt |

The read energy is integrated over one whole 10 ns read cycle, precharge included. It misses the limit. The split by block and the attempts so far are in doc/energy.md.

![A normal and a margin-mode read at tt](read_tt.png)

The plot (doc/plot_read.py, from the read bench at tt after `make demo`) shows a read of 0x00 in each mode. The StrongARM kicks the high data line down by about 0.5 V when it fires, after the decision is made, and the low data line keeps falling until the wordline closes about 0.43 ns after SAE.

## Write and function

The pattern bench writes a physical checkerboard (each word 0x00 or 0xFF) to all 32 words at 100 MHz and reads it back, then writes the inverse to the 16 words with A0 = 0 and reads those back, so 384 bits are compared. Every read expects the complement of the read before it, and every cell starts from the complement of the first value written to it. At all five corners it read 384 bits with 0 errors.

## Sense amplifier offset

Input-referred offset of the column slice, untrimmed, by a binary search of the bitline differential that flips the decision: sigma 4.99 mV over 40 mismatch samples at tt, against the 6 mV limit. The stretch target of 4 mV is not met. The input pair was sized from our own A_VT fit (doc/avt_fit.md).

## Bitcell margins

Mean minus 5 sigma over 40 cells with the kit's mismatch, two runs each (doc/bitcell_margins.md).

| condition | read noise margin | write margin |
| --- | --- | --- |
| tt, 1.20 V, 27 C | 175 to 182 mV | 255 to 260 mV |
| fs, 1.32 V, 105 C | 147 to 156 mV | not judged |
| sf, 1.08 V, -40 C | not judged | 124 to 130 mV |

## Standby

Array leakage with the clock stopped low, bitlines precharged and every wordline held low, cells set to the checkerboard: 1.30 uA at ff_hot (leakage bench). The stretch target is 1 uA.

## Not yet reported

Area, the extracted slice, the model and the self-test controller are not built yet. They are listed on signoff/pending.
