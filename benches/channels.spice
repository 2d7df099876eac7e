* Bench channels and select
* The selected channel sits at vin (0.8 V unless set) and the others at 0.3 V,
* 1.1 V, 0.3 V and 1.1 V by channel number, so both ends of full scale are
* among them at channel 0 and at channel 3. Every channel comes through
* rsource, and SEL1 and SEL0 hold the code of channel through 50 Ohm. The deck
* sets channel, rsource and vin. Every net is the bench's own: in0_src to
* in3_src, vin0 to vin3, sel1 and sel0.
VIN0 in0_src 0 dc {channel==0 ? vin : 0.3} ac 0
VIN1 in1_src 0 dc {channel==1 ? vin : 1.1} ac 0
VIN2 in2_src 0 dc {channel==2 ? vin : 0.3} ac 0
VIN3 in3_src 0 dc {channel==3 ? vin : 1.1} ac 0
RIN0 in0_src vin0 {rsource}
RIN1 in1_src vin1 {rsource}
RIN2 in2_src vin2 {rsource}
RIN3 in3_src vin3 {rsource}
VSEL1 sel1_src 0 {vdd*floor(channel/2)}
RSEL1 sel1_src sel1 50
VSEL0 sel0_src 0 {vdd*(channel-2*floor(channel/2))}
RSEL0 sel0_src sel0 50
