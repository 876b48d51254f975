* sense-enable delay chain from the replica wordline
.subckt sae_chain WLR TM TAP TAPW VDD VSS

* input stage
* Stages 1 and 2 lead the normal tap only. They are fast, so that the slow
* stages and the normal NAND set the normal window.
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
* A tap moves by renaming the node on the two lines of its NAND input (XNEA
* and XPEA, XNNA and XPNA), and each NAND's width trims it.
* The early NAND sits on WLR itself. On stage 2 the margin ratio reached 55.4%
* at ss_cold on the drawn macro, because stages 1 and 2 are slow there.
* 0.6u is the widest NAND stack that the chain's column takes.
XNEA early_n WLR early_x VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPEA early_n WLR VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNEB early_x TM VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XPEB early_n TM VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* normal NAND on stage 8
* The narrow stack delays the falling edge, and with it sets the normal
* differential, the margin ratio and the access time. On the drawn macro
* 0.15u takes the margin ratio about 1.5 points below 0.3u, for about 20 ps of
* access at tt.
XNNA normal_n s8 normal_x VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.01425p ps=0.34u ad=0.1005p pd=1.34u
XPNA normal_n s8 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XNNB normal_x tm_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.1005p ps=1.34u ad=0.01425p pd=0.34u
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
