* Integrator with its clock generator and DAC
.subckt integrator_rig CLK RST_N VIN BIT VREFP VREFN VCM IBIAS VO VG VDD VSS

* BIT comes from the bench, and the comparator is only the integrator's load
XCLK CLK RST_N phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank VDD VSS clockgen
XINT VIN vdac VCM VO VG IBIAS phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti VDD VSS integrator
XDAC BIT phi2d VREFP VREFN vdac VDD VSS dac
XCMP VO VCM phi1 blank cbit cbitb VDD VSS comparator
CCBIT cbit VSS 5f

* wiring between blocks
CWPHI1 phi1 VSS 10f
CWPHI1B phi1b VSS 10f
CWPHI1R phi1r VSS 10f
CWPHI1D phi1d VSS 10f
CWPHI1DB phi1db VSS 10f
CWPHI2 phi2 VSS 10f
CWPHI2X phi2x VSS 10f
CWPHI2D phi2d VSS 10f
CWPHI2DB phi2db VSS 10f
CWRSTI rsti VSS 10f
CWBLANK blank VSS 10f
CWVO VO VSS 10f
CWVDAC vdac VSS 10f
.ends integrator_rig
