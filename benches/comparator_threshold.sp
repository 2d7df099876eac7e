* Comparator threshold from a rising staircase on INP

.param tclk=97.65625n
.param trel={0.3*tclk}

VDD vdd 0 {vdd}

* clock and reset with 200 ps edges through 50 Ohm, reset released early
.include "$ROOT/benches/clock_reset.spice"

* comparator, its clock generator and loads, with INP 1.75 mV under INN and
* then 0.5 mV higher at each clock, stepping in mid phi2 while the comparator
* is reset
.include "$ROOT/benches/comparator_rig.spice"
VINP inp_src 0 pwl(0 0.69825
+ {4.75*tclk} 0.69825 {4.75*tclk+1n} 0.69875 {5.75*tclk} 0.69875 {5.75*tclk+1n} 0.69925
+ {6.75*tclk} 0.69925 {6.75*tclk+1n} 0.69975 {7.75*tclk} 0.69975 {7.75*tclk+1n} 0.70025
+ {8.75*tclk} 0.70025 {8.75*tclk+1n} 0.70075 {9.75*tclk} 0.70075 {9.75*tclk+1n} 0.70125
+ {10.75*tclk} 0.70125 {10.75*tclk+1n} 0.70175)

.control
save vdd phi1 bit inp inn
tran 100p 1100n 0 10p
let tclk = 97.65625n
let vhalf = mean(v(vdd))/2

* Read the decision of each step 20 ns after its phi1 edge. The threshold
* lies between the last step read low and the first read high, and a
* staircase read other than low then high gives no figure.
let below = -1
let above = -1
let order_ok = 1
let k = 0
while k lt 8
  let tlook = (3.9 + k)*tclk
  meas tran tdec when v(phi1)=vhalf rise=1 td=$&tlook
  let tafter = tdec + 20n
  let tbefore = tdec - 1n
  meas tran vbit find v(bit) at=$&tafter
  meas tran vinp find v(inp) at=$&tbefore
  meas tran vinn find v(inn) at=$&tbefore
  let step_mv = (vinp - vinn)*1000
  if vbit gt vhalf
    if above lt 0
      let above = k
      let above_mv = step_mv
    end
  else
    if above ge 0
      let order_ok = 0
    end
    let below = k
    let below_mv = step_mv
  end
  let k = k + 1
end
if (order_ok eq 1) and (below ge 0) and (above ge 0)
  let threshold_mv = (below_mv + above_mv)/2
  print threshold_mv
else
  echo "the staircase did not cross the threshold once, no figure"
end
.endc
.end
