# Margin ratio over 55% on the drawn macro at ss_cold

The read bench reads a schematic array whose bitline wire is lumped to ground, under the checkerboard, and gave 52.9% to 53.1% at ss_cold. The whole extracted macro, drawn array included, read it higher. With benches/read_assembled.sp and read_assembled_solid.sp (words 31 and 30 of the checkerboard, words 31 and 28 under solid rows, normal and then margin mode) on the circuits of commit ea86dd2, `signoff sim signoff/sram32x8_assembled.toml read read_solid --corner ss_cold,ff_hot` gave:

| background | ss_cold, every bit | ss_cold, bits 1 to 6 | ff_hot, every bit |
| --- | --- | --- | --- |
| checkerboard | 53.0% to 56.1% | 55.2% to 55.4% | 40.4% to 46.6% |
| solid rows | 52.0% to 56.0% | 54.6% | 41.5% to 47.3% |

There were two causes.

- KILLN's Metal2 lane in control ran beside slice 0's BL0 for about 12 um, with 0.72 fF between them. KILLN falls about 20 ps before SAE at ss_cold (150 against 172 ps after TAP on benches/control.sp), so it pulled BL0 down in both modes, by up to 14 mV (1.08 V through 0.72 fF into about 56 fF). That raised bit 0's ratio by up to 1 point where BL0 discharges and lowered it by up to 2.4 points where BL0 is the reference.
- The inner bits read 2.1 to 2.5 points above the read bench's lumped wire, and the design had kept only 1.9 points of room at ss_cold.

The first runs of these decks used reltol 1e-3. The chain's stage delays then wandered by up to 40 ps from one read to the next, and the ratio of one word differed from another's by up to 4 points. At 1e-4 the stage delays of four reads agree within 3 ps, so both decks run at 1e-4.

The fixes, one after the other, on the drawn macro at ss_cold under the checkerboard:

| change | bits 1 to 6 | bit 0 against the others | ff_hot, every bit |
| --- | --- | --- | --- |
| none | 55.2% to 55.4% | 0.9 points above to 2.4 below | 40.4% to 46.6% |
| a VDD line between the KILLN lane and BL0 (Metal2, x = -0.15 um, in control) | 55.3% to 55.4% | 0.3 above to 0.8 below | 43.5% to 46.1% |
| the early NAND moved from stage 2 to WLR | 53.5% to 53.6% | 0.3 above to 0.8 below | 43.2% to 45.1% |
| the normal NAND's stack narrowed from 0.3u to 0.15u (commit d63d50d) | 52.1% to 52.3% | 0.3 above to 0.8 below | 41.4% to 43.3% |

The line leaves 0.17 fF between KILLN and BL0 (`signoff extract signoff/sram32x8_assembled.toml sram32x8`) and puts about 3 fF on KILLN, which slows its fall by 1 to 2 ps. The line's row comes from the four-word version of the decks, the early NAND's row from a copy of commit d63d50d with the normal NAND put back to 0.3u in the schematic and the layout, and the last from commit d63d50d itself.

Stages 1 and 2 take longest against the rest of the chain at ss_cold, so an early tap behind them stretched the margin window most there. On an edited copy of the extracted netlist, with the early NAND's gates simply moved to WLR, the move took 3.0 points off at ss_cold and 1.3 at ff_hot. Drawn, it took 1.8 points off at ss_cold, because early_n's track now runs past stages 1 and 2 and WLR carries the NAND and its drop (3.4 fF and 2.0 fF of wire). The narrower normal NAND lengthens the normal window and took 1.4 points more off at ss_cold. With both changes the read bench's access at tt went from 1.877 to 1.903 ns, against its 2.0 ns limit. Under solid rows the repaired macro reads 50.5% to 51.9% at ss_cold and 42.2% to 43.7% at ff_hot.

The same repair brought out a numerical fault of the read bench. Its ss_cold deck at reltol 1e-3 gave 0.1545 ns from SAE to the wordline's close against the 0.15 ns row. The same netlist at 1e-4 gave 0.1299 ns, and the whole extracted macro gives 0.128 to 0.130 ns. The read bench now runs at 1e-4 too.
