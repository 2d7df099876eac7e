* ADC ones-density, power and phi1 residue for 0.8 V on the selected channel
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"
.include "$ROOT/spice/adc.spice"

.param channel=0
.param rsource=10000
.param vin=0.8
.param tclk=97.65625n
.param trel={3.3*tclk}

* supply, references and bias
VDD vdd 0 {vdd}
.include "$ROOT/benches/sources.spice"

* selected channel at 0.8 V, the others at the ends of full scale
.include "$ROOT/benches/channels.spice"

* clock and reset with 200 ps edges through 50 Ohm
.include "$ROOT/benches/clock_reset.spice"

XADC vin0 vin1 vin2 vin3 sel1 sel0 vrefp vrefn vcm ibias clk rst_n bit vdd 0 adc

* kit flip-flop input on BIT
CBIT bit 0 5f

.control
set wr_singlescale
set wr_vecnames
save vdd clk bit vcm sel1 sel0 in0_src in1_src in2_src in3_src i(vdd)
save xadc.xloop.xmod.rsti xadc.xloop.xmod.phi1r xadc.xloop.xmod.phi1d xadc.xloop.xmod.phi2d
save xadc.xloop.xmod.xdac.selp xadc.xloop.xmod.xdac.seln
save xadc.xloop.xmod.xint.bp xadc.xloop.xmod.xint.tp
tran 1n 13.4u

* decode the selected channel from the select pins
let vsupply = mean(v(vdd))
let vhalf = vsupply/2
let channel = 2*(mean(v(sel1)) gt vhalf) + (mean(v(sel0)) gt vhalf)
set selected_node = in0_src
if channel eq 1
  set selected_node = in1_src
end
if channel eq 2
  set selected_node = in2_src
end
if channel eq 3
  set selected_node = in3_src
end
print channel

* write the density, DAC and sampling record
let clk = v(clk)
let bit = v(bit)
let rsti = v(xadc.xloop.xmod.rsti)
let selp = v(xadc.xloop.xmod.xdac.selp)
let seln = v(xadc.xloop.xmod.xdac.seln)
let phi1r = v(xadc.xloop.xmod.phi1r)
let phi1d = v(xadc.xloop.xmod.phi1d)
let phi2d = v(xadc.xloop.xmod.phi2d)
let bp = v(xadc.xloop.xmod.xint.bp)
let tp = v(xadc.xloop.xmod.xint.tp)
let vin = v($selected_node)
let vcm = v(vcm)
set numdgt=12
wrdata adc.txt clk rsti bit selp seln phi1r phi1d phi2d bp tp vin vcm

* power over the 128 counted clocks, from the first phi2 after release
meas tran trelease when v(xadc.xloop.xmod.rsti)=$&vhalf fall=1
let tfirst = trelease + 97.65625n
let tlast = tfirst + 128*97.65625n
meas tran ivdd avg i(vdd) from=$&tfirst to=$&tlast
let power_mw = -ivdd*vsupply*1000
print power_mw
.endc
.end
