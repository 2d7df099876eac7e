* Reset switch across CI
.subckt switch_reset A B EN VSS
* Narrow, because it carries no signal charge and its junctions leak onto the
* virtual ground at 125 C. Narrower lvt devices lose most of their drive to the
* narrow-width threshold rise.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends switch_reset
