* sram32x8 pattern bench: checkerboard and inverse at 100 MHz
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

.include pattern_stimulus.inc
.include pattern_ic.inc

* The largest step is set apart, since by default the .tran step caps it.
* uic starts from the .ic state and skips a 40 s operating point.
* Trapezoidal steps with a 1 ns ceiling and KLU took 25% fewer iterations
* than gear with 200 ps on this deck (doc/cpu.md). The bench only judges
* logic levels, so it needs no finer step between the clock edges.
* With the extracted control, plain trapezoidal steps rang on an input latch's
* storage node at ff_hot 0.25 ns after the start and stopped the run (timestep
* too small); xmu=0.45 damps the trapezoidal rule slightly, and the same run
* then read all 384 bits in about as many points.
.options method=trap reltol=1e-3 klu xmu=0.45
.tran 50p 966n 0 1n uic
.include pattern_checks.inc
.end
