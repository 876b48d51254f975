bitcell write and read on a loaded column
.include ../cells/bitcell.sp

vdd vdd 0 {vdd}

* Write 1 (BLB low), read, write 0 (BL low), read. Each write lasts 1 ns with
* the wordline high, and the bitlines return to VDD before each read.
vbl sbl 0 pwl(0 {vdd} 5n {vdd} 5.05n 0 6.4n 0 6.45n {vdd})
vblb sblb 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 2.4n 0 2.45n {vdd})
vwl swl 0 pwl(0 0 1.2n 0 1.25n {vdd} 2.2n {vdd} 2.25n 0 3n 0 3.05n {vdd} 4n {vdd} 4.05n 0
+ 5.2n 0 5.25n {vdd} 6.2n {vdd} 6.25n 0 7n 0 7.05n {vdd} 8n {vdd} 8.05n 0)
rbl sbl bl 1k
rblb sblb blb 1k
rwl swl wl 1k
vwloff wloff 0 0

xdut bl blb wl vdd 0 bitcell

* the rest of the column holds 1, wire 32 um at 0.2 fF/um
xcell1 bl blb wloff vdd 0 bitcell
xcell2 bl blb wloff vdd 0 bitcell
xcell3 bl blb wloff vdd 0 bitcell
xcell4 bl blb wloff vdd 0 bitcell
xcell5 bl blb wloff vdd 0 bitcell
xcell6 bl blb wloff vdd 0 bitcell
xcell7 bl blb wloff vdd 0 bitcell
xcell8 bl blb wloff vdd 0 bitcell
xcell9 bl blb wloff vdd 0 bitcell
xcell10 bl blb wloff vdd 0 bitcell
xcell11 bl blb wloff vdd 0 bitcell
xcell12 bl blb wloff vdd 0 bitcell
xcell13 bl blb wloff vdd 0 bitcell
xcell14 bl blb wloff vdd 0 bitcell
xcell15 bl blb wloff vdd 0 bitcell
cbl bl 0 6.4f
cblb blb 0 6.4f
.ic v(xdut.q)=0 v(xdut.qb)={vdd} v(xcell1.q)={vdd} v(xcell1.qb)=0 v(xcell2.q)={vdd} v(xcell2.qb)=0 v(xcell3.q)={vdd} v(xcell3.qb)=0 v(xcell4.q)={vdd} v(xcell4.qb)=0 v(xcell5.q)={vdd} v(xcell5.qb)=0 v(xcell6.q)={vdd} v(xcell6.qb)=0 v(xcell7.q)={vdd} v(xcell7.qb)=0 v(xcell8.q)={vdd} v(xcell8.qb)=0 v(xcell9.q)={vdd} v(xcell9.qb)=0 v(xcell10.q)={vdd} v(xcell10.qb)=0 v(xcell11.q)={vdd} v(xcell11.qb)=0 v(xcell12.q)={vdd} v(xcell12.qb)=0 v(xcell13.q)={vdd} v(xcell13.qb)=0 v(xcell14.q)={vdd} v(xcell14.qb)=0 v(xcell15.q)={vdd} v(xcell15.qb)=0

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(wl) v(xdut.q) v(xdut.qb) v(xcell15.q) i(vbl) i(vblb)
tran 5p 9n uic
meas tran vsup find v(vdd) at=0.5n
let half = vsup / 2

* write time, wordline 50% to the storage nodes crossing
meas tran t_wl1 when v(wl)=half rise=1
meas tran t_flip1 when v(xdut.q)=v(xdut.qb) rise=1
meas tran t_wl0 when v(wl)=half td=5n rise=1
meas tran t_flip0 when v(xdut.q)=v(xdut.qb) td=5n fall=1

* read current, 0.8 ns into each read, through the bitline on the 0 side
meas tran i_read1 find i(vblb) at=3.8n
meas tran i_read0 find i(vbl) at=7.8n

* states after each read
meas tran q_read1 find v(xdut.q) at=4.5n
meas tran q_read0 find v(xdut.q) at=8.5n
meas tran q_other find v(xcell15.q) at=8.9n

let write_ps = 1e12 * (t_flip1 - t_wl1)
let write0_ps = 1e12 * (t_flip0 - t_wl0)
if write0_ps > write_ps
  let write_ps = write0_ps
end
let read_ua = -1e6 * i_read1
if -1e6 * i_read0 < read_ua
  let read_ua = -1e6 * i_read0
end
let cells_ok = (q_read1 gt 0.8 * vsup) * (q_read0 lt 0.2 * vsup) * (q_other gt 0.8 * vsup)
if cells_ok = 1
  echo "write_ps = $&write_ps"
  echo "read_ua = $&read_ua"
else
  echo "error: a cell lost its state"
end
.endc
.end
