* sram32x8 read bench: access, bitline differential, margin ratio, energy
.include ../cells/bitcell.sp
.include ../cells/row_decoder.sp
.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/sae_chain.sp
.include ../cells/control.sp
.include ../cells/array.sp
.include ../cells/column_slice.sp
.include ../cells/sram32x8.sp

vsupply vdd 0 {vdd}
xdut clk a0 a1 a2 a3 a4 din0 din1 din2 din3 din4 din5 din6 din7 we tm
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vdd 0 sram32x8

* wire estimates of the array and the top
.include array_wire.inc
.include top_wire.inc

* each DOUT loaded by a register input and its wire
cl0 dout0 0 10f
cl1 dout1 0 10f
cl2 dout2 0 10f
cl3 dout3 0 10f
cl4 dout4 0 10f
cl5 dout5 0 10f
cl6 dout6 0 10f
cl7 dout7 0 10f

.include read_stimulus.inc
.include read_ic.inc

* The largest step is set apart, since by default the .tran step caps it.
* uic starts from the .ic state and skips a 40 s operating point.
* reltol 1e-3 let the chain's stage delays wander by up to 40 ps from one read
* to the next, enough to move the wordline's close after SAE by 25 ps.
.options method=gear reltol=1e-4 klu
.tran 10p 126n 0 200p uic
.include read_checks.inc
.end
