* StrongARM comparator with SR latch
.subckt comparator INP INN CLK BLANK BIT BITB VDD VSS

* Keep the tail a quarter of the pair's width, so the pair integrates for
* several hundred picoseconds before the latch regenerates. That lowers the
* kickback onto VO (0.18 mV at ff_hot with 1.62 V, against 0.25 mV with a tail
* as wide as the pair) and still decides 1 mV in 2.3 ns at ss_cold.
XMT t CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* lvt input pair, so it conducts at a 0.7 V common mode at ss_cold with 1.62 V.
* At 4 um a 1 mV input decides in about 2.2 ns there.
XM1 x1 INP t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* matched to XM1
XM2 x2 INN t VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled nfets, lvt because a standard threshold starts regeneration
* late at 1.62 V and -40 C
XM3 y1 y2 x1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XM3
XM4 y2 y1 x2 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pfets, lvt for regeneration speed at 1.62 V
XM5 y1 y2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to XM5
XM6 y2 y1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Precharge the pair drains as well as the outputs, so no charge from the
* last decision is left to set an offset on the next one.
XMR1 y1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output precharge
XMR2 y2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pair drain precharge
XMR3 x1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pair drain precharge
XMR4 x2 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* load both outputs equally, s1 goes high when INP is above INN
XIS1 y1 s1 VDD VSS comparator_inv
XIS2 y2 s2 VDD VSS comparator_inv

* Hold the decision in a NOR latch while both outputs are precharged. Both
* halves use the same gate, so s1 and s2 see the same load, and the unused
* input of XLQB is tied low. BLANK clears q1 and sets q1b.
XIBL BLANK blankb VDD VSS comparator_inv
XLQ s2 blankb q1b BLANK q1 VDD VSS comparator_aoi211
XLQB s1 blankb q1 VSS q1b VDD VSS comparator_aoi211

* Buffer each side from its own latch node. In a NOR latch the falling side
* moves first, so BIT and BITB are never high together.
XBQ1 q1 bitn VDD VSS comparator_inv
XBQ2 bitn BIT VDD VSS comparator_inv
XBB1 q1b bitbn VDD VSS comparator_inv
XBB2 bitbn BITB VDD VSS comparator_inv

* add wiring
CWINP INP VSS 1f
CWINN INN VSS 1f
CWCLK CLK VSS 1f
CWBLANK BLANK VSS 1f
CWT t VSS 1f
CWX1 x1 VSS 1f
CWX2 x2 VSS 1f
CWY1 y1 VSS 1f
CWY2 y2 VSS 1f
.ends comparator

* Inverter
.subckt comparator_inv A Y VDD VSS
* minimum nfet
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet for the lower hole mobility
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
CWY Y VSS 1f
.ends comparator_inv

* AND-OR-invert, Y = not (A and B or C or D)
.subckt comparator_aoi211 A B C D Y VDD VSS
* series pull-down, doubled for the stack
XMNA Y A s VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* series pull-down
XMNB s B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-down
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel pull-down
XMND Y D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up of A and B in parallel, three times the inverter pfet for the stack of three
XMPA p A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* parallel with XMPA
XMPB p B VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* series pull-up
XMPC n C p VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* series pull-up
XMPD Y D n VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
CWS s VSS 1f
CWP p VSS 1f
CWN n VSS 1f
CWY Y VSS 1f
.ends comparator_aoi211
