# Layout

Five cells are drawn: our own 6T bitcell, which fixes the pitch, one column slice (two columns, one bit), which stands in all 8 columns of the macro once extracted, the row decoder with its replica row, the sense-enable delay chain and control. Each is typed out by a short klayout.db script in layout/ with plain shapes on the kit's layers. We did not use the kit's transistor PCells, because every device here is a stack of gate fingers whose contact rows are shared with its neighbour and whose gates meet on a poly spine, and drawing them ourselves keeps each contact row where the routing needs it. No GDS is committed; `make layout` writes the cells to build/layout/.

Every cell passes DRC and LVS on its own, so every tie and well enclosure lies inside the cell and the bounding box is the pitch.

## Bitcell

The cell is 2.80 um wide and 3.965 um tall, 11.10 um2 (`signoff run signoff/bitcell.toml`, figure bitcell.area_um2). It is large for a 6T cell because of the 1.0 um access devices and 0.5 um pull-ups, and because it carries its own substrate and well ties.

![bitcell](bitcell.png)

From the bottom up it holds:

- the bitline contacts at both sides, with the substrate tie between them;
- the wordline, a poly band as tall as the access length (1.0 um) across the whole cell, which forms both access gates and is strapped by a Metal1 line with three contacts in each cell;
- the NMOS row, Q | pull-down | VSS | pull-down | QB;
- two Metal1 tracks that cross-couple the inverters, each ending on a poly pad of the far gate;
- the PMOS row, Q | pull-up | VDD | pull-up | QB;
- the NWell tie under the VDD rail.

Cells abut side by side as drawn, and every other row is mirrored, so two rows share one VDD rail and NWell at their top edges and face each other with their bitline contacts and substrate ties at the bottom. The row next to the column slice is drawn upright, with its bitline contacts towards the slice, whose NWell starts 0.21 um below its top edge for that (NW.d, NW.f). The bitlines and VSS run through the array in Metal2, the wordline and VDD in Metal1.

| port | layer | place |
| --- | --- | --- |
| BL | Metal2, vertical | x = 0.46 um |
| BLB | Metal2, vertical | x = 2.34 um |
| VSS | Metal2, vertical | x = 1.40 um |
| WL | Metal1 strap on the poly band | y = 0.975 um |
| VDD | Metal1 rail | top edge, y = 3.375 um to 3.965 um |

No bitline contact is shared with the next row, so the access devices carry the junctions below, as Magic extracts them (build/extracted/bitcell.spice); cells/bitcell.sp gives the access devices the same areas.

| device | bitline or supply side (area, perimeter) | storage-node side |
| --- | --- | --- |
| access | BL: 0.1005 p, 1.34 u | Q: 0.110 p, 1.215 u |
| pull-down | VSS: 0.1215 p, 1.11 u | Q: 0.110 p, 1.215 u |
| pull-up | VDD: 0.0555 p, 0.74 u | Q: 0.1005 p, 1.34 u |

Each cell adds about 0.56 fF of wire to its bitline (0.43 fF of it to VSS), so a column of 16 cells carries about 9 fF, against the 6.4 fF that the benches estimate for 32 um of wire.

The cell's own row is its read current, taken from the extracted cell with the wordline high and both bitlines at VDD (benches/bitcell_read_current.sp):

| corner | read current |
| --- | --- |
| tt | 18.3 uA |
| ss_cold | 12.9 uA |
| ff_hot | 21.2 uA |

The limit is 5 uA. At 11 uA the selected bitline reaches 200 mV in about 0.4 ns on its 22 fF, so the 90 mV that the sense amplifier needs in the same window takes 5 uA.

## Column slice

The slice is 5.60 um wide, two bitcells, and 56.235 um tall, 314.9 um2 (`signoff run signoff/column_slice.toml` on the tree that merged the folded pull-ups into the symmetric slice, figure column_slice.area_um2). Its bitlines enter at the top edge exactly where the array's Metal2 lines end. Eight slices abut side by side, since every control line and rail crosses the full width in Metal3.

![column slice](column_slice.png)

The picture is the slice with the folded pull-ups, from `$PYTHON_EXE layout/snapshot.py build/layout/column_slice.gds doc/column_slice.png 220`.

The devices are stacked in bands, from the array edge down:

| band | well | contents |
| --- | --- | --- |
| 1 | NWell | bitline precharges (xpre0, xpre1), data-line precharge (xpred, with 2.1 um pull-ups folded into three fingers a side), where DL and DLB of both columns meet, mux PMOS |
| 2 | PWell | mux NMOS, write-driver stacks and data inverter NMOS |
| 3 | NWell | write keepers, data inverter PMOS, StrongARM resets, output equalizer and PMOS latch |
| 4 | PWell | StrongARM NMOS latch, tail, input pair |
| 5 | NWell | SR latch PMOS, first output stage PMOS and its dummy on qb |
| 6 | PWell | SR latch NMOS, first output stage NMOS and its dummy |
| 7 | NWell | second output stage PMOS |
| 8 | PWell | second output stage NMOS |

Each band begins or ends with its tie strip under a Metal3 rail, so no N+ diffusion is more than a few um from a substrate tie. Two Metal4 straps tie the VDD rails and the VSS rails of all bands together.

Metal1 is local. Metal2 runs vertically: the bitlines, DL and DLB down to the write keepers, and the collector line of every net, each on a named track. Metal3 runs horizontally: the control lines, the rails and a few short jumpers for the cross-coupled pairs. Metal4 runs vertically: DL and DLB from the keepers to the input pair, D from the lower edge up the centre line to the write driver, and the two supply straps, which run the full height beside DL (VDD) and DLB (VSS). Two mirrored Metal5 links tie the second SAE line (at the tail) to the first (at the resets).

| port | layer | place |
| --- | --- | --- |
| BL0, BLB0, BL1, BLB1 | Metal2 | top edge, x = 0.46, 2.34, 3.26, 5.14 um |
| PRE_N, SEL0_N, SEL1_N, SEL0, SEL1, WDEN, SAE | Metal3 | full width |
| VDD, VSS | Metal3 rails | full width, one at each tie strip |
| D | Metal4 | lower edge, x = 2.80 um |
| DOUT | Metal2 | lower edge, x = 2.80 um |

The data-line precharge sits below the bitline precharges and above the mux, on the same PRE_N poly. Its four contact rows (VDD, DL, DLB, VDD) run across the whole slice in Metal1, and the data lines of both columns meet on them.

