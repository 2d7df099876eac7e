* OTA input offset as a unity-gain follower

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
RBIAS vdd ibias 10meg

* VCM through the chip's own source impedance
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p

* follower, INN tied to OUT
XOTA out vcm out ibias vdd 0 ota
CWOUT out 0 10f

.control
save out vcm
op
let offset = (v(out) - v(vcm)) * 1000
echo "offset_mv = $&offset"
.endc
.end
