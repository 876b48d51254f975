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
figures below are from one such run on the schematic blocks as they stand in
this revision (bitcell with 1.0 um access devices, wordline kill, sense
amplifier with the 0.5/0.5 um tail).

## Block testbenches

| testbench | figure | ss 1.08 V 105 C | ff 1.08 V 105 C | ss 1.32 V -40 C |
| --- | --- | --- | --- | --- |
| precharge | restore of a 40 fF line to within 10 mV | 1.81 ns | 1.15 ns | 1.02 ns |
| write_driver | write time | 0.48 ns | 0.31 ns | 0.22 ns |
| write_driver | differential on the data lines in a read | 45 mV | 76 mV | 115 mV |
| sae_chain | normal tap after WLR | 358 ps | 227 ps | 219 ps |
| sae_chain | early tap after WLR | 81 ps | 56 ps | 54 ps |
| sae_chain | write tap after WLR | 733 ps | 454 ps | 445 ps |
| row_decoder | wordline rise, WLEN to 50% | 579 ps | 396 ps | 337 ps |
| row_decoder | kill to wordline fall | 173 ps | 113 ps | 114 ps |
| row_decoder | unselected wordline, highest | 1.3 mV | 1.2 mV | 1.0 mV |
| control | latch errors, wordline pulses, SAE rises | 0, 1, 1 | 0, 1, 1 | 0, 1, 1 |
| control | CLK to PRE_N, CLK to WLEN | 230 ps, 177 ps | 147 ps, 124 ps | 144 ps, 107 ps |
| bitcell | read current | 9.4 uA | 14.3 uA | 21.2 uA |
| bitcell | write time | 299 ps | 238 ps | 180 ps |
| sense_amp | SAE to DOUT at 20 mV | 1843 ps | 1331 ps | 987 ps |
| sense_amp | SAE to DOUT at 90 mV | 1562 ps | 1102 ps | 853 ps |

Every block worked at the three crossings. The write driver's read
differential is the block testbench's own fixed window, not the macro's.

Two figures are worth a note. PRE_N rises after WLEN at every condition, by up
to 53 ps at ss 1.08 V 105 C, as it does at the sign-off corners. The wordline
follows WLEN by another 579 ps there, so the precharge is off well before any
cell is connected, and WDEN trails WLEN by two more stages. The slowest
condition for a read is ss at 1.08 V and 105 C, not ss_cold: the cell gives
9.4 uA there against 12.9 uA at ss_cold, and the sense amplifier takes 1.84 ns
from SAE to DOUT at 20 mV against 1.49 ns. The macro's read at that condition is
recorded below.

## Macro read at ss 1.08 V 105 C

`signoff sim signoff/sram32x8.toml read --corner ss_cold --at temp=105`, with
the extracted slice in every column: access 2.98 ns, the least normal
differential 127 mV, margin ratio 41.8% to 42.3%, no read error, one wordline
pulse and one SAE rise a read. Every binding row of the read bench holds there.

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
