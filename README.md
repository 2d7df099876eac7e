# Sibtel

Sibtel is the housekeeping ADC of a power-management chip. It reads battery, rail and die-temperature voltages beside the buck gate drivers, so supply rejection drives its design. It is a first-order single-ended switched-capacitor delta-sigma modulator on SKY130 1.8 V devices, clocked at 10.24 MHz with an oversampling ratio of 64, and a sinc-squared decimator gives a 13-bit word at 160 kHz over an 80 kHz band. The supply range is 1.62 V to 1.98 V and the temperature range is -40 C to 125 C.

```
  SEL1, SEL0 --> decoder, break before make, enables to G0 to G3
  VIN0 --[G0]--+
  VIN1 --[G1]--+                phi1d                 phi2
  VIN2 --[G2]--+---MUXO----[S1]--+                 +--[S4]--+------||------+       CI = 1 pF
  VIN3 --[G3]--+                 |-- Cs 0.5 pF ----|        |              |
    mux*            VDAC --[S3]--+                 +--[S2]--VCM  (-)       |
                          phi2d                      phi1r  +---(-)\       |
                                                     VCM -------(+) OTA* --+-- VO --> StrongARM --> SR latch --> BIT
                    VREFP/VREFN, chosen by BIT in phi2d -------------------------------(VO vs VCM, phi1)       |
                    ^------------------------------------------------------------------------------------------+

  * drawn and extracted: the OTA, the integrator around it (Cs, CI, S1 to S4, the reset
    switch and their wires) and the multiplexer. Every bench that holds them simulates the
    netlists that Magic extracts from their layouts. The DAC, clock generator and comparator
    are simulated on their schematics.
```

In phi1 the input is sampled onto Cs and the comparator decides on the held integrator output. In phi2 the reference chosen by the last decision is switched onto Cs, and the charge difference moves onto CI, so VO[n+1] = VO[n] + 0.5 (VIN[n] - VDAC[n]). Full scale is 0.3 V to 1.1 V, and 0.8 V in gives a ones-density of 0.625.

Four channels share the modulator through the multiplexer in front of S1. Each channel is a transmission gate of nfet_01v8_lvt and pfet_01v8_lvt onto MUXO, at most 1 kOhm from 0.3 V to 1.1 V at ss_cold. A static-CMOS decoder of SEL1 and SEL0 drives the gates, and each channel's enable waits until the other three nfet gates are low, so no two channels are joined even while SEL1 and SEL0 change a few nanoseconds apart. The gates do not switch with the clock. A channel is changed while RST_N is low, and the modulator then starts from reset.

While RSTI is high, the clock generator holds PHI2, PHI2X and PHI2D low and keeps S2 closed through its own drive PHI1R, so Cs only samples the input and no charge reaches CI while the reset switch clears it. The first phi2 starts after the first whole phi1 that follows the release, and it uses VREFN because BIT is still blanked.

S4 is split in two. A 0.9 um nfet is closed for all of phi2, and a 6 um nfet beside it is closed only for a boost pulse of 15 to 24 ns at the start of phi2, when a rising bottom plate kicks the top plate high and the narrow switch is nearly off at the slow corners. The narrow switch's gate is the largest path from VDD into the virtual ground, and both edges of the boost pulse fall while the narrow switch joins the two plates, so the wide switch's gate charge cancels over each phase. The sizes come from the attempts at a wider rejection margin at ff_hot in doc/design_notes.md.

The integrator's OTA carries the design. It is a two-stage Miller OTA sized from gm/ID curves of the kit's own devices (`make gmid`, which draws doc/plots/gmid.png): a pfet_01v8_lvt input pair with its n-well on its common source, an nfet_01v8 mirror load, an nfet_01v8 common-source second stage with a pfet_01v8_lvt current-source load, and Rz in series with Cc. Its bias is an NMOS wide-swing cascode mirror fed only by the 10 uA at IBIAS, whose cascode gate is lifted by IBIAS through a resistor, so the bias starts from IBIAS alone. The mirror feeds a pfet_01v8_lvt diode whose gate VBP is decoupled to VDD and biases the tail and the second-stage load. A replica of an input device in the diode's drain holds the diode at the tail's source-drain voltage, so at 1.62 V and -40 C, where the tail has only 0.22 V, VBP still moves with VDD as the tail needs and the tail current does not follow the supply.

## Blocks

