* StrongARM sense amplifier with NAND SR latch and output buffer
.subckt sense_amp DL DLB SAE DOUT VDD VSS

* tail
* Long so that it limits the current instead of switching it. 1/0.5 um carries
* about twice the current of a 0.5/0.5 um tail, which puts the pair near inversion
* level 20. With the drawn slice's wiring on the outputs the weaker tail took
* 0.27 ns more of the read access at tt (doc/sense_amp.md).
XM0 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* input pair
* 2 um2 a device at L = 0.25 um, 3.6 mV of pair offset from the fitted A_VT of 5.05 mV um.
* Shorter devices carry a threshold floor from length spread that the area can't remove.
XM1 xdl DL tail VSS sg13_lv_nmos w=8u l=0.25u ng=2
XM2 xdlb DLB tail VSS sg13_lv_nmos w=8u l=0.25u ng=2
* dummies at both ends of the drawn A A B B B B A A row, each a quarter of a pair device
XMD1 tail tail tail VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMD2 tail tail tail VSS sg13_lv_nmos w=2u l=0.25u ng=1

* cross-coupled latch
* The NMOS threshold difference reaches the input almost undivided at every inversion
* level, so they have 3 um2. The PMOS difference is divided by the gain before
* regeneration, so 0.6 um2 is enough.
XM3 outdl outdlb xdl VSS sg13_lv_nmos w=6u l=0.5u ng=1
XM4 outdlb outdl xdlb VSS sg13_lv_nmos w=6u l=0.5u ng=1
XM5 outdl outdlb VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM6 outdlb outdl VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1

* reset of all four inner nodes, and the outputs shorted
* The short starts every read from equal outputs. With 0.3 um resets and no short the
* larger latch kept about 20 mV of the previous read.
* The resets are minimum width because, as the inner nodes and the tail rise, the pair's
* channel charge leaves through its gates onto DL and DLB. At 0.5 um it arrived within
* 0.3 ns and pushed the lines 210 mV above VDD at ff_hot. At 0.15 um the nodes still
* reach VDD about 1.5 ns after SAE falls at tt, inside the offset testbench's 2.1 ns.
XM7 xdl SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM8 xdlb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM9 outdl SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM10 outdlb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XM25 outdl SAE outdlb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* NAND SR latch
* outdl falls when DL > DLB and sets q. Both outputs high during reset hold the latch.
* The StrongARM outputs drive the bottom device of each stack, so their gate load is the
* same whichever state the latch holds. On the top device the load followed the old data.
XM11 q outdl VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 q qb nq VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM14 nq outdl VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM15 qb outdlb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM16 qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 qb q nqb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 nqb outdlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* output buffer
* two stages from q, with a dummy first stage on qb so q and qb carry equal loads
XM19 qbdum qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM20 qbdum qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM21 qn q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM22 qn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* 2:1 PMOS for equal edges into 10 fF and a register input
XM23 DOUT qn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XM24 DOUT qn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends sense_amp
