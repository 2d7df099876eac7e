* Two-phase clock generator
.subckt clockgen CLK RST_N PHI1 PHI1B PHI1R PHI1D PHI1DB PHI2 PHI2X PHI2D PHI2DB RSTI BLANK VDD VSS

* buffer the clock, ckn high while phi1 may run
XICK1 CLK ckn VDD VSS clockgen_inv wn=1 wp=2 l=0.15
XICK2 ckn ck VDD VSS clockgen_inv wn=1 wp=2 l=0.15

* hold each phase off until the other phase's delayed copy has fallen
XNOR1 ck fb2 a1 VDD VSS clockgen_nor2 wn=0.84 wp=3.36
XNOR2 ckn fb1 a2 VDD VSS clockgen_nor2 wn=0.84 wp=3.36

* buffer phi1
XB11 a1 a1b VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XB12 a1b x1 VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
XO1 x1 PHI1 PHI1B VDD VSS clockgen_pair

* Drive S2 with phi1 that is also held high through reset, so Cs only samples.
* The NAND takes a1b, which is x1's complement one stage early, so PHI1R keeps
* PHI1's three stages from a1b and the same final inverter.
XR1 a1b run r1 VDD VSS clockgen_nand2 wn=0.84 wp=0.84
XR2 r1 r2 VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XR3 r2 PHI1R VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15

* delay phi1d behind phi1, with long channels so it stays near 0.5 ns at ff_hot
XD11 x1 d1a VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.6
XD12 d1a d1b VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.6
XD13 d1b d1c VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XD14 d1c x1d VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
XO1D x1d PHI1D PHI1DB VDD VSS clockgen_pair

* feed back from the phi1d pin itself, so its load counts in the gap
XF11 PHI1D f1a VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF12 f1a f1b VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF13 f1b f1c VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF14 f1c fb1 VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15

* buffer phi2
XB21 a2 a2b VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XB22 a2b x2 VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
* gate phi2 off through reset, so S4 stays open and no charge reaches CI
* (nfets doubled for the stack, x2 on the top input)
XO21 x2 run y2 VDD VSS clockgen_nand2 wn=1.68 wp=1.68
XO22 y2 PHI2 VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15

* delay phi2d behind phi2, gated off through reset like phi2
* (nfets doubled for the stack)
XD21 x2 d2a VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.6
XD22 d2a d2b VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.6
XD23 d2b run d2c VDD VSS clockgen_nand2 wn=1.68 wp=1.68
XD24 d2c x2d VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
XO2D x2d PHI2D PHI2DB VDD VSS clockgen_pair

* Boost pulse PHI2X for the wide half of S4, from just after PHI2 rises until
* an RC delay of about 17 to 28 ns has run out. It carries the bulk of the charge
* while the top plate is kicked high, and both its edges fall inside PHI2.
* The RC is driven from x2, ahead of the reset gate, so it keeps cycling
* through reset. Driven from PHI2, it would rest at VDD there and stretch the
* first boost after release by about 9 ns at ss_cold.
XPX1 x2 px1 VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
* 165 kOhm with 0.2 pF, a 33 ns time constant
XRPX px1 px2 VSS sky130_fd_pr__res_high_po w=0.35 l=160
XCPX px2 VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XPX3 px2 px3 VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
XPX4 px3 px4 VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
XPX5 PHI2 px4 px5 VDD VSS clockgen_nand2 wn=0.84 wp=0.84
XPX6 px5 PHI2X VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15

* feed back from the phi2d pin
XF21 PHI2D f2a VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF22 f2a f2b VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF23 f2b f2c VDD VSS clockgen_inv wn=0.42 wp=0.84 l=1
XF24 f2c fb2 VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15

* buffer the reset input
XIR1 RST_N rstb VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
XIR2 rstb rn VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15

* synchronise the release to CLK falling edges, two stages for RSTI and a third for BLANK
XSY1 VDD ck ckn rn rstb q1 VDD VSS clockgen_dff
XSY2 q1 ck ckn rn rstb q2 VDD VSS clockgen_dff
XSY3 q2 ck ckn rn rstb q3 VDD VSS clockgen_dff