| Block | File | Contents |
|---|---|---|
| ota | spice/ota.spice, layout/ota.py | two-stage Miller OTA with its bias mirror, drawn and extracted |
| switch_tg | spice/switch_tg.spice | lvt transmission gate for S1 and S3 |
| switch_n | spice/switch_n.spice | nfet_01v8_lvt switch S2 from the top plate to VCM |
| switch_vg | spice/switch_vg.spice | S4, a narrow nfet_01v8_lvt for all of phi2 with a wide one on the boost pulse PHI2X |
| switch_reset | spice/switch_reset.spice | narrow nfet_01v8_lvt reset switch across CI |
| dac | spice/dac.spice | two reference gates selected by BIT during phi2d, never on together |
| clockgen | spice/clockgen.spice | non-overlapping two-phase generator, the S4 boost pulse, the reset synchroniser and the phase gating through reset |
| comparator | spice/comparator.spice | StrongARM latch on phi1 into a NOR latch, cleared by BLANK |
| mux | spice/mux.spice, layout/mux.py | four lvt transmission gates onto MUXO and their break-before-make decoder of SEL1 and SEL0, drawn and extracted |
| integrator | spice/integrator.spice, layout/integrator.py | Cs, CI, S1 to S4 and the reset switch around the OTA's cell, drawn and extracted |
| decimator | rtl/decimator.sv | second-order CIC dividing by 64 into 13-bit words with a VALID strobe, in SystemVerilog |
| modulator | spice/modulator.spice | level: integrator, DAC, clock generator and comparator, as modulator_open with the loop open and modulator with it closed |
| adc | spice/adc.spice | level: the multiplexer in front of the modulator, as adc_open with the loop open and adc with it closed |

The modulator's model (sibtel/model.py) runs the same difference equation, VO[n+1] = p VO[n] + g (VIN[n] + e_in[n] - VDAC[n]) less the charge that phi2 leaves unmoved, with one named term for each effect: leak and gain error from the OTA's finite gain, settling and slew, kT/C noise, the OTA's noise (an estimate from .noise), the held integrator's offset, the comparator's offset and supply coupling through the measured rejection. The `model` bench takes every parameter from block runs at its own corner, in the same sign-off run, and prints the SNDR of five -6 dBFS tones on the bitstream and on the decimator's words, the ideal loop's SNDR, the error budget, the density against the transistors and the tracking of the transistors' VO. The decimator (rtl/decimator.sv) is a second-order CIC filter that divides by 64 into 13-bit words, checked bit for bit against the model's filter in Icarus and taken through the stock OpenROAD flow on sky130hd. doc/datasheet.md gives every figure with its view and its run.

## Ports of the modulator

| Pin | Direction | Level | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, 0 V | one supply for analog and logic |
| VIN | analog in | 0.3 to 1.1 V | sampled input |
| VREFP, VREFN | analog in | 1.1 V, 0.3 V | DAC references |
| VCM | analog in | 0.7 V | virtual ground and comparator threshold |
| IBIAS | analog in | 10 uA into the pin | reference current for the OTA bias |
| CLK | digital in | 10.24 MHz, 50% | sampling clock, phi1 while low and phi2 while high |
| RST_N | digital in | low is reset | asynchronous, released on a CLK falling edge through a two-stage synchroniser |
| BIT | digital out | CMOS | bitstream, held at 0 through the first phi1 after release |

The level adc has the modulator's pins less VIN, and these:

| Pin | Direction | Level | Description |
|---|---|---|---|
| VIN0 to VIN3 | analog in | 0.3 to 1.1 V | the four channels, each from a source of up to 10 kOhm |
| SEL1, SEL0 | digital in | CMOS | channel select (SEL1 SEL0 = 00 selects VIN0, 11 selects VIN3), changed only while RST_N is low |

## Results

The figures below come from the final `.ci/run` on commit 3f683e6, in a fresh clone with an empty HOME on 2026-12-26, whose `make test` ran `signoff run` on signoff/integrator.toml, signoff/mux.toml, signoff/ota.toml and signoff/sibtel.toml (their tables are build/signoff/NAME/spec/table.md). The first three ended SIGNOFF PASS, and signoff/sibtel.toml ended SIGNOFF OPEN, because two locked rows stand open for a fault of the tool (below). signoff/pending also lists the unmet SNDR stretch row and the 5 MHz stretch row that signoff cannot judge on the drawn integrator. The run took 27 min 57 s on 8 cores and 205 min 36 s of CPU time (204 min 22 s user and 1 min 14 s system, from `time`). The same work took 19 min 46 s and 141 min 30 s in the run of 872d3dc a few hours earlier, so the CPU time moves by half between runs on this machine, and the ceiling of about 150 CPU-minutes that keeps CI within 120 minutes on a machine of 2 cores was met once and missed once. CI was not run on 2 cores (doc/design_notes.md, run times). The OTA, the integrator and the multiplexer are simulated as extracted from their layouts, and the DAC, clock generator and comparator on their schematics with junction areas and wire estimates. The model's rows use the Python model with its parameters from block runs at the same corner in the same run. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_hot (1.98 V, 125 C). doc/datasheet.md gives the typical figures, the curves and the error budget.

