# sram32x8 datasheet

sram32x8 is a 32 x 8 single-port 6T SRAM on IHP SG13G2 (sg13_lv devices only), 1.08 V to 1.32 V, -40 C to 105 C. An access starts at the rising edge of CLK and the array precharges while CLK is low. TM = 1 selects the early sense-enable tap for margin testing.

The column slice (precharges, mux, write driver, sense amplifier, SR latch and output buffer) and the bitcell are drawn. Every macro figure below is simulated with the extracted slice (capacitance only) in all 8 columns and the array, decoder, control and chain as transistor schematics, whose wire loads come from the drawn bitcell. Each figure says whether it comes from the model, the schematic or the extracted slice. Unless a row says otherwise, the transistor figures are from `signoff sim signoff/sram32x8.toml BENCH` runs on commit 4f9e60b (signoff 1.6c, ngspice 45): the read bench at the five corners, the offset bench with 40 samples at tt, and the model bench and screen bench as each section says. The model's figures come from the model bench of the same configuration (doc/model.md). The CI run of commit d8ce578 (`bash .ci/run` on a clean clone, SIGNOFF OPEN with the rows on signoff/pending) gave the same figures.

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

Inputs are captured by latches that close at the rising edge and stay closed while the replica wordline is up. Setup and hold were measured on the whole macro with the extracted slice, by moving each input towards the edge from both sides until a write or a read failed (`make setup-hold`, doc/setup_hold.md). Times run from the input's 50% crossing to CLK's, at the sources ahead of 1 kOhm (CLK 200 Ohm) with 50 ps edges. A negative hold means that the input may change that long before the edge. Each figure is the smallest skew that passed, with about 20 ps of resolution.

| input | setup, ss_cold | setup, fs_cold | hold, ss_cold | hold, fs_cold |
| --- | --- | --- | --- | --- |
| A0 to A4 | 0.22 ns | 0.10 ns | -0.14 ns | -0.04 ns |
| DIN0 to DIN7 | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| WE | 0.22 ns | 0.12 ns | -0.16 ns | -0.06 ns |
| TM | 0.18 ns | 0.10 ns | -0.12 ns | -0.04 ns |

These were measured on commit 9b16c27 and not rerun after the taps and the sense amplifier's resets changed. So every input needs 0.22 ns of setup, and any driver with a positive clock-to-output delay meets hold. The self-test controller's flow uses 0.22 ns and -0.04 ns as its output constraints.

## Read

Access is taken from CLK at 50% to every DOUT bit at 50% into 10 fF and a register input, for both edges. The bitline differential is read at the sense-amplifier inputs (DL, DLB) when SAE crosses 50%, on all 8 bits and both polarities, and the margin ratio bit by bit. All figures in this table are from the read bench with the extracted slice.

| corner | access (ns) | normal differential (mV) | margin over normal | wordline open after SAE (ns) | read energy (pJ) |
| --- | --- | --- | --- | --- | --- |
| tt, 1.20 V, 27 C | 1.777 to 1.885 | 164 to 165 | 44.7% to 44.9% | 0.067 to 0.070 | 2.50 |
| ss_cold, 1.08 V, -40 C | 2.784 to 2.956 | 201 to 202 | 47.9% to 48.0% | 0.109 to 0.112 | 1.95 |
| ff_hot, 1.32 V, 105 C | 1.419 to 1.496 | 138 to 140 | 40.9% | 0.045 to 0.048 | 3.44 |
| sf_hot, 1.08 V, 105 C | 2.435 to 2.568 | 134 to 137 | 43.0% | 0.084 to 0.086 | 2.03 |
| fs_cold, 1.32 V, -40 C | 1.360 to 1.439 | 193 to 200 | 46.5% to 47.7% | 0.054 to 0.056 | 3.09 |
| limit | 2.0 at tt, 3.5 everywhere | at least 90 | 35% to 55% | own row, at most 0.15 | at most 1.2 at tt |

