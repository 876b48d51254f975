* sram32x8 standby leakage of the array, clock stopped
.include ../cells/bitcell.sp
.include ../cells/precharge.sp
.include ../cells/row_decoder.sp
.include ../cells/array.sp

* cells, bitline precharge and periphery on separate supplies
vcell vcell 0 {vdd}
vbitline vbitline 0 {vdd}
vperiph vdd 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vcell 0 array
.include leakage_wire.inc

* precharge held on, as while CLK is low
xpre0 bl0 blb0 pre_n vbitline precharge
xpre1 bl1 blb1 pre_n vbitline precharge
xpre2 bl2 blb2 pre_n vbitline precharge
xpre3 bl3 blb3 pre_n vbitline precharge
xpre4 bl4 blb4 pre_n vbitline precharge
xpre5 bl5 blb5 pre_n vbitline precharge
xpre6 bl6 blb6 pre_n vbitline precharge
xpre7 bl7 blb7 pre_n vbitline precharge
xpre8 bl8 blb8 pre_n vbitline precharge
xpre9 bl9 blb9 pre_n vbitline precharge
xpre10 bl10 blb10 pre_n vbitline precharge
xpre11 bl11 blb11 pre_n vbitline precharge
xpre12 bl12 blb12 pre_n vbitline precharge
xpre13 bl13 blb13 pre_n vbitline precharge
xpre14 bl14 blb14 pre_n vbitline precharge
xpre15 bl15 blb15 pre_n vbitline precharge
vpre pre_n_src 0 0
rpre pre_n_src pre_n 1k

* wordlines held low by the decoder with WLEN low, address 0
xdecoder ra1 ra1b ra2 ra2b ra3 ra3b ra4 ra4b wlen killn
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr vdd 0 row_decoder
vlow low_src 0 0
vhigh high_src 0 {vdd}
rwlen low_src wlen 1k
rkilln high_src killn 1k
rra1 low_src ra1 1k
rra1b high_src ra1b 1k
rra2 low_src ra2 1k
rra2b high_src ra2b 1k
rra3 low_src ra3 1k
rra3b high_src ra3b 1k
rra4 low_src ra4 1k
rra4b high_src ra4b 1k

.include leakage_ic.inc

* The largest step is set apart, since by default the .tran step caps it.
* uic starts from the .ic state and skips the operating point.
.options method=gear reltol=1e-3
.tran 100p 31n 0 200p uic
.include leakage_checks.inc
.end
