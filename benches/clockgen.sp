* Clock generator phases, non-overlap and reset release

.param tclk=97.65625n
.param trel={2.3*tclk}

VDD vdd 0 {vdd}

* clock and reset with 200 ps edges through 50 Ohm
.include "$ROOT/benches/clock_reset.spice"

XCG clk rst_n phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank vdd 0 clockgen

* references and inputs through the chip's own source impedance
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p
VREFP refp_src 0 1.1
RREFP refp_src vrefp 50
CREFP vrefp 0 10p
VREFN refn_src 0 0.3
RREFN refn_src vrefn 50
CREFN vrefn 0 10p
VIN vin_src 0 0.8
RIN vin_src vin 1k

* switch gates as in the integrator, bottom plate on a plain 0.5 pF
XS1 vin bp phi1d phi1db vdd 0 switch_tg
XS3 vdac bp phi2d phi2db vdd 0 switch_tg
CBP bp 0 0.5p
XS2 vcm vcm phi1r 0 switch_n
XS4 vcm vcm phi2 phi2x 0 switch_vg
XSR vcm vcm rsti 0 switch_reset

* comparator on phi1 and BLANK, DAC on phi2d
XCMP vin vcm phi1 blank bit bitb vdd 0 comparator
CBIT bit 0 5f
XDAC bit phi2d vrefp vrefn vdac vdd 0 dac

* wiring between blocks
CWPHI1 phi1 0 10f
CWPHI1B phi1b 0 10f
CWPHI1R phi1r 0 10f
CWPHI1D phi1d 0 10f
CWPHI1DB phi1db 0 10f
CWPHI2 phi2 0 10f
CWPHI2X phi2x 0 10f
CWPHI2D phi2d 0 10f
CWPHI2DB phi2db 0 10f
CWRSTI rsti 0 10f
CWBLANK blank 0 10f
CWVDAC vdac 0 10f

.control
save vdd clk rst_n phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank
tran 100p 610n
let tclk = 97.65625n
let vhalf = mean(v(vdd))/2

* check the reset state before release
meas tran rsti_held find v(rsti) at=200n
meas tran blank_held find v(blank) at=200n

* take one whole cycle well after reset, from mid phi2 at 4.75 clocks
let tw = 4.75*tclk
meas tran t2f1 when v(phi2)=vhalf fall=1 td=$&tw
meas tran t2df1 when v(phi2d)=vhalf fall=1 td=$&tw
meas tran t1r1 when v(phi1)=vhalf rise=1 td=$&tw
meas tran t1sr1 when v(phi1r)=vhalf rise=1 td=$&tw
meas tran t1dr1 when v(phi1d)=vhalf rise=1 td=$&tw
meas tran t1f1 when v(phi1)=vhalf fall=1 td=$&tw
meas tran t1sf1 when v(phi1r)=vhalf fall=1 td=$&tw
meas tran t1df1 when v(phi1d)=vhalf fall=1 td=$&tw
meas tran t2r1 when v(phi2)=vhalf rise=1 td=$&tw
meas tran t2dr1 when v(phi2d)=vhalf rise=1 td=$&tw
meas tran t2f2 when v(phi2)=vhalf fall=2 td=$&tw
meas tran t2df2 when v(phi2d)=vhalf fall=2 td=$&tw
meas tran t1r2 when v(phi1)=vhalf rise=2 td=$&tw
meas tran t1sr2 when v(phi1r)=vhalf rise=2 td=$&tw
meas tran t1dr2 when v(phi1d)=vhalf rise=2 td=$&tw

* gaps, the last of one phase falling to the first of the other rising
let gap21a = min(min(t1r1, t1sr1), t1dr1) - max(t2f1, t2df1)
let gap12 = min(t2r1, t2dr1) - max(max(t1f1, t1sf1), t1df1)
let gap21b = min(min(t1r2, t1sr2), t1dr2) - max(t2f2, t2df2)
let gap_ns = min(min(gap21a, gap12), gap21b)*1e9

* high time of each phase output
let ph1 = min(t1f1 - t1r1, t1sf1 - t1sr1)
let ph1d = t1df1 - t1dr1
let ph2 = t2f2 - t2r1
let ph2d = t2df2 - t2dr1
let phase_ns = min(min(ph1, ph1d), min(ph2, ph2d))*1e9

