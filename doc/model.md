# Real-number model of the macro

The model (model/sram32x8_model.sv) is a behavioural SystemVerilog copy of the macro for benches that are too long for transistors, chiefly the March C- self-test bench. It stores what is written, and for each read it works out the bitline differential of every bit, decides whether the sense amplifier reads it correctly, and drives DOUT at the access time that the block delays add up to. All of its parameters come from block simulations at one corner, which the model bench runs in every CI run at every corner and then checks against a short transistor read of the whole macro.

## Ports and hooks

The ports are those of the macro without supplies.

| port | direction | meaning |
| --- | --- | --- |
| CLK | in | inputs are captured at the rising edge |
| ADDR[4:0] | in | ADDR[4:1] is the row, bit b lives in physical column 2b + ADDR[0] |
| DIN[7:0] | in | write data |
| WE | in | 1 writes (DOUT holds), 0 reads |
| TM | in | 1 fires the sense amplifiers from the early tap (margin mode) |
| DOUT[7:0] | out | read data, X before the first read, held between reads |

The array starts unknown, and a read of an unwritten cell gives X on that bit. Two tasks plant faults, and three variables report the last read.

| name | kind | meaning |
| --- | --- | --- |
| set_cell_current(row, column, amps) | task | read current of one cell (row 0 to 15, physical column 0 to 15) |
| set_offset(bit_index, volts) | task | extra offset of one bit's sense amplifier, signed, added to the corner's systematic offset |
| access_ns | real | access of the last read, worst bit |
| dv_mv[0:7] | real | signed differential of each bit at SAE in the last read, positive toward reading 1 |
| window_last_ns | real | wordline 50% to SAE 50% of the last read |

Every cell starts at the corner's cell current. A planted current is kept even when the task is called at time 0, before the model has read its parameters. The parameters are read at time 0 from the key-value file given by `+sram_params=FILE`. A missing file, a missing key, a line that does not parse or a key the model does not know stops the simulation with $fatal. Without the plusarg the model uses its typed-in tt figures, each commented with the deck it came from.

## Equations

A read's access time is the sum of the block delays

    access = t_clk_wl + t_wlr + t_tap(TM) + d + t_sense(|dv - offset|) + t_out

where t_clk_wl runs from CLK 50% to the far wordline's 50%, t_wlr is the replica wordline's lag behind it, t_tap the selected tap's delay after the replica wordline and d the delay from the tap to SAE. The window from the wordline to SAE is therefore t_wlr + t_tap + d. The differential that a cell of current I builds on the sense amplifier's inputs by SAE is

    dv = kick(ADDR[0]) + (sign * I / C + sign_u * I_u / c_cross) * (window - t0)

with the sign positive for a stored 1. A stored 1 discharges BLB, so C is c_blb for a 1 and c_bl for a 0. The second term is the cell of the unselected column on the same row (current I_u, sign_u of its data), which discharges its own bitline behind the mux and couples a little of that into the data line on the same side. An unwritten neighbour adds nothing. With the checkerboard it works against the read, and when both columns hold the same data, as for much of a March C- run, it helps. The bit reads 1 when dv exceeds the column's offset (the corner's systematic offset plus any planted one), and 0 otherwise. t_sense is the sense amplifier's delay from SAE to its SR latch at the overdrive |dv - offset|, interpolated in the logarithm of the overdrive between the simulated points and carried on below the first point with the first segment's slope, so a vanishing overdrive gives a delay without bound. t_out is the latch-to-DOUT delay into 10 fF, rising or falling as decided. When the access would pass the next rising edge the bit takes the wrong value. The model takes the period from the last two edges, so the first read of a simulation is never failed for being late. Note that the macro really loses such a read when CLK falls and SAE resets the amplifier, so this rule is lenient by up to the low phase.

The kick is the differential that the data lines start a read with, left on them by PRE_N's rising edge. The extracted slice is drawn symmetric about DL and DLB, so the kick is small: about -0.2 mV with column 0 selected and +0.5 mV with column 1 at tt (doc/layout.md, Matching). We keep it as its own term because it depends on the column and not on the data. With the checkerboard of the transistor read it works against every read.

## Where the parameters come from

The bench (`.venv/bin/python -m model.bench`, run by signoff as bench `model`) writes its decks into the run folder, with the corner's header and the netlist that signoff assembles (extracted column slice, every other block schematic). It runs them in this order.

