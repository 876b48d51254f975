# sram32x8 datasheet

sram32x8 is a 32 x 8 single-port 6T SRAM on IHP SG13G2 (sg13_lv devices only), 1.08 V to 1.32 V, -40 C to 105 C. An access starts at the rising edge of CLK and the array precharges while CLK is low. TM = 1 selects the early sense-enable tap for margin testing.

Every block is drawn: the bitcell, the column slice (precharges, mux, write driver, sense amplifier, SR latch and output buffer), the row decoder with its replica row, the SAE chain and control. Most macro figures below are simulated with the extracted slice (capacitance only) in all 8 columns and the extracted decoder, chain and control, with the array as a transistor schematic whose bitline and wordline wire comes from the extracted assembled macro and is lumped to ground. The whole extracted macro, drawn array included, is simulated too (signoff/sram32x8_assembled.toml), and gives the read table's access, differential and margin ratio at tt, ss_cold and ff_hot. Each figure says whether it comes from the model, the schematic or the extracted layout. The read, model, screen and pattern figures are from runs of commit d63d50d, as each section says, and the offset figures from the CI run of commit 984b82e, whose slice is the same (`bash .ci/run` on a clean clone, SIGNOFF OPEN with the rows on signoff/pending). The model's figures come from the model bench (doc/model.md).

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
WL     _______/‾‾‾‾‾‾‾‾\_________________________   falls at the kill, 0.06 to 0.15 ns after SAE
SAE    ______________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________   held by the done latch until CLK falls
DOUT   XXXXXXXXXXXXXXXXXXXX< new data >>>>>>>>>>>   held to the next read
```

Inputs are captured by latches that close at the rising edge and stay closed while the replica wordline is up. Setup and hold were measured on the whole macro with the extracted slice, by moving each input towards the edge from both sides until a write or a read failed (`make setup-hold`, doc/setup_hold.md). Times run from the input's 50% crossing to CLK's, at the sources ahead of 1 kOhm (CLK 200 Ohm) with 50 ps edges. A negative hold means that the input may change that long before the edge. Each figure is the smallest skew that passed, with about 20 ps of resolution.

| input | setup, ss_cold | setup, fs_cold | hold, ss_cold | hold, fs_cold |
| --- | --- | --- | --- | --- |
| A0 to A4 | 0.22 ns | 0.10 ns | -0.14 ns | -0.04 ns |
| DIN0 to DIN7 | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| WE | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| TM | 0.18 ns | 0.10 ns | -0.12 ns | -0.04 ns |

These were measured with the periphery as schematics (commit 105fe3a gave the same figures as 9b16c27). On the drawn periphery (`make setup-hold` on commit 08f682c) data, write enable and test mode need at most 0.42 ns of setup, but the row address A1 to A4 found no passing setup on a read at ss_cold within 0.78 ns and needs 0.46 ns at fs_cold, so the address setup of the drawn macro is not known yet and is listed on signoff/pending (doc/setup_hold.md). Hold is met with any positive clock-to-output delay at both corners. The self-test controller's flow still uses 0.22 ns and -0.04 ns as its output constraints.

## Read

Access is taken from CLK at 50% to every DOUT bit at 50% into 10 fF and a register input, for both edges. The bitline differential is read at the sense-amplifier inputs (DL, DLB) when SAE crosses 50%, on all 8 bits and both polarities, and the margin ratio bit by bit.

The first table is the whole extracted macro, drawn array included (`signoff run signoff/sram32x8_assembled.toml` on commit d63d50d, whose configuration still read solid rows at ff_hot; CI reads them at ss_cold only). On the drawn array the bits differ with their neighbours' data and their place in the array, so the macro is read under two data backgrounds, each word once in normal and then in margin mode: the checkerboard (words 31 and 30) and solid rows (row 15 all 0 and every other row all 1, as March C- leaves the array; words 31 and 28).

| corner | background | access (ns) | normal differential (mV) | margin over normal | wordline open after SAE (ns) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | checkerboard | 1.790 to 1.897 | 246 to 248 | 46.2% to 47.8% | 0.080 to 0.081 |
| ss_cold, 1.08 V, -40 C | checkerboard | 2.755 to 2.928 | 273 to 275 | 51.5% to 52.4% | 0.128 to 0.130 |
| ss_cold | solid rows | 2.765 to 2.949 | 209 to 276 | 50.5% to 51.9% | 0.128 to 0.130 |
| ff_hot, 1.32 V, 105 C | checkerboard | 1.405 to 1.480 | 209 to 210 | 41.4% to 43.3% | 0.058 |
| ff_hot | solid rows | 1.411 to 1.491 | 154 to 207 | 42.2% to 43.7% | 0.058 |
| limit | | 2.0 at tt, 3.5 everywhere | at least 90 | 35% to 55% | at most 0.15 (own row of the read bench) |

The checkerboard gives the larger differential on the inner bits. Each column's bitline runs beside the next column's complement line with 4.7 fF between them, and under the checkerboard both of them discharge in the same read, while under solid rows the discharging line runs beside a line that stays high. The edge bits 0 and 7 have a neighbour on one side only, so they read up to 66 mV above the others under solid rows, and their margin ratio lies within 1.3 points of the other bits'.

The second table is the macro's read bench (`signoff sim signoff/sram32x8.toml read` on commit d63d50d), with the slices, decoder, chain and control extracted, and it adds sf_hot, fs_cold and the read energy. It reads the checkerboard in a schematic array whose bitline wire is lumped to ground, so every bit reads alike. On the drawn array the bits differ with their neighbours' data and position, as the first table shows.

| corner | access (ns) | normal differential (mV) | margin over normal | wordline open after SAE (ns) | read energy (pJ) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 1.797 to 1.903 | 201 to 202 | 45.7% to 45.8% | 0.080 to 0.081 | 3.22 |
| ss_cold, 1.08 V, -40 C | 2.769 to 2.935 | 230 to 231 | 49.4% to 49.5% | 0.128 to 0.130 | 2.56 |
| ff_hot, 1.32 V, 105 C | 1.417 to 1.491 | 170 to 171 | 41.1% to 41.2% | 0.058 to 0.059 | 4.23 |
| sf_hot, 1.08 V, 105 C | 2.403 to 2.540 | 156 to 157 | 43.6% to 43.7% | 0.104 to 0.105 | 2.57 |
| fs_cold, 1.32 V, -40 C | 1.384 to 1.466 | 246 to 247 | 47.0% to 47.2% | 0.063 to 0.064 | 3.99 |
| limit | 2.0 at tt, 3.5 everywhere | at least 90 | 35% to 55% | own row, at most 0.15 | at most 1.2 at tt |

On the read bench the accessed cells' high nodes dip by at most 5.0% of VDD and their low nodes rise by at most 4.4% during a read, and the high data line dips by at most 30% (own rows, every corner). No data line or bitline goes more than 42 mV above VDD in a read cycle (own row read_line_over_vdd, at most 50 mV; 37 mV at tt, 41 mV at fs_cold). At ss, 1.08 V and 105 C, a crossing outside the sign-off corners, the read gave 3.007 to 3.175 ns of access, 169 mV and a ratio of 44.7% to 48.5% on commit 08f682c, before the early tap moved to the replica wordline (doc/crossings.md), the slowest condition we ran.

The normal differential at tt on the read bench lies in its designed window of 150 to 250 mV (own row dv_normal_window_tt). The checkerboard on the drawn array gives up to 248 mV at tt, near the window's top. The normal tap sits on stage 8 behind a 0.15u NAND and the early tap on the replica wordline itself, which keeps the drawn macro's margin ratio 2.6 points under 55% at ss_cold, and the access at tt keeps 0.10 ns to its limit (doc/failures/margin-ratio-drawn-macro.md).

The read energy is integrated over one whole 10 ns read cycle, precharge included, and misses the limit, which is out of reach with the specification's untrimmed StrongARM at its offset. The drawn periphery's wire added about 0.7 pJ to the 2.50 pJ that the extracted slices gave with the other blocks as schematics. The split by block, the fifteen attempts and the floor are in doc/energy.md.

![A normal and a margin-mode read at tt](read_tt.png)

The plot (doc/plot_read.py, from the read deck at tt of `signoff sim signoff/sram32x8.toml read` on commit d63d50d) shows a read of 0x00 in each mode. The wordline falls shortly after SAE. Both data lines keep falling for about a nanosecond after SAE, by about 0.3 V in the plotted reads, while the StrongARM regenerates and the mux is still open.

![Normal differential and margin ratio at each corner](differential_corners.png)

The second plot (`doc/plot_figures.py --no-offsets` on the runs of commit d63d50d above) gives every bit's normal differential and margin ratio on the read bench at the five corners, and on the drawn macro under both backgrounds at its three, with the 90 mV floor, the designed 150 to 250 mV window at tt and the 35% to 55% band.

![Read energy by block at tt against its budget](energy_split.png)

The energy plot shows the split of attempt 15 from doc/energy.md (schematic slices) against each block's budget line.

## Model

The real-number model (model/sram32x8_model.sv) adds the clock-to-wordline delay, the selected tap's time after the replica wordline, the tap-to-SAE delay, the sense amplifier's delay at the differential it sees and the output stage. The differential grows as I_cell (t - t0) / C_BL. Every parameter comes from block simulations at the corner in the same run, on the extracted decoder, chain, control and slice, and the model bench compares the model with a short transistor read of the whole macro at that corner. From `signoff sim signoff/sram32x8.toml model` on commit d63d50d (doc/model.md):

| corner | access, model | access, transistors | error (limit 10%) | margin ratio, model | margin ratio, transistors | margin differential error | cell current | C_BL |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.929 ns | 1.900 ns | 1.55% | 45.8% to 45.9% | 46.6% to 46.8% | 1.73% | 18.31 uA | 53.5 fF |
| ss_cold | 2.959 ns | 2.980 ns | 0.69% | 49.6% | 49.5% to 51.7% | 1.07% | 12.90 uA | 55.9 fF |
| ff_hot | 1.530 ns | 1.488 ns | 2.78% | 41.0% to 41.1% | 40.5% to 41.0% | 1.48% | 21.22 uA | 52.8 fF |
| sf_hot | 2.578 ns | 2.529 ns | 1.96% | 44.2% to 44.3% | 44.4% to 45.0% | 2.17% | 10.59 uA | 53.0 fF |
| fs_cold | 1.485 ns | 1.454 ns | 2.13% | 47.0% to 47.1% | 49.1% to 49.2% | 0.73% | 29.15 uA | 54.0 fF |

The model bench's own transistor read (four reads of row 15 at a 7 ns period) differs from the read bench's reads, so its access and ratios differ a little from the read table above. The model's margin ratio at tt is also held to the early tap's designed 40% to 50% (own row model_margin_window_tt, 45.9% here), which catches a chain slip that moves the model and the transistors together.



## Margin mode on a tester

Read the array once with TM = 0 and once with TM = 1. In margin mode the sense amplifier fires with 41.4% to 52.4% of the normal differential on the drawn macro at tt, ss_cold and ff_hot, under the checkerboard and under solid rows (46.2% to 47.8% at tt), and with 43.6% to 47.2% on the read bench at sf_hot and fs_cold, so a column whose cell current or sense-amplifier offset leaves less than about half the normal window reads wrong only in margin mode. A column that fails in margin mode and passes in normal mode has a weak cell or a poor sense amplifier. The self-test controller below runs March C- with TM = 1 and reports the first failing address, and a read of that word with TM = 0 tells a weak column from a hard fault.

The screen testbench shows this on transistors. It weakens the cells of the far row by a resistance in their pull-down path and raises it until each mode fails, with every sense amplifier at three sigmas of offset (15 mV) against the weak read (doc/margin_screen.md). The tt row is from `signoff sim signoff/sram32x8.toml screen` on commit d63d50d, with the drawn periphery; the other two are from `make screen-corners` on commit 531bf18, with the periphery as schematics, and were not rerun.

| corner | normal mode fails above | margin mode fails above | ratio | nominal bits failed | source |
| --- | --- | --- | --- | --- | --- |
| tt | 4.98 MOhm (0.317 uA, 1.73% of nominal) | 3.45 MOhm (0.362 uA) | 0.69 | 0 | screen bench, commit d63d50d |
| ss_cold | 4.03 MOhm (0.230 uA) | 2.94 MOhm (0.264 uA) | 0.73 | 0 | `make screen-corners`, commit 531bf18 |
| ff_hot | 5.53 MOhm (0.432 uA) | 3.10 MOhm (0.522 uA) | 0.56 | 0 | `make screen-corners`, commit 531bf18 |

At every corner the weakest cell that reads in normal mode fails in margin mode, and no nominal cell fails either mode. The thresholds lie where the weak cell gives about 2% of its nominal current, because below about 3 uA the differential at SAE no longer scales with the cell's averaged current: its own nodes' charge keeps about 15 mV on the lines in normal mode down to about 0.3 uA. A column with less offset fails at a weaker cell still.

## Write and function

The pattern bench writes a physical checkerboard (each word 0x00 or 0xFF) to all 32 words at 100 MHz and reads it back, then writes the inverse to the 16 words with A0 = 0 and reads those back, so 384 bits are compared. Every read expects the complement of the read before it, and every cell starts from the complement of the first value written to it. At all five corners it read 384 bits with 0 errors, with the slices, decoder, chain and control extracted (`signoff sim signoff/sram32x8.toml pattern` on commit d63d50d).

## Sense amplifier offset

Input-referred offset of the extracted column slice, untrimmed, by a binary search of the bitline differential that flips the decision, with the data lines floating from a precharged level and a real discharge: sigma 4.90 mV over 40 mismatch samples at tt, against the 6 mV limit, with a mean of -1.68 mV. The stretch target of 4 mV is not met. The schematic slice gave 3.95 mV with the 1/1 um tail and 3.89 mV with the 0.5/0.5 um tail (doc/sense_amp.md). The input pair was sized from our own A_VT fit (doc/avt_fit.md).

A command run has no mismatch models, so the model bench predicts the sigma at each corner from our A_VT fit and the input-referred weight of every sense-amplifier device, simulated at that corner (doc/model.md). At tt the prediction is 5.82 mV against the 4.90 mV measured, inside the own row model_offset_prediction_tt (4.15 to 6.51 mV, the 95% interval of the true sigma about the 5.07 mV that 40 samples gave on commit 9b16c27).

| corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| offset sigma, predicted (model bench) | 5.82 mV | 5.07 mV | 6.84 mV | 5.62 mV | 6.09 mV |
| systematic offset, nominal extracted slice | -0.08 mV | -0.92 mV | 0.42 mV | 0.50 mV | -0.49 mV |
| offset sigma, 40 samples (offset bench) | 4.90 mV | | | | |

The prediction passes 6 mV at ff_hot and fs_cold, where the latch NMOS reach the input with weights of 1.81 and 1.64 against 1.51 at tt. The specification sets the offset at typical only.

![Offset of the 40 samples at tt](offset_tt.png)

The histogram (doc/plot_figures.py) is from the offset bench in the CI run of commit 984b82e, which gave the same 40 samples as the run of commit 4f9e60b (`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40`).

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

The macro is 84.8 um x 120.475 um, 10,216 um2 (signoff/sram32x8_assembled.toml, figure sram32x8.area_um2), including a 0.8 um band under the lower edge for the write-data straps and the pins. Each block's area is its bounding box in the assembly (printed by layout/sram32x8.py), and each drawn cell's own configuration gives the same figure.

| part | size | area |
| --- | --- | --- |
| bitcell | 2.80 x 3.965 um | 11.10 um2 |
| array, 16 x 16 bitcells | 44.8 x 63.44 um | 2,842.1 um2 |
| column slice (one bit, two columns) | 5.60 x 56.235 um | 314.9 um2 |
| 8 column slices | 44.8 x 56.235 um | 2,519.3 um2 |
| row decoder with replica row | 21.9 x 63.365 um | 1,387.7 um2 |
| SAE chain | 6.0 x 27.365 um | 164.2 um2 |
| control, an L around the chain | 40.0 x 56.235 um | 2,249.4 um2 |
| macro | 84.8 x 120.475 um | 10,216.3 um2 |

The estimate before the periphery was drawn was about 7,400 um2. Control came out at almost twice its 16 um x 56 um corner, because fifteen input latches take their inputs from the lower edge at a 0.6 um pin pitch and its tap logic needed room near the chain. The self-test controller, through the stock flow, is 3,242 um2 of standard cells on a 15,851 um2 die of its own (doc/flow.md).

The abstract for placement, build/layout/sram32x8.lef, is written by the same script as the GDS: the outline, every pin on its metal (the inputs and DOUT on Metal2 at the lower edge, VDD and VSS on Metal4 straps), and obstructions on Metal1 to Metal5. Neither file is committed; `make layout` writes both.

![The assembled macro](sram32x8.png)

![The drawn bitcell](bitcell.png)

![The drawn column slice](column_slice.png)

## Self-test

The March C- controller (rtl/sram32x8_bist.sv) runs {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over the 32 words, 320 operations with TM = 1, and compares each read at the next rising edge. While it runs it drives the macro's inputs through a 2:1 mux in place of the functional ones. A run takes 321 cycles (3.21 us at 100 MHz). doc/bist.md has the timing and the testbench.

| port | direction | meaning |
| --- | --- | --- |
| clk, rst_n | in | the macro's CLK and an asynchronous reset, active low |
| start | in | sampled at a rising edge while idle, begins a run |
| done, fail | out | the run has ended; a read differed from its expected word |
| fail_addr[4:0] | out | the address of the first failing read |
| addr, din, we, tm | in | functional inputs, passed to the macro while no run is active |
| mem_addr, mem_din, mem_we, mem_tm | out | to the macro's A0 to A4, DIN, WE and TM |
| mem_dout[7:0] | in | from the macro's DOUT |

On a tester: hold rst_n low for a cycle, pulse start, wait for done (or 321 cycles) and read fail and fail_addr. fail = 0 passes. fail_addr names the word, a margin-mode read of it gives the bit b, and the cell is in column 2b + A0 of row A4 to A1.

| figure | limit | result | source |
| --- | --- | --- | --- |
| failed checks of the self-checking testbench, six cases of planted weak cells and offsets | 0 | 0 | model, Icarus |
| outputs unknown after reset | 0 | 0 | Icarus |
| the same two on the routed netlist | 0 | 0, 0 | gate level, Icarus |
| route violations, stock flow at 100 MHz | 0 | 0 | OpenROAD |
| setup and hold slack, slow corner, 5% derate | at least 0 | 5.383 ns, 0.306 ns | OpenSTA |
| setup and hold slack, fast corner, 5% derate | at least 0 | 6.389 ns, 0.092 ns | OpenSTA |
