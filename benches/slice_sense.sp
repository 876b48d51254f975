column slice sense delay, SAE to DOUT with 50 mV on the selected bitline pair
.include ../cells/precharge.sp
.include ../cells/colmux.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp
.include ../cells/column_slice.sp

vdd vdd 0 {vdd}

* column 0 selected, precharge and write driver off
vpre pre_n 0 {vdd}
vsel0 sel0 0 {vdd}
vsel0n sel0_n 0 0
vsel1 sel1 0 0
vsel1n sel1_n 0 {vdd}
vwden wden 0 0
vd d 0 0
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}

* The selected bitlines are held through 2 kOhm, BL0 50 mV below BLB0, so the
* start-up kicks on the data lines settle out before SAE rises at 1 ns.
vbl0 bl0_src 0 {vdd-0.05}
vblb0 blb0_src 0 {vdd}
rbl0 bl0_src bl0 2k
rblb0 blb0_src blb0 2k
cbl0 bl0 0 40f
cblb0 blb0 0 40f

* SAE from a 200 ohm driver with a 50 ps edge
vsae sae_src 0 pwl(0 0 1n 0 1.05n {vdd})
rsae sae_src sae 200

xdut bl0 blb0 bl1 blb1 pre_n sel0 sel0_n sel1 sel1_n d wden sae dout vdd 0 column_slice

* DOUT into 10 fF, the latch starting at DOUT = 1
cdout dout 0 10f
.ic v(bl0)={vdd-0.05} v(blb0)={vdd} v(xdut.dl)={vdd-0.05} v(xdut.dlb)={vdd}
+ v(xdut.xsa.q)={vdd} v(xdut.xsa.qb)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(sae) v(dout) v(xdut.dl) v(xdut.dlb)
tran 2p 4n uic
meas tran vsup find v(vdd) at=0.9n
meas tran dl_at find v(xdut.dl) at=0.95n
meas tran dlb_at find v(xdut.dlb) at=0.95n
meas tran dout_before find v(dout) at=0.95n
meas tran t_sae when v(sae)=vsup/2 rise=1
meas tran t_dout when v(dout)=vsup/2 fall=1
meas tran dout_after find v(dout) at=3.95n

let sae_to_dout_ns = 1e9 * (t_dout - t_sae)
let input_mv = 1e3 * (dlb_at - dl_at)
echo "input_mv = $&input_mv"
if (dout_before gt 0.8 * vsup) * (dout_after lt 0.2 * vsup) = 1
  echo "sae_to_dout_ns = $&sae_to_dout_ns"
else
  echo "error: DOUT did not fall from 1 to 0"
end
.endc
.end