### Matching

Every control line and rail crosses the slice as a full-width Metal3 line, so it crosses DL and DLB alike, and whatever else a net draws is mirrored about the centre line (x = 2.80 um) or sits on it. The two Metal4 supply straps are each other's mirror image, VDD beside DL and VSS beside DLB, which is the same to the data lines while the rails are quiet. Inside the two columns the drawing is also mirrored about each column's own centre (x = 1.40 um and 4.20 um). The second symmetry is needed because a read connects only one column to the data lines, so BL0 has to look like BLB0 and BL1 like BLB1, while the slice's mirror pairs BL0 with BLB1.

- In the precharge band, each bitline precharge has a gate spine on both sides, PRE_N's Metal1 and its four stacks to Metal3 are placed in pairs about each column's centre, and the data-line precharge's spines under BLB0 and BL1 have bare poly twins under BL0 and BLB1. The precharges' VDD rows span the column, so the BL and BLB rows between them see the same neighbours (doc/failures/layout-precharge-row-kick.md).
- The four data-line tracks (x = 0.87, 1.93, 3.67 and 4.73 um) all run from the data-line precharge's rows past both select lines, each beside its own bitline over the same length. DL and DLB go on down the slice from the outer two.
- Both columns' select gates drop to their Metal3 lines in the same way.
- D comes up the centre line in Metal4 and steps across to the data inverter just under the VDD rail of the keeper band, as far as it can from the keepers' jumpers (doc/failures/layout-d-step-wide-metal.md).
- Input A's gate spine reaches fingers at both ends of the pair's row and B's only the middle ones, so B's spine goes on in bare poly to the same length.

Below the write keepers DL and DLB change to Metal4, away from the StrongARM outputs that run in Metal2 to the SR latch, and both come down to the levels of both gate pads of the pair, so their surroundings match. Whatever switches during a read is mirrored or sits on the centre line: the two SAE links, the tail's gate spines (one on each side), the output equalizer, whose gate runs along the centre line between outdl on the left and outdlb on the right, and D. A VDD line in Metal3 separates SAE from the keepers' jumpers. The write driver's stacks, the keepers, the StrongARM latches and the SR latch are each drawn as a left and a right device mirrored about the centre line, and each cross-coupling crosses on a Metal3 jumper.

The input pair is one common-centroid row of fingers under the tail. Each device is split into two halves, and each half is two fingers around its own drain row, so the row reads A A B B B B A A. Both ends of the row are tail rows, and a dummy finger beyond each end has all its terminals on tail, so the dummies load only the common-mode node (doc/failures/layout-pair-dummies.md). The dummies are shorted devices, which signoff's LVS drops. The kit's KLayout LVS compares them, so the sense amplifier's schematic lists them (XMD1, XMD2).

Every asymmetry that is left shows up as offset, because the amplifier integrates for about a nanosecond before it decides, and as a start-up differential, which PRE_N's rising edge leaves on the data lines before the wordline rises. Both come from the model bench at tt on the nominal extracted slice (`make model-bench PYTHON=.venv/bin/python`, which runs `signoff sim signoff/sram32x8.toml model --corner tt`). The offset is offset_mv, from benches/offset.sp with column 0 selected. The start-up differential is DL - DLB 50 ps before the wordline's 50% crossing in the column deck, where a read of a 0 and a 1 through each column starts. The first column of figures is the slice as drawn at commit 254680a, the second as redrawn at commit 82c4e10, and the third the slice with the folded 2.1 um data-line pull-ups, with the later SAE chain and control of commit 4f9e60b.

| figure | before | after | commit 4f9e60b |
| --- | --- | --- | --- |
| systematic offset (offset_mv) | -2.08 mV | -0.04 mV | -0.08 mV |
| start-up differential, column 0 reading 0 / 1 | -3.4 / -3.5 mV | -0.2 / -0.3 mV | -0.1 / -0.2 mV |
| start-up differential, column 1 reading 0 / 1 | +3.9 / +3.8 mV | +0.5 / +0.4 mV | +0.5 / +0.4 mV |
| kick0_mv, kick1_mv (mean for each column) | -3.43, +3.84 mV | -0.22, +0.48 mV | -0.13, +0.49 mV |
| data-line capacitance, c_bl_ff and c_blb_ff | 44.6, 44.0 fF | 46.6, 46.3 fF | 51.1, 50.9 fF |
| normal-mode differential at SAE (dv_normal_mv) | 143.1 mV | 140.3 mV | 167.4 mV, normal tap later |

The own row model_slice_offset_tt (signoff/parts/model.toml) holds the offset within 1 mV of zero at tt. The schematic slice turns over between 0 and +1 mV when the input of benches/slice_sense.sp is stepped at tt. The first drawn versions were 7 mV to 8 mV off (doc/failures/layout-data-line-coupling.md). The Metal1 rows and longer tracks that carry the symmetry add about 2 fF to each side, which costs about 2% of the differential. The folded 2.1 um pull-ups and their wiring add about 4.5 fF more to each side.

The slice's row is the sense delay of the extracted slice, from SAE at 50% to DOUT at 50% into 10 fF with 50 mV on the selected bitline pair (benches/slice_sense.sp). The bitlines are held from sources through 2 kOhm so that the start-up kicks settle before SAE rises at 1 ns (doc/failures/layout-sense-bench-startup.md).

The extracted slice's figures are from `signoff run signoff/column_slice.toml` on the tree that merged the folded 2.1 um pull-ups and the 0.15 um resets into the symmetric slice; the symmetric slice alone (commit 82c4e10) gave the same three figures to 0.01 ns.

| corner | extracted slice | schematic slice |
| --- | --- | --- |
| tt | 0.91 ns | 0.78 ns |
| ss_cold | 1.24 ns | 1.05 ns |
| ff_hot | 0.81 ns | 0.71 ns |

