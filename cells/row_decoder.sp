* sram32x8 row decoder with replica row

.subckt row_decoder A1 A1B A2 A2B A3 A3B A4 A4B WLEN KILLN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS

* Predecode gate, 3-input NAND. WLEN goes on A at the output end of the stack,
* so the address pair below it has its nodes discharged before WLEN rises.
.subckt rowdec_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; WLEN, kept small for its load
XMN2 n1 B n2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   ; address pair at 1.2u for the doubled predriver
XMN3 n2 C VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; WLEN, ends the row into the 3.6u predriver
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMP3 Y C VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ends rowdec_nand3

* Row gate, a NAND of the two predecode lines and the kill. The kill device
* sits at the top of the stack, so a kill charges the gate output alone and
* not the stack below it. A footer shared by all rows was twice as slow.
.subckt rowdec_nand3k A B KILLN Y VDD VSS
* At 0.6u the stack's fall into the driver's gate took a third of WLEN to WL.
* The two address devices are 1.2u. The kill device stays at 0.6u, because its
* drain sits on the output and a wider one slowed the kill by 4 ps.
XMNK Y KILLN n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN1 n1 A n2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   ; 1.2u, the stack sets the row gate's fall
XMN2 n2 B VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1   ; only holds the row off, the kill ends it
XMP2 Y B VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* At 0.8u the kill device left the wordline open 0.155 to 0.157 ns after SAE at
* ss_cold, over the macro's 0.15 ns. At 1.6u the drawn decoder gives 0.120 to 0.125 ns.
XMPK Y KILLN VDD VDD sg13_lv_pmos w=1.6u l=0.13u ng=1   ; ends the wordline, into about 12 fF
.ends rowdec_nand3k

* Half-size copy of the row gate for the replica, which drives a half-size
* wordline. Every width is half the real one's.
.subckt rowdec_nand3k_half A B KILLN Y VDD VSS
XMNK Y KILLN n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMN1 n1 A n2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMN2 n2 B VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMPK Y KILLN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends rowdec_nand3k_half

* predecode line driver, 4 row gates and 32 um of line
.subckt rowdec_predrive A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   ; about 17 fF of drawn line and 4 row gates
XMP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1   ; 2.4u, the line's rise is in the access path
.ends rowdec_predrive

* wordline driver, 32 access gates and 48 um of wordline
.subckt rowdec_wldrive A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=1   ; wordline fall after the kill, about 45 fF
XMP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1   ; wordline rise sets the access time
.ends rowdec_wldrive

* half-size wordline driver for the replica
.subckt rowdec_wldrive_half A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMP Y A VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
.ends rowdec_wldrive_half

* low predecode, A2 A1, gated by WLEN
xlown0 WLEN A2B A1B lown0 VDD VSS rowdec_nand3
xlow0 lown0 low0 VDD VSS rowdec_predrive
xlown1 WLEN A2B A1 lown1 VDD VSS rowdec_nand3
xlow1 lown1 low1 VDD VSS rowdec_predrive
xlown2 WLEN A2 A1B lown2 VDD VSS rowdec_nand3
xlow2 lown2 low2 VDD VSS rowdec_predrive
xlown3 WLEN A2 A1 lown3 VDD VSS rowdec_nand3
xlow3 lown3 low3 VDD VSS rowdec_predrive

* high predecode, A4 A3, gated by WLEN
xhighn0 WLEN A4B A3B highn0 VDD VSS rowdec_nand3
xhigh0 highn0 high0 VDD VSS rowdec_predrive
xhighn1 WLEN A4B A3 highn1 VDD VSS rowdec_nand3
xhigh1 highn1 high1 VDD VSS rowdec_predrive
xhighn2 WLEN A4 A3B highn2 VDD VSS rowdec_nand3
xhigh2 highn2 high2 VDD VSS rowdec_predrive
xhighn3 WLEN A4 A3 highn3 VDD VSS rowdec_nand3
xhigh3 highn3 high3 VDD VSS rowdec_predrive

