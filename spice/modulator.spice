* First-order delta-sigma modulator

* The modulator with its loop open: the DAC takes BITIN and the comparator
* drives BITOUT. The modulator closes it, and the integrator benches drive
* BITIN themselves with BITOUT only as a load.
.subckt modulator_open VIN VREFP VREFN VCM IBIAS CLK RST_N BITIN BITOUT VO VG VDD VSS

XCLK CLK RST_N phi1 phi1b phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti blank VDD VSS clockgen
XINT VIN vdac VCM VO VG IBIAS phi1r phi1d phi1db phi2 phi2x phi2d phi2db rsti VDD VSS integrator
XCMP VO VCM phi1 blank BITOUT bitb VDD VSS comparator
XDAC BITIN phi2d VREFP VREFN vdac VDD VSS dac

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
CWBITB bitb VSS 10f
.ends modulator_open

* The modulator: the comparator's decision selects the next reference
.subckt modulator VIN VREFP VREFN VCM IBIAS CLK RST_N BIT VDD VSS
XLOOP VIN VREFP VREFN VCM IBIAS CLK RST_N BIT BIT vo vg VDD VSS modulator_open
CWBIT BIT VSS 10f
.ends modulator
