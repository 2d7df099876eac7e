* Input and DAC transmission gate
.subckt switch_tg A B EN ENB VDD VSS
* lvt on both sides. Near 0.85 V at ss_cold both halves are weak (the nfet
* source-body bias and the pfet's low Vsg), and these widths hold it under 1 kOhm.
* 16 um nfet as the two 8 um fingers that the integrator's layout draws
XMN1 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMN2 A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 44 um pfet as four 11 um fingers, carries the top of the range alone, about
* 260 Ohm at 1.1 V at ss_cold
XMP1 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMP2 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMP3 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMP4 A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
.ends switch_tg