| deck | what it simulates | parameters |
| --- | --- | --- |
| path | the top with the far row only: control, decoder with replica row, chain and 8 extracted slices, two reads of row 15 (TM = 0, then 1). The last cell of the row has its bitlines held at VDD through zero-volt sources. | clk_to_wl_ns, wl_to_wlr_ns, tap_normal_ns, tap_early_ns, tap_to_sae_ns; the far wordline's and PRE_N's waveforms for the column deck |
| cell | benches/bitcell_read_current.sp as it stands (bitlines at VDD, wordline high) | cell_current_ua |
| column | four extracted slices, each with both of its columns of 16 cells, the far row's wordline and PRE_N copied from the path deck. Slices read a 0 and a 1 through each column, the unselected column holding the opposite. | c_bl_ff, c_blb_ff, t0_ns, kick0_mv, kick1_mv |
| capacitance | one extracted slice with both columns of 16 cells, a 12 uA current out of BL0, then BLB0, then the unselected BL1 | c_cross_ff; printed only: c_bl_ramp_ff, c_blb_ramp_ff, t_mux_ns |
| sense | 14 extracted slices, bitlines held through 2 kOhm at 5 to 400 mV of either sign, SAE with the path deck's edge | sense curves (SAE to the latch), out_rise_ns, out_fall_ns |
| offset | benches/offset.sp as it stands, nominal extracted slice | offset_mv |
| weights | the sense_amp subcircuit of the netlist, nominal and with a 10 mV source in series with one device's gate, inputs floating on the column's capacitance | offset_sigma_mv (next section) |

In the column deck the differential is read at the normal and the margin window after the wordline's 50% crossing. With the kick taken off, the line through the two points gives the slope and t0, where the line starts. The unselected column holds the opposite data there, so its pull (cell current over c_cross) is added back to the slope, and the side's capacitance is the cell current over what remains. At tt on commit 4f9e60b this gives 51.1 fF for BL and DL, close to the 48.7 fF that the capacitance deck finds from a known current (which already counts the coupling between DL and DLB). The unselected column's pull is 1/716 fF of its cell current, about 7% of the selected cell's, so with the checkerboard it is what makes the high data line sag during a read. t0 (93 ps) is more than the wordline's own turn-on lag found from the far cell's charge against its full current (79 ps on commit 9b16c27), mainly because the data line follows its bitline through the mux about 65 ps late (77 ps on commit 4f9e60b). The first cut of the model used the ramp capacitance and the current lag and missed by 29% (failure note Model differential from the ramp capacitance).

## Offset at a corner

A command run has no mismatch models, so we predict the offset sigma instead of sampling it:

    sigma_in^2 = sum over devices of (w_i sigma_i)^2

Each weight w_i is measured at the corner. The weights deck holds the nominal amplifier and one copy a device with a 10 mV source in series with that device's gate, and finds each copy's offset by twelve halvings of the programmed split between -30 and 29.3 mV, all copies in one transient a step. The range is off centre because the schematic amplifier is exactly symmetric and would not decide at a split of zero. The weight is the change of the differential seen just before SAE, over the 10 mV step. sigma_i is one device's share of our pair fit (A_VT 5.05 mV um, A_beta 0.66 % um, no floor; the Threshold mismatch note, section Fit) at the device's area and at the inversion level that its gm/ID gives halfway through the integration, divided by the square root of 2. The fit covers sg13_lv_nmos only, so the PMOS take the kit's 3.1 mV um a pair with the same current-factor terms, as the sense amplifier note does. The weight of XM1 and XM2 is 1 by definition, and the deck gives 1.000 to 1.002 at every corner, which checks the method. The tail's weight is below 1e-6, and the reset devices' 0.004 and 0.02, so they add nothing.

| device | area (um2) | weight, tt | sigma, tt (mV) |
| --- | --- | --- | --- |
| XM1, XM2 (pair) | 2.0 | 1.00 | 2.54 |
| XM3, XM4 (latch NMOS) | 3.0 | 1.34 | 2.06 |
| XM5, XM6 (latch PMOS) | 0.6 | 0.24 | 2.84 |
| XM7 to XM10 (resets) | 0.065 | 0.004, 0.021 | 8.62 |

