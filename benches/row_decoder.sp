row decoder delay, WLEN to WL and WLR
.include ../cells/bitcell.sp
.include ../cells/row_decoder.sp

vdd vdd 0 {vdd}

* row 5: A1 = 1, A2 = 0, A3 = 1, A4 = 0, each with its complement
va1 sa1 0 {vdd}
va1b sa1b 0 0
va2 sa2 0 0
va2b sa2b 0 {vdd}
va3 sa3 0 {vdd}
va3b sa3b 0 0
va4 sa4 0 0
va4b sa4b 0 {vdd}
ra1 sa1 a1 1k
ra1b sa1b a1b 1k
ra2 sa2 a2 1k
ra2b sa2b a2b 1k
ra3 sa3 a3 1k
ra3b sa3b a3b 1k
ra4 sa4 a4 1k
ra4b sa4b a4b 1k

* WLEN from the control driver
vwlen swlen 0 pulse(0 {vdd} 1n 50p 50p 2n 5n)
rwlen swlen wlen 200

* kill from the control gate, in the third WLEN pulse only
vkilln skilln 0 pwl(0 {vdd} 12n {vdd} 12.05n 0 13.5n 0 13.55n {vdd})
rkilln skilln killn 200

xdut a1 a1b a2 a2b a3 a3b a4 a4b wlen killn
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr vdd 0 row_decoder

* selected wordline: 16 cells with precharged bitlines, wire inside the array
xcell0 vdd vdd wl5 vdd 0 bitcell
xcell1 vdd vdd wl5 vdd 0 bitcell
xcell2 vdd vdd wl5 vdd 0 bitcell
xcell3 vdd vdd wl5 vdd 0 bitcell
xcell4 vdd vdd wl5 vdd 0 bitcell
xcell5 vdd vdd wl5 vdd 0 bitcell
xcell6 vdd vdd wl5 vdd 0 bitcell
xcell7 vdd vdd wl5 vdd 0 bitcell
xcell8 vdd vdd wl5 vdd 0 bitcell
xcell9 vdd vdd wl5 vdd 0 bitcell
xcell10 vdd vdd wl5 vdd 0 bitcell
xcell11 vdd vdd wl5 vdd 0 bitcell
xcell12 vdd vdd wl5 vdd 0 bitcell
xcell13 vdd vdd wl5 vdd 0 bitcell
xcell14 vdd vdd wl5 vdd 0 bitcell
xcell15 vdd vdd wl5 vdd 0 bitcell
cwire5 wl5 0 9.6f
.ic v(xcell0.q)=0 v(xcell0.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)=0 v(xcell2.qb)={vdd} v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)=0 v(xcell4.qb)={vdd} v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)=0 v(xcell6.qb)={vdd} v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)=0 v(xcell8.qb)={vdd} v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)=0 v(xcell10.qb)={vdd} v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)=0 v(xcell12.qb)={vdd} v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)=0 v(xcell14.qb)={vdd} v(xcell15.q)={vdd} v(xcell15.qb)=0

* other wordlines: 16 cells and wire, estimated
cwl0 wl0 0 18f
cwl1 wl1 0 18f
cwl2 wl2 0 18f
cwl3 wl3 0 18f
cwl4 wl4 0 18f
cwl6 wl6 0 18f
cwl7 wl7 0 18f
cwl8 wl8 0 18f
cwl9 wl9 0 18f
cwl10 wl10 0 18f
cwl11 wl11 0 18f
cwl12 wl12 0 18f
cwl13 wl13 0 18f
cwl14 wl14 0 18f
cwl15 wl15 0 18f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(wlen) v(killn) v(wl5) v(wl4) v(wl13) v(wlr) v(xcell0.q) v(xcell1.q)
tran 2p 14n uic
meas tran vsup find v(vdd) at=0.5n
let half = vsup / 2
meas tran t_en_rise when v(wlen)=half td=4n rise=1
meas tran t_en_fall when v(wlen)=half td=4n fall=1
meas tran t_wl_rise when v(wl5)=half td=4n rise=1
meas tran t_wl_fall when v(wl5)=half td=4n fall=1
meas tran t_wlr_rise when v(wlr)=half td=4n rise=1
meas tran t_wlr_fall when v(wlr)=half td=4n fall=1
meas tran wl_other max v(wl4) from=5n to=14n
meas tran wl_far max v(wl13) from=5n to=14n
meas tran t_kill when v(killn)=half td=11n fall=1
meas tran t_wl_kill when v(wl5)=half td=11n fall=1
meas tran t_wlr_late when v(wlr)=half td=11n fall=1
meas tran t_en_late when v(wlen)=half td=11n fall=1
meas tran wl_after_kill max v(wl5) from=13.2n to=14n
meas tran q0 find v(xcell0.q) at=13.9n
meas tran q1 find v(xcell1.q) at=13.9n

let wl_rise_ps = 1e12 * (t_wl_rise - t_en_rise)
let wl_fall_ps = 1e12 * (t_wl_fall - t_en_fall)
let wlr_rise_ps = 1e12 * (t_wlr_rise - t_en_rise)
let wlr_fall_ps = 1e12 * (t_wlr_fall - t_en_fall)
let wlr_lag_ps = 1e12 * (t_wlr_rise - t_wl_rise)
let kill_to_wl_fall_ps = 1e12 * (t_wl_kill - t_kill)
* the replica must hold until WLEN falls, and the row must stay off after the kill ends
let wlr_after_wlen_ps = 1e12 * (t_wlr_late - t_en_late)
let other_high = wl_other
if wl_far > other_high
  let other_high = wl_far
end
let cells_ok = 1
if q0 > 0.2 * vsup | q1 < 0.8 * vsup
  let cells_ok = 0
end
if other_high < 0.1 * vsup & cells_ok = 1 & wl_after_kill < 0.1 * vsup & wlr_after_wlen_ps > 0
  echo "wl_rise_ps = $&wl_rise_ps"
  echo "wl_fall_ps = $&wl_fall_ps"
  echo "wlr_rise_ps = $&wlr_rise_ps"
  echo "wlr_fall_ps = $&wlr_fall_ps"
  echo "wlr_lag_ps = $&wlr_lag_ps"
  echo "kill_to_wl_fall_ps = $&kill_to_wl_fall_ps"
else
  echo "error: an unselected wordline rose, a cell lost its state or the kill misbehaved"
end
.endc
.end
