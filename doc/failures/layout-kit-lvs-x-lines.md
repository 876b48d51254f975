# The kit's KLayout LVS ignored our transistors

The first `make kit-lvs` compared the bitcell against cells/bitcell.sp and reported "Netlists don't match", although signoff's LVS matched the same layout. The extracted side held the six transistors, but the schematic side of the result database was empty. The kit's netlist reader builds MOS devices only from M lines, as in the standard-cell CDL, and our cells instantiate sg13_lv_nmos and sg13_lv_pmos as X lines, which it reads as calls to unknown subcircuits.

layout/kit_lvs.sh now hands the kit a copy of the schematic in which those X lines become M lines, and nothing else changes. The bitcell then matched. Because run_lvs.py exits with 0 on a mismatch as well, the script decides on the "Comparison mode: PASS" line of the log, so a crash or a mismatch fails the target.
