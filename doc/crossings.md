# Crossings

The five sign-off corners pair slow transistors with the cold end and fast ones
with the hot end. A block can also fail where the ranges cross, so each block's
shortest testbench was run once, outside CI, at three more conditions:

| name | process | supply | temperature | passives |
| --- | --- | --- | --- | --- |
| ss 1.08 V 105 C | ss | 1.08 V | 105 C | wcs |
| ff 1.08 V 105 C | ff | 1.08 V | 105 C | bcs |
| ss 1.32 V -40 C | ss | 1.32 V | -40 C | wcs |

`make crossings` runs them, as `signoff sim signoff/sram32x8.toml BENCH
--corner ss_cold --at temp=105` (and `--corner ff_hot --at vdd=1.08`,
`--corner ss_cold --at vdd=1.32`), with the logs in build/crossings/. The
figures below are from one such run on commit 3954dd3, with the normal tap on
stage 8, the early tap on stage 2, the 0.15 um resets in the sense amplifier
and the 0.5 um PRE_N driver NMOS. The blocks are the schematic ones, before the decoder, chain and control were drawn and resized; the block runs were not repeated on the drawn blocks, whose own configurations judge one row each at tt, ss_cold and ff_hot (doc/layout.md).

## Block testbenches

| testbench | figure | ss 1.08 V 105 C | ff 1.08 V 105 C | ss 1.32 V -40 C |
| --- | --- | --- | --- | --- |
| precharge | restore of a 40 fF line to within 10 mV | 1.89 ns | 1.20 ns | 1.06 ns |
| write_driver | write time | 0.52 ns | 0.33 ns | 0.22 ns |
| write_driver | differential on the data lines in a read | 43 mV | 73 mV | 110 mV |
| sae_chain | normal tap after WLR | 677 ps | 420 ps | 406 ps |
| sae_chain | early tap after WLR | 235 ps | 150 ps | 145 ps |
| sae_chain | write tap after WLR | 737 ps | 457 ps | 448 ps |
| row_decoder | wordline rise, WLEN to 50% | 579 ps | 396 ps | 337 ps |
| row_decoder | kill to wordline fall | 173 ps | 113 ps | 114 ps |
| row_decoder | unselected wordline, highest | 1.3 mV or less | 1.3 mV or less | 1.3 mV or less |
| control | latch errors | 0 | 0 | 0 |
| control | CLK to PRE_N, CLK to WLEN | 213 ps, 177 ps | 135 ps, 124 ps | 134 ps, 107 ps |
| bitcell | read current | 9.4 uA | 14.3 uA | 21.2 uA |
| bitcell | write time | 306 ps | 242 ps | 184 ps |
| sense_amp | SAE to DOUT at 20 mV | 1480 ps | 1066 ps | 789 ps |
| sense_amp | SAE to DOUT at 90 mV | 1205 ps | 861 ps | 659 ps |

Every block worked at the three crossings. `make crossings` exits 1 on this
run for one reason only: the decoder testbench's row wordline_kill_tt, whose
limit is set for tt, reads 173 ps at ss 1.08 V 105 C. That row is judged at tt
alone, and the figure is within 1 ps of the one before the taps moved. The
write driver's read differential is the block testbench's own fixed window,
not the macro's.

Against the run before the taps moved, the normal tap now comes 0.32 ns later
after WLR at ss 1.08 V 105 C (stage 8 behind its narrow NAND for stage 4), and
the early tap 0.15 ns later (stage 2 for the replica's NAND). The sense
amplifier is faster at every crossing because of its 0.15 um resets. PRE_N
still rises after WLEN at every condition, by up to 36 ps at ss 1.08 V 105 C,
and the wordline follows WLEN by another 579 ps there, so the precharge is off
well before any cell is connected. The slowest condition for a read is still
ss at 1.08 V and 105 C, where the cell gives 9.4 uA against 12.9 uA at ss_cold.


The drawn SAE chain and control were run at the same three conditions once they had been retuned for the margin ratio of the drawn macro (early NAND on the replica wordline, normal NAND 0.15u, a VDD line beside KILLN's lane), with `make crossings CROSSING_BENCHES="sae_chain control"` on the circuits of commit d63d50d, extracted blocks:

| testbench | figure | ss 1.08 V 105 C | ff 1.08 V 105 C | ss 1.32 V -40 C |
| --- | --- | --- | --- | --- |
| sae_chain | normal tap after WLR | 780 ps | 465 ps | 467 ps |
| sae_chain | early tap after WLR | 175 ps | 115 ps | 110 ps |
| sae_chain | write tap after WLR | 823 ps | 497 ps | 493 ps |
| control | latch errors | 0 | 0 | 0 |
| control | CLK to PRE_N, CLK to WLEN | 234 ps, 190 ps | 148 ps, 128 ps | 148 ps, 116 ps |

The normal tap at ss 1.08 V 105 C is 20 ps under the chain's 800 ps row, which is judged at the sign-off corners only.
## Macro read at ss 1.08 V 105 C

`signoff sim signoff/sram32x8.toml read --corner ss_cold --at temp=105` on commit 08f682c, with the decoder, chain and control drawn and extracted and the extracted slice in every column: access 3.007 to 3.175 ns, the least normal differential 169 mV, margin ratio 44.7% to 48.5%, the wordline closed 0.118 to 0.139 ns after SAE, no read error, one wordline pulse and one SAE rise a read. Every binding row of the read bench holds there; the run prints access_tt and read_energy as missed only because those rows are set for tt. On commit 9b16c27, with the periphery as schematics, the same read took 2.98 ns.

The read is slowest here of all the conditions we ran, 0.23 ns slower than at ss_cold (2.943 ns, read bench on commit 209fb58, the same circuits), and keeps 0.33 ns to the 3.5 ns limit.

## Passives against transistors

`make slice-passives` runs the slice's own row (SAE to DOUT with 50 mV on the
pair, extracted slice) with slow transistors and best-case passives, and fast
transistors with worst-case passives:

| condition | SAE to DOUT | at the matching sign-off corner |
| --- | --- | --- |
| ss, 1.08 V, -40 C, res and cap bcs | 1.233 ns | 1.233 ns (ss_cold, wcs) |
| ff, 1.32 V, 105 C, res and cap wcs | 0.812 ns | 0.812 ns (ff_hot, bcs) |

The figures equal those at the sign-off corners, because the slice has no
resistor or capacitor of the kit. Its wiring capacitance comes from the
extraction at one value, and the kit's res and cap corners act only on its own
resistor and capacitor devices. A spread of the wiring itself is not modelled.
