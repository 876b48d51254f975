.subckt sense_amp DL DLB SAE DOUT VDD VSS
XM0 tail SAE VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1
XM1 xdl DL tail VSS sg13_lv_nmos w=8u l=0.25u ng=2
XM2 xdlb DLB tail VSS sg13_lv_nmos w=8u l=0.25u ng=2
XMD1 tail tail tail VSS sg13_lv_nmos w=2u l=0.25u ng=1
XMD2 tail tail tail VSS sg13_lv_nmos w=2u l=0.25u ng=1
XM3 outdl outdlb xdl VSS sg13_lv_nmos w=6u l=0.5u ng=1
XM4 outdlb outdl xdlb VSS sg13_lv_nmos w=6u l=0.5u ng=1
XM5 outdl outdlb VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM6 outdlb outdl VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
XM7 xdl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM8 xdlb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 outdl SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM10 outdlb SAE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM25 outdl SAE outdlb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM11 q outdl VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM12 q qb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 q qb nq VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM14 nq outdl VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM15 qb outdlb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM16 qb q VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM17 qb q nqb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM18 nqb outdlb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XM19 qbdum qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM20 qbdum qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM21 qn q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM22 qn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM23 DOUT qn VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1
XM24 DOUT qn VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends sense_amp
