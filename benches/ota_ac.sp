* OTA open-loop gain in the phi2 network
.include "$ROOT/spice/switch_vg.spice"
.include "$ROOT/spice/switch_tg.spice"

* supply and bias
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u
RBIAS vdd ibias 10meg
IBIASR vdd ibiasr 10u
RBIASR vdd ibiasr 10meg

* references through the chip's own source impedance
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p
VREF ref_src 0 0.3
RREF ref_src ref 50
CREF ref 0 10p

* OTA under test, INN driven at AC and closed through its output at DC
XOTA inn vcm out ibias vdd 0 ota
LDC out inn 1meg
CAC inn drive 1
VAC drive 0 dc 0 ac 1

* phi2 network with S3 and S4 closed
XCI vg out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
XS4 cs_top vg vdd 0 0 switch_vg
XCS cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XS3 cs_bot ref vdd 0 vdd 0 switch_tg
CCMP out 0 5f
CWOUT out 0 10f
CWVG vg 0 10f

* Replica OTA on the virtual ground, so the opened loop keeps the input capacitance of the pair.
* Its own follower at DC sets the virtual ground near VCM.
XREP vg vcm rep_out ibiasr vdd 0 ota
LREP rep_out vg 1meg
XCREP rep_out 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
CWREP rep_out 0 10f

.control
save out inn vg vcm i(vac)
op
let vout_op = v(out)
let vg_op = v(vg)
echo "vout_op_v = $&vout_op"
echo "vg_op_v = $&vg_op"

ac dec 40 10 1g
let gain = v(out) / (v(vcm) - v(inn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
set wr_singlescale
set wr_vecnames
set numdgt=8
wrdata ota_ac.txt gain_db phase_deg

* keep the figures at zero unless every measure succeeds
let ugf = 0
let phase_at_ugf = 0
meas ac ugf when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf
meas ac dc_gain find gain_db at=10

* a gain that climbs back above 1 past the crossing leaves no single margin
let peak_after = 1
if ugf > 0
  let after_start = ugf * 1.05
  meas ac peak_after max gain_db from=$&after_start to=1e9
end

if abs(op1.vout_op - 0.7) > 0.02
  echo "vout_op is more than 20 mV from VCM, no gain figure"
else
  if ugf > 0 and peak_after < 0
    let ugf_mhz = ugf / 1e6
    let phase_margin = 180 + phase_at_ugf
    echo "dc_gain_db = $&dc_gain"
    echo "ugf_mhz = $&ugf_mhz"
    echo "phase_margin_deg = $&phase_margin"
  else
    echo "no single unity-gain crossing"
  end
end

* capacitance at INN from the drive current at 1 MHz, where the 1 MH
* inductor carries under 1% of it
let inn_cap = abs(imag(i(vac))) / (2 * pi * frequency) * 1e15
meas ac inn_cap_1meg find inn_cap at=1e6
let inn_cap_ff = inn_cap_1meg
echo "inn_cap_ff = $&inn_cap_ff"

* input-referred OTA noise, for the model's noise estimate
delete all
save all
noise v(out) vac dec 20 1k 1g
setplot noise1
let noise_density = inoise_spectrum
wrdata ota_noise.txt noise_density
.endc
.end