The accessed cells' high nodes dip by at most 4.5% of VDD and their low nodes rise by at most 4.4% during a read, and the high data line dips by at most 31% (own rows, every corner). No data line or bitline goes more than 43 mV above VDD in a read cycle (own row read_line_over_vdd, at most 50 mV; 37 mV at tt, 43 mV at ff_hot). At ss, 1.08 V and 105 C, a crossing outside the sign-off corners, the read gave 2.98 ns of access, 127 mV and a ratio of 41.8% to 42.3% on an earlier revision, before the taps moved (doc/crossings.md); it was not rerun.

The normal differential at tt lies in its designed window of 150 to 250 mV (own row dv_normal_window_tt). The normal tap was placed for 164 mV and not more: a tap that gave 188 mV took the access at tt to 1.954 ns against its 2.0 ns limit (doc/sense_amp.md, Reset).

The read energy is integrated over one whole 10 ns read cycle, precharge included, and misses the limit, which is out of reach with the specification's untrimmed StrongARM at its offset: the blocks' floors add to about 1.9 pJ. The split by block, the fifteen attempts and the floor are in doc/energy.md. The sense amplifiers take about 1.22 pJ of it.

![A normal and a margin-mode read at tt](read_tt.png)

The plot (doc/plot_read.py, from the read deck at tt of the read bench run on commit 4f9e60b) shows a read of 0x00 in each mode. The wordline falls shortly after SAE. Both data lines keep falling for about a nanosecond after SAE, by about 0.3 V in the plotted reads, while the StrongARM regenerates and the mux is still open.

![Normal differential and margin ratio at each corner](differential_corners.png)

The second plot (doc/plot_figures.py, from the same read bench run) gives every bit's normal differential and margin ratio at the five corners, with the 90 mV floor, the designed 150 to 250 mV window at tt and the 35% to 55% band.

![Read energy by block at tt against its budget](energy_split.png)

The energy plot shows the split of attempt 15 from doc/energy.md (schematic slices) against each block's budget line.

## Model

The real-number model (model/sram32x8_model.sv) adds the clock-to-wordline delay, the selected tap's time after the replica wordline, the tap-to-SAE delay, the sense amplifier's delay at the differential it sees and the output stage. The differential grows as I_cell (t - t0) / C_BL. Every parameter comes from block simulations at the corner in the same run, and the model bench compares the model with a short transistor read of the whole macro (extracted slice) at that corner. From `signoff sim signoff/sram32x8.toml model` at each corner on commit 4f9e60b, sf_hot with the weights deck of commit 531bf18 (doc/model.md):

| corner | access, model | access, transistors | error (limit 10%) | margin ratio, model | margin ratio, transistors | margin differential error | cell current | C_BL |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 1.916 ns | 1.887 ns | 1.54% | 45.5% to 45.7% | 44.9% to 46.2% | 4.45% | 18.31 uA | 51.1 fF |
| ss_cold | 2.902 ns | 2.920 ns | 0.61% | 50.3% to 50.4% | 48.6% to 49.4% | 2.08% | 12.90 uA | 52.7 fF |
| ff_hot | 1.544 ns | 1.487 ns | 3.80% | 41.6% to 41.8% | 39.8% to 43.4% | 2.38% | 21.22 uA | 50.6 fF |
| sf_hot | 2.577 ns | 2.571 ns | 0.21% | 45.5% to 45.7% | 41.7% to 42.0% | 5.04% | 10.59 uA | 50.8 fF |
| fs_cold | 1.465 ns | 1.435 ns | 2.08% | 46.0% to 46.2% | 46.5% to 47.0% | 3.76% | 29.15 uA | 51.5 fF |

The model bench's own transistor read (four reads of row 15 at a 7 ns period) differs from the read bench's reads, so its access and ratios differ a little from the read table above. The model's margin ratio at tt is also held to the early tap's designed 40% to 50% (own row model_margin_window_tt), which catches a chain slip that moves the model and the transistors together.



## Margin mode on a tester

Read the array once with TM = 0 and once with TM = 1. In margin mode the sense amplifier fires with 40.9% to 48.0% of the normal differential at the five corners (44.7% to 44.9% at tt), so a column whose cell current or sense-amplifier offset leaves less than about half the normal window reads wrong only in margin mode. A column that fails in margin mode and passes in normal mode has a weak cell or a poor sense amplifier. The self-test controller below runs March C- with TM = 1 and reports the first failing address, and a read of that word with TM = 0 tells a weak column from a hard fault.

