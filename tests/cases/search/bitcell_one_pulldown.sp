* bitcell with one pull-down, for the weak-cell test
* Drawn 2.80 um along the wordline by 3.965 um along the bitline (layout/bitcell.py).
* The access junctions are those of the drawn cell, as Magic extracts them. No
* bitline contact is shared with the next row, and the model would recompute
* both areas from w if as were zero.
.subckt bitcell BL BLB WL VDD VSS

* pull-down, about twice the access strength for read stability
XMN1 q qb VSS VSS sg13_lv_nmos w=0.30u l=0.13u ng=1

* pull-up, minimum width, lengthened with the access device so the write
* margin at sf and -40 C stays above that of the 0.18 um cell
XMP1 q qb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1
XMP2 qb q VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1

* access, sets the read current
* L = 1.0 um gives 18 uA at tt and 11 uA at sf_hot, so 200 mV at SAE takes a
* window of about 0.4 ns and both sense taps stay after the replica wordline.
XMA1 BL WL q VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.1005p pd=1.34u as=0.110p ps=1.215u
XMA2 BLB WL qb VSS sg13_lv_nmos w=0.15u l=1.0u ng=1 ad=0.1005p pd=1.34u as=0.110p ps=1.215u
.ends bitcell
