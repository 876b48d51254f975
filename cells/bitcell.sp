* sram32x8 6T bitcell, logic rules
* Footprint taken as 3.0 um along the wordline by 2.0 um along the bitline.
* The access drain on each bitline is shared with the neighbour cell above or
* below, so it gets half of a 0.15 um x 0.34 um contact diffusion. The source
* side is given too, since the model recomputes both areas when as is zero.
.subckt bitcell BL BLB WL VDD VSS

* pull-down, about twice the access strength for read stability
XMN1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1
XMN2 qb q VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* pull-up, minimum width so a write wins easily
XMP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1

* access, sets the read current
XMA1 BL WL q VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 ad=0.026p pd=0.49u as=0.051p ps=0.98u
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=0.18u ng=1 ad=0.026p pd=0.49u as=0.051p ps=0.98u
.ends bitcell
