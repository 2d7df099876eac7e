* Supply rejection of the multiplexer in the phi1 network
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"
.include "$ROOT/spice/adc.spice"
.include "$ROOT/spice/clockgen.spice"
.include "$ROOT/spice/comparator.spice"
.include "$ROOT/spice/dac.spice"

.param channel=0
.param rsource=10000
.param vin=0.8

* supply with the AC disturbance, references and bias
VDD vdd 0 dc {vdd} ac 1
.include "$ROOT/benches/sources.spice"

* selected channel at 0.8 V, the others at the ends of full scale
.include "$ROOT/benches/channels.spice"

* CLK held low, so the chip's own clock generator holds phi1 from the perturbed VDD
VCLK clk_src 0 0
RCLK clk_src clk 50
VRST rst_src 0 {vdd}
RRST rst_src rst_n 50

* BIT at 0 from the bench, and the comparator is only the integrator's load
VBIT bit_src 0 0
RBIT bit_src bit 50
XRIG vin0 vin1 vin2 vin3 sel1 sel0 vrefp vrefn vcm ibias clk rst_n bit cbit vo vg vdd 0 adc_open
CCBIT cbit 0 5f

* S4 is open through phi1 and nothing else holds the virtual ground, so the
* same 20 MOhm across CI as in the phi2 rejection bench sets the OTA's
* operating point.
RDC vg vo 20meg

* Hold the synchroniser's slave nodes in the released state, because a held
* clock never clocks them and node sets do not survive ngspice's gmin steps
RHOLD1 xrig.xmod.xclk.xsy1.s 0 1k
RHOLD2 xrig.xmod.xclk.xsy2.s 0 1k
RHOLD3 xrig.xmod.xclk.xsy3.s 0 1k

.control
set wr_singlescale
set wr_vecnames
op

* decode the selected channel from the select pins
let vlow = 0.1*v(vdd)
let vhigh = 0.9*v(vdd)
let vhalf = 0.5*v(vdd)
let channel_op = 2*(v(sel1) gt vhalf) + (v(sel0) gt vhalf)
set selected = vin0
set selected_node = in0_src
if channel_op eq 1
  set selected = vin1
  set selected_node = in1_src
end
if channel_op eq 2
  set selected = vin2
  set selected_node = in2_src
end
if channel_op eq 3
  set selected = vin3
  set selected_node = in3_src
end

* print the operating point that the figures rely on
let sampled = v(xrig.xmod.xint.bp) - v(xrig.xmod.xint.tp)
let expected = v($selected_node) - v(vcm)
let rsti_op_v = v(xrig.xmod.rsti)
let blank_op_v = v(xrig.xmod.blank)
let phi1r_op_v = v(xrig.xmod.phi1r)
let phi1d_op_v = v(xrig.xmod.phi1d)
let phi2_op_v = v(xrig.xmod.phi2)
let vo_op_v = v(vo)
print channel_op rsti_op_v blank_op_v phi1r_op_v phi1d_op_v phi2_op_v sampled expected vo_op_v

* write the operating point only for the released phi1 network, every
* control at a full logic level
let held_low = (rsti_op_v lt vlow) & (blank_op_v lt vlow) & (phi2_op_v lt vlow)
let held_high = (phi1r_op_v gt vhigh) & (phi1d_op_v gt vhigh)
if held_low & held_high
  echo "sampled expected" > mux_psrr_op.txt
  echo "$&sampled $&expected" >> mux_psrr_op.txt
else
  echo "mux_psrr: operating point is not the released phi1 network"
end

* supply path, then input path from the selected channel's source
ac dec 20 1k 20meg
let h_vdd = mag(v(xrig.xmod.xint.bp) - v(xrig.xmod.xint.tp))
alter vdd acmag=0
alter $selected acmag=1
ac dec 20 1k 20meg
let h_in = mag(v(xrig.xmod.xint.bp) - v(xrig.xmod.xint.tp))
let h_vdd = ac1.h_vdd
wrdata mux_psrr.txt h_vdd h_in
.endc
.end
