bitcell margins under mismatch, 40 cells a run
.include ../cells/bitcell.sp

vdd vdd 0 {vdd}
vhigh high 0 {vdd}

* Read margin. Each pair stands for one cell: xa gives the Q-side half and
* xb the QB-side half, each with its other storage node forced along the line
* y = x + c. That line crosses each half-cell curve once, so the DC sweep has
* one solution and needs no starting state. Every instance draws its own
* mismatch, so the two halves are as independent as the two sides of one cell.
.subckt read_pair high vdd c
xa high high high vdd 0 bitcell
xb high high high vdd 0 bitcell
ea xa.qb 0 vol='v(xa.q) - v(c)'
eb xb.q 0 vol='v(xb.qb) + v(c)'
.ends read_pair

vc c 0 0
xr1 high vdd c read_pair
xr2 high vdd c read_pair
xr3 high vdd c read_pair
xr4 high vdd c read_pair
xr5 high vdd c read_pair
xr6 high vdd c read_pair
xr7 high vdd c read_pair
xr8 high vdd c read_pair
xr9 high vdd c read_pair
xr10 high vdd c read_pair
xr11 high vdd c read_pair
xr12 high vdd c read_pair
xr13 high vdd c read_pair
xr14 high vdd c read_pair
xr15 high vdd c read_pair
xr16 high vdd c read_pair
xr17 high vdd c read_pair
xr18 high vdd c read_pair
xr19 high vdd c read_pair
xr20 high vdd c read_pair
xr21 high vdd c read_pair
xr22 high vdd c read_pair
xr23 high vdd c read_pair
xr24 high vdd c read_pair
xr25 high vdd c read_pair
xr26 high vdd c read_pair
xr27 high vdd c read_pair
xr28 high vdd c read_pair
xr29 high vdd c read_pair
xr30 high vdd c read_pair
xr31 high vdd c read_pair
xr32 high vdd c read_pair
xr33 high vdd c read_pair
xr34 high vdd c read_pair
xr35 high vdd c read_pair
xr36 high vdd c read_pair
xr37 high vdd c read_pair
xr38 high vdd c read_pair
xr39 high vdd c read_pair
xr40 high vdd c read_pair

* Write margin. Every cell is first written to 1 through BLB, then BL falls
* slowly with WL and BLB high, and the BL level at the flip is the margin.
* The bitlines are ideal sources because the margin is defined at a fixed
* bitline level.
vblb blb 0 pwl(0 0 1n 0 1.05n {vdd})
vbl bl 0 pwl(0 {vdd} 2n {vdd} 42n 0)
xw1 bl blb high vdd 0 bitcell
xw2 bl blb high vdd 0 bitcell
xw3 bl blb high vdd 0 bitcell
xw4 bl blb high vdd 0 bitcell
xw5 bl blb high vdd 0 bitcell
xw6 bl blb high vdd 0 bitcell
xw7 bl blb high vdd 0 bitcell
xw8 bl blb high vdd 0 bitcell
xw9 bl blb high vdd 0 bitcell
xw10 bl blb high vdd 0 bitcell
xw11 bl blb high vdd 0 bitcell
xw12 bl blb high vdd 0 bitcell
xw13 bl blb high vdd 0 bitcell
xw14 bl blb high vdd 0 bitcell
xw15 bl blb high vdd 0 bitcell
xw16 bl blb high vdd 0 bitcell
xw17 bl blb high vdd 0 bitcell
xw18 bl blb high vdd 0 bitcell
xw19 bl blb high vdd 0 bitcell
xw20 bl blb high vdd 0 bitcell
xw21 bl blb high vdd 0 bitcell
xw22 bl blb high vdd 0 bitcell
xw23 bl blb high vdd 0 bitcell
xw24 bl blb high vdd 0 bitcell
xw25 bl blb high vdd 0 bitcell
xw26 bl blb high vdd 0 bitcell
xw27 bl blb high vdd 0 bitcell
xw28 bl blb high vdd 0 bitcell
xw29 bl blb high vdd 0 bitcell
xw30 bl blb high vdd 0 bitcell
xw31 bl blb high vdd 0 bitcell
xw32 bl blb high vdd 0 bitcell
xw33 bl blb high vdd 0 bitcell
xw34 bl blb high vdd 0 bitcell
xw35 bl blb high vdd 0 bitcell
xw36 bl blb high vdd 0 bitcell
xw37 bl blb high vdd 0 bitcell
xw38 bl blb high vdd 0 bitcell
xw39 bl blb high vdd 0 bitcell
xw40 bl blb high vdd 0 bitcell

.options method=gear reltol=1e-4
.control
set num_threads=1
* must match the xr and xw instances above
let cells = 40

* saved nodes
save v(c) v(bl)
* The braces end the variable name, because ngspice reads a dot as part of it.
let k = 1
while k <= cells
  set cell = $&k
  save v(xr{$cell}.xa.qb) v(xr{$cell}.xb.qb) v(xw{$cell}.q) v(xw{$cell}.qb)
  let k = k + 1
end

* read margin of each cell, smaller lobe
* A collapsed lobe gives a negative side, which is kept, so a failing cell
* pulls the figure down instead of voiding the run.
dc vc -1.3 1.3 2m
let low_side = v(c) lt 0
let sum = 0
let square_sum = 0
let k = 1
while k <= cells
  set cell = $&k
  let side = v(xr{$cell}.xb.qb) - v(xr{$cell}.xa.qb)
  let lobe_low = vecmax(side * low_side - 10 * (1 - low_side))
  let lobe_high = vecmax(-side * (1 - low_side) - 10 * low_side)
  let margin = lobe_low
  if lobe_high < lobe_low
    let margin = lobe_high
  end
  let sum = sum + margin
  let square_sum = square_sum + margin * margin
  let k = k + 1
end
let mean = sum / cells
let sigma = sqrt((square_sum - cells * mean * mean) / (cells - 1))
let read_margin_mean_mv = 1e3 * mean
let read_margin_sigma_mv = 1e3 * sigma
let read_margin_5sigma_mv = 1e3 * (mean - 5 * sigma)
echo "read_margin_mean_mv = $&read_margin_mean_mv"
echo "read_margin_sigma_mv = $&read_margin_sigma_mv"
echo "read_margin_5sigma_mv = $&read_margin_5sigma_mv"

* write margin of each cell, BL level at the first step after the flip
tran 20p 43n uic
let sum = 0
let square_sum = 0
let unflipped = 0
let after_write = time gt 2n
let k = 1
while k <= cells
  set cell = $&k
  let flipped = after_write * (v(xw{$cell}.q) lt v(xw{$cell}.qb))
  let flip_bl = vecmax(v(bl) * flipped - 10 * (1 - flipped))
  if flip_bl < 0
    let unflipped = unflipped + 1
  end
  let sum = sum + flip_bl
  let square_sum = square_sum + flip_bl * flip_bl
  let k = k + 1
end
if unflipped > 0
  echo "error: $&unflipped cells did not flip in the write margin sweep"
else
  let mean = sum / cells
  let sigma = sqrt((square_sum - cells * mean * mean) / (cells - 1))
  let write_margin_mean_mv = 1e3 * mean
  let write_margin_sigma_mv = 1e3 * sigma
  let write_margin_5sigma_mv = 1e3 * (mean - 5 * sigma)
  echo "write_margin_mean_mv = $&write_margin_mean_mv"
  echo "write_margin_sigma_mv = $&write_margin_sigma_mv"
  echo "write_margin_5sigma_mv = $&write_margin_5sigma_mv"
end
.endc
.end
