* Integrator drift against a supply step, with the clock running
.include "$ROOT/spice/integrator.spice"

.param tclk=97.65625n

* supply stepped by 50 mV at 5 us, towards the middle of its range
VDD vdd 0 pwl(0 {vdd} 5u {vdd} 5.2u {vdd + (vdd < 1.8 ? 0.05 : -0.05)})
IBIAS vdd ibias 10u
RBIAS vdd ibias 10meg

* references through the chip's own source impedance
VREFP refp_src 0 1.1
RREFP refp_src vrefp 50
CREFP vrefp 0 10p
VREFN refn_src 0 0.3
RREFN refn_src vrefn 50
CREFN vrefn 0 10p
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p

* clock and reset with 200 ps edges through 50 Ohm
VCLK clk_src 0 pulse(0 {vdd} {tclk/2} 200p 200p {tclk/2-200p} {tclk})
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 225n 0 225.2n {vdd})
RRST rst_src rst_n 50

* Hold the input at VREFN and BIT at 0, so each cycle moves no signal charge
* and VO drifts only by the integrator's own offset, leakage and injection.
VIN vin_src 0 0.3
RIN vin_src vin 1k
VBIT bit_src 0 0
RBIT bit_src bit 50

XCLK clk rst_n phi1 phi1b phi1d phi1db phi2 phi2x phi2d phi2db rsti blank vdd 0 clockgen
XINT vin vdac vcm vo vg ibias phi1 phi1d phi1db phi2 phi2x phi2d phi2db rsti vdd 0 integrator
XDAC bit phi2d vrefp vrefn vdac vdd 0 dac

* comparator as the integrator's load
XCMP vo vcm phi1 blank cbit cbitb vdd 0 comparator
CCBIT cbit 0 5f

* wiring between blocks
CWPHI1 phi1 0 10f
CWPHI1B phi1b 0 10f
CWPHI1D phi1d 0 10f
CWPHI1DB phi1db 0 10f
CWPHI2 phi2 0 10f
CWPHI2X phi2x 0 10f
CWPHI2D phi2d 0 10f
CWPHI2DB phi2db 0 10f
CWRSTI rsti 0 10f
CWBLANK blank 0 10f
CWVO vo 0 10f
CWVDAC vdac 0 10f

.control
set wr_singlescale
set wr_vecnames
save vo vdd
tran 500p 7.5u
set numdgt=12
wrdata supply_step.txt vo vdd
.endc
.end
