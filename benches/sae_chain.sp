* sae_chain: tap delays from the replica wordline, both TM settings

.options method=gear reltol=1e-4
.include ../cells/sae_chain.sp

* WLR pulses at 0.5 ns (TM = 0) and 4 ns (TM = 1), 2 ns wide
vvdd vdd 0 {vdd}
vwlr wlr_src 0 pwl(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0
+ 4n 0 4.05n {vdd} 6n {vdd} 6.05n 0)
rwlr wlr_src wlr 1k
* replica wordline: 16 access gates (about 0.5 fF each) and 48 um of wire
cwlr wlr 0 18f
vtm tm_src 0 pwl(0 0 3n 0 3.05n {vdd})
rtm tm_src tm 1k

xdut wlr tm tap tapw vdd 0 sae_chain

* done latch inputs in control
ctap tap 0 5f
ctapw tapw 0 5f

.ic v(wlr)=0 v(tm)=0 v(tap)=0 v(tapw)=0
+ v(xdut.tm_n)={vdd} v(xdut.early_n)={vdd} v(xdut.normal_n)={vdd}
+ v(xdut.s1)={vdd} v(xdut.s2)=0 v(xdut.s3)={vdd} v(xdut.s4)=0 v(xdut.s5)={vdd} v(xdut.s6)=0 v(xdut.s7)={vdd} v(xdut.s8)=0 v(xdut.s9)={vdd} v(xdut.s10)=0 v(xdut.s11)={vdd}

.control
set num_threads=1
save v(vdd) v(wlr) v(tap) v(tapw) v(xdut.s1) v(xdut.s2) v(xdut.s3) v(xdut.s4) v(xdut.s5) v(xdut.s6) v(xdut.s7) v(xdut.s8) v(xdut.s9) v(xdut.s10) v(xdut.s11)
tran 2p 7.5n uic

let mid_wlr = v(wlr) - 0.5 * v(vdd)
let mid_tap = v(tap) - 0.5 * v(vdd)
let mid_tapw = v(tapw) - 0.5 * v(vdd)
let mid1 = v(xdut.s1) - 0.5 * v(vdd)
let mid2 = v(xdut.s2) - 0.5 * v(vdd)
let mid3 = v(xdut.s3) - 0.5 * v(vdd)
let mid4 = v(xdut.s4) - 0.5 * v(vdd)
let mid5 = v(xdut.s5) - 0.5 * v(vdd)
let mid6 = v(xdut.s6) - 0.5 * v(vdd)
let mid7 = v(xdut.s7) - 0.5 * v(vdd)
let mid8 = v(xdut.s8) - 0.5 * v(vdd)
let mid9 = v(xdut.s9) - 0.5 * v(vdd)
let mid10 = v(xdut.s10) - 0.5 * v(vdd)
let mid11 = v(xdut.s11) - 0.5 * v(vdd)

* a failed measure leaves these at -1
let t_wlr1 = -1
let t_wlr1f = -1
let t_wlr2 = -1
let t_wlr2f = -1
let t_tap1 = -1
let t_tap1f = -1
let t_tap2 = -1
let t_tap2f = -1
let t_tapw = -1
let t_tapwf = -1
let t_s1 = -1
let t_s2 = -1
let t_s3 = -1
let t_s4 = -1
let t_s5 = -1
let t_s6 = -1
let t_s7 = -1
let t_s8 = -1
let t_s9 = -1
let t_s10 = -1
let t_s11 = -1
meas tran t_wlr1 when mid_wlr=0 rise=1 > /dev/null
meas tran t_wlr1f when mid_wlr=0 fall=1 > /dev/null
meas tran t_wlr2 when mid_wlr=0 rise=2 > /dev/null
meas tran t_wlr2f when mid_wlr=0 fall=2 > /dev/null
meas tran t_tap1 when mid_tap=0 rise=1 > /dev/null
* TAP settles from the .ic state in the first picoseconds, so its first fall
* is taken after that
meas tran t_tap1f when mid_tap=0 fall=1 td=0.1n > /dev/null
meas tran t_tap2 when mid_tap=0 rise=2 > /dev/null
meas tran t_tap2f when mid_tap=0 fall=2 td=0.1n > /dev/null
meas tran t_tapw when mid_tapw=0 rise=1 > /dev/null
meas tran t_tapwf when mid_tapw=0 fall=1 > /dev/null
meas tran t_s1 when mid1=0 fall=1 > /dev/null
meas tran t_s2 when mid2=0 rise=1 > /dev/null
meas tran t_s3 when mid3=0 fall=1 > /dev/null
meas tran t_s4 when mid4=0 rise=1 > /dev/null
meas tran t_s5 when mid5=0 fall=1 > /dev/null
meas tran t_s6 when mid6=0 rise=1 > /dev/null
meas tran t_s7 when mid7=0 fall=1 > /dev/null
meas tran t_s8 when mid8=0 rise=1 > /dev/null
meas tran t_s9 when mid9=0 fall=1 > /dev/null
meas tran t_s10 when mid10=0 rise=1 > /dev/null
meas tran t_s11 when mid11=0 fall=1 > /dev/null

