* precharge: restore of a fully discharged bitline pair

.param tlow=5n
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
vpre pre_src 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 {0.25n+tlow} 0 {0.3n+tlow} {vdd})
rpre pre_src pre_n 200

.include ../cells/precharge.sp
.include ../cells/bitcell.sp

xdut bl blb pre_n vdd precharge

* 16 cells on the pair, wordlines low
xc0 bl blb 0 vdd 0 bitcell
xc1 bl blb 0 vdd 0 bitcell
xc2 bl blb 0 vdd 0 bitcell
xc3 bl blb 0 vdd 0 bitcell
xc4 bl blb 0 vdd 0 bitcell
xc5 bl blb 0 vdd 0 bitcell
xc6 bl blb 0 vdd 0 bitcell
xc7 bl blb 0 vdd 0 bitcell
xc8 bl blb 0 vdd 0 bitcell
xc9 bl blb 0 vdd 0 bitcell
xc10 bl blb 0 vdd 0 bitcell
xc11 bl blb 0 vdd 0 bitcell
xc12 bl blb 0 vdd 0 bitcell
xc13 bl blb 0 vdd 0 bitcell
xc14 bl blb 0 vdd 0 bitcell
xc15 bl blb 0 vdd 0 bitcell

* bitline wire, 32 um at 0.2 fF/um
cwbl bl 0 6.4f
cwblb blb 0 6.4f

* mux side taken as a lump: sense-amplifier input, data line and mux junctions
cmbl bl 0 20f
cmblb blb 0 20f

* one side fully discharged, the other at VDD
.ic v(bl)=0 v(blb)={vdd} v(pre_n)={vdd}
+ v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
+ v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
+ v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd}
+ v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
+ v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
+ v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
+ v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd}
+ v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

.control
set num_threads=1
save v(bl) v(blb) v(pre_n) v(vdd)
tran 5p 5.3n uic

let droop = v(vdd) - v(bl)
let split = abs(v(bl) - v(blb))

* a failed measure leaves these at -1
let t_fall = -1
let t_restore = -1
let t_equal = -1
let droop_end = -1
let split_end = -1
meas tran t_fall when v(pre_n)=0.6 fall=1 > /dev/null
meas tran t_restore when droop=0.01 fall=1 > /dev/null
meas tran t_equal when split=0.005 fall=1 > /dev/null
meas tran droop_end find droop at=5.2n > /dev/null
meas tran split_end find split at=5.2n > /dev/null

if t_fall < 0 or t_restore < t_fall or t_equal < t_fall or droop_end < -0.1 or split_end < 0
  echo "ERROR: precharge measure failed"
  quit 1
end
let restore_ns = (t_restore - t_fall) * 1e9
let equal_ns = (t_equal - t_fall) * 1e9
* rounded to 1 uV, below that it is solver noise
let droop_mv = floor(droop_end * 1e6 + 0.5) / 1e3
let residual_mv = floor(split_end * 1e6 + 0.5) / 1e3
echo "restore_ns = $&restore_ns"
echo "equal_ns = $&equal_ns"
echo "droop_mv = $&droop_mv"
echo "residual_mv = $&residual_mv"
quit 0
.endc
.end
