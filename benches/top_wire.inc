* wire of the top's own nets in sram32x8, the assembly's straps outside the blocks
* PRE_N, SAE, WDEN and the selects cross the slices in Metal3 inside the drawn
* slice, and TAP, TAPW and the decoder's inputs pass between abutting blocks, so
* their wire comes with the extracted blocks and has no estimate here.

* write data from control's lower edge to each slice's D line: each net's
* capacitance in the extracted assembled macro less control's and the slice's
* own parts (6.06 fF)
cwd0 xdut.wd0 0 4.9f
cwd1 xdut.wd1 0 7.9f
cwd2 xdut.wd2 0 9.1f
cwd3 xdut.wd3 0 9.9f
cwd4 xdut.wd4 0 11.1f
cwd5 xdut.wd5 0 14.0f
cwd6 xdut.wd6 0 15.6f
cwd7 xdut.wd7 0 10.8f