* every edge must follow its own WLR edge within the pulse
if t_wlr1 < 0 or t_tap1 < t_wlr1 or t_tap1 > t_wlr1f or t_tap1f < t_wlr1f or t_tap1f > t_wlr2
  echo "ERROR: sae_chain normal tap measure failed"
  quit 1
end
if t_tap2 < t_wlr2 or t_tap2 > t_wlr2f or t_tap2f < t_wlr2f
  echo "ERROR: sae_chain early tap measure failed"
  quit 1
end
if t_tapw < t_wlr1 or t_tapw > t_wlr1f or t_tapwf < t_wlr1f or t_tapwf > t_wlr2
  echo "ERROR: sae_chain write tap measure failed"
  quit 1
end
if t_s1 < t_wlr1 or t_s2 < t_wlr1 or t_s3 < t_wlr1 or t_s4 < t_wlr1 or t_s5 < t_wlr1 or t_s6 < t_wlr1 or t_s7 < t_wlr1 or t_s8 < t_wlr1 or t_s9 < t_wlr1 or t_s10 < t_wlr1 or t_s11 < t_wlr1
  echo "ERROR: sae_chain stage measure failed"
  quit 1
end

let tap_rise_ps = (t_tap1 - t_wlr1) * 1e12
let tap_fall_ps = (t_tap1f - t_wlr1f) * 1e12
let tap_early_rise_ps = (t_tap2 - t_wlr2) * 1e12
let tap_early_fall_ps = (t_tap2f - t_wlr2f) * 1e12
let tapw_rise_ps = (t_tapw - t_wlr1) * 1e12
let tapw_fall_ps = (t_tapwf - t_wlr1f) * 1e12
echo "tap_rise_ps = $&tap_rise_ps"
echo "tap_fall_ps = $&tap_fall_ps"
echo "tap_early_rise_ps = $&tap_early_rise_ps"
echo "tap_early_fall_ps = $&tap_early_fall_ps"
echo "tapw_rise_ps = $&tapw_rise_ps"
echo "tapw_fall_ps = $&tapw_fall_ps"
let stage1_ps = (t_s1 - t_wlr1) * 1e12
echo "stage1_ps = $&stage1_ps"
let stage2_ps = (t_s2 - t_wlr1) * 1e12
echo "stage2_ps = $&stage2_ps"
let stage3_ps = (t_s3 - t_wlr1) * 1e12
echo "stage3_ps = $&stage3_ps"
let stage4_ps = (t_s4 - t_wlr1) * 1e12
echo "stage4_ps = $&stage4_ps"
let stage5_ps = (t_s5 - t_wlr1) * 1e12
echo "stage5_ps = $&stage5_ps"
let stage6_ps = (t_s6 - t_wlr1) * 1e12
echo "stage6_ps = $&stage6_ps"
let stage7_ps = (t_s7 - t_wlr1) * 1e12
echo "stage7_ps = $&stage7_ps"
let stage8_ps = (t_s8 - t_wlr1) * 1e12
echo "stage8_ps = $&stage8_ps"
let stage9_ps = (t_s9 - t_wlr1) * 1e12
echo "stage9_ps = $&stage9_ps"
let stage10_ps = (t_s10 - t_wlr1) * 1e12
echo "stage10_ps = $&stage10_ps"
let stage11_ps = (t_s11 - t_wlr1) * 1e12
echo "stage11_ps = $&stage11_ps"
quit 0
.endc
.end
