# Sibtel datasheet

Sibtel is the housekeeping ADC of a power-management chip. It reads battery, rail and die-temperature voltages beside buck gate drivers. A first-order single-ended switched-capacitor delta-sigma modulator on SKY130 1.8 V devices samples the input at 10.24 MHz, and a sinc-squared decimator divides its bitstream by 64 into 13-bit words at 160 kHz over an 80 kHz band. The integrator's OTA is a two-stage Miller amplifier with a pfet_01v8_lvt input pair, biased from an NMOS wide-swing cascode mirror. Four input channels share the modulator through a multiplexer of transmission gates with a break-before-make decoder. The OTA, the integrator around it and the multiplexer are drawn and extracted, and the DAC, clock generator and comparator are simulated on their schematics.

Every figure below comes from the final `.ci/run` on commit 3f683e6, run in a fresh clone with an empty HOME on 2026-12-26, which ran `signoff run` on signoff/integrator.toml, signoff/mux.toml, signoff/ota.toml and signoff/sibtel.toml, except the source resistance tables, which name their own runs. The first three ended SIGNOFF PASS. signoff/sibtel.toml ended SIGNOFF OPEN, with 38 of its 40 specification items passed and two locked rows open for a fault of the tool (below), whose figures the project rows give on the extracted integrator. Their tables are build/signoff/NAME/spec/table.md, and the curves were drawn from that run's folder by `make plots SPEC=<clone>/build/signoff/sibtel/spec`.

## Pins

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | one supply for analog and logic |
| VIN0 to VIN3 | analog in | 0.3 to 1.1 V | the four channels, each from a source of up to 10 kOhm (see the source resistance below) |
| SEL1, SEL0 | digital in | CMOS | channel select, SEL1 SEL0 = 00 selects VIN0 and 11 selects VIN3, changed only while RST_N is low |
| VREFP, VREFN | analog in | 1.1 V, 0.3 V | DAC references |
| VCM | analog in | 0.7 V | virtual ground and comparator threshold |
| IBIAS | analog in | 10 uA into the pin | reference current for the OTA bias |
| CLK | digital in | 10.24 MHz, 50% | sampling clock, phi1 while low and phi2 while high |
| RST_N | digital in | low is reset | asynchronous, released on a CLK falling edge through a two-stage synchroniser |
| BIT | digital out | CMOS | bitstream, held at 0 through the first phi1 after release |
| DATA[12:0] | digital out | CMOS | decimated word, 0 to 4096, held until the next word |
| VALID | digital out | CMOS | one-clock strobe with each word, first with the second word after release |

## Operating conditions

| Parameter | Min | Typical | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Input VIN0 to VIN3, full scale | 0.3 | | 1.1 | V |
| Source resistance of the selected channel | | 10 | 10 | kOhm |
| VREFP, VREFN, VCM | | 1.1, 0.3, 0.7 | | V |
| IBIAS | | 10 | | uA |
| CLK | | 10.24 | | MHz |

The multiplexer's benches feed the selected channel through 10 kOhm and hold the other three channels at 0.3 V and 1.1 V, and the modulator's own benches feed its input VIN through 1 kOhm. Every bench feeds the references through 50 Ohm with 10 pF at each pin, IBIAS from a 10 uA source on VDD with 10 MOhm across it, and CLK and RST_N with 200 ps edges through 50 Ohm. BIT drives 5 fF. Full scale is 0.3 V to 1.1 V, and 0 dBFS is a 0.4 V sine about 0.7 V. A DC input gives a ones-density of (VIN - 0.3 V) / 0.8 V, and a word of 4096 times that density.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C).

## Changing the channel

SEL1 and SEL0 choose the channel: 00 selects VIN0, 01 VIN1, 10 VIN2 and 11 VIN3. Change them only while RST_N is low. The decoder breaks before it makes, so the old channel's gate is open before the new one's closes, and two sensed rails are never joined, even while SEL1 and SEL0 change a few nanoseconds apart. The gates do not switch with the clock.