* phi1 and phi1r ahead of phi1d and phi2 ahead of phi2d at the falling edge
let early1 = min(t1df1 - t1f1, t1df1 - t1sf1)
let early_ns = min(min(early1, t2df1 - t2f1), t2df2 - t2f2)*1e9
print gap_ns phase_ns early_ns

* complement against its phase, both edges of each pair
meas tran c1r when v(phi1b)=vhalf fall=1 td=$&tw
meas tran c1f when v(phi1b)=vhalf rise=1 td=$&tw
meas tran c1dr when v(phi1db)=vhalf fall=1 td=$&tw
meas tran c1df when v(phi1db)=vhalf rise=1 td=$&tw
meas tran c2dr when v(phi2db)=vhalf fall=1 td=$&tw
meas tran c2df when v(phi2db)=vhalf rise=2 td=$&tw
let sk1 = max(abs(c1r - t1r1), abs(c1f - t1f1))
let sk1d = max(abs(c1dr - t1dr1), abs(c1df - t1df1))
let sk2d = max(abs(c2dr - t2dr1), abs(c2df - t2df2))
let skew_ns = max(max(sk1, sk1d), sk2d)*1e9
print skew_ns

* boost pulse for the wide half of S4, inside PHI2 at both edges
meas tran txr when v(phi2x)=vhalf rise=1 td=$&tw
meas tran txf when v(phi2x)=vhalf fall=1 td=$&txr
let boost_ns = (txf - txr)*1e9
let boost_lead_ns = (txr - t2r1)*1e9
let boost_end_ns = (t2f2 - txf)*1e9
print boost_ns boost_lead_ns boost_end_ns

* reset release: RSTI falls at the second CLK fall after RST_N rises,
* BLANK one period later, both before phi1 rises
meas tran trel when v(rst_n)=vhalf rise=1
meas tran trst when v(rsti)=vhalf fall=1
meas tran tblank when v(blank)=vhalf fall=1
let tlook = trst - 0.4*tclk
meas tran tclkf when v(clk)=vhalf fall=1 td=$&tlook
meas tran tphi1r when v(phi1)=vhalf rise=1 td=$&tclkf
let tlook2 = tblank - 0.4*tclk
meas tran tclkf2 when v(clk)=vhalf fall=1 td=$&tlook2
meas tran tphi1r2 when v(phi1)=vhalf rise=1 td=$&tclkf2
let rsti_delay_ns = (trst - tclkf)*1e9
let blank_delay_ns = (tblank - tclkf2)*1e9
let blank_period_ns = (tblank - trst)*1e9
let blank_margin_ns = (tphi1r2 - tblank)*1e9
let edges_after_release = (tclkf - trel)/tclk
print rsti_delay_ns blank_delay_ns blank_period_ns blank_margin_ns edges_after_release

* Check that S3 and S4 stay open and S2 closed from the start through the
* first phi1 after release, so Cs only samples. The window ends before that
* phi1's closing CLK edge.
let tgate = tclkf + 0.45*tclk
meas tran gate_phi2 max v(phi2) from=1n to=$&tgate
meas tran gate_phi2x max v(phi2x) from=1n to=$&tgate
meas tran gate_phi2d max v(phi2d) from=1n to=$&tgate
meas tran gate_phi1r min v(phi1r) from=1n to=$&tgate
let vlow = 0.2*vhalf
let vhigh = 1.8*vhalf
let ok_phi2 = (gate_phi2 lt vlow) and (gate_phi2x lt vlow) and (gate_phi2d lt vlow)
let ok_gate = ok_phi2 and (gate_phi1r gt vhigh)

let ok_held = (rsti_held gt vhalf) and (blank_held gt vhalf)
let ok_rsti = (rsti_delay_ns gt 0) and (trst lt tphi1r) and (edges_after_release gt 1) and (edges_after_release lt 2)
let ok_blank = (abs(blank_period_ns - tclk*1e9) lt 0.5) and (blank_margin_ns gt 0)
let reset_ok = ok_held and ok_rsti and ok_blank and ok_gate
print reset_ok
.endc
.end
