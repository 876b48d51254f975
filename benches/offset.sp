* offset: input-referred offset of the column slice, floating bitlines, by binary search

.param vd=0
.param vdrop=50m
.param cline=30f
.param tdis=0.9n
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}

* set read to 2.8 ns, precharge to 3.8 ns, test read from 4.9 ns
* The set read leaves DOUT low, so no inner net of the slice needs an .ic and the bench
* also runs on the extracted slice.
vpre pre_src 0 pwl(0 0 0.55n 0 0.6n {vdd} 2.75n {vdd} 2.8n 0 3.75n 0 3.8n {vdd})
rpre pre_src pre_n 200
vsaein saein_src 0 pwl(0 {vdd} 0.95n {vdd} 1n 0 2.75n 0 2.8n {vdd} 4.85n {vdd} 4.9n 0)
rsaein saein_src saein 200
xdrvp sae saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn sae saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
* SAE wire across 8 slices and the 7 other amplifiers, as a plain load
csae sae 0 40f

* column 0 selected, write driver off
vsel0 sel0 0 {vdd}
vsel0n sel0_n 0 0
vsel1 sel1 0 0
vsel1n sel1_n 0 {vdd}
vwden wden 0 0
vd0 d 0 0

* cell currents
* Each bitline of the selected column is discharged by a current source that stops
* 50 ps before SAE, so the data lines float from their own charge through the kickback,
* as they do behind a cell. The set read pulls bl0 down 200 mV. The test read drops the
* pair by about vdrop and splits it by about vd, and the offset is the differential
* measured on the bitlines just before SAE, not the programmed one.
.param iset={cline*0.2/0.3n}
.param ibl={cline*(vdrop-vd/2)/tdis}
.param iblb={cline*(vdrop+vd/2)/tdis}
ibl0 bl0 0 pwl(0 0 0.65n 0 0.66n {iset} 0.95n {iset} 0.96n 0 3.9n 0 3.91n {ibl} 4.8n {ibl} 4.81n 0)
iblb0 blb0 0 pwl(0 0 3.9n 0 3.91n {iblb} 4.8n {iblb} 4.81n 0)

* 32 um of wire and 16 access drains on each bitline, from the planning estimates
cbl0 bl0 0 14f
cblb0 blb0 0 14f
cbl1 bl1 0 14f
cblb1 blb1 0 14f

xdut bl0 blb0 bl1 blb1 pre_n sel0 sel0_n sel1 sel1_n d wden sae dout vdd 0 column_slice

cout dout 0 10f
xregp regin dout vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xregn regin dout 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/column_slice.sp

.control
set num_threads=1
save v(vdd) v(dout) v(bl0) v(blb0)
let span = 25e-3
let low = -span
let high = span
let bad = 0

* range ends
* DOUT is read 3.5 ns after SAE and must sit within 10% of a rail. The test read must
* set DOUT high at the top of the range, which also shows that the set read has left
* it low.
alterparam vd = $&high
reset
tran 5p 8.5n 0 20p
meas tran supply find v(vdd) at=8.4n
meas tran set_dout find v(dout) at=4.8n
meas tran high_dout find v(dout) at=8.4n
set supplytext = "$&supply"
set settext = "$&set_dout"
set hightext = "$&high_dout"
setplot const
let supply = $supplytext
if $settext > 0.1 * supply
  echo "error: the set read left DOUT high"
  let bad = 1
end
if $hightext < 0.9 * supply
  echo "error: offset above the search range of 25 mV"
  let bad = 1
end
alterparam vd = $&low
reset
tran 5p 8.5n 0 20p
meas tran low_dout find v(dout) at=8.4n
set lowtext = "$&low_dout"
setplot const
if $lowtext > 0.1 * supply
  echo "error: offset below the search range of -25 mV"
  let bad = 1
end

* bisection on the programmed split
* Nine halvings of the 50 mV range leave 0.1 mV, and a 20 ps step ceiling moved
* no sample by more than 0.11 mV against 5 ps, at a third of the run time.
let step = 0
while step < 9
  let middle = 0.5 * (low + high)
  alterparam vd = $&middle
  reset
  tran 5p 8.5n 0 20p
  meas tran decision find v(dout) at=8.4n
  set decisiontext = "$&decision"
  setplot const
  let level = $decisiontext
  if level > 0.9 * supply
    let high = middle
  else
    if level < 0.1 * supply
      let low = middle
    else
      echo "error: DOUT undecided 3.5 ns after SAE"
      let bad = 1
    end
  end
  let step = step + 1
end

* differential at SAE for the split found
let middle = 0.5 * (low + high)
alterparam vd = $&middle
reset
tran 5p 5n
meas tran split_bl find v(bl0) at=4.88n
meas tran split_blb find v(blb0) at=4.88n
let split = split_bl - split_blb
set splittext = "$&split"
setplot const
let measured = $splittext

if bad = 0
  let offset = 1e3 * measured
  let programmed = 1e3 * middle
  echo "offset_programmed_mv = $&programmed"
  echo "offset_mv = $&offset"
end
.endc
.end
