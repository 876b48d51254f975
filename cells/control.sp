* sram32x8 control: input latches, done latch, enables and column selects

.subckt control CLK A0 A1 A2 A3 A4 D0 D1 D2 D3 D4 D5 D6 D7 WE TM TAP TAPW WLR
+ PRE_N WLEN KILLN WDEN SAE SEL0 SEL0_N SEL1 SEL1_N RA1 RA1B RA2 RA2B RA3 RA3B RA4 RA4B
+ WD0 WD1 WD2 WD3 WD4 WD5 WD6 WD7 TML VDD VSS

.subckt ctl_inv A Y VDD VSS wn=0.5u wp=1.0u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1   ; sized per instance
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ctl_inv

.subckt ctl_nand2 A B Y VDD VSS wn=0.8u wp=0.8u
XMN1 Y A n1 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 n1 B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ctl_nand2

.subckt ctl_nor2 A B Y VDD VSS wn=0.5u wp=2.0u
XMN1 Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN2 Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 n1 A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP2 Y B n1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ctl_nor2

.subckt ctl_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1   ; three in series, 1.2u took 93 ps from CLK into the drawn WLEN driver
XMN2 n1 B n2 VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XMN3 n2 C VSS VSS sg13_lv_nmos w=2.4u l=0.13u ng=1
XMP1 Y A VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP2 Y B VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3 Y C VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
.ends ctl_nand3

* Y = not (A1 B1 + A2 B2)
.subckt ctl_aoi22 A1 B1 A2 B2 Y VDD VSS wn=0.8u wn1=0.8u wp=1.2u
XMN1 Y A1 n1 VSS sg13_lv_nmos w={wn1} l=0.13u ng=1   ; two in series, the write branch may be narrower
XMN2 n1 B1 VSS VSS sg13_lv_nmos w={wn1} l=0.13u ng=1
XMN3 Y A2 n2 VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMN4 n2 B2 VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMP1 p1 A1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1   ; two in series
XMP2 p1 B1 VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP3 Y A2 p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMP4 Y B2 p1 VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends ctl_aoi22

* Y = not ((A1 + A2) B)
.subckt ctl_oai21 A1 A2 B Y VDD VSS
XMN1 Y A1 n1 VSS sg13_lv_nmos w=6.0u l=0.13u ng=1   ; fast fall from the tap into the SAE driver, 3.0u took 64 ps in the macro
XMN2 Y A2 n1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; done only holds the output low after the tap falls
XMN3 n1 B VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=1
XMP1 p1 A1 VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1   ; two in series, the rise follows CLK and is not timed
XMP2 Y A2 p1 VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
XMP3 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
.ends ctl_oai21

* Input latch, transparent while G is high. The input inverter keeps the pin's
* source resistance off the storage node. The PMOS half of the input switch is
* two series devices gated by the CLK pin and WLR, so it turns off with no gate
* delay and only the NMOS half waits for G.
.subckt ctl_latch D G GN CLK WLR Q QB VDD VSS
XMNI dn D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; small pin load
XMPI dn D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNT dn G m VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; overrides the hold path, light on G
XMPT1 dn CLK p1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1   ; two in series, as strong as the NMOS
XMPT2 p1 WLR m VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNQ Q m VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; drives two predecode gates and wire
XMPQ Q m VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
XMNB QB Q VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1   ; complement for the decoder
XMPB QB Q VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
* hold path, QB back to the storage node while closed
XMNH QB GN m VSS sg13_lv_nmos w=0.15u l=0.13u ng=1   ; weak, the input wins
XMPH QB G m VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends ctl_latch

* clock buffer and precharge
xclkn CLK clkn VDD VSS ctl_inv wn=1.0u wp=2.0u   ; fanout 3, turns the precharge off well before the wordline
* PRE_N drives 24 precharge cells and 48 um of wire, the data lines' 2.1 um
* pull-ups the largest part. Only its rise is timed. The narrow NMOS turns the precharge
* on more slowly, so part of the sense amplifier's reset charge refills lines that
* are still below VDD instead of returning to the supply; too narrow, and the rest
* of the charge lifts the lines above VDD. At ff_hot 0.4u gave 49.3 mV over VDD,
* 0.5u 43.0 mV for 30 fJ more a read, 0.7u 36.9 mV for 56 fJ (doc/sense_amp.md, Reset).
xpre clkn PRE_N VDD VSS ctl_inv wn=0.5u wp=4.0u   ; rises 0.14 ns after CLK at tt, 0.36 ns before the far wordline

* WLR is buffered to keep its load near one gate, since extra load on the
* replica wordline would delay SAE against the real wordline.
xwlrn WLR wlrn VDD VSS ctl_inv wn=0.3u wp=0.6u
xwlrd wlrn wlrd VDD VSS ctl_inv wn=0.4u wp=0.8u   ; 15 latch switches and the gate, not timed

