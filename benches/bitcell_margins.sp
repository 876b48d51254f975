bitcell read and write margins
.include ../cells/bitcell.sp

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Read margin. Each half-cell is one bitcell whose other storage node is forced
* by a source, so only the inverter and access device on the measured side act.
* The line y = x + c crosses each half-cell curve once, and the DC solution of
* that loop is unique, so this sweep needs no starting state. The side of the
* largest square in a lobe is the x-distance between the two crossings.
* Under mismatch the two halves come from two instances, whose draws are as
* independent as those of the two sides of one cell.
xhalfa high high high vdd 0 bitcell
xhalfb high high high vdd 0 bitcell
vc c 0 0
ea xhalfa.qb 0 vol='v(xhalfa.q) - v(c)'
eb xhalfb.q 0 vol='v(xhalfb.qb) + v(c)'

* Write margin. The cell holds 1 and BL falls slowly with WL and BLB high.
xwrite bl high high vdd 0 bitcell
vbl bl 0 pwl(0 {vdd} 1n {vdd} 41n 0)
.ic v(xwrite.q)={vdd} v(xwrite.qb)=0

.options method=gear reltol=1e-4
.control
set num_threads=1

* read margin, smaller lobe
dc vc -1.3 1.3 2m
let side = v(xhalfb.qb) - v(xhalfa.qb)
let across = -side
let lobe_low = -1
let lobe_high = -1
meas dc lobe_low max side from=-1.3 to=0
meas dc lobe_high max across from=0 to=1.3
let read_margin_mv = 1e3 * lobe_low
if lobe_high < lobe_low
  let read_margin_mv = 1e3 * lobe_high
end
if lobe_low < 0 | lobe_high < 0
  echo "error: read margin measure failed"
else
  echo "read_margin_mv = $&read_margin_mv"
end

* write margin, BL level at the flip
tran 20p 42n uic
let flip_bl = -1
meas tran flip_bl find v(bl) when v(xwrite.q)=v(xwrite.qb)
let write_margin_mv = 1e3 * flip_bl
if flip_bl < 0
  echo "error: write margin measure failed"
else
  echo "write_margin_mv = $&write_margin_mv"
end
.endc
.end
