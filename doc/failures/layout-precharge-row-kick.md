# Start-up kick left by the precharge rows

The data lines started each read about 3.5 mV apart, with the sign of the selected column, because PRE_N reached the inner bitlines (BLB0, BL1) through 0.13 to 0.17 fF more wiring than the outer ones. The data-line precharge's gate spine and pad lay under BLB0, and its Metal2 stack to the PRE_N line sat between BLB0 and BL1.

Our first redraw mirrored every PRE_N shape about each column's centre: a gate spine on both sides of each precharge, the PRE_N stacks in pairs about each column's centre, and bare poly twins under BL0 and BLB1 for the data-line precharge's spines. The extracted slice still started a column 0 read 0.76 mV apart (`signoff extract signoff/column_slice.toml`, then the model bench's column deck on that netlist at tt), with PRE_N at 0.240 fF to BL0 and 0.270 fF to BLB0.

The rest came from the precharge's own rows. BL's contact row sits above BLB's, so BLB's Metal1 was 0.57 um nearer the PRE_N Metal1 and stacks below the device. We stretched the precharge's two VDD rows across the column, so the BL and BLB rows each have a VDD row on one side and the other bitline's row on the other. PRE_N then reached BL0 through 0.213 fF and BLB0 through 0.225 fF, and the kick fell to about 0.2 mV for column 0 and 0.5 mV for column 1.