* row gates and wordline drivers
xrown0 low0 high0 KILLN wln0 VDD VSS rowdec_nand3k
xwl0 wln0 WL0 VDD VSS rowdec_wldrive
xrown1 low1 high0 KILLN wln1 VDD VSS rowdec_nand3k
xwl1 wln1 WL1 VDD VSS rowdec_wldrive
xrown2 low2 high0 KILLN wln2 VDD VSS rowdec_nand3k
xwl2 wln2 WL2 VDD VSS rowdec_wldrive
xrown3 low3 high0 KILLN wln3 VDD VSS rowdec_nand3k
xwl3 wln3 WL3 VDD VSS rowdec_wldrive
xrown4 low0 high1 KILLN wln4 VDD VSS rowdec_nand3k
xwl4 wln4 WL4 VDD VSS rowdec_wldrive
xrown5 low1 high1 KILLN wln5 VDD VSS rowdec_nand3k
xwl5 wln5 WL5 VDD VSS rowdec_wldrive
xrown6 low2 high1 KILLN wln6 VDD VSS rowdec_nand3k
xwl6 wln6 WL6 VDD VSS rowdec_wldrive
xrown7 low3 high1 KILLN wln7 VDD VSS rowdec_nand3k
xwl7 wln7 WL7 VDD VSS rowdec_wldrive
xrown8 low0 high2 KILLN wln8 VDD VSS rowdec_nand3k
xwl8 wln8 WL8 VDD VSS rowdec_wldrive
xrown9 low1 high2 KILLN wln9 VDD VSS rowdec_nand3k
xwl9 wln9 WL9 VDD VSS rowdec_wldrive
xrown10 low2 high2 KILLN wln10 VDD VSS rowdec_nand3k
xwl10 wln10 WL10 VDD VSS rowdec_wldrive
xrown11 low3 high2 KILLN wln11 VDD VSS rowdec_nand3k
xwl11 wln11 WL11 VDD VSS rowdec_wldrive
xrown12 low0 high3 KILLN wln12 VDD VSS rowdec_nand3k
xwl12 wln12 WL12 VDD VSS rowdec_wldrive
xrown13 low1 high3 KILLN wln13 VDD VSS rowdec_nand3k
xwl13 wln13 WL13 VDD VSS rowdec_wldrive
xrown14 low2 high3 KILLN wln14 VDD VSS rowdec_nand3k
xwl14 wln14 WL14 VDD VSS rowdec_wldrive
xrown15 low3 high3 KILLN wln15 VDD VSS rowdec_nand3k
xwl15 wln15 WL15 VDD VSS rowdec_wldrive

* Replica row. The same four gates as a real row with the address inputs
* tied on. Both inputs of its row gate switch together, as they do in the
* selected row, because a row gate with one input held on would fall early.
xrepn WLEN VDD VDD repn VDD VSS rowdec_nand3
xrep repn rep VDD VSS rowdec_predrive
* The replica is never killed. It falls through WLEN, so the chain and the
* done latch see one pulse whichever tap ends the row.
* From its row gate on, the replica is a half-size copy of a real row (half
* the gate widths, half the columns of load and wire), which keeps the edge
* and halves the energy of the heaviest net it switches.
xrowrepn rep rep VDD wlrn VDD VSS rowdec_nand3k_half

* Three more row-gate inputs give the replica predecode line the load of a real one.
xrepload0 rep VSS VDD repload0 VDD VSS rowdec_nand3k
xrepload1 rep VSS VDD repload1 VDD VSS rowdec_nand3k
xrepload2 rep VSS VDD repload2 VDD VSS rowdec_nand3k

xwlr wlrn WLR VDD VSS rowdec_wldrive_half

* Replica wordline load, one access pair for each of 8 columns. The device on
* the 0 side of a cell conducts, so its copy has its channel tied low; the 1
* side stays off, so its copy is tied high. The chain and control inputs on
* WLR are not halved, which puts the replica's edge a little late.
XMRL0 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH0 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL1 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH1 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL2 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH2 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL3 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH3 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL4 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH4 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL5 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH5 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL6 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH6 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRL7 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=1.0u ng=1
XMRH7 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=1.0u ng=1

.ends row_decoder
