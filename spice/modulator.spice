* First-order delta-sigma modulator
.subckt modulator VIN VREFP VREFN VCM IBIAS CLK RST_N BIT VDD VSS

XCLK CLK RST_N phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank VDD VSS clockgen
XINT VIN vdac VCM vo vg IBIAS phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti VDD VSS integrator
XCMP vo VCM phi1 blank BIT bitb VDD VSS comparator
XDAC BIT phi2d VREFP VREFN vdac VDD VSS dac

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
CWVO vo VSS 10f
CWVDAC vdac VSS 10f
CWBIT BIT VSS 10f
CWBITB bitb VSS 10f
.ends modulator