* drive RSTI and BLANK, active high
XOR1 q2 RSTI VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XOR2 q3 BLANK VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15

* Pass q2 to the gates of PHI1R, PHI2 and PHI2D only while CLK is high. RSTI falls
* at a CLK falling edge while x2 is still falling and before x1 rises, so
* gating with q2 itself would race both. Through this latch, run rises only
* at the end of the first phi1, where PHI1R falls with x1 and x2 has yet to
* rise. RN clears it as it clears the synchroniser, so its state is known
* from power-up.
XRUN q2 ck ckn rn run VDD VSS clockgen_latch

* add wiring on the input pins and the RC node
CWPX2 px2 VSS 1f
CWCLK CLK VSS 1f
CWRST RST_N VSS 1f
.ends clockgen

* Inverter
.subckt clockgen_inv A Y VDD VSS wn=0.42 wp=0.84 l=0.15
* size from the instance
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* twice the nfet width for the lower hole mobility
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
CWY Y VSS 1f
.ends clockgen_inv

* Two-input NOR
.subckt clockgen_nor2 A B Y VDD VSS wn=0.42 wp=1.68
* parallel pull-down
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* parallel pull-down
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* series pull-up, doubled for the stack
XMPA s A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* series pull-up, doubled for the stack
XMPB Y B s VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
CWS s VSS 1f
CWY Y VSS 1f
.ends clockgen_nor2

* Two-input NAND
.subckt clockgen_nand2 A B Y VDD VSS wn=0.84 wp=0.84
* series pull-down, doubled for the stack
XMNA Y A s VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* series pull-down, doubled for the stack
XMNB s B VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
* parallel pull-up
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
* parallel pull-up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
CWS s VSS 1f
CWY Y VSS 1f
.ends clockgen_nand2

* Transmission gate, on when EN is high
.subckt clockgen_tg A Y EN ENB VDD VSS
* minimum nfet, the latch nodes it passes are light
XMN A EN Y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet twice the nfet for a symmetric pass
XMP A ENB Y VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends clockgen_tg

* Phase output with its complement
.subckt clockgen_pair X PHI PHIB VDD VSS
* The complement goes through an always-on pass gate in place of the true
* side's first inverter, so both outputs switch within a few tens of ps.
XI1 X y VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XP1 X z VDD VSS clockgen_pass
XIT y PHI VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
XIC z PHIB VDD VSS clockgen_inv wn=1.68 wp=3.36 l=0.15
.ends clockgen_pair

* Always-on pass gate, matched to one inverter delay
.subckt clockgen_pass A Y VDD VSS
* width set so the pass delay matches the true side's first inverter
XMN A VDD Y VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet twice the nfet
XMP A VSS Y VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWY Y VSS 1f
.ends clockgen_pass

* Latch, transparent while CK is high, cleared while RN is low
.subckt clockgen_latch D CK CKN RN Q VDD VSS
XT D m CK CKN VDD VSS clockgen_tg
XG m RN mb VDD VSS clockgen_nand2
* doubled, because Q also drives the gates of PHI1R, PHI2 and PHI2D
XQ mb Q VDD VSS clockgen_inv wn=0.84 wp=1.68 l=0.15
XTF Q m CKN CK VDD VSS clockgen_tg
CWM m VSS 1f
.ends clockgen_latch

* Flip-flop on the falling edge of CLK, cleared while RN is low
.subckt clockgen_dff D CK CKN RN R Q VDD VSS
* sample in the master while CLK is high
XTM D m CK CKN VDD VSS clockgen_tg
XGM m RN mb VDD VSS clockgen_nand2
XIM mb mf VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
XTMF mf m CKN CK VDD VSS clockgen_tg

* pass to the slave while CLK is low
XTS mb s CKN CK VDD VSS clockgen_tg
XGS s R Q VDD VSS clockgen_nor2 wn=0.42 wp=1.68
XIS Q sf VDD VSS clockgen_inv wn=0.42 wp=0.84 l=0.15
XTSF sf s CK CKN VDD VSS clockgen_tg

CWM m VSS 1f
CWS s VSS 1f
.ends clockgen_dff