After RST_N rises, the modulator starts from reset as for any reset. The integrator has been cleared, the release is synchronised to a falling edge of CLK, and BIT is held at 0 until the first phi2. The first word with VALID is the second word after the release, at the 128th rising edge of CLK after the release, about 12.5 us after RST_N rises at 10.24 MHz. Its window holds the two clocks of the synchroniser, in which BIT is still 0, and on the model it reads 2559 for 0.8 V where the settled word is 2560. Every later word is a whole window of the new channel.

![The decoder across the two skewed changes from 01 to 10, each channel on while its nfet gate is above VDD/2 or its pfet gate below it, extracted multiplexer](plots/mux_select.png)

## Performance

The view names what was simulated. Extracted means that the OTA, the integrator around it and the multiplexer are the netlists that Magic extracts from their layouts, with the DAC, clock generator and comparator on their schematics with junction areas and wire estimates. signoff's own table calls those runs "on the schematic", because most of their cells are schematics. Model means the Python model of the modulator with its parameters from block runs at the same corner, in the same run.

| Row | Limit | Typical (tt) | Worst | At | View | Status |
|---|---|---|---|---|---|---|
| OTA DC gain | at least 60 dB | 72.9 dB | 67.1 dB | ff_hot | extracted | met |
| OTA DC gain on the drawn OTA alone (signoff/ota.toml) | at least 60 dB | 72.9 dB | 67.1 dB | ff_hot | extracted | met |
| OTA unity-gain frequency | at least 45 MHz | 74.2 MHz | 59.05 MHz | ss_hot | extracted | met |
| OTA phase margin | at least 60 deg | 71.6 deg | 63.2 deg | ff_hot | extracted | met |
| 0.4 V integrator step to 1% | at most 40 ns | 23.0 ns | 36.2 ns | ss_hot | extracted | met (project row integrator_settling_drawn, see below) |
| Supply rejection at 80 kHz, input-referred | at least 45 dB | 50.0 dB | 47.4 dB | ff_hot | extracted | met (project row supply_rejection_drawn, see below) |
| Supply rejection at 80 kHz on the drawn integrator alone (signoff/integrator.toml) | at least 45 dB | 50.0 dB | 47.4 dB | ff_hot | extracted | met |
| Supply rejection at 5 MHz (stretch) | at least 15 dB | 40.7 dB | 35.2 dB | ff_hot | extracted | met |
| OTA offset, one sigma of 30 samples | at most 3 mV | 2.41 mV | | tt only | extracted, with the kit's mismatch | met |
| Power | at most 0.4 mW | 0.269 mW | | tt only | extracted | met |
| Ones-density for 0.8 V, 128 clocks from reset | 0.595 to 0.655 | 0.633 | 0.633 | every corner | extracted | met |
| The same, 5 mismatch samples | 0.595 to 0.655 | 0.625 to 0.633 | 0.625 | tt | extracted | met |
| Supply rejection of the multiplexer at 80 kHz, input-referred, phi1 network, 10 kOhm source | at least 45 dB | 62.05 dB | 61.17 dB | ss_hot | extracted | met |
| The same on the drawn multiplexer alone (signoff/mux.toml) | at least 45 dB | 61.64 dB | 60.62 dB | ss_hot | extracted multiplexer, other blocks on their schematics | met |
| Ones-density for 0.8 V through the multiplexer, 10 kOhm source, 128 clocks from reset | 0.595 to 0.655 | 0.633 | 0.633 | every corner, channels 0 and 3 | extracted | met |
| SNDR, -6 dBFS, 80 kHz, on the bitstream | at least 44 dB | 46.5 dB | 46.5 dB | tt | model | met |
| SNDR (stretch) | at least 48 dB | 46.5 dB | 46.5 dB | tt | model | unmet |
| SNDR of the four-channel ADC through the multiplexer from 10 kOhm (project row sndr_adc) | at least 44 dB | 47.2 dB | 47.2 dB | tt | model with the adc deck's residue | met |
| Model against transistors, ones-density | at most 0.015 | 0 | 0 | every corner | model and extracted | met |
| Decimator words against the model's filter | no mismatch in 178 words | 0 | | no corner | RTL in Icarus | met |
| Unknown decimator outputs after reset | none | 0 | | no corner | RTL in Icarus | met |
| Decimator routing violations | none | 0 | | no corner | OpenROAD, sky130hd | met |
| Decimator setup slack, slow and fast corners, 5% derate | at least 0 ns | | 23.75 ns | slow | OpenROAD, sky130hd | met |
| Decimator hold slack, slow and fast corners, 5% derate | at least 0 ns | | 0.164 ns | fast | OpenROAD, sky130hd | met |

