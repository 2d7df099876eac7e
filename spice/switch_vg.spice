* Virtual-ground switch S4
.subckt switch_vg A B EN ENX VSS
* Narrow lvt nfet on for all of phi2. Its gate is held at VDD and couples
* supply ripple into the virtual ground, so it is cut from 1 um to 0.8 um. It
* finishes the transfer once the boost pulse has ended and must still return
* the boost half's charge at ss_cold, which a narrower device no longer does.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Wide half on only for the boost pulse at the start of phi2, where a rising
* bottom plate kicks the top plate high and the narrow half is nearly off.
* Both its edges fall while the narrow half joins A to B, so the charge that
* its gate moves at turn-on returns at turn-off and VDD drops out of the sum.
* 6 um rather than 8 um, so the narrow half has less of it to return.
XMX A ENX B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends switch_vg
