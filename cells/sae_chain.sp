* sense-enable delay chain from the replica wordline
.subckt sae_chain WLR TM TAP TAPW VDD VSS

* input stage
* Stages 1 and 2 are shared by both taps, so speeding them takes the same time
* off both windows and lowers the margin ratio. With the drawn chain and decoder
* and a 0.9u early NAND, 0.15u and 0.6u left 50.4% at tt, 0.6u and 2.4u 44.4%
* (read bench). 1.8u is the widest PMOS that the chain's column takes.
XN1 s1 WLR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; about 1 fF more on the replica wordline
XP1 s1 WLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* delay stages
* Odd stages fall through a narrow 0.39u NMOS and even stages rise through a
* wide PMOS, so the delay follows NMOS strength as the cell read current does.
* This keeps the sf_hot differential near 0.8 of typical instead of 0.75.
XN2 s2 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP2 s2 s1 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1
XN3 s3 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
XP3 s3 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN4 s4 s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP4 s4 s3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN5 s5 s4 VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
XP5 s5 s4 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN6 s6 s5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP6 s6 s5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN7 s7 s6 VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
XP7 s7 s6 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN8 s8 s7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP8 s8 s7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN9 s9 s8 VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
XP9 s9 s8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XN10 s10 s9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XP10 s10 s9 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XN11 s11 s10 VSS VSS sg13_lv_nmos w=0.15u l=0.39u ng=1
XP11 s11 s10 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* TM inverter, minimum size, TM is static during a read
XNT tm_n TM VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XPT tm_n TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* tap mux, TAP = TM ? early : normal
* Both taps are even stages, with WLR as stage 0. A tap moves by renaming the
* stage node on the two lines of its NAND input (XNEA and XPEA, XNNA and XPNA),
* and each NAND's width trims it between stages.
* The early tap sits on stage 2, so that it tracks the chain as the normal tap
* does. 0.6u is the widest NAND stack that the chain's column takes. With the
* faster stages 1 and 2 it gives 46.5% at tt; the same NAND on WLR gave 43.9%.
XNEA early_n s2 early_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPEA early_n s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNEB early_x TM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPEB early_n TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* normal NAND on stage 8
* The narrow stack delays the falling edge, and with it sets the normal
* differential and the access time. With decoder, chain and control drawn and
* extracted, 0.3u gives 185 to 186 mV, 46.1% and 1.901 ns at tt, and 0.6u gave
* 170 mV and 50.3% (read bench on trial copies).
XNNA normal_n s8 normal_x VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.057p ps=0.38u ad=0.102p pd=1.28u
XPNA normal_n s8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNNB normal_x tm_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ps=1.28u ad=0.057p pd=0.38u
XPNB normal_n tm_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* output NAND, rises through 3.6u PMOS into about 25 fF of done, kill and SAE gates
XNOA TAP early_n tap_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.114p ps=0.38u ad=0.204p pd=1.88u
XNOB tap_x normal_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ps=1.88u ad=0.114p pd=0.38u
XPOA TAP early_n VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1
XPOB TAP normal_n VDD VDD sg13_lv_pmos w=3.6u l=0.13u ng=1

* write tap, an odd stage through one inverter sized for 5 fF
XNW TAPW s11 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XPW TAPW s11 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ends sae_chain
