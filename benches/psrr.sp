* Supply rejection of the integrator in its phi2 network
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"
.include "$ROOT/spice/clockgen.spice"
.include "$ROOT/spice/comparator.spice"
.include "$ROOT/spice/dac.spice"

* supply with the AC disturbance, references and bias
VDD vdd 0 dc {vdd} ac 1
.include "$ROOT/benches/sources.spice"

VIN vin_src 0 0.8
RIN vin_src vin 1k

* CLK held high, so the chip's own clock generator holds phi2 from the perturbed VDD
VCLK clk_src 0 {vdd}
RCLK clk_src clk 50
VRST rst_src 0 {vdd}
RRST rst_src rst_n 50

* BIT at 0 from the bench, so the DAC puts VREFN on the bottom plate
VBIT bit_src 0 0
RBIT bit_src bit 50

* BIT comes from the bench, and the comparator is only the integrator's load
XRIG vin vrefp vrefn vcm ibias clk rst_n bit cbit vo vg vdd 0 modulator_open
CCBIT cbit 0 5f

* DC path across CI, sized from the 125 C junction leakage on the virtual
* ground (about 0.24 nA at ss_hot), which puts 5 mV across it. Its pole at
* 8 kHz sits a decade under 80 kHz.
RDC vg vo 20meg

* Hold the synchroniser's slave nodes in the state that a normal start leaves
* (reset released), because a held clock never clocks them and node sets do
* not survive ngspice's gmin steps. Each hold agrees with the state its latch
* keeps, so it carries no DC current.
RHOLD1 xrig.xclk.xsy1.s 0 1k
RHOLD2 xrig.xclk.xsy2.s 0 1k
RHOLD3 xrig.xclk.xsy3.s 0 1k

.control
set wr_singlescale
set wr_vecnames
op
let vo = v(vo)
let vcm = v(vcm)
let rsti_op_v = v(xrig.rsti)
let blank_op_v = v(xrig.blank)
let phi2_op_v = v(xrig.phi2)
print rsti_op_v blank_op_v phi2_op_v

* keep every node of the held phi2, for the list of nets at VDD or VBP
set filetype=ascii
write psrr_nodes.raw

* write the operating point only when the network is the released phi2 one,
* with every control at a full logic level
let vlow = 0.1*v(vdd)
let vhigh = 0.9*v(vdd)
if (rsti_op_v lt vlow) and (blank_op_v lt vlow) and (phi2_op_v gt vhigh)
  echo "vo vcm" > psrr_op.txt
  echo "$&vo $&vcm" >> psrr_op.txt
end

* supply path, then input path from the selected reference
ac dec 20 1k 20meg
let h_vdd = mag(v(vo))
alter vdd acmag=0
alter vrefn acmag=1
ac dec 20 1k 20meg
let h_in = mag(v(vo)/v(xrig.xint.bp))
let h_vdd = ac1.h_vdd
wrdata psrr.txt h_vdd h_in
.endc
.end
