* Comparator decision time and errors for +/-1 mV

.param tclk=97.65625n
.param trel={0.3*tclk}

VDD vdd 0 {vdd}

* clock and reset with 200 ps edges through 50 Ohm, reset released early
.include "$ROOT/benches/clock_reset.spice"

* comparator, its clock generator and loads, with INP 1 mV above and below
* INN in alternate clocks, stepping in mid phi2 while the comparator is reset
.include "$ROOT/benches/comparator_rig.spice"
VINP inp_src 0 pulse(0.699 0.701 {0.75*tclk} 1n 1n {tclk-1n} {2*tclk})

.control
save vdd phi1 bit bitb inp inn
tran 100p 1000n 0 10p
let tclk = 97.65625n
let vhalf = mean(v(vdd))/2

* Take six decisions after BLANK has fallen, three of each polarity. A
* decision whose BIT edge is missing, or belongs to a later clock, counts as 99 ns.
let decision_ns = 0
let errors = 0
let both_high = 0
let kick_mv = 0
let k = 0
while k lt 6
  let tlook = (3.5 + k)*tclk
  meas tran tdec when v(phi1)=vhalf rise=1 td=$&tlook
  let tbit = 0
  meas tran tbit when v(bit)=vhalf cross=1 td=$&tdec
  let tbefore = tdec - 1n
  let tafter = tdec + 20n
  let tend = tdec + 5n
  meas tran vinp find v(inp) at=$&tbefore
  meas tran vinn find v(inn) at=$&tbefore
  meas tran vbit find v(bit) at=$&tafter
  meas tran kickp min v(inp) from=$&tdec to=$&tend
  meas tran kickn min v(inn) from=$&tdec to=$&tend
  let delay = (tbit - tdec)*1e9
  if (delay lt 0) or (delay gt 40)
    let delay = 99
  end
  if delay gt decision_ns
    let decision_ns = delay
  end
  let want = vinp gt vinn
  let got = vbit gt vhalf
  if want ne got
    let errors = errors + 1
  end
  let kick = max(vinp - kickp, vinn - kickn)*1000
  if kick gt kick_mv
    let kick_mv = kick
  end
  let k = k + 1
end

* check BIT and BITB are never high together after the first decision
let tfirst = 3.5*tclk
let both = (v(bit) gt vhalf) and (v(bitb) gt vhalf)
meas tran both_high max both from=$&tfirst to=1000n
print decision_ns errors kick_mv
.endc
.end