The offset and power rows are set at tt only by the specification. The 5 MHz rejection row is a stretch row and is met. The SNDR stretch row is unmet at every corner (46.5 to 47.6 dB against 48 dB), as the design's SNDR budget expected. The ideal loop gives 46.3 dB at its worst tone, and the model's noise terms lift that tone to 46.5 dB at tt. No circuit change, such as dither, was tried.

The specification's settling and 80 kHz rejection rows name the OTA, and signoff counts only the cells that a bench's deck instantiates. The drawn integrator's extraction holds the drawn OTA's devices, but no OTA instance, so signoff reads those two rows as not measured. They stand open in signoff/pending with that reason, and the project rows integrator_settling_drawn and supply_rejection_drawn judge the same figures at the same limits on the extracted integrator, beside the locked row of signoff/integrator.toml.

The project's own rows on the blocks are met at every corner in the same run. The worst figures are a clock gap of 1.50 ns at ff_hot (at least 1 ns), a shortest phase of 45.17 ns at ss_cold (at least 44 ns), a comparator decision for 1 mV of 2.26 ns at ss_cold (at most 5 ns), a clocked supply rejection of 51.4 dB at ss_cold (at least 45 dB), a reset residue of 0.57 mV at tt (at most 4 mV, for VIN at 0.3 V and 1.1 V), a model tracking error of 9.51 mV at ss_hot (at most 10 mV, below), a multiplexer gate resistance of 918 Ohm at ss_cold (at most 1 kOhm from 0.3 V to 1.1 V), and a multiplexer leakage error of 0.0047 mV at ss_hot (at most 0.5 mV). Every code selects its own channel, and no two channels are on at once at any corner.

The four-channel ADC's SNDR through the multiplexer from a 10 kOhm source (sndr_adc) is 47.16, 47.37, 47.92 and 47.84 dB at tt, ss_cold, ss_hot and ff_hot, against the modulator's own 46.51, 47.53, 47.54 and 47.59 dB at the same corners. The model bench runs the adc deck at each corner and feeds the model its phi1 residue, 0.67%, 1.58%, 1.89% and 0.46% of each step. A residue this small moves the worst tone by -0.16 to +0.65 dB, within the spread that the first-order loop's idle tones give from tone to tone (46.3 to 52.0 dB on the ideal loop).

## Input multiplexer

Each channel is a transmission gate of an 11/0.15 nfet_01v8_lvt (two 5.5 um fingers) and a 30/0.35 pfet_01v8_lvt (ten 3 um fingers) with its n-well on VDD. In phi1 the selected source charges Cs through its gate, MUXO and S1, while S2 holds the top plate at VCM. The sampled voltage is the bottom plate less the top plate of Cs when S2 opens. The table gives the multiplexer's figures at each corner with a 10 kOhm source, the selected channel at 0.8 V and the other channels at 0.3 V and 1.1 V. Channels 0 and 3 gave the same figures within 0.00002 of residue and 2 uW. The multiplexer and the integrator are extracted from their layouts.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Gate resistance, worst from 0.3 V to 1.1 V | 282 Ohm | 918 Ohm | 464 Ohm | 148 Ohm |
| Supply rejection at 80 kHz, phi1 network | 62.05 dB | 62.23 dB | 61.17 dB | 62.26 dB |
| Supply rejection at 5 MHz, phi1 network | 26.14 dB | 26.32 dB | 25.25 dB | 26.35 dB |
| Residue of the step at the end of phi1 | 0.67% | 1.58% | 1.89% | 0.46% |
| Equivalent phi1 time constant | 9.19 ns | 10.73 ns | 11.26 ns | 8.64 ns |
| MUXO less the selected source at DC | 0.0008 mV | 0.0007 mV | 0.0047 mV | 0.0045 mV |
| Ones-density for 0.8 V, channels 0 and 3 | 0.633 | 0.633 | 0.633 | 0.633 |
| Power of the whole ADC from VDD | 0.269 mW | 0.236 mW | 0.236 mW | 0.360 mW |

