* Four-channel input multiplexer
.subckt mux VIN0 VIN1 VIN2 VIN3 SEL1 SEL0 MUXO VDD VSS

* buffer the selects into both polarities
XIS1B SEL1 s1b VDD VSS mux_inv
XIS1 s1b s1 VDD VSS mux_inv
XIS0B SEL0 s0b VDD VSS mux_inv
XIS0 s0b s0 VDD VSS mux_inv

* Decode each channel only while every other channel's nfet gate is low, so an
* enable rises only after the last one has fallen. The interlock reads the
* nfet gates, which fall one inverter after the pfet gates rise, so both halves
* of the old gate are off before the new gate's pfet turns on.
XOK0 en1 en2 en3 ok0 VDD VSS mux_nor3
XOK1 en0 en2 en3 ok1 VDD VSS mux_nor3
XOK2 en0 en1 en3 ok2 VDD VSS mux_nor3
XOK3 en0 en1 en2 ok3 VDD VSS mux_nor3
XD0 s1b s0b ok0 enb0 VDD VSS mux_nand3
XD1 s1b s0 ok1 enb1 VDD VSS mux_nand3
XD2 s1 s0b ok2 enb2 VDD VSS mux_nand3
XD3 s1 s0 ok3 enb3 VDD VSS mux_nand3
XE0 enb0 en0 VDD VSS mux_inv
XE1 enb1 en1 VDD VSS mux_inv
XE2 enb2 en2 VDD VSS mux_inv
XE3 enb3 en3 VDD VSS mux_inv

* channel gates onto MUXO
XG0 VIN0 MUXO en0 enb0 VDD VSS mux_gate
XG1 VIN1 MUXO en1 enb1 VDD VSS mux_gate
XG2 VIN2 MUXO en2 enb2 VDD VSS mux_gate
XG3 VIN3 MUXO en3 enb3 VDD VSS mux_gate
.ends mux

* Channel transmission gate
.subckt mux_gate A B EN ENB VDD VSS
* lvt on both sides as in S1, scaled down from S1's 16/44 to about 920 Ohm at
* ss_cold near 0.85 V, where both halves are weakest, to couple less VDD.
* Held on, its gate puts 7.5 fF of VDD onto the channel. The 11 um nfet is two
* 5.5 um fingers, because the kit's narrower lvt bins are weaker: four 2.75 um
* fingers gave 1065 Ohm.
XMN1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
XMN2 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=5.5 l=0.15 ad=1.595 as=1.595 pd=11.58 ps=11.58
* 30 um pfet as ten 3 um fingers, carries the top of the range alone, n-well on
* VDD, so its junctions and, when off, its gate overlap put 12.8 fF of VDD onto MUXO
XMP1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP3 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP4 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP5 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP6 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP7 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP8 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP9 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMP10 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends mux_gate

* Inverter
.subckt mux_inv A Y VDD VSS
* minimum size, since the selects change only in reset and the load is at
* most one channel nfet gate
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet for the lower hole mobility
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mux_inv

* Three-input NAND
.subckt mux_nand3 A B C Y VDD VSS
* series pull-down, three times the inverter's nfet for the stack
XMNA Y A s1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* series pull-down, the second literal
XMNB s1 B s2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* series pull-down, the interlock, which rises last
XMNC s2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* parallel pull-up, turns the channel's pfet off, the first step of the break
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up, the second literal
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* parallel pull-up, holds the channel off while another enable is on
XMPC Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends mux_nand3

* Three-input NOR
.subckt mux_nor3 A B C Y VDD VSS
* parallel pull-down, minimum size, one enable that is on blocks the channel
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel pull-down, the second other channel
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel pull-down, the third other channel
XMNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* series pull-up, three times the inverter's pfet for the stack
XMPA s1 A VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* series pull-up, the stack releases only when every other enable is low
XMPB s2 B s1 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* series pull-up, the third of the stack
XMPC Y C s2 VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends mux_nor3
