* Integrator residue at reset release
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"

.param tclk=97.65625n
.param trel={3.3*tclk}
.param vin=1.1

* supply, references and bias
VDD vdd 0 {vdd}
.include "$ROOT/benches/sources.spice"

* input through 1 kOhm
VIN vin_src 0 {vin}
RIN vin_src vin 1k

* Clock and reset with 200 ps edges through 50 Ohm. RSTI falls at the fifth
* CLK falling edge, after five phi2 phases in reset.
.include "$ROOT/benches/clock_reset.spice"

XMOD vin vrefp vrefn vcm ibias clk rst_n bit vdd 0 modulator

* kit flip-flop input on BIT
CBIT bit 0 5f

.control
save vdd clk vcm vrefn vin_src xmod.vo xmod.xloop.rsti xmod.xloop.phi2
tran 200p 640n
let vhalf = mean(v(vdd))/2

* read VO against VCM where RSTI falls
meas tran trelease when v(xmod.xloop.rsti)=vhalf fall=1
meas tran vo_release find v(xmod.vo) at=$&trelease
meas tran vcm_release find v(vcm) at=$&trelease
let vo_residue_mv = abs(vo_release - vcm_release)*1000

* Read VO again at the CLK edge that ends the first phi1, once the reset
* switch has opened, and before the comparator's reset kicks VO.
meas tran tstart when v(clk)=vhalf rise=1 td=$&trelease
meas tran vo_start find v(xmod.vo) at=$&tstart
meas tran vcm_start find v(vcm) at=$&tstart
let vo_start_mv = (vo_start - vcm_start)*1000

* read VO at the end of the first phi2, which uses VREFN
meas tran tstep when v(xmod.xloop.phi2)=vhalf fall=1 td=$&trelease
meas tran vo_step find v(xmod.vo) at=$&tstep
meas tran vcm_step find v(vcm) at=$&tstep
meas tran vin_step find v(vin_src) at=$&tstep
meas tran vrefn_step find v(vrefn) at=$&tstep
let first_step_mv = (vo_step - vcm_step)*1000
let first_step_due_mv = 0.5*(vin_step - vrefn_step)*1000
print vo_residue_mv vo_start_mv first_step_mv first_step_due_mv
.endc
.end