| Row | Limit | Worst | At | View | Status |
|---|---|---|---|---|---|
| OTA DC gain | at least 60 dB | 67.1 dB | ff_hot | extracted OTA | met |
| OTA DC gain on the drawn OTA (signoff/ota.toml) | at least 60 dB | 67.1 dB | ff_hot | extracted OTA | met |
| OTA unity-gain frequency | at least 45 MHz | 59.05 MHz | ss_hot | extracted OTA | met |
| OTA phase margin | at least 60 deg | 63.2 deg | ff_hot | extracted OTA | met |
| 0.4 V integrator step to 1% | at most 40 ns | 36.2 ns | ss_hot | extracted integrator | open, tool (project row integrator_settling_drawn met) |
| Supply rejection at 80 kHz, input-referred | at least 45 dB | 47.4 dB | ff_hot | extracted integrator | open, tool (project row supply_rejection_drawn met) |
| Supply rejection at 80 kHz on the drawn integrator (signoff/integrator.toml) | at least 45 dB | 47.4 dB | ff_hot | extracted integrator, other blocks on schematics | met |
| Supply rejection at 5 MHz (stretch) | at least 15 dB | 35.2 dB | ff_hot | extracted integrator | met (project stretch row) |
| OTA offset, one sigma of 30 samples | at most 3 mV | 2.41 mV | tt, as the specification sets | extracted OTA, with the kit's mismatch | met |
| Power | at most 0.4 mW | 0.269 mW | tt, as the specification sets | extracted integrator | met |
| Ones-density for 0.8 V, 128 clocks | 0.595 to 0.655 | 0.625 | every corner, 5 samples at tt | extracted integrator | met |
| Supply rejection of the multiplexer at 80 kHz, input-referred, phi1 network, 10 kOhm source | at least 45 dB | 61.17 dB | ss_hot | extracted multiplexer and integrator | met |
| The same on the drawn multiplexer (signoff/mux.toml) | at least 45 dB | 60.62 dB | ss_hot | extracted multiplexer, other blocks on schematics | met |
| Ones-density for 0.8 V through the multiplexer, 10 kOhm source, 128 clocks | 0.595 to 0.655 | 0.633 | every corner, channels 0 and 3 | extracted multiplexer and integrator | met |
| SNDR, -6 dBFS, 80 kHz, on the bitstream | at least 44 dB | 46.5 dB | tt | model | met |
| SNDR (stretch) | at least 48 dB | 46.5 dB | tt | model | unmet |
| Model against transistors, ones-density | at most 0.015 | 0 | every corner | model and extracted integrator | met |
| Decimator words against the model's filter | 0 mismatches | 0 of 178 words | no corner | RTL in Icarus | met |
| Unknown decimator outputs after reset | 0 | 0 | no corner | RTL in Icarus | met |
| Decimator routing violations | 0 | 0 | no corner | OpenROAD on sky130hd | met |
| Decimator setup slack, 5% derate | at least 0 ns | 23.75 ns | slow corner | OpenROAD on sky130hd | met |
| Decimator hold slack, 5% derate | at least 0 ns | 0.164 ns | fast corner | OpenROAD on sky130hd | met |

The specification's settling and 80 kHz rejection rows name the OTA as the block that their bench must hold, and signoff counts only the cells that a deck instantiates. The drawn integrator places the OTA's cell, so its extraction holds the drawn OTA's devices, but no OTA instance, and signoff reads the two rows as not measured. They stand open in signoff/pending with a reason that starts with 'tool:'. The project rows integrator_settling_drawn and supply_rejection_drawn judge the same figures at the same limits on the extracted integrator, and signoff/integrator.toml's locked row judges the rejection on the drawn integrator alone. The 5 MHz stretch row reads as not measured for the same reason, and the project stretch row supply_rejection_5mhz_drawn gives its figure.

