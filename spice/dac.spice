* One-bit reference DAC
.subckt dac BIT PHI2D VREFP VREFN OUT VDD VSS

* decode the selects, selp = PHI2D and BIT, seln = PHI2D and not BIT
XIB BIT bitb VDD VSS dac_inv
XNP PHI2D BIT selpb VDD VSS dac_nand2
XIP selpb selp VDD VSS dac_inv
XNN PHI2D bitb selnb VDD VSS dac_nand2
XIN selnb seln VDD VSS dac_inv

* VREFP gate, the pfet carries 1.1 V at ss_cold where the nfet is nearly off
XMPN VREFP selp OUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* about 500 Ohm at 1.1 V at ss_cold, in series with S3 into 0.5 pF
XMPP VREFP selpb OUT VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58

* VREFN gate, the nfet carries 0.3 V
XMNN VREFN seln OUT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* small pfet, it only keeps the gate a transmission gate at 0.3 V
XMNP VREFN selnb OUT VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* add wiring
CWBIT BIT VSS 1f
CWPHI PHI2D VSS 1f
CWREFP VREFP VSS 1f
CWREFN VREFN VSS 1f
CWOUT OUT VSS 1f
.ends dac

* Inverter
.subckt dac_inv A Y VDD VSS
* drives one gate pair of the reference switches
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet for the lower hole mobility
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWY Y VSS 1f
.ends dac_inv

* Two-input NAND
.subckt dac_nand2 A B Y VDD VSS
* series pull-down, four times the inverter so selpb pulls the wide pfet gate down fast
XMNA Y A s VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* series pull-down
XMNB s B VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
* parallel pull-up, drives the wide reference pfet gate
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* parallel pull-up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWS s VSS 1f
CWY Y VSS 1f
.ends dac_nand2
