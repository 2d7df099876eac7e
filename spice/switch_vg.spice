* Virtual-ground switch S4
.subckt switch_vg A B EN ENX VSS
* Narrow lvt nfet on for all of phi2. Its gate is held at VDD and couples
* supply ripple into the virtual ground (about 1.2 fF at 1 um), and it finishes
* the transfer once the boost pulse has ended.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Wide half on only for the boost pulse at the start of phi2, where a rising
* bottom plate kicks the top plate high and the narrow half is nearly off.
* Both its edges fall while the narrow half joins A to B, so the charge that
* its gate moves at turn-on returns at turn-off and VDD drops out of the sum.
XMX A ENX B VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends switch_vg
