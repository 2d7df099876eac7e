* Two-stage Miller OTA
.subckt ota INN INP OUT IBIAS VDD VSS

* wide-swing cascode reference
* 27 kOhm puts the cascode gate 0.27 V above the reference drain.
* Both gates hang on IBIAS alone, so the bias has no zero-current state to rest in.
XRB IBIAS nref VSS sky130_fd_pr__res_high_po_0p35 l=26
* gm/ID 11, 10 uA, long for matching to MN2
XMN1 nc1 nref VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* low VGS keeps MN1 just out of triode
XMNC1 nref IBIAS nc1 VSS sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* mirror output, 12 uA into the diode
* 1.2 times MN1, same bin
XMN2 nc2 nref VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches MNC1 density
XMNC2 vbp IBIAS nc2 VSS sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* VBP diode with a replica of the input device in its gate loop
* gm/ID 11.5 at 12 uA, L = 8 to match the tail
XMPD rt vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=224 l=8 ad=64.96 as=64.96 pd=448.6 ps=448.6
* Copy of M1 at the same current, gate on INP, so rt sits at the tail voltage and MPD
* sees the tail's VSD. At ss_cold the tail has only 0.22 V, and VBP then moves with
* VDD exactly as the tail source needs to hold 24 uA. Where the tail has headroom
* this device is in triode and MPD is a plain diode.
XMR vbp INP rt rt sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* VBP rides on VDD through this cap, never on ground, so the sources track supply ripple
XCBP vbp VDD sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* tail
* twice the diode, 24 uA, L = 8 because its output conductance sets the tail ripple
* that the pair's gate capacitance carries onto the virtual ground
XMP5 tail vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=448 l=8 ad=129.9 as=129.9 pd=896.6 ps=896.6

* input pair, n-well on the common source
* WL = 80 um^2 for 1.7 mV of offset, gm/ID 15 at 12 uA for 180 uS
XM1 d1 INN tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XM2 n1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* mirror load
* WL = 14 um^2 for matching, gm/ID 12 at 12 uA
XM3 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58
XM4 n1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=7 l=2 ad=2.03 as=2.03 pd=14.58 ps=14.58

* second stage
* W/L 6.67 times M4 by the systematic offset rule, gm/ID 11.5 at 80 uA for 900 uS
XM6 OUT n1 VSS VSS sky130_fd_pr__nfet_01v8 w=23.3 l=1 ad=6.757 as=6.757 pd=47.18 ps=47.18
* gm/ID 11 at 80 uA. L = 4 rather than the diode's 8 keeps the output node light,
* and the width is trimmed so the current stays near 80 uA at tt.
XM7 OUT vbp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=660 l=4 ad=191.4 as=191.4 pd=1321 ps=1321

* compensation
* 5.9 kOhm, above (1 + CL/Cc)/gm6, so the zero also offsets the mirror pole at ff_hot
XRZ n1 nz VSS sky130_fd_pr__res_high_po_1p41 l=24
* 0.43 pF, above 0.22 of the 0.52 pF load, for phase margin at ff_hot
XCC nz OUT sky130_fd_pr__cap_mim_m3_1 w=14.5 l=14.5
.ends ota
