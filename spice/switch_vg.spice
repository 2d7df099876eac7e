* Virtual-ground switch S4
.subckt switch_vg A B EN ENX VSS
* Narrow lvt nfet on for all of phi2. Its gate is held at VDD and couples
* supply ripple into the virtual ground, so it is 0.9 um rather than 1 um. It
* finishes the transfer once the boost pulse has ended, and at 0.8 um the
* model no longer tracked that finish within 10 mV at ss_hot.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.9 l=0.15 ad=0.261 as=0.261 pd=2.38 ps=2.38
* Wide half on only for the boost pulse at the start of phi2, where a rising
* bottom plate kicks the top plate high and the narrow half is nearly off.
* Both its edges fall while the narrow half joins A to B, so the charge that
* its gate moves at turn-on returns at turn-off and VDD drops out of the sum.
* 6 um rather than 8 um, so the narrower half has less of it to return at
* ss_cold.
XMX A ENX B VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends switch_vg
