* sense_amp: SAE to DOUT delay against the input differential

.param dv=20m
.param cyc=4n
.options method=gear reltol=1e-4

vvdd vdd 0 {vdd}
* own supply for the amplifier, for its energy
vvsa vsa 0 {vdd}

* SAE from an inverter, as the driver in control does
* Source low makes SAE high: 0.5 ns to 3 ns of each 4 ns cycle.
vsaein saein_src 0 pulse({vdd} 0 0.5n 50p 50p {2.5n-50p} {cyc})
rsaein saein_src saein 200
xdrvp sae_drv saein vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvn sae_drv saein 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
vsaem sae_drv sae 0

* data lines: low side DL, DLB, DL, DL, so the last read repeats the data
vdl dl_src 0 pwl(0 {vdd-dv} {cyc+0.1n} {vdd-dv} {cyc+0.15n} {vdd} {2*cyc+0.1n} {vdd} {2*cyc+0.15n} {vdd-dv})
vdlb dlb_src 0 pwl(0 {vdd} {cyc+0.1n} {vdd} {cyc+0.15n} {vdd-dv} {2*cyc+0.1n} {vdd-dv} {2*cyc+0.15n} {vdd})
rdl dl_src dl_line 1k
rdlb dlb_src dlb_line 1k
* bitline, mux and data line, from the planning estimates:
* 6 fF bitline wire, 16 access drains at about 0.5 fF, mux drains and 2.4 fF of data-line wire
cdl dl_line 0 20f
cdlb dlb_line 0 20f
vdlm dl_line dl 0
vdlbm dlb_line dlb 0

xdut dl dlb sae dout vsa 0 sense_amp

* output load: 10 fF of wire and a register input
cout dout 0 10f
xregp regin dout vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xregn regin dout 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(dout)=0

.include ../cells/sense_amp.sp

.control
set num_threads=1
save v(sae) v(dout) v(dl) v(vdd) i(vsaem) i(vdlm) i(vvsa)
let dvs = vector(5)
let dvs[0] = 20
let dvs[1] = 50
let dvs[2] = 90
let dvs[3] = 100
let dvs[4] = 200
let worst = 0
let k = 0
let bad = 0
while k < 5
  let dvnow = dvs[k] * 1e-3
  alterparam dv = $&dvnow
  reset
  tran 2p 16.5n
  let half = 0.5 * v(vdd)[0]
  let trise = -1
  let tfall = -1
  meas tran trise trig v(sae) val=$&half rise=2 targ v(dout) val=$&half rise=1
  meas tran tfall trig v(sae) val=$&half rise=3 targ v(dout) val=$&half fall=1
  if trise <= 0
    echo "error: DOUT did not rise after SAE"
    let bad = 1
  end
  if tfall <= 0
    echo "error: DOUT did not fall after SAE"
    let bad = 1
  end
  if bad = 0
    let td = 1e12 * max(trise, tfall)
    if k = 0
      echo "tsae_dout_20mv_ps = $&td"
    end
    if k = 1
      echo "tsae_dout_50mv_ps = $&td"
    end
    if k = 2
      echo "tsae_dout_90mv_ps = $&td"
    end
    if k = 3
      echo "tsae_dout_100mv_ps = $&td"
    end
    if k = 4
      echo "tsae_dout_200mv_ps = $&td"
    end
    if td > worst
      let worst = td
    end
  end
  if k = 3
    * energy of one whole cycle, SAE rise to the end of reset
    * The third read flips DOUT and the fourth does not, so the fourth is the amplifier
    * with its latch holding.
    let qflip = 1
    let qhold = 1
    meas tran qflip integ i(vvsa) from=8.3n to=12.3n
    meas tran qhold integ i(vvsa) from=12.3n to=16.3n
    if qflip < 0
      let eflip = -1e15 * qflip * v(vdd)[0]
      echo "energy_flip_fj = $&eflip"
    else
      echo "error: no supply charge in the flipping read"
    end
    if qhold < 0
      let ehold = -1e15 * qhold * v(vdd)[0]
      echo "energy_hold_fj = $&ehold"
    else
      echo "error: no supply charge in the repeated read"
    end
  end
  if k = 4
    let qsae = -1
    let qdl = -1
    meas tran qsae integ i(vsaem) from=4.45n to=4.7n
    meas tran qdl integ i(vdlm) from=4.05n to=4.45n
    let csae = 1e15 * qsae / v(vdd)[0]
    let cdlin = 1e15 * qdl / dvnow
    if qsae > 0
      echo "sae_cin_ff = $&csae"
    else
      echo "error: no charge into SAE"
    end
    if qdl > 0
      echo "dl_cin_ff = $&cdlin"
    else
      echo "error: no charge into DL"
    end
  end
  let k = k + 1
end
if bad = 0
  echo "tsae_dout_worst_ps = $&worst"
end
.endc
.end
