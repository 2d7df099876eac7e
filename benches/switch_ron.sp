* Switch, multiplexer and DAC on-resistance, S4 gate coupling, DAC path settling

VDD vdd 0 {vdd}

* sweep the transmission gate with 1 mV across it
VSWP a 0 dc 0.7 ac 0
VDTG btg a dc 1m
XTG a btg vdd 0 vdd 0 switch_tg

* sweep channel 0 of the multiplexer on the same node, with the other
* channels on MUXO so that their off gates carry no current
VDMX bmx a dc 1m
XMX a bmx bmx bmx 0 0 bmx vdd 0 mux

* read the nfet switch on the same sweep at VCM
VDN bn a dc 1m
XSN a bn vdd 0 switch_n

* hold each DAC leg at its own reference with 1 mV across it
VREFP refp 0 1.1
VDP outp refp dc 1m
XDP vdd vdd refp refn outp vdd 0 dac
VREFN refn 0 0.3
VDNN outn refn dc 1m
XDN 0 vdd refp refn outn vdd 0 dac

* hold S4 on from VDD with both channel ends at VCM
VG4 g4 0 dc {vdd} ac 1
VTP4 tp4 0 dc 0.7 ac 0
VVG4 vg4 0 dc 0.7 ac 0
XS4 tp4 vg4 g4 0 0 switch_vg

* drive 0.5 pF through the DAC and S3, references through 50 Ohm with 10 pF
* at the pin, and reset the plate to 0.7 V before each phi2d
VRP rp_src 0 1.1
RRP rp_src vrp 50
CRP vrp 0 10p
VRN rn_src 0 0.3
RRN rn_src vrn 50
CRN vrn 0 10p
VPH phi_src 0 pwl(0 0 10n 0 10.2n {vdd} 40n {vdd} 40.2n 0 60n 0 60.2n {vdd} 90n {vdd} 90.2n 0)
RPH phi_src phi2d 50
VBT bit_src 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
RBT bit_src bit 50
VPR pre_src 0 pwl(0 {vdd} 9n {vdd} 9.2n 0 50n 0 50.2n {vdd} 59n {vdd} 59.2n 0)
RPR pre_src pre 50
VPRB preb_src 0 pwl(0 0 9n 0 9.2n {vdd} 50n {vdd} 50.2n 0 59n 0 59.2n {vdd})
RPRB preb_src preb 50
VVCM vcm 0 0.7
XDT bit phi2d vrp vrn vdac vdd 0 dac
CWD vdac 0 10f
XS3 vdac bp vdd 0 vdd 0 switch_tg
XPR vcm bp pre preb vdd 0 switch_tg
XCS tp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
VTP tp 0 0.7

.control
save a i(vdtg) i(vdmx) i(vdn) i(vdp) i(vdnn) i(vvg4) i(vtp4)
op
let ron_dacp_ohm = 1m/abs(i(vdp))
let ron_dacn_ohm = 1m/abs(i(vdnn))
print ron_dacp_ohm ron_dacn_ohm

dc vswp 0.3 1.1 0.01
let rtg = 1m/abs(i(vdtg))
let rn = 1m/abs(i(vdn))
let rmux = 1m/abs(i(vdmx))
let ron_tg_max_ohm = vecmax(rtg)
let ron_mux_max_ohm = vecmax(rmux)
meas dc ron_n_ohm find rn at=0.7
meas dc ron_tg_mid_ohm find rtg at=0.7
meas dc ron_mux_mid_ohm find rmux at=0.7
print ron_tg_max_ohm ron_mux_max_ohm

* whole gate capacitance to the channel at 1 MHz, since S4 ties both ends to the virtual ground
ac lin 1 1meg 1meg
let cdd_s4_ff = (abs(imag(i(vvg4)))+abs(imag(i(vtp4))))/(2*pi*1e6)*1e15
print cdd_s4_ff

* settle to 1% of the 0.4 V step, from phi2d at VDD/2, against the final
* value and against the reference pin, which droops and recovers on its own
save vdd phi2d bp vrp vrn
tran 10p 100n
let vhalf = mean(v(vdd))/2
let errp = v(vrp) - v(bp)
let errn = v(bp) - v(vrn)
meas tran tphi1 when v(phi2d)=vhalf rise=1
meas tran tphi2 when v(phi2d)=vhalf rise=2
meas tran vend1 find v(bp) at=39n
meas tran vend2 find v(bp) at=89n
let vband1 = vend1 - 4m
let vband2 = vend2 + 4m
meas tran tset1 when v(bp)=vband1 rise=last
meas tran tset2 when v(bp)=vband2 fall=last
meas tran ttrk1 when errp=4m fall=last from=10n to=40n
meas tran ttrk2 when errn=4m fall=last from=60n to=90n
let dac_settle_vrefp_ns = (tset1 - tphi1)*1e9
let dac_settle_vrefn_ns = (tset2 - tphi2)*1e9
let dac_track_vrefp_ns = (ttrk1 - tphi1)*1e9
let dac_track_vrefn_ns = (ttrk2 - tphi2)*1e9
print dac_settle_vrefp_ns dac_settle_vrefn_ns dac_track_vrefp_ns dac_track_vrefn_ns
.endc
.end