The screen testbench shows this on transistors (extracted slice). It weakens the cells of the far row by a resistance in their pull-down path and raises it until each mode fails, with every sense amplifier at three sigmas of offset (15 mV) against the weak read (doc/margin_screen.md). Commit 531bf18:

| corner | normal mode fails above | margin mode fails above | ratio | nominal bits failed | source |
| --- | --- | --- | --- | --- | --- |
| tt | 4.72 MOhm (0.323 uA, 1.76% of nominal) | 3.27 MOhm (0.370 uA) | 0.69 | 0 | screen bench, the CI rows |
| ss_cold | 4.03 MOhm (0.230 uA) | 2.94 MOhm (0.264 uA) | 0.73 | 0 | `make screen-corners` |
| ff_hot | 5.53 MOhm (0.432 uA) | 3.10 MOhm (0.522 uA) | 0.56 | 0 | `make screen-corners` |

At every corner the weakest cell that reads in normal mode fails in margin mode, and no nominal cell fails either mode. The thresholds lie where the weak cell gives about 2% of its nominal current, because below about 3 uA the differential at SAE no longer scales with the cell's averaged current: its own nodes' charge keeps about 15 mV on the lines in normal mode down to about 0.3 uA. A column with less offset fails at a weaker cell still.

## Write and function

The pattern bench writes a physical checkerboard (each word 0x00 or 0xFF) to all 32 words at 100 MHz and reads it back, then writes the inverse to the 16 words with A0 = 0 and reads those back, so 384 bits are compared. Every read expects the complement of the read before it, and every cell starts from the complement of the first value written to it. At all five corners it read 384 bits with 0 errors, with the extracted slice.

## Sense amplifier offset

Input-referred offset of the extracted column slice, untrimmed, by a binary search of the bitline differential that flips the decision, with the data lines floating from a precharged level and a real discharge: sigma 4.90 mV over 40 mismatch samples at tt, against the 6 mV limit, with a mean of -1.68 mV. The stretch target of 4 mV is not met. The schematic slice gave 3.95 mV with the 1/1 um tail and 3.89 mV with the 0.5/0.5 um tail (doc/sense_amp.md). The input pair was sized from our own A_VT fit (doc/avt_fit.md).

A command run has no mismatch models, so the model bench predicts the sigma at each corner from our A_VT fit and the input-referred weight of every sense-amplifier device, simulated at that corner (doc/model.md). At tt the prediction is 5.82 mV against the 4.90 mV measured, inside the own row model_offset_prediction_tt (4.15 to 6.51 mV, the 95% interval of the true sigma about the 5.07 mV that 40 samples gave on commit 9b16c27).

| corner | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| offset sigma, predicted (model bench) | 5.82 mV | 5.06 mV | 6.83 mV | 5.61 mV | 6.07 mV |
| systematic offset, nominal extracted slice | -0.08 mV | -0.92 mV | 0.42 mV | 0.50 mV | -0.49 mV |
| offset sigma, 40 samples (offset bench) | 4.90 mV | | | | |

The prediction passes 6 mV at ff_hot and fs_cold, where the latch NMOS reach the input with weights of 1.81 and 1.64 against 1.51 at tt. The specification sets the offset at typical only.

![Offset of the 40 samples at tt](offset_tt.png)

The histogram (doc/plot_figures.py) is from the offset bench run of commit 4f9e60b (`signoff sim signoff/sram32x8.toml offset --corner tt --samples 40`).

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
| column slice, drawn | 5.60 x 56.235 um | 314.9 um2 |
| array and 8 slices, from the drawn pitches | 44.8 x 119.7 um | 5,360 um2 |
| macro, estimate | | about 7,400 um2 |

The macro estimate adds about 2,000 um2 for the 515 transistors of the decoder, control and chain, at the drawn slice's density of 3.9 um2 a transistor. Those blocks are not drawn. The self-test controller, through the stock flow, is 3,242 um2 of standard cells on a 15,851 um2 die of its own (doc/flow.md).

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
