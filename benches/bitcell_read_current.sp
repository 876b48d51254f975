bitcell read current with the wordline high and both bitlines at VDD
.include ../cells/bitcell.sp

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl swl 0 pwl(0 0 0.2n 0 0.25n {vdd})
rwl swl wl 1k

xdut bl blb wl vdd 0 bitcell

* Q holds 0, so the cell pulls its current out of BL
.ic v(xdut.q)=0 v(xdut.qb)={vdd}

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(xdut.q) v(xdut.qb) i(vbl)
tran 5p 1.5n uic
meas tran vsup find v(vdd) at=1n
meas tran i_bl avg i(vbl) from=1n to=1.45n
meas tran q_end find v(xdut.q) at=1.45n
meas tran qb_end find v(xdut.qb) at=1.45n

let read_ua = -1e6 * i_bl
if (q_end lt 0.4 * vsup) * (qb_end gt 0.8 * vsup) = 1
  echo "read_ua = $&read_ua"
else
  echo "error: the cell lost its state during the read"
end
.endc
.end
