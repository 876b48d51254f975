* sram32x8 row decoder with replica row

.subckt row_decoder A1 A1B A2 A2B A3 A3B A4 A4B WLEN
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS

* predecode gate, 3-input NAND
.subckt rowdec_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1   ; three in series, 3x a unit pull-down
XMN2 n1 B n2 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMN3 n2 C VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   ; one on at a time, drives one inverter
XMP2 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3 Y C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends rowdec_nand3

* row gate, 2-input NAND
.subckt rowdec_nand2 A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1   ; two in series, drives the wordline driver
XMN2 n1 B VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1   ; fast fall of the driver input ends the wordline
XMP2 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends rowdec_nand2

* predecode line driver, 4 row gates and 32 um of line
.subckt rowdec_predrive A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   ; about 14 fF load
XMP Y A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1   ; rise matched to the fall
.ends rowdec_predrive

* wordline driver, 32 access gates and 48 um of wordline
.subckt rowdec_wldrive A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1   ; wordline fall, about 20 fF
XMP Y A VDD VDD sg13_lv_pmos w=2.4u l=0.13u ng=1   ; wordline rise sets the access time
.ends rowdec_wldrive

* low predecode, A2 A1, gated by WLEN
xlown0 A1B A2B WLEN lown0 VDD VSS rowdec_nand3
xlow0 lown0 low0 VDD VSS rowdec_predrive
xlown1 A1 A2B WLEN lown1 VDD VSS rowdec_nand3
xlow1 lown1 low1 VDD VSS rowdec_predrive
xlown2 A1B A2 WLEN lown2 VDD VSS rowdec_nand3
xlow2 lown2 low2 VDD VSS rowdec_predrive
xlown3 A1 A2 WLEN lown3 VDD VSS rowdec_nand3
xlow3 lown3 low3 VDD VSS rowdec_predrive

* high predecode, A4 A3, gated by WLEN
xhighn0 A3B A4B WLEN highn0 VDD VSS rowdec_nand3
xhigh0 highn0 high0 VDD VSS rowdec_predrive
xhighn1 A3 A4B WLEN highn1 VDD VSS rowdec_nand3
xhigh1 highn1 high1 VDD VSS rowdec_predrive
xhighn2 A3B A4 WLEN highn2 VDD VSS rowdec_nand3
xhigh2 highn2 high2 VDD VSS rowdec_predrive
xhighn3 A3 A4 WLEN highn3 VDD VSS rowdec_nand3
xhigh3 highn3 high3 VDD VSS rowdec_predrive

* row gates and wordline drivers
xrown0 low0 high0 wln0 VDD VSS rowdec_nand2
xwl0 wln0 WL0 VDD VSS rowdec_wldrive
xrown1 low1 high0 wln1 VDD VSS rowdec_nand2
xwl1 wln1 WL1 VDD VSS rowdec_wldrive
xrown2 low2 high0 wln2 VDD VSS rowdec_nand2
xwl2 wln2 WL2 VDD VSS rowdec_wldrive
xrown3 low3 high0 wln3 VDD VSS rowdec_nand2
xwl3 wln3 WL3 VDD VSS rowdec_wldrive
xrown4 low0 high1 wln4 VDD VSS rowdec_nand2
xwl4 wln4 WL4 VDD VSS rowdec_wldrive
xrown5 low1 high1 wln5 VDD VSS rowdec_nand2
xwl5 wln5 WL5 VDD VSS rowdec_wldrive
xrown6 low2 high1 wln6 VDD VSS rowdec_nand2
xwl6 wln6 WL6 VDD VSS rowdec_wldrive
xrown7 low3 high1 wln7 VDD VSS rowdec_nand2
xwl7 wln7 WL7 VDD VSS rowdec_wldrive
xrown8 low0 high2 wln8 VDD VSS rowdec_nand2
xwl8 wln8 WL8 VDD VSS rowdec_wldrive
xrown9 low1 high2 wln9 VDD VSS rowdec_nand2
xwl9 wln9 WL9 VDD VSS rowdec_wldrive
xrown10 low2 high2 wln10 VDD VSS rowdec_nand2
xwl10 wln10 WL10 VDD VSS rowdec_wldrive
xrown11 low3 high2 wln11 VDD VSS rowdec_nand2
xwl11 wln11 WL11 VDD VSS rowdec_wldrive
xrown12 low0 high3 wln12 VDD VSS rowdec_nand2
xwl12 wln12 WL12 VDD VSS rowdec_wldrive
xrown13 low1 high3 wln13 VDD VSS rowdec_nand2
xwl13 wln13 WL13 VDD VSS rowdec_wldrive
xrown14 low2 high3 wln14 VDD VSS rowdec_nand2
xwl14 wln14 WL14 VDD VSS rowdec_wldrive
xrown15 low3 high3 wln15 VDD VSS rowdec_nand2
xwl15 wln15 WL15 VDD VSS rowdec_wldrive

* Replica row. The same four gates as a real row with the address inputs
* tied on. Both inputs of its row gate switch together, as they do in the
* selected row, because a row gate with one input held on would fall early.
xrepn VDD VDD WLEN repn VDD VSS rowdec_nand3
xrep repn rep VDD VSS rowdec_predrive
xrowrepn rep rep wlrn VDD VSS rowdec_nand2

* Two more row-gate inputs give the replica predecode line the load of a real one.
xrepload0 rep VSS repload0 VDD VSS rowdec_nand2
xrepload1 rep VSS repload1 VDD VSS rowdec_nand2

xwlr wlrn WLR VDD VSS rowdec_wldrive

* Replica wordline load, one access pair a column. The device on the 0 side
* of a cell conducts, so its copy has its channel tied low; the 1 side stays
* off, so its copy is tied high. This runs slightly heavier than a real
* wordline, which puts the replica's edge a little late.
XMRL0 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH0 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL1 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH1 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL2 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH2 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL3 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH3 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL4 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH4 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL5 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH5 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL6 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH6 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL7 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH7 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL8 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH8 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL9 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH9 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL10 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH10 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL11 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH11 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL12 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH12 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL13 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH13 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL14 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH14 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRL15 VSS WLR VSS VSS sg13_lv_nmos w=0.15u l=0.18u ng=1
XMRH15 VDD WLR VDD VSS sg13_lv_nmos w=0.15u l=0.18u ng=1

* wire: predecode lines 16 rows of 2 um at 0.2 fF/um, wordlines 16 cells of 3 um
clow0 low0 VSS 6.4f
clow1 low1 VSS 6.4f
clow2 low2 VSS 6.4f
clow3 low3 VSS 6.4f
chigh0 high0 VSS 6.4f
chigh1 high1 VSS 6.4f
chigh2 high2 VSS 6.4f
chigh3 high3 VSS 6.4f
crep rep VSS 6.4f
cwlr WLR VSS 9.6f
* WLEN to the nine predecode gates, about 20 um
cwlen WLEN VSS 4f
.ends row_decoder
