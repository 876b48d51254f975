* write_driver: write of each polarity through the column mux, then a read

.options method=gear reltol=1e-4
.include ../cells/write_driver.sp
.include ../cells/colmux.sp
.include ../cells/precharge.sp
.include ../cells/bitcell.sp

* cycles at 0, 10 and 20 ns: write 0, write 1, read
* clock edge at 1 ns into each cycle, wordline 0.35 ns later, 1 ns pulse
.param te=1n
vvdd vdd 0 {vdd}
vpre pre_src 0 pulse(0 {vdd} {te} 50p 50p 5n 10n)
rpre pre_src pre_n 200
vsel sel_src 0 pulse(0 {vdd} {te} 50p 50p 5n 10n)
rsel sel_src sel0 200
vseln seln_src 0 pulse({vdd} 0 {te} 50p 50p 5n 10n)
rseln seln_src sel0_n 200
vwden wden_src 0 pwl(0 0 1.1n 0 1.15n {vdd} 2.2n {vdd} 2.25n 0
+ 11.1n 0 11.15n {vdd} 12.2n {vdd} 12.25n 0)
rwden wden_src wden 200
vd d_src 0 pwl(0 0 7n 0 7.05n {vdd})
rd d_src d 1k
vwl wl_src 0 pulse(0 {vdd} 1.35n 50p 50p 1n 10n)
rwl wl_src wl 1k

* other column of the pair, deselected
rsel1 sel1 0 200
rsel1n sel1_n vdd 200

xdut d wden dl dlb vdd 0 write_driver
xmux bl0 blb0 bl1 blb1 sel0 sel0_n sel1 sel1_n dl dlb vdd 0 colmux
xpre0 bl0 blb0 pre_n vdd precharge
xpre1 bl1 blb1 pre_n vdd precharge
xpred dl dlb pre_n vdd precharge

* written cell and 15 more on the column
xc0 bl0 blb0 wl vdd 0 bitcell
xc1 bl0 blb0 0 vdd 0 bitcell
xc2 bl0 blb0 0 vdd 0 bitcell
xc3 bl0 blb0 0 vdd 0 bitcell
xc4 bl0 blb0 0 vdd 0 bitcell
xc5 bl0 blb0 0 vdd 0 bitcell
xc6 bl0 blb0 0 vdd 0 bitcell
xc7 bl0 blb0 0 vdd 0 bitcell
xc8 bl0 blb0 0 vdd 0 bitcell
xc9 bl0 blb0 0 vdd 0 bitcell
xc10 bl0 blb0 0 vdd 0 bitcell
xc11 bl0 blb0 0 vdd 0 bitcell
xc12 bl0 blb0 0 vdd 0 bitcell
xc13 bl0 blb0 0 vdd 0 bitcell
xc14 bl0 blb0 0 vdd 0 bitcell
xc15 bl0 blb0 0 vdd 0 bitcell

* wordline: 15 more access gates (about 0.5 fF each) and 48 um of wire
cwl wl 0 17f
* bitline wire, 32 um at 0.2 fF/um, both pairs
cbl0 bl0 0 6.4f
cblb0 blb0 0 6.4f
cbl1 bl1 0 6.4f
cblb1 blb1 0 6.4f
* 16 access drains of the deselected pair, about 0.3 fF each
cdr1 bl1 0 4.8f
cdrb1 blb1 0 4.8f
* sense-amplifier input and 12 um of data line
csa dl 0 20f
csab dlb 0 20f
cwdl dl 0 2.4f
cwdlb dlb 0 2.4f

.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(dl)={vdd} v(dlb)={vdd}
+ v(pre_n)=0 v(sel0)=0 v(sel0_n)={vdd} v(wden)=0 v(wl)=0 v(d)=0
+ v(xc0.q)={vdd} v(xc0.qb)=0
+ v(xc1.q)={vdd} v(xc1.qb)=0
+ v(xc2.q)=0 v(xc2.qb)={vdd}
+ v(xc3.q)={vdd} v(xc3.qb)=0
+ v(xc4.q)=0 v(xc4.qb)={vdd}
+ v(xc5.q)={vdd} v(xc5.qb)=0
+ v(xc6.q)=0 v(xc6.qb)={vdd}
+ v(xc7.q)={vdd} v(xc7.qb)=0
+ v(xc8.q)=0 v(xc8.qb)={vdd}
+ v(xc9.q)={vdd} v(xc9.qb)=0
+ v(xc10.q)=0 v(xc10.qb)={vdd}
+ v(xc11.q)={vdd} v(xc11.qb)=0
+ v(xc12.q)=0 v(xc12.qb)={vdd}
+ v(xc13.q)={vdd} v(xc13.qb)=0
+ v(xc14.q)=0 v(xc14.qb)={vdd}
+ v(xc15.q)={vdd} v(xc15.qb)=0

.control
set num_threads=1
save v(vdd) v(bl0) v(blb0) v(xc0.q) v(xc0.qb) v(wl) v(wden) v(dl) v(dlb)
tran 5p 23n uic

let cell = v(xc0.q) - v(xc0.qb)
let split = v(dl) - v(dlb)
let split_bl = v(bl0) - v(blb0)
let wl_mid = v(wl) - 0.5 * v(vdd)
let wden_mid = v(wden) - 0.5 * v(vdd)

* a failed measure leaves these at -1
let t_wden0 = -1
let t_wl0 = -1
let t_flip0 = -1
let t_wden1 = -1
let t_wl1 = -1
let t_flip1 = -1
let t_wlr = -1
let q_w0 = -1
let q_w1 = -1
let q_rd = -1
let dv_rd = -1
let dv_rd_bl = -1
meas tran t_wden0 when wden_mid=0 rise=1 > /dev/null
meas tran t_wl0 when wl_mid=0 rise=1 > /dev/null
meas tran t_flip0 when cell=0 fall=1 > /dev/null
meas tran t_wden1 when wden_mid=0 rise=2 > /dev/null
meas tran t_wl1 when wl_mid=0 rise=2 > /dev/null
meas tran t_flip1 when cell=0 rise=1 > /dev/null
meas tran t_wlr when wl_mid=0 rise=3 > /dev/null
meas tran q_w0 find cell at=6n > /dev/null
meas tran q_w1 find cell at=16n > /dev/null
meas tran q_rd find cell at=22.9n > /dev/null
meas tran dv_rd find split at=21.65n > /dev/null
meas tran dv_rd_bl find split_bl at=21.65n > /dev/null

if t_wden0 < 0 or t_wl0 < 0 or t_flip0 < 0 or t_wden1 < 0 or t_wl1 < 0 or t_flip1 < 0 or t_wlr < 0
  echo "ERROR: write_driver timing measure failed"
  quit 1
end
* each write must leave the cell at the new value, and the read must not flip it
if q_w0 > -0.8 or q_w1 < 0.8 or q_rd < 0.8 or dv_rd < 0 or dv_rd_bl < 0
  echo "ERROR: write_driver cell state wrong after a write or a read"
  quit 1
end
let write0_ns = (t_flip0 - max(t_wden0, t_wl0)) * 1e9
let write1_ns = (t_flip1 - max(t_wden1, t_wl1)) * 1e9
let read_dv_mv = dv_rd * 1e3
echo "write0_ns = $&write0_ns"
echo "write1_ns = $&write1_ns"
echo "read_dv_mv = $&read_dv_mv"
let read_dv_bl_mv = dv_rd_bl * 1e3
echo "read_dv_bl_mv = $&read_dv_bl_mv"
quit 0
.endc
.end