The 80 kHz rejection at ff_hot, the thinnest margin of the design, is 47.4 dB on the extracted integrator against 45 dB, with 47 dB at every corner as the design review's target. The coupling onto the virtual ground from the nets at VDD or VBP in the held phi2 is 0.056 fF, against a drawing budget of 0.3 fF. S4's narrow half was cut from 1 um to 0.9 um for the target, which gave 0.6 dB. A narrower one gave more but left the model's integrator more than 10 mV from the transistors at ss_hot (doc/design_notes.md).

The SNDR stretch row is unmet at every corner (46.5 to 47.6 dB), as the design's budget expected. The ideal first-order loop gives 46.3 dB at its worst tone, the model's noise terms lift that tone to 46.5 dB at tt, and no circuit change, such as dither, was tried. Stretch rows gate nothing. The SNDR on the decimator's words, printed beside the bitstream's, is 45.8 dB at worst (ff_hot, 62.7 kHz), where the filter droops 4.6 dB. The four-channel ADC's own SNDR through the multiplexer from a 10 kOhm source, the project row sndr_adc, is 47.2 dB at worst (tt) against at least 44 dB, where the modulator's own is 46.5 dB.

The project adds rows of its own, each met at every corner in the same run. On the extracted integrator: bias start-up from a supply ramp, the clocked supply rejection of the held integrator (51.4 dB at ss_cold, at least 45 dB), the reset residue (|VO - VCM| where RSTI falls, 0.57 mV at worst, at tt, against at most 4 mV, for VIN at 0.3 V and 1.1 V), no overlap of the DAC selects, the first bit after reset at 0, and the model's integrator driven by the transistors' own bits tracking their VO (9.51 mV at worst, at ss_hot, against at most 10 mV). On blocks on their schematics: clock gap (1.50 ns at ff_hot, at least 1 ns), shortest phase (45.17 ns at ss_cold, at least 44 ns), reset release with the phases held through reset and blanking, the S4 boost pulse inside PHI2, comparator decision for 1 mV (2.26 ns at ss_cold, at most 5 ns) with no wrong decision at the corners' own supplies or at 1.62 V. On the extracted multiplexer: the on-resistance of one gate from 0.3 V to 1.1 V (918 Ohm at ss_cold, at most 1 kOhm), every code selecting its own channel, no moment with two channels on over every code and the change from 01 to 10 with SEL1 and SEL0 5 ns apart both ways, and MUXO within 0.5 mV of the selected source at DC with the other channels at the other end of full scale (0.0047 mV at worst, at ss_hot).

The multiplexer's rows hold with a 10 kOhm source, as the benches drive it. A larger source leaves more of each step on Cs, which changes the loop's noise transfer, so `make sweep-source CORNER=C` bounds it at one corner by the density, the rejection and the model's SNDR with the residue that the adc deck leaves at each source. Its runs at tt and at ss_hot, the corner with the largest residue, on commit 3fdd605 with the extracted integrator and multiplexer, give 27.6 kOhm at tt and 23.1 kOhm at ss_hot, both set by the SNDR (doc/datasheet.md, source resistance). The residue at 10 kOhm is 0.67% at 0.8 V and 0.81% at 1.05 V at tt, and 1.89% and 2.14% at ss_hot. ss_cold and ff_hot were not swept.

All five planted faults were caught in the same run: the dropped via in the drawn OTA by LVS, Cc wired without Rz by the phase margin row (34.8 degrees at ff_hot), the tail source at an eighth of its width by the settling row of the extracted integrator (174 ns at ss_hot, every corner over 40 ns), the narrow decimator filter by the decimator bench (89 mismatched words), and the multiplexer's decoder without its break-before-make interlock, redrawn without it, by the overlap row (11 to 12 overlaps at every corner).

The drawn OTA is 121.88 um by 134.54 um, 16,397 um^2 (ota.area_um2 of `signoff run signoff/ota.toml`), with zero DRC errors in the kit's KLayout deck and in Magic's full rules and an LVS match in netgen. Its floorplan, finger plan and extracted capacitances are in doc/design_notes.md. The pictures below are drawn from build/layout by `make layout-plot`.

![OTA layout: the NMOS rows and bias along the bottom on a substrate tap strip, the input pair and MR in their own n-wells, the VDD well with MPD, MP5 and M7 at the top](doc/plots/ota_layout.png)

