* Integrator settling for 0.4 V steps in both directions
.include "$ROOT/spice/integrator.spice"
.include "$ROOT/spice/modulator.spice"

* supply, references and bias
VDD vdd 0 {vdd}
.include "$ROOT/benches/sources.spice"

* Six normal clocks release reset, then four cycles of a 50 ns phi1 and a
* 300 ns phi2. Each long phi2 steps VO by 0.5 * (VIN - VDAC) = 0.4 V, up from
* VCM, back down, down from VCM and back up.
VCLK clk_src 0 pwl(0 0 48.83n 0 49.03n {vdd} 97.66n {vdd} 97.86n 0 146.48n 0 146.68n {vdd} 195.31n {vdd}
+ 195.51n 0 244.14n 0 244.34n {vdd} 292.97n {vdd} 293.17n 0 341.80n 0 342.00n {vdd} 390.62n {vdd}
+ 390.82n 0 439.45n 0 439.65n {vdd} 488.28n {vdd} 488.48n 0 537.11n 0 537.31n {vdd} 585.94n {vdd}
+ 586.14n 0 635.94n 0 636.14n {vdd} 935.94n {vdd} 936.14n 0 985.94n 0 986.14n {vdd} 1285.94n {vdd}
+ 1286.14n 0 1335.94n 0 1336.14n {vdd} 1635.94n {vdd} 1636.14n 0 1685.94n 0 1686.14n {vdd} 1985.94n {vdd}
+ 1986.14n 0)
RCLK clk_src clk 50
VRST rst_src 0 pwl(0 0 225n 0 225.2n {vdd})
RRST rst_src rst_n 50

* Held input, changed only while S1 is open. Each change is a 20 ns ramp,
* because a 0.2 ns step kicked VO by 1 mV through S1's drawn off capacitance
* 40 ns before the end of the long phi2, where the settling fit reads its tail.
VIN vin_src 0 pwl(0 0.3 545.94n 0.3 546.14n 1.1 876.14n 1.1 896.14n 0.3 1576.14n 0.3 1596.14n 1.1)
RIN vin_src vin 1k

* DAC level, changed only in phi1
VBIT bit_src 0 pwl(0 0 955.94n 0 956.14n {vdd} 1655.94n {vdd} 1656.14n 0)
RBIT bit_src bit 50

* BIT comes from the bench, and the comparator is only the integrator's load
XRIG vin vrefp vrefn vcm ibias clk rst_n bit cbit vo vg vdd 0 modulator_open
CCBIT cbit 0 5f

.control
set wr_singlescale
set wr_vecnames
save vo xrig.phi2 xrig.phi2d
tran 200p 2.03u
let phi2 = v(xrig.phi2)
let phi2d = v(xrig.phi2d)
set numdgt=12
wrdata settle.txt vo phi2 phi2d
.endc
.end
