control block, one write and one read cycle
.include ../cells/control.sp
.include ../cells/row_decoder.sp

vdd vdd 0 {vdd}

* Clock edges at 2 ns and 12 ns. Every input changes 0.1 ns after each edge,
* which is the pattern bench's hold case.
.param hold=2.1n
vclk sclk 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk sclk clk 200
va0 sa0 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
ra0 sa0 a0 1k
va1 sa1 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
ra1 sa1 a1 1k
va2 sa2 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
ra2 sa2 a2 1k
va3 sa3 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
ra3 sa3 a3 1k
va4 sa4 0 pwl(0 0 'hold' 0 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
ra4 sa4 a4 1k
vwe swe 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
rwe swe we 1k
vtm stm 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
rtm stm tm 1k
vd0 sd0 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
rd0 sd0 d0 1k
vd1 sd1 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
rd1 sd1 d1 1k
vd2 sd2 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
rd2 sd2 d2 1k
vd3 sd3 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
rd3 sd3 d3 1k
vd4 sd4 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
rd4 sd4 d4 1k
vd5 sd5 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
rd5 sd5 d5 1k
vd6 sd6 0 pwl(0 0 'hold' 0 'hold+50p' {vdd} 'hold+10n' {vdd} 'hold+10.05n' 0)
rd6 sd6 d6 1k
vd7 sd7 0 pwl(0 {vdd} 'hold' {vdd} 'hold+50p' 0 'hold+10n' 0 'hold+10.05n' {vdd})
rd7 sd7 d7 1k

xdut clk a0 a1 a2 a3 a4 d0 d1 d2 d3 d4 d5 d6 d7 we tm tap tapw wlr
+ pre_n wlen killn wden sae sel0 sel0_n sel1 sel1_n ra1 ra1b ra2 ra2b ra3 ra3b ra4 ra4b wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 tml vdd 0 control

* Decoder as the real WLEN and address load and the source of WLR.
xdecoder ra1 ra1b ra2 ra2b ra3 ra3b ra4 ra4b wlen killn
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wlr vdd 0 row_decoder
cwl0 wl0 0 18f
cwl1 wl1 0 18f
cwl2 wl2 0 18f
cwl3 wl3 0 18f
cwl4 wl4 0 18f
cwl5 wl5 0 18f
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

* Bench stand-in for the sense-enable chain: TAP and TAPW are RC-delayed
* copies of WLR, about 0.25 ns and 0.5 ns. This is for this block bench only.
* Two bench inverters square up each delayed edge, as the chain's own output stage would.
rtap wlr tapd 10k
ctap tapd 0 30f
xtapbuffer tapd tap vdd 0 bench_buffer
rtapw wlr tapwd 20k
ctapw tapwd 0 30f
xtapwbuffer tapwd tapw vdd 0 bench_buffer
.subckt bench_buffer a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP1 m a vdd vdd sg13_lv_pmos w=1.0u l=0.13u ng=1
XMN2 y m vss vss sg13_lv_nmos w=1.0u l=0.13u ng=1
XMP2 y m vdd vdd sg13_lv_pmos w=2.0u l=0.13u ng=1
.ends bench_buffer

* Loads, estimated from the slices: 72 precharge gates and wire on PRE_N,
* 8 sense amplifiers at 4 fF and wire on SAE, 8 write drivers at 3 fF and
* wire on WDEN, 8 mux gates at 2 fF and wire on each select.
cpre_n pre_n 0 110f
csae sae 0 42f
cwden wden 0 34f
csel0 sel0 0 26f
csel0_n sel0_n 0 26f
csel1 sel1 0 26f
csel1_n sel1_n 0 26f
cwd0 wd0 0 8f
cwd1 wd1 0 8f
cwd2 wd2 0 8f
cwd3 wd3 0 8f
cwd4 wd4 0 8f
cwd5 wd5 0 8f
cwd6 wd6 0 8f
cwd7 wd7 0 8f
ctml tml 0 2f

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(wlen) v(killn) v(sae) v(wden) v(pre_n) v(wlr) v(tap) v(tapw) v(sel0) v(sel1) v(xdut.gate) v(wd0) v(wd1) v(ra1) v(ra2) v(xdut.write) v(tml)
tran 5p 22n uic
meas tran vsup find v(vdd) at=1n
let half = vsup / 2
let t = time

* edges in each cycle: the write from 2 ns to 12 ns, the read from 12 ns to 22 ns
let n = length(t)
let tw = t[1,n-1]
let inwrite = (tw gt 2n) * (tw lt 12n)
let inread = (tw gt 12n) * (tw lt 22n)
let wlen_up = v(wlen) gt half
let sae_up = v(sae) gt half
let wden_up = v(wden) gt half
let wlen_rise = (wlen_up[1,n-1] gt wlen_up[0,n-2])
let sae_rise = (sae_up[1,n-1] gt sae_up[0,n-2])
let wden_rise = (wden_up[1,n-1] gt wden_up[0,n-2])
let wlen_write = mean(wlen_rise * inwrite) * (n - 1)
let wlen_read = mean(wlen_rise * inread) * (n - 1)
let sae_write = mean(sae_rise * inwrite) * (n - 1)
let sae_read = mean(sae_rise * inread) * (n - 1)
let wden_write = mean(wden_rise * inwrite) * (n - 1)
let wden_read = mean(wden_rise * inread) * (n - 1)

* delays in the read cycle
meas tran t_clk when v(clk)=half td=11n rise=1
meas tran t_pre when v(pre_n)=half td=11n rise=1
meas tran t_wlen when v(wlen)=half td=11n rise=1
meas tran t_tap when v(tap)=half td=11n rise=1
meas tran t_sae when v(sae)=half td=11n rise=1
meas tran t_kill when v(killn)=half td=11n fall=1
meas tran t_wlen_fall when v(wlen)=half td=11n fall=1
meas tran t_clk_fall when v(clk)=half td=11n fall=1
meas tran t_sae_fall when v(sae)=half td=11n fall=1
meas tran t_gate when v(xdut.gate)=half td=11n fall=1

* latched values while the inputs have already moved on
meas tran we_write find v(xdut.write) at=4n
meas tran wd0_write find v(wd0) at=4n
meas tran wd1_write find v(wd1) at=4n
meas tran ra2_write find v(ra2) at=4n
meas tran we_read find v(xdut.write) at=14n
meas tran wd0_read find v(wd0) at=14n
meas tran ra1_read find v(ra1) at=14n
meas tran tml_read find v(tml) at=14n
meas tran sel1_write find v(sel1) at=4n
meas tran sel0_read find v(sel0) at=14n

let clk_to_pre_n_ps = 1e12 * (t_pre - t_clk)
let clk_to_wlen_ps = 1e12 * (t_wlen - t_clk)
let tap_to_sae_ps = 1e12 * (t_sae - t_tap)
let tap_to_killn_ps = 1e12 * (t_kill - t_tap)
let sae_to_wlen_fall_ps = 1e12 * (t_wlen_fall - t_sae)
let clk_fall_to_sae_fall_ps = 1e12 * (t_sae_fall - t_clk_fall)
* The PMOS half of each latch switch opens with the CLK pin, so G sets the closing time.
let latch_close_ps = 1e12 * (t_gate - t_clk)

* Latched levels as bits; a wrong one means the latch did not hold.
let high = 0.8 * vsup
let low = 0.2 * vsup
let latch_errors = (we_write lt high) + (wd0_write lt high) + (wd1_write gt low) + (ra2_write lt high)
let latch_errors = latch_errors + (we_read gt low) + (wd0_read gt low) + (ra1_read lt high) + (tml_read lt high)
let latch_errors = latch_errors + (sel1_write lt high) + (sel0_read lt high)

echo "wlen_pulses_write = $&wlen_write"
echo "wlen_pulses_read = $&wlen_read"
echo "sae_rises_write = $&sae_write"
echo "sae_rises_read = $&sae_read"
echo "wden_rises_write = $&wden_write"
echo "wden_rises_read = $&wden_read"
echo "latch_errors = $&latch_errors"
echo "clk_to_pre_n_ps = $&clk_to_pre_n_ps"
echo "clk_to_wlen_ps = $&clk_to_wlen_ps"
echo "tap_to_sae_ps = $&tap_to_sae_ps"
echo "tap_to_killn_ps = $&tap_to_killn_ps"
echo "sae_to_wlen_fall_ps = $&sae_to_wlen_fall_ps"
echo "clk_fall_to_sae_fall_ps = $&clk_fall_to_sae_fall_ps"
echo "latch_close_ps = $&latch_close_ps"
.endc
.end
