* Input and DAC transmission gate
.subckt switch_tg A B EN ENB VDD VSS
* lvt on both sides. Near 0.85 V at ss_cold both halves are weak (the nfet
* source-body bias and the pfet's low Vsg), and these widths hold it under 1 kOhm.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* carries the top of the range alone, about 260 Ohm at 1.1 V at ss_cold
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=44 l=0.35 ad=12.76 as=12.76 pd=88.58 ps=88.58
.ends switch_tg
