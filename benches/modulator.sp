* Modulator ones-density and power for 0.8 V in, 128 clocks from reset
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"

.param tclk=97.65625n
.param trel={3.3*tclk}

* supply, references and bias
VDD vdd 0 {vdd}
.include "$ROOT/benches/sources.spice"

* input, 0.8 V through 1 kOhm
VIN vin_src 0 0.8
RIN vin_src vin 1k

* clock and reset with 200 ps edges through 50 Ohm
.include "$ROOT/benches/clock_reset.spice"

XMOD vin vrefp vrefn vcm ibias clk rst_n bit vdd 0 modulator

* kit flip-flop input on BIT
CBIT bit 0 5f

.control
set wr_singlescale
set wr_vecnames
save vdd clk bit xmod.xloop.rsti xmod.xloop.xdac.selp xmod.xloop.xdac.seln xmod.vo i(vdd)
tran 1n 13.4u
let clk = v(clk)
let bit = v(bit)
let rsti = v(xmod.xloop.rsti)
let selp = v(xmod.xloop.xdac.selp)
let seln = v(xmod.xloop.xdac.seln)
let vo = v(xmod.vo)
set numdgt=12
wrdata modulator.txt clk rsti bit selp seln vo

* power over the 128 counted clocks, from the first phi2 after release
let vsupply = mean(v(vdd))
let vhalf = vsupply/2
meas tran trelease when v(xmod.xloop.rsti)=$&vhalf fall=1
let tfirst = trelease + 97.65625n
let tlast = tfirst + 128*97.65625n
meas tran ivdd avg i(vdd) from=$&tfirst to=$&tlast
let power_mw = -ivdd*vsupply*1000
print power_mw
.endc
.end
