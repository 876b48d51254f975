* cross-coupled write driver
.subckt write_driver D WDEN DL DLB VDD VSS

* data inverter, minimum size because D settles long before WDEN
XM1 dn D VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM2 dn D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* pull-down stacks
* The WDEN device sits on the line, so it alone isolates the line in a read.
* 1u pulls about 40 fF of data line and bitline down before the wordline
* rises, 0.6u more than doubled the write time at sf_hot.
XM3 DL WDEN lowdl VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ps=0.38u ad=0.34p pd=2.68u
XM4 lowdl dn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ps=2.68u ad=0.19p pd=0.38u
XM5 DLB WDEN lowdlb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ps=0.38u ad=0.34p pd=2.68u
XM6 lowdlb D VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ps=2.68u ad=0.19p pd=0.38u

* keepers, hold the far line at VDD against the cell's pull-down in a write
* Small because nothing fights them, the pulled-down side's keeper is off.
XM7 DL DLB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM8 DLB DL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends write_driver