* Latch gate. The latches close on CLK itself, one gate from the pin, to
* keep the hold time short, and stay closed while the replica wordline is up.
xgate CLK wlrd gate VDD VSS ctl_nor2 wn=1.2u wp=1.6u   ; fall sets the hold time, rise is in the low phase
xgaten gate gaten VDD VSS ctl_inv wn=0.6u wp=1.2u   ; 15 minimum hold switches

* input latches
xla0 A0 gate gaten CLK wlrd odd even VDD VSS ctl_latch
xla1 A1 gate gaten CLK wlrd RA1 RA1B VDD VSS ctl_latch
xla2 A2 gate gaten CLK wlrd RA2 RA2B VDD VSS ctl_latch
xla3 A3 gate gaten CLK wlrd RA3 RA3B VDD VSS ctl_latch
xla4 A4 gate gaten CLK wlrd RA4 RA4B VDD VSS ctl_latch
xld0 D0 gate gaten CLK wlrd WD0 wdb0 VDD VSS ctl_latch
xld1 D1 gate gaten CLK wlrd WD1 wdb1 VDD VSS ctl_latch
xld2 D2 gate gaten CLK wlrd WD2 wdb2 VDD VSS ctl_latch
xld3 D3 gate gaten CLK wlrd WD3 wdb3 VDD VSS ctl_latch
xld4 D4 gate gaten CLK wlrd WD4 wdb4 VDD VSS ctl_latch
xld5 D5 gate gaten CLK wlrd WD5 wdb5 VDD VSS ctl_latch
xld6 D6 gate gaten CLK wlrd WD6 wdb6 VDD VSS ctl_latch
xld7 D7 gate gaten CLK wlrd WD7 wdb7 VDD VSS ctl_latch
xlwe WE gate gaten CLK wlrd write read VDD VSS ctl_latch
xltm TM gate gaten CLK wlrd TML tmb VDD VSS ctl_latch

* Done latch. It is set by the tap that the latched WE selects and cleared
* while CLK is low. The set is not gated by CLK, so a tap still high when CLK
* falls holds done until the tap falls.
xtapsel TAPW write TAP read setn VDD VSS ctl_aoi22 wn=0.6u wn1=0.6u wp=0.8u   ; one stage to the done latch, off the timed path
xdone setn holdn done VDD VSS ctl_nand2 wn=0.6u wp=0.6u   ; holds SAE and WLEN, off the timed path
xhold done CLK holdn VDD VSS ctl_nand2 wn=0.6u wp=0.6u   ; drives the WLEN gate

* Wordline enable, 9 predecode gates and wire. It is taken from the CLK pin
* in two stages, because holdn is already not done while CLK is high.
* The selected tap also ends WLEN directly through setn, so the predecoder has
* closed the row, five stages after setn, well before the kill is released.
xwlenb CLK holdn setn wlenb VDD VSS ctl_nand3
xwlen wlenb WLEN VDD VSS ctl_inv wn=2.4u wp=7.2u   ; 42 fF of wire and 9 gates, only the rise is timed (1.2u/2.4u took 116 ps)

* Wordline kill. The selected tap turns off the top device of every row
* gate's stack and pulls the gate high, three stages from the tap to the
* wordline, because the WLEN path through the predecoder takes seven. The
* replica is not killed and closes through WLEN, which also holds the row off
* once the tap falls.
xkill TAPW write TAP read KILLN VDD VSS ctl_aoi22 wn=8.0u wn1=1.0u wp=1.0u   ; about 50 fF, 4.0u fell 27 ps after the faster SAE

* write enable, 8 write drivers and wire
xwdenn wlenb read wdenp VDD VSS ctl_nor2 wn=0.4u wp=1.6u   ; WDEN may trail WLEN
xwdenb wdenp wdenb VDD VSS ctl_inv wn=0.5u wp=1.0u   ; fanout 4
xwden wdenb WDEN VDD VSS ctl_inv wn=1.5u wp=3.0u   ; about 34 fF

* Sense enable, 8 sense amplifiers and wire, about 125 fF. The tap reaches
* the SAE driver directly, two stages instead of four through the done latch,
* because this delay adds to both read windows and sets the margin ratio.
* done holds SAE once the tap falls.
xsaen TAP done read saen VDD VSS ctl_oai21
xsae saen SAE VDD VSS ctl_inv wn=6.0u wp=19.2u   ; about 125 fF, PMOS widened for the timed rise, NMOS kept for a quick fall (doc/failures/sense-amp-reset-slow-sae.md)

* Column selects, 8 mux gates and wire each, about 26 fF. They follow the
* A0 latch and move only when A0 changes, always while CLK is low, when every
* bitline and data line is precharging, so no clock gating is needed.
xsel0n even SEL0_N VDD VSS ctl_inv wn=0.5u wp=1.0u   ; settles within the low phase
xsel0 odd SEL0 VDD VSS ctl_inv wn=0.5u wp=1.0u
xsel1n odd SEL1_N VDD VSS ctl_inv wn=0.5u wp=1.0u
xsel1 even SEL1 VDD VSS ctl_inv wn=0.5u wp=1.0u
.ends control