The drawn integrator places the OTA's cell at its right and draws Cs and the two units of CI in a row to its left, with S2, both halves of S4 and the reset switch in one row under them and S1 and S3 at the top left. It is 183.96 um by 134.55 um, 24,750 um^2 (integrator.area_um2 of `signoff run signoff/integrator.toml`). VG and tp rise from the switch row under a VSS metal3 fill, run on metal4 inside a VSS metal4 fill with 0.5 um gaps, and lie under a VSS metal5 cover over the plates and straps. No clock wire crosses them. The coupling onto VG and tp from every net at VDD or VBP in the held phi2, read from the extracted netlist by `make coupling`, is 0.056 fF against a budget of 0.3 fF.

![Integrator layout: the OTA at the right, Cs and CI under the VSS metal5 cover at the lower left with the switch row beneath them, S1 and S3 at the top left](doc/plots/integrator_layout.png)

The drawn multiplexer is 34.92 um by 41.38 um, 1,445 um^2 (mux.area_um2 of `signoff run signoff/mux.toml`), with the decoder in one row along the top and the four channel gates stacked below it, MUXO on a metal3 pin on the right edge that faces S1. Both cells have zero DRC errors in both decks and an LVS match.

![Multiplexer layout: the decoder's logic row at the top, the four channel gates below it with their pfets in one VDD well, MUXO on the right edge](doc/plots/mux_layout.png)

Each block's shortest bench was also run once outside CI at the crossings of the ranges (fast and hot at 1.62 V, and the passives at the other extreme from the transistors), on the schematics before the OTA was drawn. Those runs are recorded in doc/design_notes.md. mux_select and mux_psrr were run at fast and hot with 1.62 V and at slow and cold with 1.98 V, and held their rows. The comparator's miss at fast and hot with 1.62 V came from too coarse a time step in its bench. It is mended, and it is kept as the row comparator_low_supply. With the integrator and the multiplexer drawn, psrr and mux_psrr were run once more on their extractions with ss devices and low resistors and capacitors at both temperatures, and with ff devices and high ones at 125 C. Both rows held, at 48.79 dB and 61.17 dB at worst (doc/design_notes.md).

## Using it

Two commands set up and run everything. Each installs the Python packages that the project imports (numpy, scipy, pytest and matplotlib, all from PyPI) before it starts. Every package that the specification names was served, so nothing stands in for one.

| Command | What it does |
|---|---|
| `make modulator` | runs the whole modulator on transistors at the typical corner and prints its density and power |
| `make test` | runs the Python tests, draws the OTA, integrator and multiplexer layouts, then runs `signoff run` on every configuration in signoff/, then prints signoff/pending |

The project needs `signoff`, the sign-off command of this machine, with ngspice 45, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the SKY130 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in signoff/pending with its reason, and that list is printed at the end of every test run. While you work on one block, `signoff sim signoff/sibtel.toml BENCH --corner tt` runs one bench at one corner.

Other targets: `make layout` draws the OTA, the integrator and the multiplexer into build/layout, `make layout-plot` redraws their pictures in doc/plots from the GDS, `make coupling` sums the coupling onto the virtual ground from the nets at VDD or VBP in the held phi2, `make plots` redraws the datasheet curves in doc/plots from build/signoff/sibtel/spec or from the spec folder given as SPEC, `make ron` sweeps the input switch and a multiplexer gate at ss_cold, `make sweep-source` sweeps the selected channel's source resistance at tt, or at the corner given as CORNER, into build/sweep_source/CORNER, `make source-plot` redraws its curve from the tables at tt and ss_hot, `make gmid` redraws the gm/ID curves, and `make flow` takes the decimator through the stock OpenROAD flow into build/flow and prints its slacks and routing violations.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, and the three levels above them |
| layout/ | the klayout.db scripts that draw the OTA, the integrator and the multiplexer, and the primitives that they share |
| rtl/ | the decimator in SystemVerilog |
| benches/ | plain ngspice decks, one for each deck bench of signoff/sibtel.toml and the comparator's threshold staircase that the model runs, with the bench sources, the bench clock and reset, the multiplexer benches' channel sources, and the comparator's rig that several of them include, and the decimator's Icarus testbench |
| sibtel/ | the modulator's model and its bench, the decimator bench, Python measurements of density, settling, rejection, clocked supply drift, phi1 residue and SNDR, the post step of the benches, and the source-resistance sweep's table and bounds |
| tests/ | tests of the measurements, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the list of open items |
| flow/ | the decimator's configuration, constraints and script for the stock OpenROAD flow |
| scripts/ | the gm/ID sweep, the source-resistance sweep and the coupling sum of the drawn integrator |
| doc/ | the datasheet, design notes, the design review table, and the plots with the scripts that draw them |
