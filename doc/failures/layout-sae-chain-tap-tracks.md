# Tap tracks slowed the drawn SAE chain

The first drawn chain kept the early, normal and output NANDs, the write buffer and the TM inverter together at the top of the column, next to the TAP, TAPW and TM pins, and the eleven stages below them. Each tapped stage reached its NAND on a Metal2 track: s2 over about 3 um, s8 over about 10 um and s11 over about 21 um, with s8 and s11 side by side for half of that.

`signoff sim signoff/sae_chain.toml sae_chain` on the extracted chain then gave a normal tap of 499 ps at tt against 411 ps on the schematic, and a write tap of 705 ps against 448 ps. The extracted netlist held 6.4 fF of wiring on s8 and 6.6 fF on s11, where a stage node otherwise carries about 0.5 fF and the gates it drives about 1.5 fF.

We redrew the column so that each tap's gate hangs from its own stage's drain row: the early NAND under stage 2, the normal NAND and the output NAND under stage 8, and the write buffer under stage 11. The chain goes on round each of them on a bypass of 2 um to 5 um, with no other Metal2 within 0.9 um of it. The long wires are now TAP, TAPW and early_n, which have stronger drivers and heavier loads, and TM and tm_n, which are static in a read. The wiring on s8 fell to 2.4 fF and on s11 to 0.5 fF, and the normal tap at tt to 474 ps (write tap 521 ps).