The prediction at tt is 5.41 mV, against 5.07 mV from 40 samples of the extracted slice on the offset testbench. The latch NMOS weigh 1.34 here against about 1.0 on the offset testbench in the sense amplifier note, because this deck lets the inputs float on 44 fF and drives SAE from its own inverter. The row model_offset_prediction_tt holds the prediction between 4.15 and 6.51 mV, the 95% interval of the true sigma about a 40-sample figure of 5.07 mV (39 s^2 / sigma^2 follows chi-square with 39 degrees of freedom).

## Agreement with the transistors

The bench's own read of the whole macro (cells/array.sp and cells/sram32x8.sp with the netlist, and the wire estimates of benches/array_wire.inc and benches/top_wire.inc) starts from the checkerboard .ic of the array generator, bitlines and data lines at VDD and each output latch opposite to the first read. It reads row 15 four times at a 7 ns period (4 ns high): column 1 (0x00) and column 0 (0xFF) in normal mode, then both again in margin mode. Access is the worst DOUT bit and edge of the two normal reads, from CLK 50% to DOUT 50% into 10 fF, and each bit's differential is read at the SAE 50% crossing as on the read bench. The model runs the same reads in Icarus (model/read_tb.sv, 10 ns period, after writing the two words). The margin error is the worst over 8 bits and both polarities of the model's margin differential against the transistors'.

With the decoder, chain and control drawn and extracted and the early tap on the replica wordline, `signoff sim signoff/sram32x8.toml model` on commit d63d50d gave 0.69% to 2.78% on access and 0.73% to 2.17% on the margin differential at the five corners, and 45.8% to 45.9% for the model's ratio at tt (the datasheet's Model section has the table). The CI run of commit 984b82e, with the early tap on stage 2, gave 1.37% to 2.21%, 1.74% to 6.05% and 48.2% to 48.3%. The figures below are those of the revision with only the slice drawn. Figures of `signoff sim signoff/sram32x8.toml model --corner C` at each corner, extracted slice, on commit 4f9e60b; sf_hot on the same circuits with the weights deck's 5.5 ns run (see the note under the table):

| figure | tt | ss_cold | ff_hot | sf_hot | fs_cold |
| --- | --- | --- | --- | --- | --- |
| access, model (ns) | 1.916 | 2.902 | 1.544 | 2.577 | 1.465 |
| access, transistors (ns) | 1.887 | 2.920 | 1.487 | 2.571 | 1.435 |
| access_error_pct (row at most 10) | 1.54 | 0.61 | 3.80 | 0.21 | 2.08 |
| dv normal, model, least (mV) | 167.4 | 189.3 | 145.0 | 130.2 | 201.9 |
| dv normal, transistors, least (mV) | 162.7 | 191.2 | 136.0 | 134.8 | 192.9 |
| dv_margin_pct, model | 45.5, 45.7 | 50.3, 50.4 | 41.6, 41.8 | 45.5, 45.7 | 46.0, 46.2 |
| dv_margin_pct, transistors | 44.9, 46.2 | 48.6, 49.4 | 39.8, 43.4 | 41.7, 42.0 | 46.5, 47.0 |
| margin_dv_error_pct (row at most 10) | 4.45 | 2.08 | 2.38 | 5.04 | 3.76 |
| normal_dv_error_pct | 3.46 | 5.59 | 6.66 | 4.03 | 4.67 |
| cell_current_ua | 18.31 | 12.90 | 21.22 | 10.59 | 29.15 |
| c_bl_ff, c_blb_ff | 51.1, 50.9 | 52.7, 52.5 | 50.6, 50.4 | 50.8, 50.6 | 51.5, 51.3 |
| c_cross_ff | 716 | 718 | 710 | 723 | 711 |
| t0_ns | 0.093 | 0.124 | 0.074 | 0.115 | 0.076 |
| kick0_mv, kick1_mv | -0.13, 0.49 | -0.13, 0.49 | -0.13, 0.48 | -0.11, 0.43 | -0.14, 0.55 |
| clk_to_wl_ns | 0.503 | 0.789 | 0.382 | 0.649 | 0.403 |
| tap_normal_ns, tap_early_ns | 0.468, 0.193 | 0.754, 0.339 | 0.349, 0.132 | 0.619, 0.253 | 0.357, 0.150 |
| tap_to_sae_ns | 0.118 | 0.186 | 0.088 | 0.152 | 0.095 |
| out_rise_ns, out_fall_ns | 0.177, 0.141 | 0.294, 0.230 | 0.124, 0.097 | 0.236, 0.176 | 0.136, 0.113 |
| offset_mv (systematic) | -0.08 | -0.92 | 0.42 | 0.50 | -0.49 |
| offset_sigma_mv (predicted) | 5.82 | 5.06 | 6.83 | 5.61 | 6.07 |
| latch NMOS and PMOS weight | 1.51, 0.29 | 1.21, 0.13 | 1.81, 0.60 | 1.38, 0.37 | 1.64, 0.25 |
| bench CPU (s) | 134 | 135 | 134 | 136 | 136 |

