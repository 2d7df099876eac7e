* Integrator drift against a supply step, with the clock running
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"

.param tclk=97.65625n
.param trel=225n

* supply stepped by 50 mV at 5 us, towards the middle of its range
VDD vdd 0 pwl(0 {vdd} 5u {vdd} 5.2u {vdd + (vdd < 1.8 ? 0.05 : -0.05)})
.include "$ROOT/benches/sources.spice"

* clock and reset with 200 ps edges through 50 Ohm
.include "$ROOT/benches/clock_reset.spice"

* Hold the input at VREFN and BIT at 0, so each cycle moves no signal charge
* and VO drifts only by the integrator's own offset, leakage and injection.
VIN vin_src 0 0.3
RIN vin_src vin 1k
VBIT bit_src 0 0
RBIT bit_src bit 50

* BIT comes from the bench, and the comparator is only the integrator's load
XRIG vin vrefp vrefn vcm ibias clk rst_n bit cbit vo vg vdd 0 modulator_open
CCBIT cbit 0 5f

.control
set wr_singlescale
set wr_vecnames
save vo vdd
tran 500p 7.5u
set numdgt=12
wrdata supply_step.txt vo vdd
.endc
.end
