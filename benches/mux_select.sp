* Multiplexer select, break before make and off-channel leakage

VDD vdd 0 {vdd}

* channel levels, each through a 10 kOhm source
VS0 src0 0 0.3
RS0 src0 vin0 10k
VS1 src1 0 0.55
RS1 src1 vin1 10k
VS2 src2 0 0.85
RS2 src2 vin2 10k
VS3 src3 0 1.1
RS3 src3 vin3 10k

* Step the selects through every code, 100 ns each, then change 01 to 10
* with SEL1 leading SEL0 by 5 ns at 800 ns and trailing it by 5 ns at 1 us.
* The DC sources in series set the code of the operating points that follow.
VSEL1 sel1_pwl 0 pwl(0 0 200n 0 200.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd}
+ 600n {vdd} 600.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0 1005n 0 1005.2n {vdd})
VSEL1H sel1_src sel1_pwl dc 0
RSEL1 sel1_src sel1 50
VSEL0 sel0_pwl 0 pwl(0 0 100n 0 100.2n {vdd} 300n {vdd} 300.2n 0 500n 0 500.2n {vdd}
+ 600n {vdd} 600.2n 0 700n 0 700.2n {vdd} 805n {vdd} 805.2n 0 900n 0 900.2n {vdd}
+ 1000n {vdd} 1000.2n 0)
VSEL0H sel0_src sel0_pwl dc 0
RSEL0 sel0_src sel0 50

XMUX vin0 vin1 vin2 vin3 sel1 sel0 muxo vdd 0 mux

* next stage, S1 held closed onto Cs with its top plate at VCM
XS1 muxo bp vdd 0 vdd 0 switch_tg
XCS tp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
VTP tp 0 0.7

* wiring between blocks
CWMUXO muxo 0 10f
CWBP bp 0 10f
CWSEL1 sel1 0 10f
CWSEL0 sel0 0 10f

.control
save vdd sel1 sel0 muxo src0 src1 src2 src3
+ xmux.en0 xmux.en1 xmux.en2 xmux.en3 xmux.enb0 xmux.enb1 xmux.enb2 xmux.enb3

* Cap the step at 10 ps, because an overlap of the enables lasts only a few
* gate delays and a coarser step steps over it.
tran 10p 1100n
set tran_plot = "$curplot"
let vddv = mean(v(vdd))
let vhalf = vddv/2
set vdd_level = "$&vddv"

* settled MUXO against the selected source, 2 ns before each change
compose channel values 0 1 3 2 0 3 0 1 2 1 2
let segments = length(channel)
let tsample = (vector(segments) + 1)*100n - 2n
let expect = (channel eq 0)*v(src0)[0] + (channel eq 1)*v(src1)[0] + (channel eq 2)*v(src2)[0] + (channel eq 3)*v(src3)[0]
let wrong_codes = 0
let k = 0
while k lt segments
  let tk = tsample[k]
  let settled = -1
  meas tran settled find v(muxo) at=$&tk
  let error_mv = (settled - expect[k])*1e3
  let tk_ns = tk*1e9
  echo "code at $&tk_ns ns: MUXO off its channel by $&error_mv mV"
  if abs(error_mv) gt 3
    let wrong_codes = wrong_codes + 1
  end
  let k = k + 1
end

* count the moments with two or more channels on
let on0 = (v(xmux.en0) gt vhalf) or (v(xmux.enb0) lt vhalf)
let on1 = (v(xmux.en1) gt vhalf) or (v(xmux.enb1) lt vhalf)
let on2 = (v(xmux.en2) gt vhalf) or (v(xmux.enb2) lt vhalf)
let on3 = (v(xmux.en3) gt vhalf) or (v(xmux.enb3) lt vhalf)
let joined = (on0 + on1 + on2 + on3) gt 1
let points = length(joined)
let starts = joined[1, points - 1] gt joined[0, points - 2]
let overlaps = joined[0] + mean(starts)*length(starts)
let fewest_on = vecmin(on0 + on1 + on2 + on3)
echo "$&points time points, fewest channels on at once $&fewest_on"
print wrong_codes overlaps

* Hold each channel in turn at one end of full scale and the other three at
* the other end, and take MUXO less the selected source at DC.
set worst = "0"
foreach selected 0 1 2 3
  foreach level 0.3 1.1
    let others = 1.4 - $level
    alter vs0 = $&others
    alter vs1 = $&others
    alter vs2 = $&others
    alter vs3 = $&others
    alter vs$selected = $level
    let code1 = floor($selected/2)*$vdd_level
    let code0 = ($selected - 2*floor($selected/2))*$vdd_level
    alter vsel1h = $&code1
    alter vsel0h = $&code0
    op
    let leak_mv = abs(v(muxo) - v(src$selected))*1e3
    echo "channel $selected at $level V: MUXO off by $&leak_mv mV"
    if leak_mv gt $worst
      set worst = "$&leak_mv"
    end
  end
end
let leakage_error_mv = $worst
print leakage_error_mv

* Resample the two skewed changes into their own plot, at 25 ps through the
* decoder's switching and 0.5 ns around it, to keep the file small.
setplot new
let before = 9
let fine = 340
let after = 45
let per_change = before + fine + after
let point = vector(2*per_change)
let second = point ge per_change
let step = point - per_change*second
let offset = (step lt before)*(-5n + 0.5n*step)
+ + (step ge before)*(step lt before + fine)*(-0.5n + 25p*(step - before))
+ + (step ge before + fine)*(8n + 0.5n*(step - before - fine))
let time = 800n + 200n*second + offset
setscale time

* write the selects, enables and MUXO
let sel1 = interpolate({$tran_plot}.v(sel1))
let sel0 = interpolate({$tran_plot}.v(sel0))
let en0 = interpolate({$tran_plot}.v(xmux.en0))
let en1 = interpolate({$tran_plot}.v(xmux.en1))
let en2 = interpolate({$tran_plot}.v(xmux.en2))
let en3 = interpolate({$tran_plot}.v(xmux.en3))
let enb0 = interpolate({$tran_plot}.v(xmux.enb0))
let enb1 = interpolate({$tran_plot}.v(xmux.enb1))
let enb2 = interpolate({$tran_plot}.v(xmux.enb2))
let enb3 = interpolate({$tran_plot}.v(xmux.enb3))
let muxo = interpolate({$tran_plot}.v(muxo))
let vdd = interpolate({$tran_plot}.v(vdd))
set wr_vecnames
set wr_singlescale
set numdgt=6
wrdata mux_select.txt sel1 sel0 en0 en1 en2 en3 enb0 enb1 enb2 enb3 muxo vdd
.endc
.end
