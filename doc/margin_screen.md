# Margin-mode screen

With TM = 1 the sense amplifiers fire from the early tap of the sense-enable chain, when the bitlines carry about 45% of the normal differential (44.7% to 44.9% at tt on the read bench, commit 4f9e60b). A tester reads the array once in each mode, and a column that reads right in normal mode and wrong in margin mode has a weak cell or a poor sense amplifier. The screen testbench shows this on the whole macro, on transistors, with the extracted column slice in all 8 columns. It weakens cells by a resistance in their pull-down path and raises it until the read fails, once in normal mode and once in margin mode. The weakest cell that still reads in normal mode must fail in margin mode, and no nominal cell may fail in either.

## The weak cell

The weak cell is the bitcell of cells/bitcell.sp with the sources of both pull-down devices joined on one node and an ideal resistor from that node to VSS. The resistor stands for the defect (for instance a resistive VSS contact), so it is a plain SPICE resistor and not one of the kit's. Because both pull-downs share it, a large resistance does not flip the cell: the node that holds 0 rises (to about 0.8 V at tt with 30 MOhm), the node that holds 1 stays above it, and the read current falls.

The read current of a weak cell comes from a short simulation of the bitcell alone, as in the bitcell read-current testbench: wordline high, both bitlines at VDD, current averaged 0.75 to 1.2 ns after the wordline rises. At tt it is 18.3 uA for the nominal cell, 3.4 uA at 139 kOhm and 0.48 uA at 1.9 MOhm. Above about 10 MOhm it settles near 0.23 uA, which is mostly the charging of the cell's own nodes, since less than 10 nA can then flow through the resistor to VSS.

## The testbench

benches/search/screen.py is a command bench of signoff/parts/screen.toml. It writes a copy of the array into its run folder, typed out by the logic of cells/gen_array.py with the weak cells swapped in, and simulates it with cells/sram32x8.sp and the corner's cells (extracted slice). cells/array.sp is never changed.

The weak cells are the 16 cells of row 15, the row farthest from the decoder. Word 30 (the even columns) holds 0xFF and word 31 (the odd columns) holds 0x00, so both polarities are read through the same 8 slices, and each bit of a word has its own resistance. One read of a word thus gives 8 answers, since the 8 slices are identical without mismatch. Row 14 holds the nominal words 28 (0x00) and 29 (0xFF) on the same columns. The array starts from .ic as the checkerboard, and every read expects the complement of the read before it.

| run | reads | resistances |
| --- | --- | --- |
| 1 | 28, 30, 31, 29 in normal mode, then 31, 30, 28, 29 in margin mode | 10 kOhm to 100 MOhm in 8 steps of 3.7x, bit 0 lowest |
| 2 and 3 | 28, then 30 and 31 in normal mode, then 30 and 31 in margin mode | bits 0 to 3 spread evenly in log R inside the normal-mode bracket, bits 4 to 7 inside the margin-mode bracket |

Every slice's sense amplifier carries a 15 mV offset against reading 0, three sigmas of the 5.0 mV design: in a copy of the corner's netlist, a source in series with the gates of the DL side of the extracted input pair (the four fingers whose nets are DL, the tail and the DL-side inner node) makes that side see DL plus 15 mV. Without it the symmetric slice decides within about 0.1 mV of zero, and no resistance up to 100 MOhm made a normal read fail (failure note The screen found no normal-mode threshold on the symmetric slice). Word 31 (every bit 0) therefore fails first, and word 30 is helped by the same 15 mV.

A bit reads right when DOUT is within 10% of the expected rail 50 ps before the next rising edge. SAE must rise exactly once in every read. A mode's threshold is the largest resistance that still reads right, taken from the polarity that fails at the lower resistance. The last bracket around each threshold is 1.054 wide in resistance. Each run also prints the data-line differential at SAE for every weak bit.

## Results

| figure | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| normal-mode threshold | 4.72 MOhm | 4.03 MOhm | 5.53 MOhm |
| margin-mode threshold | 3.27 MOhm | 2.94 MOhm | 3.10 MOhm |
| margin over normal, resistance | 0.69 | 0.73 | 0.56 |
| nominal read current | 18.3 uA | 12.9 uA | 21.2 uA |
| read current at the normal-mode threshold | 0.323 uA (1.76%) | 0.230 uA (1.78%) | 0.432 uA (2.03%) |
| read current at the margin-mode threshold | 0.370 uA (2.02%) | 0.264 uA (2.05%) | 0.522 uA (2.46%) |
| margin over normal, read current | 1.15 | 1.15 | 1.21 |
| nominal bits failed | 0 | 0 | 0 |
| weak cells flipped | 0 | 0 | 0 |
| passes above a first failure | 0 | 0 | 0 |
| CPU time | 188 s | 200 s | 184 s |

