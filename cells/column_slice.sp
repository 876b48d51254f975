* sram32x8 column slice: one bit, two columns
.subckt column_slice BL0 BLB0 BL1 BLB1 PRE_N SEL0 SEL0_N SEL1 SEL1_N D WDEN SAE DOUT VDD VSS

* bitline and data-line precharge
xpre0 BL0 BLB0 PRE_N VDD precharge
xpre1 BL1 BLB1 PRE_N VDD precharge
* The sense amplifier's reset drives its pair's channel charge onto the data
* lines, and 2.1 um pull-ups hold them within 50 mV of VDD while it arrives.
xpred DL DLB PRE_N VDD precharge wpull=2.1u

xmux BL0 BLB0 BL1 BLB1 SEL0 SEL0_N SEL1 SEL1_N DL DLB VDD VSS colmux
xwd D WDEN DL DLB VDD VSS write_driver
xsa DL DLB SAE DOUT VDD VSS sense_amp
.ends column_slice
