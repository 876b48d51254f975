* 2:1 transmission-gate column mux
.subckt colmux BL0 BLB0 BL1 BLB1 SEL0 SEL0_N SEL1 SEL1_N DL DLB VDD VSS

* column 0
* PMOS carries the read near VDD. At 200 mV sensed 0.8u passes enough, and
* its junctions and the select load are two thirds of the 1.2u device's.
XP0 BL0 SEL0_N DL VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XP1 BLB0 SEL0_N DLB VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
* NMOS takes the written line to ground, 0.3u costs 60 ps of write at sf_hot
XN0 BL0 SEL0 DL VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN1 BLB0 SEL0 DLB VSS sg13_lv_nmos w=0.4u l=0.13u ng=1

* column 1
XP2 BL1 SEL1_N DL VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XP3 BLB1 SEL1_N DLB VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XN2 BL1 SEL1 DL VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
XN3 BLB1 SEL1 DLB VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends colmux