The residue is the part of the step from the last reference, VDAC[n-1] - VIN, that is still on Cs when S2 opens, fitted over the 128 counted clocks so that a DC error goes into its own term. The time constant is the one that would leave that residue over the phi1 window, and not a single pole, since charge sharing with MUXO moves 20% to 35% of the step within 2 ns of S1 closing. A linear residue leaves the density unchanged, because the loop makes the mean of VDAC equal VIN, but it changes the loop's noise transfer, which sets the largest source resistance below.

![The sampled voltage's error through four phi1 phases at ss_cold, channel 0, with the instant where S2 opens, extracted multiplexer and integrator](plots/adc_phi1.png)

## Source resistance

Every row of the multiplexer holds with a 10 kOhm source at every corner, and that is the source resistance that this datasheet supports. A larger source leaves more of each step on Cs. The density stays right, but the loop's noise transfer changes, so the largest source is set by the model's SNDR with the residue that the transistors leave, besides the density and the rejection. `make sweep-source CORNER=C` measures all three at one corner: at each source the model bench runs the adc deck on channel 0 for the density and the residue e, and gives the SNDR of the five -6 dBFS tones with the sampled input taken as VIN + e (VDAC[n-1] - VIN), and mux_psrr gives the rejection at 80 kHz. It was run at tt and at ss_hot, the corner with the largest residue, on commit 3fdd605, whose benches, blocks and layouts are those of the final CI run, each in a worktree of its own beside the other (32 minutes each). The multiplexer and the integrator are extracted from their layouts. The 10 kOhm points give the same residue, rejection and SNDR as that corner's rows in the final CI run.

| Source (kOhm) | tt density for 0.8 V | tt residue e | tt rejection at 80 kHz | tt model SNDR | ss_hot density for 0.8 V | ss_hot residue e | ss_hot rejection at 80 kHz | ss_hot model SNDR |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.633 | 0.67% | 62.05 dB | 47.16 dB | 0.633 | 1.89% | 61.17 dB | 47.92 dB |
| 20 | 0.633 | 6.00% | 56.07 dB | 46.88 dB | 0.633 | 9.53% | 55.29 dB | 45.29 dB |
| 30 | 0.633 | 12.9% | 52.56 dB | 43.27 dB | 0.633 | 17.5% | 51.81 dB | 41.64 dB |
| 40 | 0.633 | 19.1% | 50.07 dB | 40.54 dB | 0.625 | 24.1% | 49.34 dB | 39.22 dB |
| 50 | 0.633 | 24.3% | 48.14 dB | 38.78 dB | 0.625 | 29.3% | 47.41 dB | 36.64 dB |
| 100 | 0.633 | 39.5% | 42.12 dB | 32.66 dB | 0.617 | 43.7% | 41.42 dB | 31.79 dB |

| Bound | Limit | Largest source at tt | Largest source at ss_hot |
|---|---|---|---|
| Density | 0.595 to 0.655 | above 100 kOhm | above 100 kOhm |
| Rejection at 80 kHz | at least 45 dB | 71.8 kOhm | 66.1 kOhm |
| Model SNDR | at least 44 dB | 27.6 kOhm | 23.1 kOhm |
| Smallest of the three | | 27.6 kOhm | 23.1 kOhm |

Each bound is interpolated on a log axis of the source resistance between the last point that meets its limit and the first that misses it. A channel can therefore take up to 27.6 kOhm at tt and up to 23.1 kOhm at ss_hot, both set by the SNDR, so the supported 10 kOhm leaves a factor of 2.3 at the worst of the two corners. ss_cold and ff_hot were not swept: their residues at 10 kOhm in the final CI run (1.58% and 0.46%) lie between those of tt and ss_hot or below tt's. The SNDR of a first-order loop is tonal, and a residue moves its idle tones as well as its noise floor, so the SNDR falls faster than the linear estimate of 20 log10(1/(1 - e)), and not evenly: at 10 kOhm the ss_hot point is 0.76 dB above tt's.

The residue is measured with the selected channel at 0.8 V. The same sweep ran the adc bench once more at 10 kOhm with the channel at 1.05 V, whose step from the references is larger on one side:

| Input at 10 kOhm | Residue at tt | Residue at ss_hot |
|---|---|---|
| 0.8 V | 0.67% | 1.89% |
| 1.05 V | 0.81% | 2.14% |

At 1.05 V the residue is 1.2 times that at 0.8 V at tt and 1.13 times at ss_hot. The density row of that run, whose window is for 0.8 V, reads 0.945 at tt and 0.938 at ss_hot, the right density for 1.05 V, so signoff exits non-zero for it, and only its residue is used.

![Model SNDR and the multiplexer's rejection at 80 kHz against the source resistance at tt and at ss_hot, with their limits](plots/source_resistance.png)

## SNDR on the bitstream and on DATA

sndr_db is the modulator's figure: the worst of five coherent -6 dBFS tones at bins 31, 97, 199, 307 and 401 of a 65536-sample record, after 1024 discarded clocks, with a Hann window, signal bins +/- 3 and noise summed to 80 kHz on the bitstream itself. DATA passes the sinc-squared filter, which droops and folds shaped noise from above 80 kHz into the band, so the model bench also gives the SNDR of the model filter's words, 1024 words at 160 kHz with the same window and signal bins. The table gives both at every corner, every term on.

| Tone | tt bitstream | tt DATA | ss_cold bitstream | ss_cold DATA | ss_hot bitstream | ss_hot DATA | ff_hot bitstream | ff_hot DATA | Ideal loop |
|---|---|---|---|---|---|---|---|---|---|
| 4.8 kHz (bin 31) | 48.12 | 50.27 | 47.53 | 50.33 | 48.64 | 50.41 | 48.68 | 50.88 | 46.33 |
| 15.2 kHz (bin 97) | 46.51 | 48.78 | 48.34 | 50.31 | 48.29 | 50.12 | 48.41 | 50.03 | 46.93 |
| 31.1 kHz (bin 199) | 48.33 | 49.40 | 47.88 | 49.45 | 48.65 | 48.98 | 48.98 | 49.50 | 46.28 |
| 48.0 kHz (bin 307) | 48.17 | 48.24 | 49.54 | 48.38 | 47.54 | 47.82 | 48.14 | 47.60 | 48.07 |
| 62.7 kHz (bin 401) | 50.23 | 46.10 | 48.53 | 46.90 | 48.95 | 46.53 | 47.59 | 45.82 | 52.02 |
| Worst | 46.51 | 46.10 | 47.53 | 46.90 | 47.54 | 46.53 | 47.59 | 45.82 | 46.28 |

All figures are in dB, on the model. At the three lower tones DATA reads better than the bitstream, because the filter takes away the shaped noise near 80 kHz that the bitstream's brick-wall sum counts. At 62.7 kHz the filter's droop of 4.6 dB takes the tone down, and DATA's worst figure is 45.8 dB at ff_hot, 1.8 dB under the bitstream's there. Both meet the 44 dB of the SNDR row, which the specification sets on the bitstream.

![Bitstream spectrum of the worst tone at the worst corner, model](plots/spectrum.png)

![SNDR against input level at 31.1 kHz, model](plots/sndr_level.png)

Under about -50 dBFS the loop's idle tones near mid-scale are larger than the input tone, and the curve has no point there. This is the normal behaviour of a first-order loop with a DC input near mid-scale.

![Decimator droop, from the model's filter](plots/droop.png)

## Error budget

The budget is taken at tt, the corner with the lowest sndr_db, at bin 199 (31.1 kHz), the ideal loop's worst tone. Input-referred terms are given as the in-band power of the sequence that the model injects, and the loop terms as the change of SNDR when each is taken out, averaged over five noise seeds, with the spread of the five.

| Term | Source of its parameter | Share at tt |
|---|---|---|
| Quantization, the ideal loop alone | difference equation | 46.28 dB SNDR |
| kT/C of Cs, both phases, 2kT/Cs | temperature | -84.8 dBFS |
| OTA noise, an estimate from .noise | ota_ac bench, 148 uV rms per clock | -79.4 dBFS |
| Supply coupling, 20 mV at 50 kHz on VDD | psrr bench, 50.1 dB at 50 kHz | -76.1 dBFS |
| Held integrator's offset | supply_step bench, 1.09 mV | DC, none on SNDR |
| Comparator offset | comparator threshold run, 0 +/- 0.25 mV | none in a first-order loop |
| Leak and gain error from finite gain | ota_ac bench, 72.9 dB | 0.01 dB (spread 0.53 dB) |
| Settling and slew | settle bench, tau 5.26 ns, 71.2 V/us | 0 dB |
| Power sum of the terms | | 46.26 dB SNDR |
| Model with every term on | | 48.33 dB SNDR at bin 199, 46.51 dB worst of five |

ngspice has no periodic noise analysis and its devices are silent in transient, so the OTA noise is an estimate: the white floor of the OTA's input-referred .noise spectrum over the closed-loop bandwidth 1/(4 tau), with the excess over that floor below it added as a shaped sequence. The ideal loop's noise at bin 199 is -52.3 dBFS, and every in-band term lies 20 dB or more under it, so the power sum stays near the ideal loop's figure. The loop with every term on reads 2.1 dB better than the power sum at bin 199, because the ideal loop's error at that tone is tonal and the small kT/C and OTA noise break its pattern up. Over the four corners kT/C lies between -83.6 and -85.9 dBFS, the OTA noise between -77.3 and -80.9 dBFS and the supply term between -74.0 and -77.3 dBFS, the leak changes the SNDR by 0.11 dB or less and settling by 0.05 dB or less, and the power sum lies between 46.15 and 46.31 dB.

## Model agreement

The model's density from reset, with its random terms off, is 81 ones in 128 (0.633) at every corner, the same as the transistors' density in the model bench's own 128-clock run. The ideal difference equation gives 80 ones. The project row model_tracks_integrator drives the model's integrator with the transistors' own bits of that run and compares its VO at each phi2 end with the transistors' VO. The worst errors are 1.51, 5.52, 9.51 and 2.96 mV at tt, ss_cold, ss_hot and ff_hot, against 10 mV. The same runs give 37 to 131 mV with the offset term left out and 69 to 259 mV with it reversed. The model has one settling time constant, and S4's narrow half finishes the transfer after the boost pulse with a slower one, which sets the error at ss_hot.

![Ones-density against VIN from reset, model, with the transistors at 0.8 V](plots/density.png)

## OTA and supply rejection

![OTA open-loop gain and phase in the phi2 network at tt and ff_hot, extracted](plots/ota_bode.png)

![Input-referred supply rejection against frequency at every corner, extracted integrator](plots/rejection.png)

The drawn OTA is 121.88 um by 134.54 um (16,397 um^2), the drawn integrator around it 183.96 um by 134.55 um (24,750 um^2), and the drawn multiplexer 34.92 um by 41.38 um (1,445 um^2). In the integrator, VG and tp run under VSS metal on the layer above and inside VSS metal on their own layer, and no clock wire crosses them. The coupling onto them from the nets at VDD or VBP in the held phi2 is 0.056 fF.

![OTA layout](plots/ota_layout.png)

![Integrator layout, the OTA at the right](plots/integrator_layout.png)

![Multiplexer layout, MUXO on the right edge](plots/mux_layout.png)

## Decimator

The decimator holds two integrators at 10.24 MHz and a two-stage comb at 160 kHz in 13-bit wrap-around arithmetic. A word is loaded on every 64th rising edge of CLK after the release. VALID strobes first with the second word, whose whole 127-clock window follows the release. Through the stock OpenROAD flow on sky130hd it takes 384 cells and 4,276.6 um^2 on a 101.865 um square die.

## Open and unmet

| Item | Reason |
|---|---|
| SNDR stretch row, 48 dB | unmet, 46.5 dB at tt at worst, listed in signoff/pending. The ideal loop gives 46.3 dB at its worst tone and the noise terms lift it to 46.5 dB. No circuit change was tried |
| Locked settling and 80 kHz rejection rows, which name the OTA | open with a reason that starts with 'tool:', listed in signoff/pending. signoff reads them as not measured on the drawn integrator, and project rows judge the same figures at the same limits there |