At every corner the weakest cell that reads right in normal mode fails in margin mode, and no nominal bit failed. Only word 31 (cells holding 0, against the offset) fails. Word 30 read right up to 100 MOhm in both modes at all three corners.

The tt figures come from `signoff sim signoff/sram32x8.toml screen --corner tt`, and ss_cold and ff_hot from `make screen-corners` (run build/screen/corners), both on commit 531bf18. CI holds the tt figures in four rows:

| row | figure | limit | tt |
| --- | --- | --- | --- |
| screen_normal_threshold_tt | read current at the normal-mode threshold, share of nominal | at most 25% | 1.76% |
| screen_margin_threshold_tt | read current at the margin-mode threshold, share of nominal | at most 50% | 2.02% |
| screen_order_tt | margin-mode threshold resistance over normal-mode | at most 0.948 (1/1.054) | 0.69 |
| screen_nominal_bits_tt | wrong nominal bits, both modes | 0 | 0 |

## What the thresholds mean

Even with 15 mV against it, a read only fails once the weak cell's differential at SAE has fallen to about 15 mV. That takes megaohms, where the cell gives about 2% of its nominal read current and that current mostly charges its own nodes. In this region the two thresholds are about 1.4 times apart in resistance but only 15% apart in the bitcell's read current, because the differential at SAE keeps falling with the resistance while the bitcell's averaged current hardly moves. The figures show the ordering of the two modes and where a column at three offset sigmas fails; a column with less offset fails at a weaker cell still.

For a comparison with the model, the differential at SAE against the weak cell's read current is the more useful record. At tt (first run, word 31, the failing polarity; the differential is DL - DLB on the lines, without the offset):

| resistance | read current | differential, normal mode | differential, margin mode | margin over normal |
| --- | --- | --- | --- | --- |
| 10 kOhm | 13.4 uA | 132.8 mV | 61.3 mV | 0.46 |
| 37 kOhm | 8.0 uA | 84.1 mV | 40.3 mV | 0.48 |
| 139 kOhm | 3.4 uA | 47.0 mV | 25.8 mV | 0.55 |
| 518 kOhm | 1.22 uA | 31.7 mV | 20.2 mV | 0.64 |
| 1.9 MOhm | 0.48 uA | 23.8 mV | 18.2 mV | 0.76 |
| 7.2 MOhm | 0.29 uA | 11.4 mV | 10.9 mV | 0.95 |
| 27 MOhm | 0.24 uA | 4.3 mV | 2.7 mV | |
| 100 MOhm | 0.23 uA | 2.0 mV | 0.2 mV | |

Down to about 8 uA the margin-mode differential stays near 45% of the normal one, as the model's I_cell (t - t0) / C_BL assumes, and at 3.4 uA it is already 55%. Below that the differential no longer scales with the bitcell's averaged current; we have not separated the causes. A model that compares that differential with an offset will therefore agree with the transistors down to about 8 uA (about 40 mV in margin mode), and not at these thresholds.

## Against the model

The self-test testbench searches the same two thresholds on the model at its typed-in tt parameters (commit 55a019f), with a cell current planted through set_cell_current and no planted offset (`make bist`, the log build/bist/run/bist_tb.log). A read of a 0 fails in normal mode below 0.058 uA and in margin mode below 0.127 uA. These are not comparable with the thresholds above: the model carries only the slice's systematic offset of -0.08 mV, where the screen testbench carries 15 mV, and we have not run the model with a planted 15 mV offset. The model keeps dv = I_cell (t - t0) / C_BL down to zero current, with the ratio of the two windows fixed at about 45%, while on transistors the ratio rises towards 1 below about 3 uA. The testbench's pattern also differs from this one (March words, not the checkerboard of row 15), which moves the model's cross-column term. The model agrees with the transistors where a screen on silicon works, at currents that leave a few offset sigmas of differential.
