# Replica wordline ahead of the real one

The replica row first had its row NAND with one input tied to VDD. With one series device already on, that gate fell early, and the row decoder testbench (benches/row_decoder.sp, tt) showed WLR rising 14 ps before the selected wordline. An early replica moves SAE ahead of the bitline signal, which is the unsafe direction.

Both inputs of the replica's row NAND are now driven by the replica predecode line, as both inputs of the selected row switch together. The line carries two dummy row-gate inputs so its load matches a real predecode line. WLR now lags the wordline by at most 3.3 ps across tt, ss_cold, sf_hot, ff_hot and fs_cold.
