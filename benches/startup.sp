* OTA bias start-up on a supply ramp

.param ramp=20u

* supply and bias ramp together from zero
VDD vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
IBIAS vdd ibias dc 10u pwl(0 0 {ramp} 10u)
RBIAS vdd ibias 10meg

* VCM follows the supply up, through the chip's own source impedance
VVCM vcm_src 0 dc 0.7 pwl(0 0 {ramp} 0.7)
RVCM vcm_src vcm 50
CVCM vcm 0 10p

* OTA as a follower, loaded like the integrator output
XOTA out vcm out ibias vdd 0 ota
CLOAD out 0 0.5p

.control
save v(vdd) v(xota.vbp) v(out)

* reference operating point with the supply and bias at their final values
op
let vbp_op = v(xota.vbp)
let out_op = v(out)
echo "vbp_op_v = $&vbp_op"

* start from all nodes at zero
tran 20n 40u uic
let vbp_end = v(xota.vbp)[length(v(xota.vbp)) - 1]
let vdd_end = v(vdd)[length(v(vdd)) - 1]
let out_end = v(out)[length(v(out)) - 1]
let vbp_error = abs(vbp_end - op1.vbp_op) * 1000
let vsg_bias = (vdd_end - vbp_end) * 1000
echo "vbp_end_v = $&vbp_end"
echo "out_end_v = $&out_end"
echo "vbp_error_mv = $&vbp_error"
echo "vsg_bias_mv = $&vsg_bias"
.endc
.end
