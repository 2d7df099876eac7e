* VCM-side nfet switch
.subckt switch_n A B EN VSS
* Held at 0.6 um because narrower lvt devices lose most of their drive to the
* narrow-width threshold rise (19 kOhm at 0.42 um against 11 kOhm here at
* ss_cold), while the whole gate stays near 0.75 fF, the main VDD path into
* the virtual ground when this is S4.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* wiring estimate
CWA A VSS 1f
CWB B VSS 1f
.ends switch_n
