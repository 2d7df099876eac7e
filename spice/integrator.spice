* Switched-capacitor integrator

* the drawn cell holds these, so its own sign-off reads them from here
.include "switch_tg.spice"
.include "switch_n.spice"
.include "switch_vg.spice"
.include "switch_reset.spice"
.include "ota.spice"

.subckt integrator VIN VDAC VCM VO VG IBIAS PHI1R PHI1D PHI1DB PHI2 PHI2X PHI2D PHI2DB RSTI VDD VSS

* input and DAC switches on the bottom plate
XS1 VIN bp PHI1D PHI1DB VDD VSS switch_tg
XS3 VDAC bp PHI2D PHI2DB VDD VSS switch_tg

* sampling capacitor, 0.5 pF, top plate on the switched side of the virtual ground
XCS tp bp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* top-plate switches, both carry only VCM, S4 with its boost half on PHI2X
XS2 tp VCM PHI1R VSS switch_n
XS4 tp VG PHI2 PHI2X VSS switch_vg

* integrating capacitor, 1 pF as two units of Cs, top plate on the virtual ground
XCI1 VG VO sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XCI2 VG VO sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* reset across CI
XSR VG VO RSTI VSS switch_reset

XOTA VG VCM VO IBIAS VDD VSS ota
.ends integrator
