* offset: input-referred offset of the column slice by binary search

.param vd=0
.param vcm={vdd-0.05}
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}

* precharge until 1 ns, bitlines settle to their test levels by 1.6 ns, SAE at 2 ns
vpre pre_src 0 pwl(0 0 0.95n 0 1n {vdd})
rpre pre_src pre_n 200
vsaein saein_src 0 pwl(0 {vdd} 1.95n {vdd} 2n 0)
rsaein saein_src saein 200
xdrvp sae saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn sae saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
* SAE wire across 8 slices and the 7 other tails, as a plain load
csae sae 0 60f

* column 0 selected, write driver off
vsel0 sel0 0 {vdd}
vsel0n sel0_n 0 0
vsel1 sel1 0 0
vsel1n sel1_n 0 {vdd}
vwden wden 0 0
vd0 d 0 0

* selected pair driven about vcm through the bitline's own resistance
vbl0 bl0_src 0 pwl(0 {vdd} 1.1n {vdd} 1.3n {vcm+vd/2})
vblb0 blb0_src 0 pwl(0 {vdd} 1.1n {vdd} 1.3n {vcm-vd/2})
rbl0 bl0_src bl0 1k
rblb0 blb0_src blb0 1k
vbl1 bl1_src 0 {vdd}
vblb1 blb1_src 0 {vdd}
rbl1 bl1_src bl1 1k
rblb1 blb1_src blb1 1k
* 32 um of wire and 16 access drains on each bitline, from the planning estimates
cbl0 bl0 0 14f
cblb0 blb0 0 14f
cbl1 bl1 0 14f
cblb1 blb1 0 14f

xdut bl0 blb0 bl1 blb1 pre_n sel0 sel0_n sel1 sel1_n d wden sae dout vdd 0 column_slice

cout dout 0 10f
xregp regin dout vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xregn regin dout 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.ic v(xdut.xsa.q)=0 v(xdut.xsa.qb)={vdd} v(dout)=0

.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/column_slice.sp

.control
set num_threads=1
save v(vdd) v(xdut.xsa.outdl) v(xdut.xsa.outdlb)
let span = 25e-3
let low = -span
let high = span
let bad = 0

* both ends of the range must decide their own way
* The decision is the sign of the StrongARM output difference 2 ns after SAE. Close to the
* offset the latch resolves slowly, and DOUT can still be on its way at that time.
* Search state lives in the const plot, because every tran opens a plot of its own.
alterparam vd = $&high
reset
tran 5p 4n
meas tran supply find v(vdd) at=4n
meas tran dout_high_b find v(xdut.xsa.outdlb) at=4n
meas tran dout_high_a find v(xdut.xsa.outdl) at=4n
let dout_high = dout_high_b - dout_high_a
set supplytext = "$&supply"
set hightext = "$&dout_high"
setplot const
let supply = $supplytext
if $hightext < 0.5 * supply
  echo "error: offset above the search range of 25 mV"
  let bad = 1
end
alterparam vd = $&low
reset
tran 5p 4n
meas tran dout_low_b find v(xdut.xsa.outdlb) at=4n
meas tran dout_low_a find v(xdut.xsa.outdl) at=4n
let dout_low = dout_low_b - dout_low_a
set lowtext = "$&dout_low"
setplot const
if $lowtext > -0.5 * supply
  echo "error: offset below the search range of -25 mV"
  let bad = 1
end

let step = 0
while step < 12
  let middle = 0.5 * (low + high)
  alterparam vd = $&middle
  reset
  tran 5p 4n
  meas tran decision_b find v(xdut.xsa.outdlb) at=4n
  meas tran decision_a find v(xdut.xsa.outdl) at=4n
  let decision = decision_b - decision_a
  set decisiontext = "$&decision"
  setplot const
  let level = $decisiontext
  if abs(level) < 1e-6
    echo "error: StrongARM undecided 2 ns after SAE"
    let bad = 1
  end
  if level > 0
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

if bad = 0
  let offset = 1e3 * 0.5 * (low + high)
  echo "offset_mv = $&offset"
end
.endc
.end
