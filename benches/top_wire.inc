* wire of the top's own nets in sram32x8, outside the blocks
* PRE_N, SAE, WDEN and the selects cross the slices in Metal3 inside the drawn
* slice, so their wire comes with its extracted netlist and has no estimate here.

* data from the input latches to the write drivers, up to 48 um
cwd0 xdut.wd0 0 2f
cwd1 xdut.wd1 0 3f
cwd2 xdut.wd2 0 4f
cwd3 xdut.wd3 0 5f
cwd4 xdut.wd4 0 6f
cwd5 xdut.wd5 0 7f
cwd6 xdut.wd6 0 8f
cwd7 xdut.wd7 0 9f

* replica wordline to the chain beside the decoder, and the tap back to control
ctap xdut.tap 0 1f
ctapw xdut.tapw 0 1f
