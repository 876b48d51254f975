* sram32x8 6T bitcell, logic rules
* Footprint taken as 3.0 um along the wordline by 2.0 um along the bitline.
* The access drain on each bitline is shared with the neighbour cell above or
* below, so it gets half of a 0.15 um x 0.34 um contact diffusion. The source
* side is given too, since the model recomputes both areas when as is zero.
.subckt bitcell BL BLB WL VDD VSS

* pull-down, about twice the access strength for read stability
XMN1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* pull-up, minimum width, lengthened with the access device so the write
* margin at sf and -40 C stays above that of the 0.18 um cell
XMP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

* access, sets the read current
* L = 1.0 um gives 18 uA at tt and 11 uA at sf_hot, so 200 mV at SAE takes a
* window of about 0.4 ns and both sense taps stay after the replica wordline.
XMA1 BL WL q VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.026p pd=0.49u as=0.051p ps=0.98u
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.026p pd=0.49u as=0.051p ps=0.98u
.ends bitcell
