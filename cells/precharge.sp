* bitline precharge and equalizer
.subckt precharge BL BLB PRE_N VDD wpull=0.15u

* Minimum width to keep PRE_N light, 24 of these hang on it.
* A 40 fF line at 0 V is back within 10 mV of VDD in 1.5 ns at ss_cold
* (precharge testbench), well inside the 5 ns low phase.
XM1 BL PRE_N VDD VDD sg13_lv_pmos w={wpull} l=0.13u ng=1   ; wider on the data lines only
XM2 BLB PRE_N VDD VDD sg13_lv_pmos w={wpull} l=0.13u ng=1
XM3 BL PRE_N BLB VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends precharge
