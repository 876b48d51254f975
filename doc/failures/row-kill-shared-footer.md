# Wordline kill through a shared footer too slow

The first wordline kill gave every row gate a kill PMOS on its output and hung the pull-down stacks of all 16 rows on one shared footer that KILLN turned off. The row decoder testbench (benches/row_decoder.sp, tt) measured 251 ps from KILLN at 50% to the wordline at 50%, about twice the budget.

The cause was the footer node. Once the footer turned off, the kill PMOS had to charge the selected row's stack and the footer node with the junctions of all 16 stacks, about 20 fF more than the gate output itself, before the driver input crossed its threshold.

The kill device now sits at the top of each row's own stack (a 3-input row gate), so a kill charges only the driver input. With a 0.8u kill PMOS and a 2u wordline pull-down the same testbench gives 120 ps at tt and 180 ps at ss_cold.
