* Top-plate switch S2
.subckt switch_n A B EN VSS
* 1.4 um, because when the input steps above the last DAC level the top plate
* is kicked above VCM and this device must pull it back within phi1 with its
* source near 0.7 V. Its gate is low through phi2, so its width adds no VDD
* path into the virtual ground there.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38
.ends switch_n
