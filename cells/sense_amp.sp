* StrongARM sense amplifier with NAND SR latch and output buffer
.subckt sense_amp DL DLB SAE DOUT VDD VSS

* tail
* set for speed at ss_cold; halving it cost 0.12 ns there and gained no offset
XM0 tail SAE VSS VSS sg13_lv_nmos w=3u l=0.13u ng=2

* input pair
* 3 um2 a device at L = 0.25 um, 2.9 mV of pair offset from the fitted A_VT of 5.05 mV um.
* Its channel charge, not its junctions, sets most of the amplifier's energy (about 4 fJ a
* read for each um of width), so it has the smallest width that keeps 5.0 mV in all.
XM1 xdl DL tail VSS sg13_lv_nmos w=12u l=0.25u ng=2
XM2 xdlb DLB tail VSS sg13_lv_nmos w=12u l=0.25u ng=2

* cross-coupled latch
* 1.2 um2 NMOS and 0.9 um2 PMOS, set on the offset bench. Halving them cost 2 mV of
* offset, far more than halving the pair did.
XM3 outdl outdlb xdl VSS sg13_lv_nmos w=4u l=0.3u ng=1
XM4 outdlb outdl xdlb VSS sg13_lv_nmos w=4u l=0.3u ng=1
XM5 outdl outdlb VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1
XM6 outdlb outdl VDD VDD sg13_lv_pmos w=3u l=0.3u ng=1

* reset of all four inner nodes
* minimum length, resets the nodes well inside the precharge phase
XM7 xdl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 xdlb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 outdl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 outdlb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* NAND SR latch
* outdl falls when DL > DLB and sets q. Both outputs high during reset hold the latch.
* The StrongARM outputs drive the bottom device of each stack, so their gate load is the
* same whichever state the latch holds. On the top device the load followed the old data.
* near-minimum gates, they only load the StrongARM outputs and drive the buffer
XM11 q outdl VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 q qb nq VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM14 nq outdl VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM15 qb outdlb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM16 qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 qb q nqb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 nqb outdlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* dummy inverter on q
* same size as the buffer, so q and qb carry equal loads
XM19 qdum q VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XM20 qdum q VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* output buffer
* 2:1 PMOS for equal edges into 10 fF and a register input
XM21 DOUT qb VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XM22 DOUT qb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends sense_amp
