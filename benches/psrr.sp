* Supply rejection of the integrator in its phi2 network
.include "$ROOT/spice/integrator.spice"

* supply with the AC disturbance
VDD vdd 0 dc {vdd} ac 1
IBIAS vdd ibias 10u
RBIAS vdd ibias 10meg

* references through the chip's own source impedance
VREFP refp_src 0 1.1
RREFP refp_src vrefp 50
CREFP vrefp 0 10p
VREFN refn_src 0 dc 0.3 ac 0
RREFN refn_src vrefn 50
CREFN vrefn 0 10p
VVCM vcm_src 0 0.7
RVCM vcm_src vcm 50
CVCM vcm 0 10p
VIN vin_src 0 0.8
RIN vin_src vin 1k

* CLK held high, so the chip's own clock generator holds phi2 from the perturbed VDD
VCLK clk_src 0 {vdd}
RCLK clk_src clk 50
VRST rst_src 0 {vdd}
RRST rst_src rst_n 50

XCLK clk rst_n phi1 phi1b phi1d phi1db phi2 phi2x phi2d phi2db rsti blank vdd 0 clockgen
XINT vin vdac vcm vo vg ibias phi1 phi1d phi1db phi2 phi2x phi2d phi2db rsti vdd 0 integrator
XCMP vo vcm phi1 blank bit bitb vdd 0 comparator
XDAC bit phi2d vrefp vrefn vdac vdd 0 dac
CBIT bit 0 5f

* DC path across CI, sized from the 125 C junction leakage on the virtual
* ground (about 0.24 nA at ss_hot), which puts 5 mV across it. Its pole at
* 8 kHz sits a decade under 80 kHz.
RDC vg vo 20meg

* wiring between blocks
CWPHI1 phi1 0 10f
CWPHI1B phi1b 0 10f
CWPHI1D phi1d 0 10f
CWPHI1DB phi1db 0 10f
CWPHI2 phi2 0 10f
CWPHI2X phi2x 0 10f
CWPHI2D phi2d 0 10f
CWPHI2DB phi2db 0 10f
CWRSTI rsti 0 10f
CWBLANK blank 0 10f
CWVO vo 0 10f
CWVDAC vdac 0 10f
CWBIT bit 0 10f
CWBITB bitb 0 10f

* Hold the synchroniser's slave nodes and the comparator's latch in the state
* that a normal start leaves (reset released, BIT at 0), because a held clock
* never clocks them and node sets do not survive ngspice's gmin steps. Each
* hold agrees with the state its latch keeps, so it carries no DC current.
RHOLD1 xclk.xsy1.s 0 1k
RHOLD2 xclk.xsy2.s 0 1k
RHOLD3 xclk.xsy3.s 0 1k
RHOLDQ xcmp.q1 0 1k

.control
set wr_singlescale
set wr_vecnames
op
let vo = v(vo)
let vcm = v(vcm)
let rsti_op_v = v(rsti)
let blank_op_v = v(blank)
let phi2_op_v = v(phi2)
let bit_op_v = v(bit)
print rsti_op_v blank_op_v phi2_op_v bit_op_v

* write the operating point only when the network is the released phi2 one
let vhalf = v(vdd)/2
if rsti_op_v < vhalf
  if blank_op_v < vhalf
    if phi2_op_v > vhalf
      if bit_op_v < vhalf
        echo "vo vcm" > psrr_op.txt
        echo "$&vo $&vcm" >> psrr_op.txt
      end
    end
  end
end

* supply path, then input path from the selected reference
ac dec 20 1k 20meg
let h_vdd = mag(v(vo))
alter vdd acmag=0
alter vrefn acmag=1
ac dec 20 1k 20meg
let h_in = mag(v(vo)/v(xint.bp))
let h_vdd = ac1.h_vdd
wrdata psrr.txt h_vdd h_in
.endc
.end