The first run at sf_hot failed: in the weights deck a split close to the nominal copy's offset (-0.871 mV) left both of its outputs near 0.48 V and less than 1 mV apart 2 ns after SAE, which the bench reports as undecided. The deck now runs 4 ns after SAE. The other corners decided within 2 ns, and a copy that has decided does not change its answer later, so their figures stand.

Of the CPU time at tt the transistor read took 44 s, the weights 34 s, the path deck 24 s and the other decks together 33 s (the weights deck's 3.5 ns run; with 5.5 ns the weights took 42 s at sf_hot).

The path deck runs at reltol 1e-4. At 1e-3 its SAE came 6 ps late at fs_cold, and the transistor read's SAE 14 ps early, against the same decks at 1e-4 (diagnostic copies of both decks, not kept). The transistor read stays at 1e-3, as the read bench does, because 1e-4 would more than double its cost. Its numerical error is therefore part of every agreement figure above, and it is the main part of the normal-mode misses at ff_hot and fs_cold, where the transistor read's SAE comes up to 17 ps (ff_hot, second read) and 14 ps (fs_cold) before the model's, about 5% of the normal window. The margin figures are within 2.6% at every corner.

Note also that the first read of the transistor deck is its slowest, so access_transistor_ns is a first read after the .ic state. A copy of the deck with one more read in front (tt, not kept in the bench) gave 1.777 ns for the same read against 1.789 ns.

## A chain slip that the agreement row can't see

The model takes its tap times from the same chain as the transistor read, so a slip in the chain moves both and model_agreement still holds. The row model_margin_window_tt holds the model's margin ratio at tt to 40% to 50%, the early tap's designed 45% with 5 points either side, and the planted fault tests/faults/early_tap_stage.patch shows it working. The patch wires the early NAND's input (XNEA and XPEA in cells/sae_chain.sp) to stage 4 of the chain for the replica wordline, a slip of one node name, so the early tap fires about four stage delays later.

From `signoff sim signoff/sram32x8.toml model --corner tt` on a patched copy of commit 3954dd3: model_margin_window_tt read 60.16% and 60.24% against its maximum of 50%, so the row catches the patch by about 10 points. model_agreement read 5.56% on the same run, within its limit, as expected of a slip that moves model and transistors together. The patch also moves the drawn chain's early tap (layout/sae_chain.py), so it works on the extracted chain. In the CI run of commit 984b82e, with the chain redrawn and retuned and the early tap then on stage 2, the patched copy read 62.58% and 62.65% against the unpatched 48.16% and 48.26%, caught by 12.6 points. With the early tap on the replica wordline the patch moves it four stages later. `signoff run signoff/sram32x8.toml --only faults` on commit d63d50d read 60.73% and 60.80% on the patched copy against the unpatched 45.8% and 45.9%, caught by 10.7 points.

An earlier fault, the early NAND's input NMOS typed 0.3u for 0.6u, moved the ratio from 45.7% to 50.4% and was caught by only 0.4 points (model bench at tt, commit 55a019f, on a patched copy). With the early tap on stage 2, the NAND's width moves the tap less than a stage does, so that fault was replaced by the wrong stage.

## Limits of the model

The model has one wordline timing for every row and one bitline for every column. The schematic array's wordline is one node, so the transistors show no difference between bits either (bits 0 and 7 agree within 0.1 mV on the transistor read), but a drawn array would. Write timing is not modelled: a write is stored at the clock edge. The start-up differential was measured with the checkerboard's history of one column; a different previous read may leave a few millivolts more or less. The rule for a late read is the lenient one given above.
