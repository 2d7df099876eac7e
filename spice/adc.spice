* Four-channel ADC front end

* The mux in front of the modulator's S1, with the loop open as in
* modulator_open. The adc level closes it.
.subckt adc_open VIN0 VIN1 VIN2 VIN3 SEL1 SEL0 VREFP VREFN VCM IBIAS CLK RST_N BITIN BITOUT VO VG VDD VSS
XMUX VIN0 VIN1 VIN2 VIN3 SEL1 SEL0 muxo VDD VSS mux
XMOD muxo VREFP VREFN VCM IBIAS CLK RST_N BITIN BITOUT VO VG VDD VSS modulator_open

* wiring between blocks
CWMUXO muxo VSS 10f
.ends adc_open

* The ADC: the comparator's decision selects the next reference
.subckt adc VIN0 VIN1 VIN2 VIN3 SEL1 SEL0 VREFP VREFN VCM IBIAS CLK RST_N BIT VDD VSS
XLOOP VIN0 VIN1 VIN2 VIN3 SEL1 SEL0 VREFP VREFN VCM IBIAS CLK RST_N BIT BIT vo vg VDD VSS adc_open
CWBIT BIT VSS 10f
.ends adc