The schematic slice's figures are from `signoff sim signoff/column_slice.toml
slice_sense --schematic` at commit 762617d, with the sense amplifier's 0.15 um
resets and the data lines' 2 um pull-ups.

The drawn wiring costs 14% to 18%, most of it the capacitance of the StrongARM's inner nodes (about 7 fF on each of xdl and xdlb, 10 fF on each output), which the current-limiting tail has to discharge. The limit is 1.8 ns: with the slice extracted, the macro read at ss_cold reaches DOUT about 2.7 ns after CLK, so 1.8 ns with only 50 mV on the pair still meets the 3.5 ns access limit.

## Row decoder

The decoder is drawn in the macro's own coordinates, left of the array: x from -22.0 um to 0 and y from 56.235 um to 119.675 um, so the assembly places it at (0, 0). It holds one row gate and wordline driver for each bitcell row, at the bitcell's 3.965 um pitch, with every odd row mirrored as in the array. Every row is built like a standard-cell row: a substrate tie and a Metal1 VSS rail along its bitline edge, NMOS above it, PMOS below the VDD edge, and an NWell tie under a Metal1 VDD rail that two mirrored rows share. The drawn shapes span 21.87 um x 63.44 um, 1387.7 um2 (figure row_decoder.area_um2).

From the right edge inwards a row holds:

| x (um) | contents |
| --- | --- |
| -2.38 to -0.55 | wordline driver, three fingers of 1.0 um NMOS and 0.8 um PMOS |
| -5.80 to -2.59 | row gate (rowdec_nand3k), kill device at the output end of the stack |
| -10.19 to -7.04 | Metal2 lines: low3, low2, low1, low0, KILLN and the high lines |
| -11.24, -10.82 | Metal2 supply straps, VSS and VDD, through every rail |
| -17.55 to -11.49 | predecoders (NAND3 and a 1.2/2.4 um line driver) and the replica row, one group a row |
| -17.82 | Metal2 replica predecode line (rep) |
| -21.7 to -18.24 | Metal2 input lines A1 to A4B and WLEN |

The wordline leaves the driver's last drain column on a Metal1 strap at the bitcell's WL height (0.2 um wide, 0.975 um from the row's bitline edge), and the VDD rail widens to the array's 0.59 um for the last 0.2 um, so both abut the array. The four high lines share one x, each running only over the four rows it serves. Row gates reach their three lines on Metal1 tracks between NMOS and PMOS.

Every NAND3 stack is drawn with one width per gate, so its Activ steps at the uncontacted nodes. The tracks sit high in the gap (2.895, 2.525 and 2.155 um from the row's VSS edge, for the gate at the VSS end, the middle gate and the gate at the output end), which leaves room for 1.2 um NMOS under the two lower gates. In a row gate those carry the high and low lines, and the kill device at the output end stays at 0.6 um. In a predecoder the address pair sits at the VSS end, 1.2 um wide, and WLEN is at the output end with 0.6 um of NMOS and 0.6 um of PMOS. The top track leaves no room for a PMOS wider than 0.3 um on the gate at the VSS end, so a wider device must go on one of the other two gates. Where a gate pad is tied to a rail (replica and load gates), its via moves 0.025 um off the track to keep 0.18 um of Metal1 to the next track or the link. In the replica predecoder the middle gate is joined to the first in poly, as neither a via nor a track fits between the WLEN track and the link.

The row gate's kill PMOS (XMPK, 1.6 um) is drawn as two 0.8 um fingers that share the output drain. The first sits in the gate's own 0.8 um pitch, and the second lies right of the output column with its own VDD column 0.51 um further on. The two gates are joined by a poly bar above the PMOS, since a bar below it would come within 0.18 um of the driver's gate pad. To make room the row gate sits 0.32 um further left than the single-finger one did, and the driver, the wordline strap and every pin stay where they were. The half row gate in the replica folds its 0.8 um kill device the same way, in two 0.4 um fingers. A single finger would carry twice the drain of half the real gate on its output and put WLR 6 ps later at ss_cold.

The left column holds, from the bottom: the replica's half row gate and half driver (row 0), its 16 wordline load devices as two shared-gate chains of four pairs each (rows 1 and 2), high0 (row 3), the replica predecoder xrepn and xrep (row 4), the three load gates (rows 5, 6 and 9), high1, high2, low0, low1, high3, low2 and low3 (rows 7, 8, 10 to 14). Each predecoder is a NAND3 and its line driver, and its output goes up to Metal3 and across to its line.

| port | layer | place |
| --- | --- | --- |
| WL0 to WL15 | Metal1 | right edge, the array's WL strap height |
| VDD | Metal1 | right edge, the array's VDD rails |
| VDD, VSS | Metal3, 0.3 um | full width, VDD at y = 76.06 and 115.71 um, VSS at 80.025 and 111.745 um |
| KILLN, WLEN, A1, A1B, A2, A2B, A3, A3B, A4, A4B | Metal2, 0.2 um | lower edge, x = -0.6 to -6.0 um in steps of 0.6 um |
| WLR | Metal2, 0.2 um | lower edge, x = -6.6 um (to control) and -16.6 um (to the SAE chain) |

The address inputs turn onto Metal3 tracks in rows 0 and 1 and run left to their lines. WLR runs on Metal3 from the half driver to both pins, and straight up the x = -16.6 um line to the loads. Metal4 and Metal5 are not used.

### Wiring

The schematic used to carry wire estimates on twelve nets, 72.8 fF in all. They were removed from cells/row_decoder.sp, because LVS compares against it. The extracted decoder has 333.6 fF of wire (figure row_decoder.wiring_fF), and on the nets that had estimates, with every capacitor on the net counted, coupling included:

| net | estimate | extracted |
| --- | --- | --- |
| low0 to low3 | 6.4 fF each | 18.3 to 19.0 fF |
| high0 to high3 | 6.4 fF each | 6.4 to 6.7 fF |
| rep | 6.4 fF | 14.3 fF |
| WLR | 4.8 fF | 6.9 fF |
| WLEN | 4 fF | 30.3 fF |
| KILLN | 6.4 fF | 36.0 fF |

The wider stacks added about 1 fF to each predecode line and 3.5 fF to WLEN against the 0.6 um decoder, mostly as larger junctions and pads.

Most of it is side coupling between the long Metal2 lines, which is why those lines keep 0.43 um apart (doc/failures/layout-decoder-line-coupling.md). WLEN and KILLN are now a heavier load on control's drivers than the estimates said.

### Timing

The decoder's row is the wordline's rise, from WLEN at 50% to WL5 at 50%, on benches/row_decoder.sp. The bench keeps the array's share of the wordline load: 16 bitcells and the 9.6 fF wire estimate inside the array. The limit is 530 ps, about 12% over the current decoder at ss_cold. The figures for the current decoder (1.2 um stacks, WLEN at the output end of the predecode stack) are from `signoff run signoff/row_decoder.toml -j 2` at commit e787ef5. Those for the 1.6 um kill device with 0.6 um stacks are from the same run at commit 89da2ca. The 0.8 um kill device was measured with `signoff sim signoff/row_decoder.toml row_decoder` on the decoder of commit 6053b18, and gave the same rise as the sign-off run at commit 4e50959. The earlier columns are from `signoff sim signoff/row_decoder.toml row_decoder` at commit 38c7004 (drawn decoder, schematic bitcells) and `signoff sim signoff/row_decoder.toml row_decoder --schematic` with the schematic of commit 105fe3a (wire estimates, schematic bitcells).

| corner | schematic with estimates | drawn, schematic bitcells | drawn, extracted bitcells, 0.8 um kill | drawn, extracted bitcells, 1.6 um kill | current decoder |
| --- | --- | --- | --- | --- | --- |
| tt | 369 ps | 374 ps | 395 ps | 397 ps | 302 ps |
| ss_cold | 571 ps | 598 ps | 630 ps | 635 ps | 473 ps |
| ff_hot | 284 ps | 277 ps | 292 ps | 294 ps | 227 ps |

The same runs give the kill, from KILLN at 50% falling to WL5 at 50% falling (kill_to_wl_fall_ps), and the lag of WLR behind the wordline on its rise (wlr_lag_ps):

| corner | kill, 0.8 um | kill, 1.6 um | kill, current | WLR lag, 0.8 um | WLR lag, 1.6 um | WLR lag, current |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 125 ps | 92 ps | 91 ps | 10.5 ps | 12.0 ps | 12.5 ps |
| ss_cold | 191 ps | 139 ps | 137 ps | 22.1 ps | 24.7 ps | 22.4 ps |
| ff_hot | 89 ps | 67 ps | 66 ps | 9.8 ps | 10.7 ps | 10.9 ps |

The current figures of kill and lag come from `signoff sim signoff/row_decoder.toml row_decoder --corner CORNER` on the decoder of commit e787ef5, which gives the same rise as its sign-off run. The same runs put the wordline's fall after WLEN falls (wl_fall_ps) at 291, 467 and 204 ps, against 356, 576 and 249 ps for the 0.6 um stacks, and WLR's fall at 266, 427 and 193 ps against 340, 550 and 244 ps.

At tt the rise splits into four stages, measured with probes on the internal nets added to a copy of the sign-off's tt deck:

| stage | 0.6 um stacks | current |
| --- | --- | --- |
| WLEN to the predecode NAND3 output (lown1) falling | 59 ps | 50 ps |
| to the predecode line (low1) rising | 85 ps | 62 ps |
| to the row gate output (wln5) falling | 126 ps | 82 ps |
| to WL5 rising | 128 ps | 108 ps |

The reasons for each size are in doc/failures/decoder-wlen-to-wordline.md.

The kill device was widened for the macro's own row wordline_open_after_sae (SAE at 50% rising to the selected wordline at 50% falling, at most 0.15 ns). On the read bench at ss_cold (`signoff sim signoff/sram32x8.toml read --corner ss_cold`) it read 0.155 to 0.157 ns with the 0.8 um device at commit 6053b18, and 0.120 to 0.125 ns at commit 89da2ca. The same run's access time moved from 2.82 to 3.00 ns to 2.84 to 3.01 ns, and its read energy from 2.041 pJ to 2.047 pJ.

On the schematic with its estimates, WLR followed the wordline by 8, 17 and 6 ps at tt, ss_cold and ff_hot. With the schematic bitcells on the drawn decoder the lag was 32, 54 and 25 ps, since the drawn wordline load is heavier than the schematic cell's.

## SAE chain

The chain is drawn in the macro frame, so its own coordinates are the macro's: it spans x = -22.0 um to -16.0 um and y = 28.870 um to 56.235 um, 6.0 um by 27.365 um, 164.2 um2 (figure sae_chain.area_um2). Its top edge meets the row decoder and its right edge meets control.

The 38 devices of cells/sae_chain.sp (40 fingers, the output PMOS being folded) stand in one column, gates horizontal. From left to right the column holds the substrate tie under its VSS rail (x = -21.70 um), the NMOS, right-aligned at x = -20.60 um, a 0.62 um gap in which every gate has its contacted pad (x = -20.29 um), the PMOS from x = -19.98 um, and the well tie under its VDD rail (x = -17.15 um). Each stage's gate pad hangs from the drain row of the stage above, so a stage reaches the next one across the gap in Metal1 and poly alone. From the top down the column holds:

- the TM inverter, level with the TM pin;
- the early NAND on WLR, which is brought from the top edge round the left side, crosses just above the NAND's gate pad and drops onto it;
- stages 1 to 8, with WLR carried down the gap from the early NAND's pad to stage 1's;
- the normal NAND, hanging from stage 8, and the output NAND under it;
- stages 9 to 11;
- the write buffer, hanging from stage 11.

Where a tap's gate hangs from its stage, the chain goes on round it on a Metal2 bypass of 2 um to 5 um, with no other Metal2 within 0.9 um. The long wires are TAP, TAPW and early_n, which have strong drivers and heavy loads, and TM and tm_n, which are static in a read. The first drawing, with all NANDs at the top, was a fifth slower than the schematic (doc/failures/layout-sae-chain-tap-tracks.md).

The taps are set by three constants at the top of layout/sae_chain.py. Moving the early tap is a one-line change of EARLY_TAP_STAGE (0 is WLR), as long as the early tap stays above the normal one. tests/faults/early_tap_stage.patch moves it from WLR to stage 4 in the schematic and the layout together, and the patched layout is still clean against the patched schematic.

The NAND stacks keep the schematic's 0.19 um uncontacted node between their series gates. Their outer junctions extract exactly as given in cells/sae_chain.sp (0.204 pF and 1.88 um on the output stack), and the inner node extracts as the same 0.19 um of diffusion, which Magic shares between the two devices.

| port | layer | place |
| --- | --- | --- |
| WLR | Metal2, 0.2 um | top edge, x = -16.6 um |
| TAP | Metal3, 0.3 um | right edge, y = 54.8 um |
| TAPW | Metal3, 0.3 um | right edge, y = 54.2 um |
| TM | Metal3, 0.3 um | right edge, y = 53.6 um (control's TML) |
| VSS | Metal3 rail, 0.4 um | full width, y = 40.775 um |
| VDD | Metal3 rail, 0.4 um | full width, y = 39.995 um |

The supply rails sit at the column slice's heights, where control carries its own rails, so the level above only has to join the pieces. Every port is complete inside the cell.

The row of signoff/sae_chain.toml is the normal tap's delay from WLR (tap_rise), with WLR driven through 1 kOhm into 18 fF and 5 fF on each tap (benches/sae_chain.sp; these loads belong to the level above and stay in the testbench). The limit is 800 ps, about 120 ps over the schematic's slowest figure. Extracted figures come from `signoff run signoff/sae_chain.toml -j 1` at commit 1d40ce5, schematic figures from `signoff sim signoff/sae_chain.toml sae_chain --schematic`.

| corner | normal tap, extracted | normal tap, schematic | early tap, extracted | write tap, extracted |
| --- | --- | --- | --- | --- |
| tt | 475 ps | 411 ps | 177 ps | 523 ps |
| ss_cold | 755 ps | 643 ps | 289 ps | 788 ps |
| ff_hot | 356 ps | 314 ps | 126 ps | 405 ps |
| ss, 1.08 V, 105 C | 796 ps | 677 ps | 282 ps | 877 ps |
| ff, 1.08 V, 105 C | 477 ps | 420 ps | 175 ps | 525 ps |
| ss, 1.32 V, -40 C | 473 ps | 406 ps | 173 ps | 526 ps |

The last three rows come from `signoff sim signoff/sae_chain.toml sae_chain --corner ss_cold --at temp=105` and the like at the same commit, and no row judges them. Note that the ss, 1.08 V, 105 C crossing is 4 ps under the limit. These figures are those of the first sizes. The chain was then retuned for the drawn decoder and control (stage 1's NMOS 0.6u, stage 2's PMOS 1.8u, the early NAND 0.6u; doc/failures/access-drawn-decoder-chain.md and sae-chain-wide-nand.md), and then for the margin ratio of the drawn macro (the early NAND on WLR, the normal NAND 0.15u; doc/failures/margin-ratio-drawn-macro.md). `signoff run signoff/sae_chain.toml -j 1` on the circuits of commit d63d50d gives a normal tap of 464 ps at tt, 734 ps at ss_cold and 351 ps at ff_hot, and an early tap of 114, 182 and 83 ps. The crossings were not rerun on the retuned chain.

The extracted chain carries 28.0 fF of wiring (sae_chain.wiring_fF, commit d63d50d), about half of it on the supplies. Each plain stage node has about 0.5 fF, s8 2.4 fF with its bypass, early_n 3.4 fF, WLR 2.0 fF and TAP 6.6 fF. cells/sae_chain.sp had no wire estimate to remove. Most of the 13% to 18% slowdown against the schematic is in the stages, whose drain rows and gate pads add about 0.5 fF to nodes that drive about 1.5 fF of gates.

## Control

Control is drawn in the macro frame by layout/control.py, so its own coordinates are the macro's. It fills x = -40.0 um to 0 and y = 0 to 56.235 um except the SAE chain's box (x = -22.0 um to -16.0 um above y = 28.9 um), where it draws nothing, so the cell is an L wrapped round the chain. The bounding box is 40.0 um x 56.235 um, 2249.4 um2 (figure control.area_um2). Every device of cells/control.sp is drawn at its schematic size, the wide ones as parallel fingers, and only Metal1 to Metal3 are used.

![control](control.png)

### Rows

Every row follows one template: a substrate tie and VSS rail at the bottom, NMOS above it, a channel of Metal1 tracks for the gate pads, and PMOS under the well tie and VDD rail. Contact columns stand 0.57 um apart. The normal row is 6.42 um tall with 0.6 um NMOS and 1.2 um PMOS fingers and six tracks. Three rows differ, because their devices are wide. The kill row has 2.0 um NMOS and 1.5 um PMOS fingers and seven tracks, the sense-enable row 1.5 um and 1.2 um fingers and five tracks, and the SAE driver's row 0.6 um and 2.6 um fingers and only two tracks. A row's finger height is kept about 0.2 um above its widest PMOS device, so the PMOS contacts stay clear of the top track.

| row | y (um) | x (um) | contents |
| --- | --- | --- | --- |
| data latches, lower | 0.03 to 6.45 | -21.75 to -0.86 | D0 to D4 |
| data latches, upper | 6.69 to 13.11 | -21.75 to -0.86 | TM, WE, D5, D6, D7 |
| address | 13.35 to 19.77 | -39.76 to -0.86 | A0 to A4 latches, then the latch gate (gaten, gate), the WLR buffers and the clock inverter |
| timing | 21.3 to 27.72 | -39.76 to -6.9 | hold, done, wlenb, wlen, wdenn, wdenb, then pre and wden at the right end |
| kill | 28.8 to 37.42 | -39.76 to -22.45 | tapsel and kill, at the right end next to the chain |
| sense enable | 29.0 to 35.82 | -14.6 to -6.9 | saen |
| sense | 36.06 to 41.88 | -14.6 to -6.9 | sae |
| select | 42.32 to 48.74 and 48.98 to 55.4 | -14.6 to -6.9 | sel0 with sel1n, and sel0n with sel1, each pair on one input and one shared supply column |

The data rows are the two latch rows drawn first. Their upper row holds TM and WE at its left end, so TML, write and read leave the band away from the decoder's pins. The band's GN, G and WLR tracks are joined between its rows by Metal2 at free columns of its latches (x = -15.26, -19.03 and -11.49 um), and those lines go on up to the same tracks of the address row, where the latch gate drives them. CLK comes up its own line at x = -20.2 um. The address latches sit under the chain and to its left, so each D input goes straight down to its pin.

The sense path is stacked beside the chain. saen sits in the row just above the lane feet and sae directly over it, and saen reaches the SAE driver up a supply column that the two cells share (x = -12.46 um). The tap selects (tapsel, kill) take the right end of the kill row, as close to the chain's lanes as the chain's box allows. The WLEN driver follows the WLEN gate in the timing row, and the precharge and write-enable drivers (pre, wden) fill the right end of that row, under the lane feet. The area between the drivers and the decoder's pins (x = -6.9 um to 0) holds no devices, only the lanes described below.

### Routing

Nets between rows run on Metal2 along the zones between rows (six tracks between the address and timing rows, at y = 19.15 um to 21.25 um, and four from 27.2 um to 28.46 um), and on Metal3 across the rows. Each net has its own track, named in the script's net list, and nets that never overlap share one. Each gate reaches a net from a free column (one whose contacts carry only a supply) or from the gap beside it, and an output also from its own drain column. TAP and TAPW take the rightmost clear column of each gate, since they come in from the right. The script checks every routed shape against the others and stops if two ever clash. Two drops of one net closer than the Metal3 space are filled across and share one Via2.

A few nets leave the zones. wlenb runs on Metal1 along its own track from the WLEN gate through the WLEN driver to the write-enable gate, with no drops. TAP reaches saen on saen's own input track, drawn out to the TAP lane. read gets to saen on a second track (y = 21.25 um, from x = -9.0 um), because its first track cannot pass the VDD stack at x = -7.47 um. clkn leaves the clock inverter on the inverter's left, so that its trunk ends short of the VSS stack. WDEN rises on Metal3 straight into its right-edge line, with no Via2 there, because the select row's Metal2 lies underneath. PRE_N rises on Metal3 to y = 41.56 um, crosses to x = -8.5 um on Metal2 and goes up there to its line.

The address outputs run on Metal3 straight over the address row to their lanes, and a line going farther right sits lower, so that no lane crosses a line. For the same reason a gate in the address row reaches the zone above it on Metal2 up to y = 18.5 um before it turns to Metal3.

The area right of the drivers carries lanes. Each decoder pin comes straight down from the upper edge on Metal2 to y = 29.0 um and goes on in Metal3 to its net. KILLN's lane is the rightmost, beside slice 0's BL0, and KILLN falls just before SAE, so a VDD line on Metal2 at x = -0.15 um, tied to the VDD rails at y = 39.995 and 55.635 um, runs between them from y = 39.85 um to the upper edge. It leaves 0.17 fF between KILLN and BL0 in the assembled macro, against 0.72 fF without it (`signoff extract signoff/sram32x8_assembled.toml sram32x8` on commits d63d50d and ea86dd2; doc/failures/margin-ratio-drawn-macro.md). TAP, TAPW and TML come in from the chain on Metal3 and turn down lanes at x = -15.84, -15.42 and -15.0 um. VSS and VDD run down lanes at x = -7.05 and -7.47 um from the right-edge rails to the rows' rails. The address and timing rows also meet the band's spines at x = -0.35 and -0.8 um, and two Metal3 straps at x = -39.85 and -39.43 um join the rows on the left.

### Pins

| port | layer | place |
| --- | --- | --- |
| A0, A1, A2, A3, A4 | Metal2, 0.36 um, y = 0 to 0.42 um | x = -36.19, -32.42, -28.65, -24.88, -21.11 um |
| CLK | same | x = -20.2 um |
| TM, WE | same | x = -17.8, -14.03 um |
| D0 to D7 | same | x = -16.43, -12.66, -8.89, -5.12, -1.35, -10.26, -6.49, -2.72 um |
| WD0 to WD7 | same | x = -19.6, -15.83, -12.06, -8.29, -4.52, -11.46, -7.69, -3.92 um |
| KILLN, WLEN, RA1, RA1B, RA2, RA2B, RA3, RA3B, RA4, RA4B, WLR | Metal2, 0.2 um | upper edge, x = -0.6 to -6.6 um in steps of 0.6 um |
| TAP, TAPW, TML | Metal3, 0.3 um | left edge of the right part, x = -16.0 um, y = 54.8, 54.2, 53.6 um |
| SAE, WDEN, SEL1, SEL0, SEL1_N, SEL0_N, PRE_N | Metal3, 0.3 um | right edge, y = 36.125, 43.555, 44.325, 44.875, 46.385, 46.935, 52.975 um |
| VSS | Metal3, 0.4 um | right edge, y = 0.255, 5.945, 15.365, 40.775 um |
| VDD | Metal3, 0.4 um | right edge, y = 5.165, 14.585, 39.995, 55.635 um |

Adjacent lower-edge pins are at least 0.6 um apart. The decoder names the address pins A1 to A4B, and the level above joins them by abutment. Every port is complete inside the cell, and the Metal3 at the right edge is clear at y = 25.775 and 37.025 um, where the slice has lines of its own.

### Wiring

The extracted control carries 466.3 fF of wiring (figure control.wiring_fF, commit d63d50d), more than a third of it on the supplies. cells/control.sp had no wire estimates to remove. The largest signal nets are CLK (50.5 fF, most of it the latch tracks in three rows), wlrd (35.4 fF, the same tracks), read (27.0 fF), TAPW (24.6 fF), TAP (20.3 fF), KILLN (21.9 fF, 3 fF of it to the VDD line beside its lane) and write (19.5 fF). The timed nets inside the sense path are now short: saen has 8.4 fF (19.0 fF before the sense enable moved next to its driver) and wlenb 9.2 fF. WLEN has 15.2 fF in control, on top of the 26.8 fF it has inside the drawn decoder. TAP, TAPW and KILLN still run their full lanes and part of the zone, so they kept most of their wire (doc/failures/control-tap-wire.md).

### Timing

The row of signoff/control.toml is CLK at 50% to WLEN at 50% in the read cycle of benches/control.sp, with the drawn decoder as WLEN's load. The limit is 400 ps. The ss_cold read took 2.96 ns with control as a schematic (167 ps here) and the 571 ps schematic decoder, so with control at 400 ps and the decoder at its own 700 ps limit it still keeps about 0.18 ns to its 3.5 ns limit.

| figure of benches/control.sp | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| CLK to WLEN | 120 ps | 190 ps | 90 ps |
| TAP to SAE | 98 ps | 172 ps | 62 ps |
| TAP to KILLN | 87 ps | 148 ps | 57 ps |
| CLK to PRE_N | 152 ps | 231 ps | 111 ps |
| CLK fall to SAE fall | 841 ps | 1409 ps | 577 ps |

These come from `signoff run signoff/control.toml -j 2` at commit 40a649f. The first cut of the drawn control gave 195, 308 and 148 ps from CLK to WLEN, and at tt 139 ps from TAP to SAE and 772 ps from CLK fall to SAE fall.

In the macro TAP to SAE is shorter than in this bench, whose SAE load is an estimate. The read bench (`signoff sim signoff/sram32x8.toml read --corner C`, with decoder, chain and control drawn) gives the figures below. A probe of its tt deck at the 35 ns read gives 118 ps from CLK to WLEN, 78 ps from TAP to SAE (42 ps to saen, 37 ps on to SAE) and 63 ps from TAP to KILLN.

| read | tt, first cut | tt | ss_cold, first cut | ss_cold | ff_hot |
| --- | --- | --- | --- | --- | --- |
| access | 1.991 to 2.093 ns | 1.826 to 1.934 ns | 3.080 to 3.258 ns | 2.824 to 2.999 ns | 1.434 to 1.511 ns |
| dv_normal | 190.2 to 191.4 mV | 173.9 to 174.8 mV | 210.4 to 210.5 mV | 196.1 to 197.3 mV | 144.6 to 145.4 mV |
| margin ratio | 56.2 to 56.3 % | 52.7 to 52.9 % | 59.9 to 60.4 % | 56.9 to 57.0 % | 48.1 to 48.4 % |
| wordline open after SAE | 0.078 to 0.086 ns | 0.079 to 0.085 ns | 0.140 to 0.147 ns | 0.129 to 0.146 ns | 0.058 to 0.060 ns |
| read energy | 3.055 pJ | 3.177 pJ | 2.418 pJ | 2.509 pJ | 4.195 pJ |

Note that the margin ratio at ss_cold is still above its 55% ceiling, though lower than with the first cut, and the wordline closes only 4 ps inside its 0.15 ns after SAE there. PRE_N now rises after WLEN (32 ps at tt, 42 ps at ss_cold in the control bench), where it used to lead by 43 to 76 ps. It still leads the replica wordline by 0.45 ns at tt in the macro, and WDEN still trails WLEN by two stages.

## Assembled macro

The whole macro is put together by layout/sram32x8.py from the drawn blocks in build/layout, and written to build/layout/sram32x8.gds (top cell sram32x8) with its abstract, build/layout/sram32x8.lef. Every block is drawn in the macro's own frame, where x = 0 is the left edge of the array and of slice 0 and y = 0 is the lower edge of the slices. The script places the row decoder, the SAE chain and control at the origin with no offset, tiles the bitcell 16 x 16 from y = 56.235 um with every odd row mirrored in y, and places slice b at x = 5.6 b um.

![sram32x8](sram32x8.png)

The outlines below are the blocks' bounding boxes in the macro's frame, printed by `$PYTHON_EXE layout/sram32x8.py` (which `make layout` runs). The macro's outline is the bounding box of the drawn blocks, with the 0.8 um band under the lower edge that holds the write-data via stacks and the pins.

| block | x (um) | y (um) | size (um) | area (um2) |
| --- | --- | --- | --- | --- |
| array, 16 x 16 bitcells | 0 to 44.8 | 56.235 to 119.675 | 44.8 x 63.44 | 2,842.1 |
| column slices, 8 | 0 to 44.8 | 0 to 56.235 | 44.8 x 56.235 | 2,519.3 |
| row decoder | -21.9 to 0 | 56.235 to 119.6 | 21.9 x 63.365 | 1,387.7 |
| SAE chain | -22.0 to -16.0 | 28.87 to 56.235 | 6.0 x 27.365 | 164.2 |
| control | -40.0 to 0 | 0 to 56.235 | 40.0 x 56.235 | 2,249.4 |
| sram32x8 | -40.0 to 44.8 | -0.8 to 119.675 | 84.8 x 120.475 | 10,216.3 |

The blocks were drawn to meet at their shared edges, so most nets join by abutment: the wordlines and the array's VDD rails in Metal1 at the decoder's right edge, the bitlines in Metal2 at the slices' upper edge, the control lines and rails in Metal3 at control's right edge and between the slices, the decoder's inputs and WLR in Metal2 at y = 56.235 um, and TAP, TAPW and TML in Metal3 at x = -16 um. The script draws only the few straps that abutment cannot make.

| strap | layers | path |
| --- | --- | --- |
| WD0 to WD7 | Metal2 to Metal5 | down from control's pin to a via stack at y = -0.5 um, up in Metal4 to y = 1.0 + 0.6 b um, across in Metal5 to slice b's D line (Metal4, x = 5.6 b + 2.8 um) |
| array VSS | Metal3, Metal4 | a Metal3 line across row 0 takes all 16 VSS columns, and a Metal4 strap over column 2b (x = 5.6 b + 1.4 um) goes down to slice b's VSS rail at y = 40.775 um |
| decoder VSS | Metal3 | the decoder's VSS line (y = 80.025 um) goes on across the array and takes all 16 VSS columns |
| array VDD | Metal2 to Metal4 | the rail shared by rows 0 and 1 (y = 60.2 um) drops through a Metal2 stub between the two columns of each bit (x = 5.6 b + 2.8 um), and a Metal3 jumper reaches a Metal4 strap over column 2b + 1 that goes down to slice b's VDD rail at y = 55.635 um |
| chain supplies | Metal4 | straps at x = -21.2 um (VDD) and -20.6 um (VSS) from the chain's rails up to the decoder's |
| pins | Metal2 | the inputs and DOUT go on to the macro's lower edge at y = -0.8 um |

The Metal4 straps over the array sit on a column's centre line, over its VSS column, so BL and BLB of that column see them alike. The VSS straps pass midway between the column's two data-line tracks in the slice for the same reason. The decoder's VDD needs no strap of its own, since the array's VDD rails abut it.

The macro's pins are labelled on metal in the top cell. The LEF gives the same rectangles, with obstructions on Metal1 to Metal5 over the whole outline except 0.21 um around each pin. Its ORIGIN is (40.0, 0.8), so the geometry keeps the frame's coordinates.

| pin | layer | place |
| --- | --- | --- |
| CLK, A0 to A4, DIN0 to DIN7, WE, TM | Metal2 | lower edge, under control's own pins (DIN on its D pins), y = -0.8 um up into control |
| DOUT0 to DOUT7 | Metal2 | lower edge, x = 5.6 b + 2.8 um, y = -0.8 um to 0.2 um |
| VDD | Metal4 | the straps at x = 5.6 b + 4.2 um (y = 55.49 um to 60.345 um) and x = -21.2 um |
| VSS | Metal4 | the straps at x = 5.6 b + 1.4 um (y = 40.63 um to 58.365 um) and x = -20.6 um |

signoff/sram32x8_assembled.toml checks the assembled macro: DRC, LVS of the flat layout against cells/sram32x8.sp and every leaf cell's schematic, the LEF, and rows on the extracted macro, drawn array included. Two decks read it in normal and then in margin mode. benches/read_assembled.sp reads words 31 and 30 of the checkerboard, and benches/read_assembled_solid.sp words 31 and 28 with row 15 all 0 and every other row all 1, so each reads both columns and both polarities, and every DOUT bit falls and then rises. The rows hold access within 3.5 ns (2.0 ns at tt), the normal differential at SAE to at least 90 mV and every bit's margin ratio to 35% to 55%, with no wrong DOUT bit. The checkerboard is read at tt, ss_cold and ff_hot, and solid rows at ss_cold, where the ratio is highest. Solid rows at ff_hot were read once, on commit d63d50d, and stay out of CI for its CPU budget. Both decks run with reltol 1e-4, since at 1e-3 the chain's delays wandered by up to 40 ps from one read to the next. Each deck simulates 56 ns, in 1,385 to 1,485 accepted points and 159 to 252 s of analysis (`signoff run signoff/sram32x8_assembled.toml -j 2` on commit d63d50d, with other runs beside it). The datasheet's read table gives the figures.

### Wire against the old estimates

Before the blocks were drawn, the macro's benches carried hand estimates of the wire in the decoder, the top and the array. Those in the decoder left its schematic when it was drawn, because LVS compares against it, and the extracted blocks now bring their own. The array stays a schematic in signoff/sram32x8.toml, so its estimates and those of the assembly's straps stay in the benches' includes, now taken from the extracted assembled macro (`signoff extract signoff/sram32x8_assembled.toml sram32x8`, every capacitor on the net counted, coupling included).

| net | old estimate | extracted |
| --- | --- | --- |
| decoder, 12 nets (predecode lines, rep, WLR, WLEN, KILLN) | 72.8 fF in all | 333.5 fF of wire in the whole decoder (row_decoder.wiring_fF), 30.3 fF on WLEN and 36.0 fF on KILLN |
| SAE chain | none | 28.0 fF (sae_chain.wiring_fF), 6.6 fF on TAP |
| control | none | 466 fF (control.wiring_fF); CLK 47.8 fF, TAP 20.3 fF, TAPW 24.6 fF, KILLN 21.9 fF, WLEN 15.2 fF |
| TAP and TAPW between chain and control (top) | 1 fF each | 30.2 and 30.7 fF in the assembly, inside the two blocks |
| WD0 to WD7, control to the slices (top) | 2 to 9 fF | 13.2 to 24.4 fF in the assembly; the straps' part, 4.9 to 15.6 fF, is now in benches/top_wire.inc |
| a bitline in the array | 8.96 fF | 11.5 fF (BL5) and 10.9 fF (BLB5) outside the slice, 11.04 fF in benches/array_wire.inc |
| a wordline | 8.96 fF | 15.2 to 16.3 fF, 15.23 fF in benches/array_wire.inc |

The bitlines at the array's two edges carry less, BL0 13.3 fF and BLB15 12.1 fF in all against about 14.8 fF inside the array (the same extraction on commit d63d50d), since no other bitline runs beside them. BL0 has control's VDD line beside it in the slice, the line that keeps KILLN off it.

## Checks

| check | command | result |
| --- | --- | --- |
| DRC, LVS, extraction and the row | `signoff run signoff/bitcell.toml` | pass |
| DRC, LVS, extraction and the row | `signoff run signoff/column_slice.toml` | pass |
| DRC, LVS, extraction and the row | `signoff run signoff/row_decoder.toml` | pass |
| DRC, LVS, extraction and the row | `signoff run signoff/sae_chain.toml -j 1` | pass |
| DRC, LVS, extraction and the row | `signoff run signoff/control.toml -j 2` | pass |
| LU.b and the wide-metal spacing rules | `make layout` (layout/own_rules.py) | no violation in any cell |
| the kit's KLayout LVS, deep mode | `make kit-lvs` (layout/kit_lvs.sh) | both cells match (cells/sense_amp.sp lists the two pair dummies) |
| the macro with the slices, decoder, chain and control extracted | every row of `signoff run signoff/sram32x8.toml`, at its corners | see the README; the simulated netlists of row_decoder, sae_chain and control in the read bench's tt folder (build/signoff/sram32x8/spec/read/tt/cells.spice) are line for line those that `signoff extract` writes for each block (compared on commit 209fb58) |
| abutment | signoff's DRC (the kit's decks) on 4 x 4 bitcells over two slices, once outside CI | clean with the lowest row upright |
| abutment | the kit's run_drc.py (no density) on the row decoder beside 16 x 2 bitcells, odd rows mirrored, once outside CI | clean |
| DRC, LVS, LEF, extraction and the read rows of the assembled macro | `signoff run signoff/sram32x8_assembled.toml -j 2` | pass (commit d63d50d) |

layout/own_rules.py measures two of the kit's rules on its own: every part of N+ diffusion outside NWell must lie within 20 um of a substrate tie (LU.b), and the space beside a wide line must be at least 0.22 um on Metal1 (wider than 0.3 um) and 0.24 um on Metal2 to Metal5 (wider than 0.39 um) over a run above 1 um, 0.6 um where width and run pass 10 um, and 5 um on TopMetal2 beside lines wider than 5 um over a run above 50 um.

layout/kit_lvs.sh runs the kit's run_lvs.py on each cell against its schematic. The kit's reader builds transistors only from M lines, so the script hands it a copy of the schematic in which our X instances of sg13_lv_nmos and sg13_lv_pmos become M lines (doc/failures/layout-kit-lvs-x-lines.md).

## Running

```
make layout          # build/layout/bitcell.gds, column_slice.gds, row_decoder.gds, sae_chain.gds, control.gds and the assembled sram32x8.gds, then layout/own_rules.py
make kit-lvs         # the kit's LVS on both cells
signoff run signoff/bitcell.toml
signoff run signoff/column_slice.toml
signoff run signoff/row_decoder.toml
signoff run signoff/sae_chain.toml -j 1
signoff run signoff/control.toml -j 2
$PYTHON_EXE layout/snapshot.py build/layout/bitcell.gds doc/bitcell.png 400
$PYTHON_EXE layout/snapshot.py build/layout/column_slice.gds doc/column_slice.png 220
$PYTHON_EXE layout/snapshot.py build/layout/control.gds doc/control.png 300
signoff run signoff/sram32x8_assembled.toml -j 2
$PYTHON_EXE layout/snapshot.py build/layout/sram32x8.gds doc/sram32x8.png 700
```

The scripts need the klayout Python module ($PYTHON_EXE on our machines). Every device size is a named constant at the top of its script, and each band of the slice is a short block, so a resized device is a local edit.
