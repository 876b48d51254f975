# Wordline open too long after SAE on the drawn decoder

With the decoder drawn and the array's wire taken from the extracted macro, the read bench at ss_cold (`signoff sim signoff/sram32x8.toml read --corner ss_cold`, commit 6053b18) read 0.155 to 0.157 ns from SAE at 50% to the selected wordline at 50% falling. The limit of wordline_open_after_sae is 0.15 ns.

The slow part was the kill. KILLN carries 36 fF of wire in the drawn decoder against the 6.4 fF estimated, and each wordline about 15 fF against 9 fF. The row gate's kill PMOS (XMPK in rowdec_nand3k, 0.8 um) charges the driver input through a single narrow device, and the row decoder testbench gave 191 ps from KILLN to the wordline fall at ss_cold: 80 ps to the row gate's output and 110 ps more to the wordline.

XMPK is now 1.6 um, and the half gate's copy 0.8 um. A single 1.6 um finger will not fit the row, because the PMOS would reach below the NWell edge and over the gate tracks. So it is drawn as two 0.8 um fingers around a shared output drain, with the row gate moved 0.32 um left. The half gate is folded the same way to keep WLR's lag behind the wordline. The kill now takes 139 ps at ss_cold on the testbench, and the read bench at ss_cold gives 0.120 to 0.125 ns (commit 89da2ca).
