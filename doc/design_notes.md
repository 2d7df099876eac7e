# Design notes

These notes keep each design failure met while building Sibtel, with its cause and its fix, and each recorded attempt at a limit that was missed. Figures are from `signoff sim signoff/sibtel.toml BENCH --corner CORNER`, each naming its bench and corner. They are on the schematics up to the OTA layout section unless a note says otherwise, and from the section "The modulator on the drawn OTA" on, the OTA is the netlist that Magic extracts from its layout. The rows of the attempt tables were run on scratch copies of those run folders with only the named devices changed, and each chosen change was then run again through `signoff sim`.

## OTA

**Phase margin at ff_hot.** With the planned Cc of 0.35 pF and Rz of about 3 kOhm, ota_ac gave 56.9 degrees at ff_hot. The mirror load M3 and M4 at L = 2 um put about 190 fF on their gate node, and that pole sits near 100 MHz, close to the unity-gain frequency. Cc was raised to 0.40 pF and Rz to 4.42 kOhm, which moves the zero above the second pole, and ota_ac gave 65.5 degrees at ff_hot.

**DC gain at ff_hot.** With the PMOS current sources at L = 1 um, ota_ac gave 61.8 dB at ff_hot, because the lvt threshold near 0.2 V leaves the pair only 0.25 V of VSD there. The diode, tail and second-stage load moved to L = 2 um at the same current density, which gained about 4 dB at every corner.

**Bias mirror headroom at the hot corners.** With 20 kOhm between the cascode gate and the reference drain, MN1 sat only 20 to 60 mV above its saturation voltage at ss_hot and ff_hot. The resistor was raised to 26.8 kOhm.

**Start-up bench reference.** The first startup bench printed a VBP error of 1148 mV because its reference operating point took the ramped sources at their zero-time value. The sources now carry DC values for the operating point.

## Switches, DAC, comparator and clock generator

**Input transmission gate.** The first switch_tg (nfet 4 um, pfet 8 um) reached 3.4 kOhm near 0.85 V at ss_cold, where the nfet is cut off by its source-to-body voltage and the pfet has only 0.85 V of VSG. Widths of 16 um and 44 um hold it at 610 Ohm or less from 0.3 V to 1.1 V. The switch_ron sweep at ss_cold, run once outside CI with `make ron` on the final switches, gave 610 Ohm at worst for switch_tg, 189 Ohm at mid-range, 3.39 kOhm for S2 at 0.7 V, 203 Ohm and 150 Ohm for the two DAC legs, and 1.27 fF from VDD into the virtual ground through the narrow half of S4. That coupling is above the plan's 1 fF, and the psrr bench still meets its row because the OTA's own path is better than the plan's 0.5 supply gain.

**Narrow VCM switch.** switch_n at 0.42 um measured 18.9 kOhm at 0.7 V at ss_cold, because the narrow-width threshold rise of nfet_01v8_lvt is large. At 0.6 um it measured 10.8 kOhm.

**DAC reference leg.** A 12 um pfet on the VREFP leg gave 816 Ohm and 6.8 ns of bottom-plate settling at ss_cold. A 48 um pfet with a stronger NAND on its gate brings the DAC and S3 path to about 2.2 ns at the worst corner.

**Comparator decision time.** With a 2 um input pair and standard-threshold cross-coupled nfets, a 1 mV decision took 3.84 ns at ss_cold. A 4 um pair and tail and lvt cross-coupled nfets bring it to 1.86 ns.

**Clock gap at ff_hot.** With 0.8 um feedback inverters in the clock generator, the gap between phases was 1.13 ns at ff_hot. Lengthening them to 1 um gives 1.51 ns while every phase stays at 45.16 ns or more.

**Comparator kickback with a real source.** With INP fed through 1 kOhm and 0.5 pF at tt, kickback reached 3.5 mV and three of six 1 mV decisions were wrong. The comparator bench feeds both inputs through 50 Ohm and 10 pF, so its rows judge the comparator alone. In the modulator the kickback acts as a comparator offset of a few millivolts, which a first-order loop tolerates.

## Benches

**ngspice control language.** A `>` in a `.control` expression is read as an output redirection, so the benches compare with `gt` and `lt`. Deck parameters such as `{vdd}` are not visible in `.control`, so half the supply is taken from `mean(v(vdd))/2`. A failed `meas` inside a loop kept the previous clock's value, which could pass a stuck BIT, so the comparator bench clears it first and counts a missing edge as a late one.

**Waveform files without names.** The first settle and psrr runs failed in the post step with "first line is not a header of column names", because `wrdata` writes the vector names only with `set wr_vecnames`. Every bench that writes a waveform now sets `wr_vecnames` and `wr_singlescale`.

**Benches written twice.** The settle, psrr and supply_step benches each carried the same clock generator, integrator, DAC, comparator load and wiring, and four benches the same references and bias. They now share benches/integrator_rig.spice and benches/sources.spice, and their figures did not move (psrr, settle and supply_step at their worst corners, modulator at tt). Later that rig was found to repeat the modulator's own netlist, less its feedback. spice/modulator.spice now holds modulator_open, the modulator with its loop open (the DAC on BITIN, the comparator on BITOUT), and modulator closes it. The integrator benches instantiate modulator_open with BIT from the bench, which adds the modulator's 10 fF wire estimate on the comparator's BITB to them. The clock and reset sources that five benches repeated are now benches/clock_reset.spice. Rerun after that change with `signoff sim signoff/sibtel.toml BENCH --corner C`, the modulator, reset, clockgen and comparator benches at tt gave the same figures as before it, psrr at ff_hot the same 46.46 dB, settle at ss_hot 33.353 ns against 33.354 ns, and supply_step at ss_cold 51.416 dB, as before.

**Settle bench run time.** The first settle run took 2 min 15 s for 2 us, because a 20 ps print step also caps ngspice's largest time step. A 200 ps step gives 20 s with about 10,000 points.

**Rejection bench DC path.** The plan's 100 MOhm across CI held VO within 6 mV of VG until the boost half of S4 was added, and then put it 24 mV off at ss_hot and ff_hot. It is now 20 MOhm, see the settling section.

**Rejection bench operating point.** With CLK held high the synchroniser never clocks, and node sets on its outputs did not survive ngspice's gmin steps. At ss_cold and ff_hot the operating point left BLANK at 1.19 V and the third synchroniser's slave node at 1.07 V, half way between its states. The psrr bench now holds the three slave nodes through 1 kOhm at the level that a normal start leaves, and takes BIT at 0 from the bench, so the comparator is only the integrator's load. A first version of the check compared RSTI, BLANK and phi2 with VDD/2 and let through an operating point with RSTI at 0.28 V (the bench without its holds at ss_cold). The bench now writes its operating point only when RSTI and BLANK are under 10% of VDD and phi2 is over 90%. It also compares with `lt` and `gt`, because `<` and `>` in `.control` are the output redirections.

## Closing the corners

The first whole set of corner runs met every OTA row but missed two locked rows at the slow corners. Each attempt below names what changed and what the benches then gave.

### Supply rejection at ss_cold

The psrr bench gave 48.0 dB at tt and 37.3 dB at ss_cold, against 45 dB. The cause was the OTA's tail source. At ss_cold the lvt pair needs about 0.7 V of VSG, so the tail node sits at 1.40 V and the tail source MP5 has only 0.22 V of VSD, close to triode. VDD then moves the tail current, the tail node moves about 29 mV for each volt of VDD, and that ripple couples through the pair's gate capacitance (about 0.35 pF) onto the virtual ground, where its charge lands on CI. With S4's gate path taken out (a quiet DC source on its gate), the OTA path alone gave 38.2 dB at ss_cold.

| Attempt | Change | Result |
|---|---|---|
| 1 | pair 160/0.5 for more tail headroom | psrr 45.8 dB at ss_cold, but the pair's VSG collapsed at ff_hot |
| 2 | pair 200/0.35 | DC gain 57.5 dB at tt and 53.8 dB at ss_hot, no figure at ff_hot, rejected |
| 3 | pair 200/0.35 with an lvt mirror load and second stage | DC gain 46.4 dB at ff_hot, rejected |
| 4 | pair 120/0.7 | DC gain 58.8 dB at ff_hot, rejected, so the pair stays near L = 1 um |
| 5 | diode, tail and second-stage load at L = 4 um | OTA path 39.8 dB at ss_cold, the tail still in triode |
| 6 | as 5 with W/L doubled | OTA path 43.3 dB at ss_cold, tail ripple 16 mV/V |
| 7 | as 6 with a replica of an input device (MR) between the diode's drain and VBP | OTA path 55.7 dB at ss_cold |
| 8 | diode and tail at L = 8 um, second-stage load 660/4, Rz 5.9 kOhm | OTA path 63.5, 61.0, 62.6 and 56.7 dB at tt, ss_cold, ss_hot and ff_hot |

The replica MR carries the diode's current with its gate on INP, so the diode's drain sits at the tail node's voltage and the diode sees the tail's VSD. Where the tail runs out of headroom, VBP then moves with VDD exactly as the tail source needs to hold its current, and the tail ripple at ss_cold fell from 29 mV/V to 1 mV/V. Where the tail has headroom, MR sits in triode and MPD behaves as a plain diode. The diode, tail and second-stage load are larger than the plan's, which the layout must carry.

### Settling at the slow corners

The settle bench gave 23.8 ns at tt but 84.5 ns at ss_cold and 62.9 ns at ss_hot, against 40 ns, and the slow step was always the down step. When the DAC raises the bottom plate of Cs by up to 0.8 V, the top plate is kicked above the virtual ground, and S4, a 0.6 um nfet_01v8_lvt whose gate is at 1.62 V, is then nearly off with its source near 1 V and its threshold raised by body effect. The charge crossed it in subthreshold, about 7 V/us at the output. S2 meets the same kick in phi1 when the input steps above the last DAC level.

| Attempt | S4 | Settling at ss_cold | Rejection |
|---|---|---|---|
| 1 | nfet 1.2 um | 44.1 ns | |
| 2 | nfet 1.5 um | 37.3 ns | 49 dB path from S4's gate alone |
| 3 | nfet 2 um | 31.9 ns | 46.5 dB path from S4's gate alone |
| 4 | nfet 1 um with a 3 um pfet, n-well on VDD | 30.7 ns | 34.3 dB at ss_cold in all, the pfet junctions couple VDD |
| 5 | nfet 1.4 um (S2 alike) with attempt 8 of the OTA | 38.7 ns (35.9 at ss_hot) | 44.8 dB at ff_hot, a miss |
| 6 | nfet 0.6 um with a 4 um pfet whose n-well sits on the top plate | 28.7 ns (29.6 at ss_hot) | 50.1 dB at ff_hot on the static bench, about 37 to 39 dB clocked |
| 7 | as 6, with the pfet's gate pulse nested inside PHI2 | 30.2 ns | offset still 14.5 mV at tt |
| 8 | nfet 1 um for all of phi2, with an 8 um nfet on a boost pulse at its start | 24.7 ns (31.9 at ss_hot) | 47.1 dB at ff_hot, 49.5 dB at tt |

Two more attempts were dropped on the way to attempt 8. An nfet-only S4 with its body on the virtual ground, in an isolated p-well over deep n-well, settled in 34.1 ns at ss_cold and 37.5 ns at ss_hot at 1 um, but the kit's deep n-well diode on the summing node, with a 64 um^2 area estimate, put VO 163 mV off VCM at 125 C across the psrr bench's 100 MOhm. Slowing the DAC edge with 5 kOhm or 10 kOhm in series with S3, so that the top plate is kicked less, made settling worse (60.7 to 101.8 ns at ss_cold), because the charge still has to cross S4. The boost half was sized on the settle bench at ss_hot: 3 um for a 16 ns pulse gave 38.4 ns, 4 um for a 22 ns pulse 37.9 ns, and 8 um for a 22 ns pulse with a 1 um narrow half 31.8 ns.

The gate of a wider nfet, held at VDD through phi2, couples VDD into the virtual ground at about 1.2 fF per um at ss and 1.6 fF per um at ff_hot, so settling and rejection traded against each other through the width of an nfet-only S4 (attempts 1 to 5).

Attempt 6 passed every row on the static benches, but a review of the change with the clock running showed two faults. In phi1 the pfet's gate sits at VDD over a well that is on the top plate, so about 12 fF of accumulated charge follows VDD and is handed to the virtual ground each phi2. With VIN and VDAC held and VDD stepped by 50 mV, that gave 37 to 39 dB of rejection with the clock running, which the static bench cannot see because there the pfet's gate never carries VDD. The same charge gave an input-referred offset of 17 mV at tt (VO drift per idle cycle, VIN = VDAC = 0.3 V), and the modulator counted 83 ones at tt and 84 at ff_hot, over the density row. Attempt 7 delayed the PHI2 chain so that the pfet's gate edges both fell inside the nfet's, but the offset stayed at 14.5 mV, so the pfet was dropped.

Attempt 8 keeps S4 an nfet throughout. A 1 um nfet stays on for all of phi2, and an 8 um nfet in parallel is on only for a boost pulse (PHI2X) that the clock generator makes from PHI2 and an RC delay of 165 kOhm and 0.2 pF. The pulse lasts 15.5 ns at ff_hot and 24 ns at ss_cold, and rises 0.1 to 0.2 ns after PHI2 (clockgen bench). The wide half carries the bulk of the charge while the top plate is kicked high. Both of its edges fall while the narrow half joins the top plate to the virtual ground, so the charge that its gate moves at turn-on comes back at turn-off and VDD drops out of the sum, and the held phi2 of the static bench sees only the narrow half. A longer pulse was worse (39.1 ns at ss_hot with a 200 um resistor), because the wide half's turn-off then falls too close to the end of settling. The idle-cycle offset is 0.8 to 2.1 mV over the corners.

The 8 um half adds junction leakage on the summing node, about 0.18 nA at ss_hot out of 0.24 nA in all, which put VO 24 mV from VCM across the psrr bench's 100 MOhm. That DC path is now 20 MOhm, sized from that leakage, with its pole at 8 kHz.

S2 stays a 1.4 um nfet, whose gate is low in phi2. A pfet of the same kind on S2 was tried with attempt 6 and cost 10 dB of rejection, because its gate sits at VDD in phi2 and a pfet in accumulation couples its whole gate into the well on the top plate. The settle bench shows the top plate within 0.01 mV of VCM at the end of every phi1 at ss_cold and ss_hot, including the 0.8 V input steps.

### Compensation after the changes

With the replica-biased OTA, the phase margin at ff_hot was 60.9 degrees. Cc was swept with Rz, on the interim S4 of attempt 6:

| Rz length | Cc | Phase margin at ff_hot | Settling at ss_cold, ss_hot |
|---|---|---|---|
| 24 um | 14 x 14 um | 60.9 deg | 28.7, 29.6 ns |
| 24 um | 14.5 x 14.5 um | 64.4 deg | 30.3, 31.9 ns |
| 24 um | 15 x 15 um | 67.7 deg | 31.9, 34.2 ns |
| 26 um | 16 x 16 um | 75.1 deg | 36.2, 40.2 ns |

Cc of 14.5 x 14.5 um (0.43 pF) with Rz of 5.9 kOhm was kept. With the boosted S4 of attempt 8, ota_ac gives 64.3 degrees at ff_hot and the settle bench 24.7 ns at ss_cold and 31.9 ns at ss_hot.

### Clocked supply test

The rejection row is measured on the held phi2 network, which cannot see charge that a switch moves each cycle. The supply_step bench therefore holds the integrator (VIN and VDAC at 0.3 V, BIT at 0) with the clock running, steps VDD by 50 mV at 5 us, and refers the change in VO's drift per cycle to the input. In the final CI run it gave 54.5 dB at ss_cold, its worst corner, against 37 to 39 dB for the interim pfet of attempt 6, and its idle offset of 0.8 to 2.2 mV is the figure that the model's offset term will take.


## Crossings of the ranges

Each block's shortest bench was run once outside CI at the crossings that the specification's ranges allow. Slow and cold is the ss_cold corner of every CI run. Fast and hot at low supply is ff_hot with `--at vdd=1.62`. Passives against transistors reran the CI decks of ss_cold and ss_hot with the kit's low resistor and capacitor corners, and of ff_hot with the high ones.

| Bench | ff_hot at 1.62 V | ss_cold, low R and C | ss_hot, low R and C | ff_hot, high R and C |
|---|---|---|---|---|
| ota_ac (gain, unity gain, margin) | 67.3 dB, 62.6 MHz, 64.5 deg | 74.1 dB, 105 MHz, 71.3 deg | 72.0 dB, 63.7 MHz, 63.4 deg | 67.3 dB, 66.3 MHz, 77.1 deg |
| settle | 19.0 ns | 18.4 ns | 22.8 ns | 29.8 ns |
| psrr at 80 kHz | 47.5 dB | 48.5 dB | 48.5 dB | 49.4 dB |
| supply_step | 75.9 dB | | | |
| clockgen (gap, boost end) | 2.12 ns, 31.1 ns | 2.71 ns, 27.1 ns | 2.69 ns, 30.9 ns | 1.49 ns, 26.7 ns |
| startup | met | met | met | met |
| modulator | 81 ones, 0.257 mW | | | |
| comparator | met after the bench's step fix, see below | | | |

Every row held except the comparator's at ff_hot with 1.62 V, where the bench read wrong decisions for +/-1 mV and +/-2 mV inputs and no figure at all. The StrongARM's outputs had decided wrongly, ahead of the latch. Cutting the latch off or giving both outputs identical dummy loads changed nothing. The cause was the bench's 100 ps print step, which also capped ngspice's time step. The decision was over within one or two steps, and a 1 mV input lay inside the per-step voltage tolerance (about 1.6 mV). With the step capped at 10 ps, the same comparator decided +/-1 mV and +/-0.5 mV rightly, and 5 ps gave the same answer. The comparator bench now caps the step at 10 ps, which makes a run about 107 s long instead of 13 s. The comparator was changed as well, for two reasons. Its tail is now a quarter of the pair's width, so the pair integrates for several hundred picoseconds before the latch regenerates, and the kickback onto VO falls from 0.25 mV to 0.18 mV at ff_hot with 1.62 V. Its two latch halves now use the same AOI211 gate, because s1 had driven an AOI21 and s2 a NOR3. The crossing is kept as the project row comparator_low_supply, with no wrong decision for +/-1 mV at 1.62 V on every corner. It is met everywhere, with decisions of 1.00, 2.26, 1.43 and 0.70 ns at tt, ss_cold, ss_hot and ff_hot at their own supplies. The modulator at tt still counts 81 ones.

The same caution applies to the modulator bench, whose 1 ns step is far coarser than a decision. A decision made on a few millivolts, such as a tie at VCM, is not resolved there. The density tolerance covers that, but the model's agreement case must take it into account.

## Reset

**Reset left charge on CI (L-1 of the design review).** The clock generator ran both phases through reset, so each phi2 moved Cs (VIN - VREFN) onto CI, and the 0.6 um reset switch, nearly off with its source near 0.7 V, had not removed that charge by the next phi2. The reset bench was run on a scratch copy of the tree before the fix (commit 0c12e4a with benches/reset.sp and its bench entry added, `signoff sim signoff/sibtel.toml reset --corner ss_cold`): VO stood 68.7 mV above VCM where RSTI fell with VIN at 1.1 V, and the first phi2 after release read 462.5 mV where 400 mV is due. With VIN at 1.05 V (`--at vin=1.05`) it gave 64.6 mV and 433.5 mV where 375 mV is due.

The fix stops the charge at its cause. A latch in the clock generator, transparent while CLK is high and cleared with the synchroniser, passes RSTI's complement as `run` to NAND gates in the PHI2 and PHI2D chains, so S3 and S4 stay open through reset. S2 is driven from its own phase PHI1R, the PHI1 chain with a NAND on `run`, which stays high through reset, so Cs only samples the input. Because `run` can change only while CLK is high, the phases start at the end of the first phi1 after release, where PHI1R falls with PHI1 and PHI2 has yet to rise, with no short pulse on either. BIT stays blanked through that phi1 as before. Gating the phases with the synchroniser output q2 directly, without the latch, was run on scratch copies of the clockgen runs at tt, ss_cold and ff_hot: RSTI falls at a CLK falling edge while x2 is still falling, so PHI2D let through a pulse of 0.32 to 0.45 ns at the release, and the bench's reset check failed at all three corners. The latch holds `run` until CLK next rises, which ends that race. The RC of the S4 boost pulse is driven from x2, ahead of the reset gate, so it keeps cycling through reset. Driven from PHI2, it rests at VDD through reset, and on a scratch copy of the clockgen run at ss_cold the first boost after release lasted 33.5 ns and ended 11.5 ns before PHI2 fell (the row asks 15 ns), against 23.9 ns and 21.1 ns driven from x2.

With the fix and the OTA extracted, the reset bench (`signoff sim signoff/sibtel.toml reset --corner C`) gives a residue of 0.60, 0.42, 0.28 and 0.22 mV at tt, ss_cold, ss_hot and ff_hot, the same for VIN at 0.3 V and 1.1 V, against 4 mV. At ss_cold the first phi2 reads 401.3 mV where 400 mV is due for 1.1 V, -0.41 mV where 0 mV is due for 0.3 V, and 376.2 mV where 375 mV is due for 1.05 V. The clockgen rows (gap 1.50 ns at ff_hot, shortest phase 45.17 ns at ss_cold, reset release, boost inside PHI2), the first-bit and density rows stay met at every corner in the same runs.

## OTA layout

layout/ota.py draws the OTA with its bias mirror from plain klayout.db shapes into build/layout/ota.gds (`make layout`). The cell is 121.88 um by 134.54 um, 16,397 um^2, the ota.area_um2 figure of `signoff run signoff/ota.toml --only drc,lvs,pex`.

The NMOS devices sit along the bottom edge on a substrate tap strip: the mirror load, M6, and the bias mirror with its cascodes, with RZ and RB above them and CC between M6 and the bias. The input pair occupies its own n-well on the tail node at the left edge, and MR its own n-well on rt to the right of it, level with the upper pair row. The VDD well fills the top of the cell with two rows of MPD and MP5 under one vbp gate line and a row of M7 above them, and CBP sits just below the MPD/MP5 rows at the right. Vertical metal3 risers carry tail, rt, d1, n1, vbp, nref, IBIAS and OUT between these tiers, and OUT comes down the right edge to the CC bottom plate and M6.

INN is a single li bar between the two pair rows, where the INN gate contacts of both rows face each other, and it leaves the cell at the left edge after about 16 um. No VDD, vbp, OUT or IBIAS wire runs within 10 um of it, and the VDD well begins 13 um above it.

| Device | W/L (um) | Fingers | Unit W (um) | Arrangement |
|---|---|---|---|---|
| MPD | 224/8 | 8 | 28 | two rows of finger pairs B A B B A B with MP5, one vbp gate line, a VDD dummy at each row end |
| MP5 | 448/8 | 16 | 28 | as MPD |
| M7 | 660/4 | 24 | 27.5 | one row, a VDD dummy at each end |
| M1, M2 | 80/1 each | 8 each | 10 | two rows of finger pairs, ABBA over BAAB, a tail dummy at each row end |
| MR | 80/1 | 8 | 10 | one row in the rt well |
| M3, M4 | 7/2 each | 4 each | 1.75 | finger pairs ABBA, a VSS dummy at each end |
| M6 | 23.3/1 | 4 | 5.825 | one row |
| MN1, MN2 | 5/2, 6/2 | 5, 6 | 1 | interdigitated on one diffusion, a VSS dummy at each end |
| MNC1, MNC2 | 10/1, 12/1 | 10, 12 | 1 | two-finger islands B A B ... B, a VSS dummy island at each end |
| RB | 0.35 x 26 | one body | | res_high_po_0p35 |
| RZ | 1.41 x 24 | one body | | res_high_po_1p41 |
| CBP | 22.2 x 22.2 | | | MIM, top plate vbp, bottom plate VDD |
| CC | 14.5 x 14.5 | | | MIM, top plate nz, bottom plate OUT |

The PMOS fingers are kept near 28 um wide because the middle of every finger must lie within 15 um of a tap contact (Magic LU.3), with n-tap strips above and below each row. MN1 has an odd number of fingers, so its last finger ends the shared diffusion on a drain, and the right dummy stands on an island of its own. MNC1 and MNC2 share no source or drain, so each unit is an island of two fingers. The resistors are drawn as single bodies, because the kit's model adds a head resistance for each instance, and two series segments would have raised RZ by about 5%.

spice/ota.spice lost its wire estimates, and RB and RZ now use the width-specific names that Magic extracts (sky130_fd_pr__res_high_po_0p35 and _1p41, with l only). No device size was changed. The planted fault tests/faults/ota_no_rz.patch now patches both views, the CC top-plate strap in layout/ota.py and CC in spice/ota.spice, so that the drawn OTA still passes DRC and LVS under it. On a scratch copy with the patch applied, `make layout` and the ota_ac bench on the extracted netlist gave 38.1 degrees of phase margin at tt.

### Failures met on the way

| Check | Seen | Cause | Fix |
|---|---|---|---|
| KLayout nsdm.1 | 13 spacings of 0.02 um | each MNC island grew its own nsdm, and the islands are 0.27 um apart | one nsdm over each NMOS bias row |
| KLayout li.3, Magic li.3 and li.c2 | li notches at every dummy | the li that ties a dummy gate started at the diff edge, while the centred contact column left the strip's li short of it | the tie li starts from the middle of the strip |
| KLayout m1.4, Magic met1.4 | mcons outside metal1 | the cascode gate line had mcons past the end of its metal1 | metal1 covers every contacted gate |
| KLayout via.4a, Magic via.5a | via1 without metal1 enclosure | via1 dropped on the 0.23 um tap metal and at the start of the MN gate line | every via1 on metal1 gets a 0.26 by 0.32 um landing pad |
| LVS | 9 nfet_01v8 in the layout against 7, 19 nets against 15 | the MNC dummy islands had no path to VSS | a substrate tap strip above the cascodes, with the dummy strips run onto it |

No tool fault was met. Both DRC decks, LVS and the extraction are now clean:

```
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 6 s
figures: ota.area_um2=16397
```

### Extracted capacitance

The figures below come from build/extracted/ota.spice, written by `signoff extract signoff/ota.toml ota` on the final layout. It is the same netlist that `signoff sim signoff/ota.toml ota_ac` simulated. The nwell of the VDD well is part of the VDD net in the extraction, so its coupling to INN is counted in the VDD column.

| Net | Total | Largest parts |
|---|---|---|
| INN | 14.0 fF | tail 7.0, d1 4.8, INP 1.2 |
| n1 | 26.0 fF | VSS 7.6, tail 6.7, INP 5.3, d1 4.1, OUT 1.8 |
| OUT | 136.1 fF | vbp 62.5, VDD 32.0, VSS 21.6, nz 18.2 |

INN couples 0.016 fF to VDD (the VDD well included) and 0.010 fF to vbp, 0.026 fF in all against the 0.5 fF budget.

### Drawn OTA against the schematic

`signoff sim signoff/ota.toml ota_ac` gave these figures on the extracted netlist, and with `--schematic` on spice/ota.spice without its wire estimates.

| Corner | Netlist | DC gain | Unity-gain frequency | Phase margin |
|---|---|---|---|---|
| tt | extracted | 72.9 dB | 74.5 MHz | 71.2 deg |
| tt | schematic | 73.2 dB | 82.6 MHz | 73.2 deg |
| ff_hot | extracted | 67.1 dB | 59.7 MHz | 63.0 deg |
| ff_hot | schematic | 67.3 dB | 64.3 MHz | 64.5 deg |
| ss_cold | extracted | 73.7 dB | 114.3 MHz | 74.5 deg |
| ss_hot | extracted | 71.7 dB | 59.0 MHz | 77.5 deg |

The extraction puts 136 fF on OUT, 18 fF of it from OUT to nz beside CC, and the unity-gain frequency falls by 7 to 10%.

### The modulator on the drawn OTA

signoff/sibtel.toml now gives the OTA its layout key, so every bench that holds the OTA simulates the netlist that Magic extracts from build/layout/ota.gds, and the other blocks stay on their schematics. Every bench was run once at each corner with `signoff sim signoff/sibtel.toml BENCH --corner C` after the reset fix had landed. The INN sum above was committed before the first of those psrr runs. No row broke, so no attempt was needed. The INN sum was committed together with a scratch psrr run made while the layout was drawn, so for that first run the record does not show whether the sum came first.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| OTA DC gain | at least 60 dB | 72.9 | 73.7 | 71.7 | 67.1 |
| unity-gain frequency | at least 45 MHz | 74.5 | 114.3 | 59.0 | 59.7 |
| phase margin | at least 60 deg | 71.2 | 74.5 | 77.5 | 63.0 |
| settling to 1% | at most 40 ns | 21.0 | 24.4 | 33.4 | 20.9 |
| supply rejection at 80 kHz | at least 45 dB | 49.0 | 50.1 | 50.2 | 46.5 |
| clocked supply rejection | at least 45 dB | 60.9 | 51.4 | 59.3 | 64.0 |
| power | at most 0.4 mW | 0.269 | 0.236 | 0.236 | 0.356 |
| density for 0.8 V, and 5 samples | 0.595 to 0.655 | 0.633, 0.625 to 0.633 | 0.633, 0.625 to 0.633 | 0.633, 0.625 to 0.633 | 0.633, 0.625 to 0.633 |
| reset residue | at most 4 mV | 0.60 | 0.42 | 0.28 | 0.22 |

Supply rejection at 5 MHz (stretch) was 34.8 dB at ff_hot, its worst corner, the OTA offset 2.41 mV (one sigma of 30 samples at tt), and the bias start-up, DAC overlap and first-bit rows were met at every corner. Supply rejection at ff_hot, the worst corner, was 47.1 dB on the schematic with wire estimates (the final CI run of the first landing) and is 46.5 dB on the drawn OTA. The design review (L-2) finds the OTA's own path and S4's gate nearly in phase at that corner, so the margin is small, and the 0.026 fF on INN uses little of the 0.5 fF budget that it set.

## Model

sibtel/model.py holds the modulator's difference equation with one named function for each effect, and sibtel/model_bench.py is the `model` bench of signoff/sibtel.toml, which takes the model's parameters from block runs at its own corner. At each corner the bench runs six decks through signoff's header and netlist, on two workers of one ngspice thread each: ota_ac, settle, psrr, supply_step, the comparator's threshold staircase (benches/comparator_threshold.sp) and the 128-clock modulator at 0.8 V. The OTA in all of them is the netlist that Magic extracts from the layout. The bench exits non-zero when any run stops, prints an error or leaves a table that does not parse.

| Parameter | Source | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| Cs/CI | psrr, signal gain at 1 MHz | 0.4999 | 0.5014 | 0.5014 | 0.4980 |
| OTA DC gain A | ota_ac | 72.9 dB | 73.7 dB | 71.7 dB | 67.1 dB |
| capacitance at INN (Cp) | ota_ac, drive current at 1 MHz | 114 fF | 101 fF | 126 fF | 133 fF |
| tail time constant tau | settle, last exits of 16, 4 and 1 mV | 4.94 ns | 6.10 ns | 7.14 ns | 3.50 ns |
| slew rate | settle, 20% to 80% rise read back through the model's step | 81.5 V/us (linear) | 66.6 V/us (linear) | 56.8 V/us (linear) | 37.8 V/us |
| dead time, so the model settles as the bench does | settle | 0 ns | 0 ns | 0.24 ns | 2.77 ns |
| phi2 from the phi2d edge | settle, normal clocks | 45.8 ns | 44.3 ns | 44.3 ns | 46.3 ns |
| OTA white noise per clock, an estimate | ota_ac, .noise | 152 uV | 106 uV | 158 uV | 231 uV |
| input-referred offset of the held integrator | supply_step | 1.01 mV | 0.44 mV | 0.82 mV | 1.86 mV |
| supply rejection at 50 kHz | psrr | 49.2 dB | 50.2 dB | 50.4 dB | 47.0 dB |
| comparator threshold | comparator_threshold | 0 mV | 0 mV | 0 mV | 0 mV |

The figures above and below come from the model bench of the final `.ci/run`, on commit d1ce0b9 (build/signoff/sibtel/spec/model/CORNER/command.log of that run). A slew rate marked linear means that the 0.4 V steps rise no slower than a single pole of the tail's tau, so the model takes SR as step over tau and the step as linear. The comparator's staircase rises in 0.5 mV steps, so its threshold is known to within 0.25 mV, and every corner read it between -0.25 mV and +0.25 mV.

The finite gain gives the leak p and the gain g exactly from the charge on the virtual-ground node, VO[n+1] (CI (A + 1) + Cs + Cp) = VO[n] (CI (A + 1) + Cp) + Cs A (VIN - VDAC). Cs/CI is the psrr bench's signal gain at 1 MHz, where the DC path's pole at 8 kHz and the closed loop's bandwidth near 30 MHz both move it by under 1e-3. It differs from 0.5 by up to 0.4% at the kit's capacitor corners. Cp is the OTA's own input capacitance only, and the few femtofarads of switch junctions on the node are left out, which moves g by under 1e-5. The OTA's input noise at the virtual ground when S4 opens is left on CI as the charge Cs v_n, so the model adds it to the input unscaled. Its white part is the floor of the .noise input spectrum over the closed-loop bandwidth 1/(4 tau), and its excess over that floor, mostly flicker, is added as a sequence shaped from the spectrum itself. ngspice has no periodic noise analysis, so this term is an estimate and is named so in the bench's output. kT/C is 2kT/Cs per clock at the corner's temperature. The supply term is 20 mV peak at 50 kHz on VDD, divided by the psrr bench's rejection at 50 kHz. Every random term has a fixed seed.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| sndr_db, worst of five tones on the bitstream | 47.06 (bin 97) | 47.14 (bin 31) | 47.75 (bin 307) | 47.49 (bin 401) |
| sndr_ideal_db, every term off | 46.28 | 46.28 | 46.28 | 46.28 |
| worst SNDR on the filter's words | 46.33 (bin 401) | 46.44 (bin 401) | 47.09 (bin 401) | 45.53 (bin 401) |
| density, model with its random terms off, and transistors | 0.633, 0.633 | 0.633, 0.633 | 0.633, 0.633 | 0.633, 0.633 |
| worst VO error of the model driven by the transistors' bits | 2.09 mV | 3.45 mV | 7.17 mV | 2.92 mV |
| the same without the offset term | 62.8 mV | 31.3 mV | 59.1 mV | 120.7 mV |
| the same with the offset reversed | 127.7 mV | 59.4 mV | 111.5 mV | 238.6 mV |

The sndr row (at least 44 dB) is met at every corner, with 3.1 dB to spare at tt, and the stretch row (48 dB) is missed at every corner, as the plan expected. The ideal loop reproduces the plan's 46.3 dB at bin 199. The words' SNDR is lowest at bin 401 (62.7 kHz), where the filter's droop takes the tone down.

The stretch row sndr_stretch (48 dB) is unmet at every corner and stands in signoff/pending. The ideal difference equation, with every circuit term off, gives 46.33, 46.93 and 46.28 dB at bins 31, 97 and 199. With the model's noise terms on, the worst tone at tt rises to 47.06 dB, because the noise breaks up the ideal loop's idle tones. A circuit change that adds such noise on purpose (dither) might lift it further, but none was tried, because the design's SNDR budget expected the row unmet.

The error budget is taken at bin 199, the ideal loop's worst tone.

| Term | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| kT/C, in-band power | -84.8 dBFS | -85.9 dBFS | -83.6 dBFS | -83.6 dBFS |
| OTA noise, an estimate, in-band power | -79.3 dBFS | -80.7 dBFS | -79.2 dBFS | -77.4 dBFS |
| supply coupling, in-band power | -75.2 dBFS | -76.2 dBFS | -76.4 dBFS | -73.0 dBFS |
| offset, a DC power outside the SNDR's bins | -48.9 dBFS | -56.2 dBFS | -50.8 dBFS | -43.6 dBFS |
| leak, SNDR change over five seeds (spread) | -0.03 dB (0.13) | +0.05 dB (0.63) | +0.02 dB (0.45) | +0.07 dB (0.42) |
| settling and slew, SNDR change over five seeds (spread) | 0 dB (0) | 0 dB (0) | 0 dB (0) | 0.001 dB (0.006) |
| power sum of the terms on the ideal loop | 46.22 dB | 46.30 dB | 46.27 dB | 46.30 dB |
| SNDR at bin 199, every term on | 48.70 dB | 48.58 dB | 48.72 dB | 48.23 dB |

The power sum stays near the ideal loop's 46.28 dB, because every in-band term is 20 dB or more under its quantization noise of -52.3 dBFS. The loop with every term on reads 1.9 to 2.5 dB better than that sum, because the ideal loop's error at bin 199 is tonal, and the kT/C and OTA noise, though small, break its pattern up. The leak and settling changes lie inside their seed spreads. The steps of a -6 dBFS tone reach 0.3 V at VO. SR tau is 0.40 V at the three other corners and 0.12 V at ff_hot, where the largest steps slew for about 5 ns of the 46 ns phase, so settling costs nothing measurable.

The tracking row model_tracks_integrator drives the model's integrator, with its random terms off, by the transistors' own bits of the density run and compares its VO with the transistors' VO 2 ns before each phi2 ends. The model starts from the transistors' VO at the start of the first phi2, once the reset switch has opened. The row's limit of 10 mV is missed at every corner by a model without the offset term or with the term reversed, by at least a factor of 3. A least-squares fit of the error, on the runs made before Cs/CI was taken from the psrr bench, split it into a drift of 0.25 to 0.95 mV a clock, a gain error of 0.2 to 0.4% and a step of 0.6 to 1.8 mV from the reset switch's release. Taking Cs/CI from the psrr bench and starting after the release removed most of the last two. Recomputed on the same runs' tables with those changes, the error at ss_hot was 0.05 mV after the first phi2 and grew steadily to 6.6 mV over the 128 clocks, so what is left is drift: the offset term, measured by the supply_step bench with VIN and VDAC both at 0.3 V, falls short of the drift in the density run by about 0.1 mV of input. One likely cause, not simulated on its own, is that the supply_step bench never kicks the top plate, while the density run kicks it by up to 0.5 V each phi2, so the boost half of S4 forms its channel at another voltage than the one at which it lets go. The limit was set at 10 mV from these figures, between the worst error with the term (7.2 mV) and the least without it (31 mV).

### Failures met on the way

| Seen | Cause | Fix |
|---|---|---|
| the capacitance at INN read 21 fF and did not move when 100 fF was added to INN in a scratch copy of the deck | `meas ... find` took a complex current's real part before `imag` was applied | imag is taken on the vector and then measured. The same scratch copy then read 114 fF and, with 100 fF added, 214 fF |
| a closing read of the change found the model's step (dead time, slew at SR, then exponential) written four times: in the model's settling term, in the bench's time to the 4 mV band, in the settle measurement's slew readback, and as a trajectory no code called. The settle measurement also worked out a second dead time that the model never used | each piece was written where it was first needed | model.step_time is the one inverse of the model's step, and the bench and the settle measurement both use it. The unused trajectory and the second dead time are gone |
| the same read found the model bench taking its own worst over the tones and its own windowed FFT for the spectrum table, the datasheet script working out the phase margin again from the Bode table, and the model bench finding the CLK edges after the release again | the same | the bench uses worst_sndr and power_spectrum of sibtel/spectrum.py, the script reads ugf_mhz and phase_margin_deg as ota_ac printed them, and ones_density returns the edges that it counted. The spectrum table is now power per bin against a full-scale sine's power, so a coherent tone's middle bin reads 1.8 dB under its level |
| the threshold staircase repeated the comparator bench's clock generator, comparator, sources and loads | it was first written as a copy of that bench | both decks include benches/comparator_rig.spice. The comparator bench at ss_cold (2.26 ns, no wrong decision) and the model bench at tt (threshold 0 mV) gave the same figures after the change |
| the threshold staircase's first decision read the second level and the last measure ran past the end of the run | each decision follows the level set a clock and a quarter before it, not a quarter | the steps start a clock later and the run lasts 1100 ns |
| with the tail source at an eighth of its width (the planted SNDR fault) the model's SNDR at tt was 44.7 dB, because the steepest 2 ns slope 3 ns after the phi2d edge read 9.9 V/us from VO's recovery after the DAC edge's kick, where VO then slewed at about 4.3 V/us for the rest of phi2 | the kick under a slow OTA lasts longer than the 3 ns hold-off | the slew rate is read back through the model's step from the time VO takes from 20% to 80% of the step, which gives 4.0 V/us under the fault at tt, and the clean figures at tt, ss_cold and ss_hot are unchanged. Slewing that ends before 20% of the step is read as a linear step, which the model treats as settled by then |
| the first settle measurement refused the real settle waveforms at every corner (a log-linear fit of the tail failed its straightness bound, and at ss_cold the tail rang with a period of about 6 ns) | the up steps ring and the boost switch kicks VO about 10 mV some 17 ns into phi2 | tau is now timed by the tail's last exits of 16, 4 and 1 mV, which follow the envelope of a ringing tail and read a bent tail at its slower part |

## Decimator

The decimator (rtl/decimator.sv) is a second-order CIC filter that divides the bitstream by 64. Its two integrators run at the bit rate and its comb at the word rate, all in 13-bit wrap-around arithmetic, which gives exact words because the largest, 4096 for all ones, still fits. Words run from 0 to 4096, and 0.8 V in gives 2560.

| Port | Direction | Description |
|---|---|---|
| clk | in | bit clock, 10.24 MHz, rising edge |
| rst_n | in | asynchronous reset, active low, released between clock edges |
| bit_in | in | bitstream from the modulator |
| data[12:0] | out | word, held until the next one |
| valid | out | one-clock strobe with each new word |

A new word is loaded on every 64th rising edge after the release. The window of the first word reaches back before the release, so VALID stays low for it and first strobes with the second word, on the 128th edge, then on every 64th edge after that.

The bench is the `decimator` bench of signoff/sibtel.toml, `python3 -m sibtel.decimator_bench`, which compiles benches/decimator_tb.sv and the RTL with `iverilog -g2012` and runs six bitstreams in vvp. Four come from the ideal loop of sibtel/model.py (`Terms.none()`): a -6 dBFS tone at bin 97 of 65536 over 4096 clocks, and 0.8 V, 0.3 V and 1.1 V over 1024 clocks each. At 0.3 V and 1.1 V the loop gives all zeros and all ones after the forced first bit. The other two are random bits from a fixed seed, 4096 and 512 long. The 512-bit run is the reset test. Its registers are first clocked with X on bit_in, reset is asserted a quarter period after a rising edge with bit_in still X, and it is released a quarter period after a later edge, with the first valid bit driven an eighth of a period after that. After every edge from the release on, the bench reads VALID and DATA. A mismatch is counted for each whole-window word of the model's `decimate()` whose strobe is missing or whose DATA differs in any bit, and for each strobe on any other clock. Each X or Z bit of DATA and VALID in all six runs counts as an unknown output. A missing tool, a failed compile or simulation, or a missing or garbled output file ends the bench with an error and no figures. Outside signoff it runs in the folder given as its argument, as in `python3 -m sibtel.decimator_bench build/decimator`.

`signoff sim signoff/sibtel.toml decimator --corner tt` printed mismatches = 0, words = 178 and unknown_outputs = 0, which meet the rows decimator_bench and decimator_reset. The RTL met the bench as it was first written and is unchanged. Yosys 0.69 read it with `read_slang` with no errors or warnings, and `synth -top decimator` ran to the end without errors. The known-answer tests of the model's filter and of the bench's comparison are in tests/test_decimator.py.

The planted fault tests/faults/decimator_narrow.patch sets the filter's width to 12 bits. On a scratch copy of the tree under build/ with the patch applied by `git apply`, the same `signoff sim` command printed mismatches = 89, words = 178 and unknown_outputs = 0, so the row decimator_bench is missed. All 15 full-scale words read 0, and the other 74 have bit 12 set by the borrow of the last subtraction. `signoff run signoff/sibtel.toml --only faults` was not run, because it cannot be limited to one fault and first runs every row on the clean tree.

## Decimator flow

flow/run.sh takes rtl/decimator.sv through the kit's stock OpenROAD flow (ORFS under `$FLOW_HOME`) on sky130hd, from synthesis in Yosys with its built-in read_slang front end through floorplan, placement, clock tree, global and detailed routing and the final report. It then times 6_final.odb at the slow and fast corners in an OpenROAD session of its own and prints the figures that the rows decimator_route, decimator_setup_slack and decimator_hold_slack read. It runs as the bench `flow` of signoff/sibtel.toml, which works in `$SIGNOFF_DIR`, or with `make flow`, which works in build/flow. Every stage's log and the timing reports (setup_slow.rpt, hold_fast.rpt and so on) are left in that folder, and ORFS's own tree is in its orfs/ subfolder.

| File | Contents |
|---|---|
| flow/config.mk | ORFS design configuration |
| flow/decimator.sdc | clock, port budgets, drivers, loads and derates |
| flow/post_cts.tcl | timing repair after the clock tree |
| flow/report.tcl | extraction at both corners and the slack figures |
| flow/run.sh | the stages, the checks and the printed figures |

### Settings

| Setting | Value | Why |
|---|---|---|
| Clock | 97.65625 ns on clk, uncertainty 0.25 ns setup and 0.1 ns hold, 0.15 ns transition | 10.24 MHz |
| Slow corner | sky130_fd_sc_hd__ss_n40C_1v60, max RC (rules.openrcx.sky130A.max.calibre) | ss_cold; at 1.60 V the cold library is the slower one (dfxtp_1 clock to Q 0.769 ns against 0.707 ns at 100 C for the same table point) |
| Fast corner | sky130_fd_sc_hd__ff_100C_1v95, min RC (rules.openrcx.sky130A.min.calibre) | ff_hot, the nearest library to 1.98 V and 125 C |
| Derate | 0.95 early, 1.05 late, on cells and nets | set in the SDC, so the flow repairs against it, and again by report.tcl |
| Repair margins | HOLD_SLACK_MARGIN 0.1 ns, SETUP_SLACK_MARGIN 0.5 ns | repair aims above the limits, so a small change in the final extraction does not lose them |
| Repair after the tree | SKIP_CTS_REPAIR_TIMING 1, POST_CTS_TCL flow/post_cts.tcl | the SDC is read again once the tree is built, so the port budgets count from the mean clock arrival |
| Synthesis | ABC_AREA 1, ABC_CLOCK_PERIOD_IN_PS 97656 | the period leaves ample room, so area is the goal |
| Floorplan | CORE_UTILIZATION 40, CORE_MARGIN 2 um, PLACE_DENSITY 0.60 | 101.865 um square die, which holds about four of the kit's met4 and met5 power stripes each way |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` of /opt/signoff/sdc.tcl), so the SDC needs signoff installed.

| Port | Budget | Reason |
|---|---|---|
| bit_in | input delay 1 ns to 10 ns after the falling edge of clk | the comparator's latch sets BIT after phi1 begins (decision at most 5 ns, plus the phase gap and wiring) |
| rst_n | as bit_in | the reset is taken to be released on a falling edge by a synchroniser like the modulator's, and is timed by recovery and removal checks |
| data[12:0], valid | output delay 30 ns max, 0.5 ns min | a third of the period is left to the logic that reads the word |

The inputs are driven by sky130_fd_sc_hd__buf_2 and clk by sky130_fd_sc_hd__clkbuf_4, and each output carries 10 fF. Because BIT is sampled on the rising edge half a period after it settles, the input paths carry most of the setup slack, and the worst setup path runs from bit_in through both integrators and the combs into data.

### Results

`signoff sim signoff/sibtel.toml flow --corner tt --out build/work-flow/sim` printed:

```
flow tt: route_violations=0, setup_slack_ns=23.751, hold_slack_ns=0.1643, setup_slack_slow_ns=23.751, setup_slack_fast_ns=35.028, hold_slack_slow_ns=0.7495, hold_slack_fast_ns=0.1643, cells=384, cell_area_um2=4276.6
row decimator_route, met: 0 (at most 0) at tt
row decimator_setup_slack, met: 23.7513 ns (at least 0) at tt
row decimator_hold_slack, met: 0.1643 ns (at least 0) at tt
```

| Corner | Setup slack | Hold slack | Worst path |
|---|---|---|---|
| slow | 23.751 ns | 0.750 ns | setup from bit_in to data[10] |
| fast | 35.028 ns | 0.164 ns | hold on count[0] through its own inverter |

Detailed routing ended with no violation after its fourth iteration (74, 36, 12 and 0). The design holds 384 cells, 4,276.6 um^2, without the 129 tap cells and the fill: 73 flip-flops, 197 other logic cells, 78 inverters, 10 clock buffers and 6 clock inverters of the tree, and 20 buffers that the flow added at the ports and in repair_design. ORFS reports 4,438 um^2 with the taps, 48% of the core. repair_timing found no setup or hold violation at the floorplan, after the tree or after global routing. The flow's own final report, with the kit's nominal RCX rules, gave 23.775 ns and 0.160 ns, within 25 ps of these figures. Every run gave the same figures, and the first and the last the same routed database (5_2_route.odb).

Five runs on 2 cores took 94 s to 121 s of wall time, the `signoff sim` runs 96 s to 121 s. In the last of them the ORFS steps took 84 s (detailed routing 41 s, global routing 22 s) and the timing session about 1 s, and the rest went to make and to ORFS's set-up of each stage.

### Failures met on the way

No flow step failed, and no figure missed its row in the runs made here. The checks of the script were run on a scratch copy of flow/ and rtl/, most of them on the ORFS results of a finished run with one file broken, and each ended with a non-zero exit and nothing on stdout:

| Case | Message |
|---|---|
| openroad off the PATH | missing tool: openroad |
| a misspelt signal in the RTL | stage synth failed (slang: design elaboration failed) |
| a Liberty name in config.mk that the kit lacks | missing Liberty |
| 6_final.odb removed | no 6_final.odb |
| 5_route_drc.rpt removed | no detailed-route report |
| the metric in 5_2_route.json raised to 2 errors | route report counts 0 violations, metrics 2 |
| a hold slack of 1e30 or Inf | no hold path is timed at fast |
| a hold slack of NaN | floating point value is Not a Number |
| one loaded net more than the SPEF holds | decimator_slow.spef holds 438 nets of the 439 with a load |

The violations are counted twice, in 5_route_drc.rpt and in the metric detailedroute__route__drc_errors, and the two must agree. A probe run of one detailed-route iteration on 5_1_grt.odb, outside the flow, wrote 36 "violation type:" entries, the same as the metric of that iteration.

## Planted SNDR fault

The planted fault tests/faults/ota_tail_eighth.patch leaves the OTA's tail source MP5 with 2 of its 16 fingers, in both views. In layout/ota.py only the first tail pair of the lower MPD/MP5 row reaches the tail bus, and the drain strips of the other 14 tail fingers are drawn on VDD, so those fingers carry no current. A row without a tail strip gets no tail bus, and the tail riser ends at the highest bus that is drawn. In spice/ota.spice MP5 becomes 56/8, and the 14 idle fingers are one 392/8 device with drain, source and body on VDD and its gate on vbp, so that netgen matches. An operating point of the ota_ac deck at tt, run in ngspice on each extracted netlist, gave 1.52 uA in one 28 um tail finger with and without the fault, so the tail carries about 3.0 uA under the fault against 24.2 uA without it. A gain slip costs no SNDR in a first-order loop, so this fault acts through slewing. Its entry ota_tail_eighth in signoff/sibtel.toml expected the row sndr to catch it, and the model's figures under it are given at the end of this section. Since the integrator was drawn it names the integrator's settling row instead (integrator and multiplexer layout, the tail fault on the drawn integrator).

The patch was applied by `git apply` to a fresh clone of commit 1c3541d, and every patched figure below was run there. The clean figures come from the same commit without the patch. Under the patch, `make layout` and `signoff run signoff/ota.toml -j 2` passed DRC in the KLayout deck and in Magic's full rules, LVS (18 devices and 6 ports match) and extraction, and the planted dropped via was still caught. The DC gain row on the drawn OTA missed at ff_hot with 57.8 dB, and gave 69.9, 70.3 and 68.3 dB at tt, ss_cold and ss_hot. The table gives `signoff sim signoff/sibtel.toml ota_ac --corner C` and `signoff sim signoff/sibtel.toml settle --corner C` at each corner, with the patch and on the clean tree. Every run printed all its figures, and the operating point of ota_ac stayed within 20 mV of VCM at every corner, so no gentler slip was needed.

| Corner | Tree | DC gain (dB) | Unity-gain frequency (MHz) | Phase margin (deg) | VO at the operating point (V) | Settling to 1% (ns) |
|---|---|---|---|---|---|---|
| tt | patched | 69.9 | 9.17 | 79.8 | 0.7047 | 137.4 |
| tt | clean | 72.9 | 74.5 | 71.2 | 0.7004 | 21.0 |
| ss_cold | patched | 70.3 | 9.19 | 84.2 | 0.7039 | 156.7 |
| ss_cold | clean | 73.7 | 114.3 | 74.5 | 0.7002 | 24.4 |
| ss_hot | patched | 68.3 | 7.30 | 80.0 | 0.7057 | 170.4 |
| ss_hot | clean | 71.7 | 59.0 | 77.5 | 0.7005 | 33.4 |
| ff_hot | patched | 57.8 | 9.29 | 74.4 | 0.7109 | 121.6 |
| ff_hot | clean | 67.1 | 59.7 | 63.0 | 0.7011 | 20.9 |

The slopes below were taken from the settle.txt of the same settle runs, with VO interpolated onto a 50 ps grid, over the four long phi2 steps of 0.36 to 0.43 V. The steepest 2 ns slope of the whole phase always falls in the first 1.2 ns after PHI2D rises, where the DAC edge kicks VO through Cs and CI, so it is much the same with and without the fault. The slope over 2 ns centred where VO crosses the middle of its step shows the slewing.

| Corner | Tree | Steepest over the phase (V/us) | At the middle, up steps (V/us) | At the middle, down steps (V/us) |
|---|---|---|---|---|
| tt | patched | 116 | 4.2 to 4.4 | 4.7 |
| tt | clean | 166 | 88 to 91 | 26 |
| ss_hot | patched | 113 | 3.7 to 3.8 | 4.0 |
| ss_hot | clean | 113 | 73 to 74 | 38 |

At ss_cold and ff_hot the patched tree gave 3.8 to 4.0 and 4.9 to 5.6 V/us at the middle, against 37 to 95 and 31 to 67 V/us on the clean tree. From 10 ns into the phase on, the steepest patched slope at tt is 9.8 to 10.2 V/us, at 14 to 18 ns.

`signoff sim signoff/sibtel.toml modulator --corner tt -j 2` under the patch completed with a density of 0.633 (81 ones in 128 clocks), 0.625 to 0.633 over its 5 mismatch samples, and 0.231 mW, so the density, first-bit and DAC overlap rows stay met.

In the final `.ci/run` (commit d1ce0b9) signoff applied the patch to a copy, ran `make layout` and reran the sndr row at every corner, and the fault was caught by spec:sndr. The model bench under it gave these figures, against 47.1 to 47.8 dB on the clean tree.

| Corner | Slew rate | tau | Settling to 1% | sndr_db |
|---|---|---|---|---|
| tt | 4.02 V/us | 24.4 ns | 137.4 ns | 40.16 dB |
| ss_cold | 3.94 V/us | 26.6 ns | 156.7 ns | 38.24 dB |
| ss_hot | 3.55 V/us | 31.0 ns | 170.4 ns | 33.85 dB |
| ff_hot | 4.67 V/us | 21.7 ns | 121.6 ns | 41.76 dB |

The first catch attempt failed. With the slew rate read as the steepest 2 ns slope 3 ns after the phi2d edge, the model bench on a patched scratch clone gave 9.9 V/us and 44.67 dB at tt, over the limit, so the fault was not caught there. The slow OTA's recovery from the DAC edge's kick lasts past that hold-off. The 20% to 80% rise now read instead gives 4.0 V/us, the slope that the fault's own notes above measure at the middle of the step. Under the fault the model is pessimistic: for the 0.39 V up step at tt it leaves 0.21 V unmoved at the end of a 45.8 ns phase, where the transistors leave 0.12 V, because the model has no term for the fast part of the step that the DAC edge gives by charge sharing. On the clean tree every step settles within the phase, so the clean figures do not rest on that term.

## Input multiplexer

The block mux (spice/mux.spice) joins one of VIN0 to VIN3 to MUXO through four lvt transmission gates, each an nfet_01v8_lvt of 11/0.15 and a pfet_01v8_lvt of 30/0.35 with its n-well on VDD. SEL1 and SEL0 are buffered into both polarities, and each channel has a NAND3 of its two select literals and an interlock, followed by an inverter. The interlock of a channel is the NOR3 of the other three channels' nfet gates. When the code changes, the old channel's pfet gate rises, its nfet gate falls one inverter later, and only then does the new channel's interlock rise, so the new pfet gate falls and the new nfet gate rises after the old gate is off (break before make).

### Sizing of the gates

The gate is weakest near 0.85 V at ss_cold, where the nfet is cut off by its source-to-body voltage and the pfet has little VSG. There the nfet alone gives 3.06 kOhm and the pfet alone 1.27 kOhm. The switch_ron bench sweeps channel 0 of the whole block with the other channels on MUXO, so that their off gates carry no current.

| Corner | Largest Ron of a mux gate, 0.3 V to 1.1 V | Ron at 0.7 V | S1 (switch_tg) for comparison |
|---|---|---|---|
| tt | 260 Ohm | 125 Ohm | 177 Ohm |
| ss_cold | 898 Ohm | 276 Ohm | 610 Ohm |
| ss_hot | 427 Ohm | 282 Ohm | 291 Ohm |
| ff_hot | 146 Ohm | 106 Ohm | 100 Ohm |

These come from `signoff sim signoff/sibtel.toml switch_ron --corner C --out build/sim/switch_ron-C -j 1` on commit 7e78c8d (ss_cold is also `make ron`). The row mux_on_resistance (at most 1 kOhm) is met at every corner, so it runs at every corner.

The capacitance that each device puts on MUXO was taken at 1 MHz in scratch ngspice decks on the kit header that signoff wrote for the switch_ron run at ss_cold, with MUXO held at 0.7 V, the off channels at 0.3 V (nfet) and 1.1 V (pfet), and VDD or MUXO driven in turn. Those decks were not kept.

| Device and state, ss_cold | Capacitance on MUXO | Of which from VDD |
|---|---|---|
| nfet 11/0.15, off | 7.7 fF | none |
| pfet 30/0.35, off (gate overlap and n-well junction) | 12.8 fF | 12.8 fF |
| nfet 11/0.15, on, both terminals | 13.0 fF | 7.5 fF (its gate) |
| pfet 30/0.35, on, both terminals | 15.6 fF | 12.6 fF (its n-well) |
| whole block, channel 0 on | 93.8 fF | 58.5 fF |

VDD reaches MUXO at about 1.70 fF per um of pfet width (three off gates and the on gate's well) and 0.68 fF per um of nfet width. Scaling one sweep of each device by its width, 15/27 and 17/26 reach the same 896 to 898 Ohm at ss_cold with 56 fF from VDD. That saves only 2.5 fF, while each um of extra nfet width adds about 2 fF of off-gate junction on MUXO. The gate therefore stays at 11/30, which leaves 10% of the 1 kOhm limit for layout. Its 58.5 fF from VDD is well inside the 0.2 pF that the phi1 budget expects for the mux and S1 together.

### Select bench

The mux_select bench feeds 0.3, 0.55, 0.85 and 1.1 V to channels 0 to 3, each through 10 kOhm, and loads MUXO with 10 fF of wire and S1 held closed onto the 0.5 pF MIM capacitor. SEL1 and SEL0 come through 50 Ohm with 200 ps edges and step through the codes 00, 01, 11, 10, 00, 11, 00, 01, 10, 01, 10, 100 ns each. Two of the changes from 01 to 10 have SEL1 leading SEL0 by 5 ns (through 11) and trailing it by 5 ns (through 00), and the others change one select or both at once. The step is capped at 10 ps for the whole 1.1 us run. MUXO is read 2 ns before each change against the selected source (limit 3 mV). A channel counts as on while its nfet gate is above VDD/2 or its pfet gate is below VDD/2. The leakage figure comes from eight operating points, each channel in turn at 0.3 V with the others at 1.1 V and at 1.1 V with the others at 0.3 V.

| Corner | wrong_codes | overlaps | Fewest channels on at once | Largest settled error | leakage_error_mv | Run time |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0 | 0.028 mV | 0.000084 mV | 31 s |
| ss_cold | 0 | 0 | 0 | 0.056 mV | 0.000072 mV | 30 s |
| ss_hot | 0 | 0 | 0 | 0.085 mV | 0.0063 mV | 32 s |
| ff_hot | 0 | 0 | 0 | 0.019 mV | 0.0069 mV | 31 s |
| ff_hot at 1.62 V | 0 | 0 | 0 | 0.024 mV | 0.0081 mV | |
| ss_cold at 1.98 V | 0 | 0 | 0 | 0.040 mV | 0.000097 mV | |

The rows come from `signoff sim signoff/sibtel.toml mux_select --corner C --out build/sim/mux_select-C -j 1`, and the two crossings from the same command with `--at vdd=1.62` at ff_hot and `--at vdd=1.98` at ss_cold, all on commit 7e78c8d. The rows mux_select_codes, mux_select_overlap and mux_leakage are met at every corner and at both crossings. The leakage error is the same on every channel to four digits, because the block is symmetric and the three off channels always sit at one level. At 125 C it is 0.6 to 0.7 nA through the 10 kOhm source.

A skew sweep was also run outside the bench, in scratch decks on the same netlist with six changes of both selects (01 to 10, 10 to 01, 00 to 11 and back), SEL1 moved against SEL0. From -300 ps to 300 ps in 10 ps steps and at 1 ns and 5 ns either way, at ff_hot and ss_cold, no moment had two channels on, and at tt the steps of -5 ns to 5 ns gave none either. The plain decoder of the planted fault gave 4 to 9 overlaps over the same six changes at tt.

### Planted fault

tests/faults/mux_no_break.patch removes the four NOR3 interlocks and ties the interlock input of each NAND3 to VDD, so each channel is decoded from its select literals alone. The patch was applied with `git apply` to a detached scratch worktree of commit 7e78c8d, and `signoff sim signoff/sibtel.toml mux_select --corner C --out build/sim/mux_select-C -j 1` was run there at each corner. The scratch worktree was then removed.

| Corner | overlaps with the fault | Fewest channels on at once | wrong_codes | leakage_error_mv |
|---|---|---|---|---|
| tt | 12 | 1 | 0 | 0.000084 mV |
| ss_cold | 12 | 1 | 0 | 0.000072 mV |
| ss_hot | 12 | 1 | 0 | 0.0063 mV |
| ff_hot | 12 | 1 | 0 | 0.0069 mV |

The bench changes the code twelve times, and the plain decoder joins two channels at every change, so the fault is caught by mux_select_overlap at every corner. In the `.ci/run`s of commits d34388a, 614c1a1 and ce82b66, signoff applied the patch to a copy and caught it by spec:mux_select_overlap with 12 overlaps at every corner.

### Failures met on the way

| Seen | Cause | Fix |
|---|---|---|
| switch_ron stopped with "unknown subckt" for a mux_gate instance | signoff includes only the cells that a deck names, and mux_gate lives inside the file of the cell mux | the bench instantiates the whole mux with SEL1 and SEL0 low and the other three channels on MUXO |

## The adc level and its benches

spice/adc.spice holds the level adc, which places the mux in front of the modulator's input switch S1 with a 10 fF wire estimate on MUXO. As in spice/modulator.spice, adc_open leaves the loop open (the DAC on BITIN, the comparator on BITOUT) and adc closes it. The level has the modulator's pins less VIN, with VIN0 to VIN3, SEL1 and SEL0 added. Both benches take the channel from the deck parameter `channel` (default 0) and drive SEL1 and SEL0 from it through 50 Ohm. Every channel is fed through the deck parameter `rsource` (default 10000 Ohm). The selected channel sits at 0.8 V, and the others sit at 0.3 V, 1.1 V, 0.3 V and 1.1 V by channel number, so both ends of full scale are among the unselected channels at channel 0 and at channel 3.

Every figure below comes from the commit that added the benches, 1719848, with the OTA extracted from build/layout/ota.gds and the other blocks on their schematics. Runs were made one bench and one corner at a time with `-j 1`.

### Supply rejection of the multiplexer

mux_psrr holds CLK low through 50 Ohm, so the clock generator holds phi1 from the perturbed VDD, with S1 and S2 closed and RST_N released. BIT is 0 from the bench. The synchroniser's slave nodes are held through 1 kOhm as in the psrr bench, and at tt the master nodes sat at 1.8 V and the slave nodes within 1 uV of 0 V, so the holds agree with the latches and carry no current. Because S4 is open in phi1 and nothing else holds the virtual ground, the 20 MOhm across CI of the psrr bench sets the OTA's operating point here too. The deck prints RSTI, BLANK, PHI1R, PHI1D and PHI2, and writes its operating point only when RSTI, BLANK and PHI2 are under 10% of VDD and PHI1R and PHI1D are over 90%. The post step refuses any figure when the sampled voltage (the bottom plate less the top plate of Cs) is more than 20 mV from the selected source less VCM, or when |H_in| at 80 kHz is more than 5% from 1.

`signoff sim signoff/sibtel.toml mux_psrr --corner C`, at channel 0:

| Corner | Rejection at 80 kHz | Rejection at 5 MHz | Sampled voltage less expected | VO |
|---|---|---|---|---|
| tt | 61.06 dB | 25.15 dB | 0.000 mV | 0.7004 V |
| ss_cold | 61.09 dB | 25.18 dB | 0.000 mV | 0.7003 V |
| ss_hot | 59.97 dB | 24.06 dB | -0.008 mV | 0.7027 V |
| ff_hot | 61.33 dB | 25.42 dB | -0.008 mV | 0.7033 V |

The row mux_supply_rejection (at least 45 dB) is met at every corner. The budget expected about 58 dB at 80 kHz and 23 dB at 5 MHz for 0.2 pF from VDD. At 59.97 dB through the 11.6 kOhm of the budget, the worst corner corresponds to about 0.17 pF. With `--at channel=3` at tt the deck decoded channel 3 and gave the same 61.06 dB, because the four gates are identical.

The crossings were run once outside CI. `signoff sim signoff/sibtel.toml mux_psrr --corner ff_hot --at vdd=1.62` gave 60.66 dB at 80 kHz and 24.75 dB at 5 MHz. `signoff sim signoff/sibtel.toml mux_psrr --corner ss_cold --at vdd=1.98` gave 62.18 dB and 26.27 dB. Both operating points passed their check.

### Density through the multiplexer and the phi1 residue

The adc bench is the modulator bench (same clock, reset, references and 13.4 us run) with the adc level in place of the modulator. It prints the density and DAC overlap through the modulator's own post step and power_mw over the 128 counted clocks. It also prints the residue of the sampled voltage at the end of phi1.

S2 is driven by PHI1R and S1 by PHI1D and PHI1DB. S2 opens first, so the charge on Cs is fixed when PHI1R falls. The sampled voltage v = bp - tp is therefore taken where PHI1R falls through 90% of VDD, ahead of S2's own charge injection. VDAC[n-1] is the bottom plate where PHI2D falls through 90% of VDD at the end of the phi2 before it. Over the 128 phi1 samples that follow the forced first phi2 and the phi2s of bits 1 to 127, sibtel/residue.py fits

    v[n] - (VIN - VCM) = e (VDAC[n-1] - VIN) + c

and prints e as `residue` and c as `residue_offset_mv`. An up step is one where the bottom plate rises from VREFN to VIN. With a DC input the steps fall into two clusters (0.5 V up and 0.3 V down), so the fit cannot tell a DC error from a residue that differs by direction. The bench therefore also prints `residue_up` and `residue_down`, each fitted through the origin for its own direction, in which c shows as c divided by that step. `phi1_window_ns` is the time from PHI1D rising to the sample, and `phi1_tau_ns` is the single time constant that leaves the residue e in that window.

`signoff sim signoff/sibtel.toml adc --corner C` runs channels 0 and 3 in turn. The figures of channel 3 agree with those of channel 0 to within 0.01% of residue and 2 uW.

| Corner | Density (ones) | Power | Residue | c | Up | Down | Window | Time constant |
|---|---|---|---|---|---|---|---|---|
| tt | 0.633 (81) | 0.269 mW | 0.57% | 0.32 mV | 0.51% | 0.67% | 45.9 ns | 8.9 ns |
| ss_cold | 0.633 (81) | 0.236 mW | 1.34% | 0.46 mV | 1.25% | 1.48% | 44.6 ns | 10.3 ns |
| ss_hot | 0.633 (81) | 0.236 mW | 1.71% | -0.28 mV | 1.77% | 1.63% | 44.5 ns | 10.9 ns |
| ff_hot | 0.633 (81) | 0.359 mW | 0.39% | 0.21 mV | 0.35% | 0.46% | 46.5 ns | 8.4 ns |

The row density_mux (0.595 to 0.655) is met at channels 0 and 3 at every corner, with the same 81 ones that the modulator bench counts. The DAC overlap is 0 and the first bit is 0 in every run.

At ss_cold the equivalent phi1 time constant is 10.3 ns against the budget's 12 ns, and the residue is 1.34% against its 2.6%. ss_hot is the worst corner, with 10.9 ns and 1.71%. Part of each step is covered at once by charge sharing. The pins and MUXO hold VIN between samples, so within 2 ns of S1 closing the sampled voltage has covered 20% of an up step and 35% of a down step at ss_cold. The time constant is therefore an equivalent figure, not the pole of one network. In the tt waveform both plates of Cs zigzag together by about 4 mV from one time step to the next through the middle of phi1, while bp - tp stays smooth. This looks like the trapezoidal method's ringing on a node with no DC path of its own, and it cancels in the sampled voltage.

`signoff sim signoff/sibtel.toml adc --corner tt --at rsource=20000,100000` ran both channels at each resistance once, outside CI. The residue grows with the source resistance, and the density does not move, as the budget's argument expects for a linear residue.

| Source | Residue | c | Up | Down | Time constant | Density |
|---|---|---|---|---|---|---|
| 10 kOhm | 0.57% | 0.32 mV | 0.51% | 0.67% | 8.9 ns | 0.633 |
| 20 kOhm | 5.43% | 1.46 mV | 5.14% | 5.88% | 15.8 ns | 0.633 |
| 100 kOhm | 37.70% | -0.88 mV | 37.87% | 37.42% | 47.0 ns | 0.633 |

No run missed a row, and no design change was needed. One mistake was caught while the measurement was being written. PHI1R falls just after the forced first phi2's CLK edge, at the end of the phi1 that follows reset, and no phi2 precedes that phi1. Samples are therefore anchored on the phi2 before each one, not on the CLK edges, and a phi1 without exactly one phi2 before it stops the measurement.

### Integrator and multiplexer layout

layout/integrator.py places the OTA's cell from layout/ota.py at the right and draws Cs, CI (two units with one bottom plate), S1 to S4, the reset switch and their wires to its left, into build/layout/integrator.gds. layout/mux.py draws the four channel gates with their decoder into build/layout/mux.gds. Both use the shared primitives of layout/primitives.py. `make layout` draws all three cells.

### Integrator floor plan

Cs, CI1 and CI2 sit in one row to the left of the OTA, with Cs outermost. S2, both halves of S4 and the reset switch sit in one row under the capacitors, with their gate lines (PHI1R, PHI2, PHI2X, RSTI) on metal2 running straight down to the bottom edge, away from the plates. tp and VG leave that row upwards on metal2 buses and metal4 straps to the top plates, and VG runs on metal4 from CI2 to a via stack that lands on the OTA's INN. S1 and S3 sit at the top left, with VIN, VDAC, their four clocks and VDD on the left edge, at least 18.4 um from tp and VG. VO runs on metal4 from the OTA's output to a tab on the CI bottom plate.

The quiet nets are shielded on every side that a neighbour could reach. VSS metal3 covers the switch row, VSS metal4 surrounds every quiet metal4 shape at 0.5 um, and a VSS metal5 cover lies over the plates, the straps and the OTA's INN region. A VSS metal2 guard runs above the VG bus. No clock wire crosses VG or tp on any layer. The clocks come nearest only at each switch's own gate. The metal5 cover adds 35.9 fF from VG and 17.3 fF from tp to VSS (from a Magic extraction without it). The total wiring capacitance is 107 fF on VG and 49 fF on tp.

### Coupling onto the virtual ground

The nets that sit at VDD or VBP in the held phi2 were taken from the psrr bench's operating point. The bench writes every node of that point into psrr_nodes.raw. scripts/coupling.py maps each port of the extracted integrator to the bench's node through the modulator's XINT line, and each inner net to the integrator's own node. It then adds up the capacitors of build/extracted/integrator.spice between VG or tp and every net at or above 0.9 VDD or within 20 mV of VBP. A net with no voltage in the operating point would be counted, but none occurred. `make coupling` runs it on the schematic psrr run at ff_hot (`signoff sim signoff/sibtel.toml psrr --corner ff_hot --schematic --out build/coupling`), so the sum comes before any extracted psrr run.

The first run, on the layout with S4 at 0.8 um and 6 um (commit c20b990), gave 0.0569 fF and was recorded before any psrr run on the extracted integrator. The run on the final layout, with S4 at 0.9 um and 6 um, gave 0.0564 fF against the 0.3 fF budget:

| Quiet net | Net | Held phi2 | Coupling (fF) |
|---|---|---|---|
| tp | PHI2 | 1.98 V | 0.0228 |
| VG | VDD (with every n-well) | 1.98 V | 0.0156 |
| VG | xota_vbp | 1.617 V | 0.0095 |
| VG | PHI2 | 1.98 V | 0.0084 |
| | | sum | 0.0564 |

PHI2D, PHI1DB and the other clocks couple nothing onto either net. Three clock nets that are low in the held phi2 do couple: PHI2X (0.0762 fF onto tp, 0.0702 fF onto VG), PHI1R (0.0122 fF onto tp) and RSTI (0.0058 fF onto VG). Even with those counted, the sum is 0.221 fF. Most of the coupling lies in the switch row itself, between each switch's own gate and its source and drain contacts. A first version of the row had metal1 strips along the gate edges and gate contacts facing the strip ends, and gave 0.677 fF, 0.53 fF of it from PHI2X. The switches were then redrawn with li-only strips, metal1 pads past the gate ends, and gate bars 0.5 um from the diffusion, contacted at their ends.

### Multiplexer floor plan

The sixteen logic gates of the decoder stand in one row along the top, over a channel of metal1 tracks, one for each net, and every gate pin drops to its track on metal2. The four channel gates are stacked below the right end of the decoder, apart from the logic, channel 0 on top. Each has its nfet (two 5.5 um fingers) beside its pfet (ten 3 um fingers of 0.35 um), the pfets in one n-well tapped to VDD. The enables come down on metal3 from gaps left in the logic row. VIN0 to VIN3 enter on metal2 at the left edge, MUXO leaves on a metal3 pin on the right edge, which faces the integrator's S1, and SEL1 and SEL0 enter at the top. The cell is 34.92 um by 41.38 um, 1,445 um^2.

### Failures met on the way

| Check | Seen | Cause | Fix |
|---|---|---|---|
| KLayout npc.2 | one spacing of 0.09 um at the S1 and S3 nfets | the npc of two gate bars stood apart | one npc bridge over both |
| KLayout ct.4 | 18 mcons outside li | the Row primitive's mcon column, at a pitch of 0.36 um against the licon column's 0.34 um, overran its li for some finger widths (3.53 to 3.685 um, 4 um and other ranges), and S1 had 4 um fingers | at first, two 8 um fingers for each transmission gate's nfet. In the design review of the change the primitive itself was fixed: its li now covers both columns, tests/test_primitives.py checks widths in those ranges (four of its seven cases failed on the old primitive), and the three GDS came out identical, since no drawn row has such a width |
| Coupling sum | 0.677 fF from the listed nets, 0.53 fF of it PHI2X | metal1 strips beside the switch gates and gate contacts facing the strip ends | switches with li-only strips, metal1 pads past the gate ends and gate bars 0.5 um away (the Switch class of layout/integrator.py) |
| Magic extraction, a trial outside signoff | the switch gates came out as floating nets | the poly tie to the gate bar had the wrong sign of offset | fixed before any signoff run |
| mux_on_resistance | 1064.6 Ohm at ss_cold on the extracted multiplexer, against 897.7 Ohm on the schematic and a limit of 1000 Ohm | the nfet was drawn as four 2.75 um fingers, and the kit's lvt models are binned by finger width, where the narrow bins are weaker. On the schematic with its devices split the same way, `signoff sim signoff/sibtel.toml switch_ron --corner ss_cold --schematic` gave the same 1064.6 Ohm, and 918.1 Ohm with two 5.5 um nfet fingers | two 5.5 um fingers, and the schematics of the channel gate and of S1 and S3 now list the fingers that are drawn (S1 and S3 go from 610.0 to 622.8 Ohm at ss_cold) |
| LVS of the multiplexer | VIN0, VIN1 and MUXO shorted | the taller nfet fingers reached the pfet's gate line where it runs left to its enable | the nfet is aligned with the top of the pfet and grows downwards, with its own substrate tap below it |
| Datasheet curves | after the final CI run the decoder curve was titled "schematic" and the rejection curve "extracted layout of the OTA", while both runs held the extracted multiplexer and integrator | the titles were fixed strings in doc/plots/datasheet.py, written when only the OTA was drawn | the titles name the extracted blocks, and the curves were redrawn from that run |
| Source sweep | the adc deck ran twice at each source: in the adc bench at R, and inside the model bench at the deck's own 10 kOhm, whose figures the sweep did not use | the model bench took to running the adc deck for sndr_adc, while the sweep still handed it the adc bench's residue through `--at source_residue` | the model bench passes the sweep's channel, rsource and vin to its adc deck, and the sweep takes the density, residue and SNDR from that one run (Largest source resistance, below) |
| Source sweep at tt | the first tt sweep on the drawn blocks stopped part way | the machine was shut down under it | run again (Sweeps on the drawn integrator and multiplexer, below) |

Both DRC decks, LVS and the extraction of the multiplexer passed on its first drawing. No tool fault was met in DRC, LVS or extraction.

### Settling fit and the drawn input switch

On the first model run with the extracted integrator, the model bench read a settling time constant of 87.5 ns at tt where the other steps gave 5.0 to 5.3 ns, and model_tracks_integrator failed with 149.9 mV. The settle bench steps VIN by 0.8 V in 0.2 ns 40 ns before the end of a long phi2, while S1 is open. The drawn S1 passes that step through its off capacitance as a kick of 1.04 mV on VO, and the fit, which reads the last exits of 16, 4 and 1 mV, took the kick as the end of the tail. The bench now ramps VIN over 20 ns. The fit then gave 5.13 ns for that step, and the settling figures at tt and ss_hot (22.91 ns and 37.30 ns with S4 at 0.8 um) were unchanged.

### S4 and the margin at ff_hot

The design review's target is 47 dB of 80 kHz supply rejection at every corner (M-1). The largest VDD path into the virtual ground is the gate of S4's narrow half, which is held at VDD through all of phi2. Each attempt changed the two halves of S4 and was run with the psrr bench at ff_hot, settle at ss_hot and supply_step at ss_cold in the same step (`signoff sim signoff/sibtel.toml BENCH --corner C` on scratch copies of the tree taken between commits bd3c51a and af80f66; the commit of each copy was not recorded with its runs). The first set ran with the integrator on its schematic and the OTA extracted:

| Narrow half | Boost half | psrr at ff_hot | settle at ss_hot | Clocked rejection at ss_cold |
|---|---|---|---|---|
| 1 um | 8 um | 46.45 dB | 32.86 ns | 51.44 dB |
| 0.8 um | 8 um | 47.68 dB | 34.09 ns | 47.29 dB |
| 0.8 um | 6 um | 47.68 dB | 34.72 ns | 49.21 dB |
| 0.7 um | 8 um | 48.36 dB | 35.12 ns | 44.84 dB |
| 0.7 um | 6 um | 48.36 dB | 35.84 ns | 47.09 dB |
| 0.7 um | 4 um | 48.36 dB | 37.09 ns | 49.90 dB |
| 0.6 um | 8 um | 49.07 dB | 36.64 ns | 41.44 dB |
| 0.6 um | 6 um | 49.08 dB | 37.47 ns | 43.55 dB |
| 0.6 um | 4 um | 49.08 dB | 39.00 ns | 46.39 dB |
| 0.6 um | 12 um | 49.07 dB | 35.60 ns | 38.62 dB |
| 0.5 um | 8 um | 49.84 dB | 39.20 ns | |
| 0.42 um | 8 um | 50.49 dB | 42.78 ns | |

The rejection follows the narrow half alone, about 0.7 dB for each 0.1 um. The clocked supply rejection at ss_cold falls as the narrow half narrows and as the boost half widens. The boost half's gate charge returns at its turn-off only while the narrow half joins the plates, and at ss_cold a narrow half under 0.8 um no longer finishes that within phi2, so the part of that charge that depends on VDD stays on CI. Settling at ss_hot slows as the narrow half narrows, because it finishes the transfer after the boost pulse. 0.5 um and under miss the settling row, and 0.7 um with 8 um misses the clocked rejection row.

The second set ran on the extracted integrator, with the model bench at ss_hot added:

| Narrow half | Boost half | psrr at ff_hot | settle at ss_hot | Clocked rejection at ss_cold | model_tracks_integrator at ss_hot |
|---|---|---|---|---|---|
| 1 um | 8 um | 46.77 dB | 34.81 ns | 51.04 dB | 8.04 mV |
| 0.9 um | 8 um | 47.37 dB | 35.46 ns | 49.62 dB | 9.54 mV |
| 0.9 um | 6 um | 47.37 dB | 36.25 ns | 51.45 dB | 9.51 mV |
| 0.8 um | 6 um | 48.00 dB | 37.30 ns | 48.96 dB | 11.66 mV |

At 0.8 um the model's integrator no longer tracks the transistors within 10 mV at ss_hot, because the model has one settling time constant and the narrow half's slow finish after the boost pulse is a second one. S4 is now 0.9 um with a 6 um boost half. It gives 47.37 dB at ff_hot on the extracted integrator, against 46.77 dB for the old sizes, and it keeps every row, but the model's tracking at ss_hot is left with 0.49 mV of its 10 mV.

### Passives crossed with the transistors

psrr and mux_psrr were run once outside CI on the extracted integrator and multiplexer of commit af80f66, with ss devices and low resistors and capacitors at -40 C and 125 C (1.62 V), and with ff devices and high resistors and capacitors at 125 C (1.98 V). The run used a scratch configuration in build/cross with the same cells, layouts, benches and rows as signoff/sibtel.toml and those corners (`signoff sim build/cross/cross.toml psrr mux_psrr`). Both rows held:

| Bench | tt | ss, -40 C, low R and C | ss, 125 C, low R and C | ff, 125 C, high R and C |
|---|---|---|---|---|
| psrr at 80 kHz | 49.96 dB | 49.02 dB | 48.79 dB | 49.60 dB |
| mux_psrr at 80 kHz | 62.05 dB | 62.23 dB | 61.17 dB | 62.26 dB |

### The tail fault on the drawn integrator

The planted fault ota_tail_eighth was aimed at the row sndr. In the first `signoff run signoff/sibtel.toml` on the drawn integrator (commit af80f66, `make signoff JOBS=6`), the model bench under the fault gave 41.15, 27.60 and 34.38 dB at tt, ss_cold and ss_hot, under the 44 dB limit, but at ff_hot it stopped with "VO leaves VCM +/- 0.4 V, so the integrator is not held". In the supply_step deck, which the model bench runs for the OTA's offset, VO rose from 0.701 V to 1.100 V in 7.5 us under the fault, against 0.701 V to 0.774 V on the clean tree. With VIN held at VREFN each phi2 moves Cs times VG - VCM onto CI, so the larger offset of the faulted OTA walks VO out of the window in which the bench can read the offset. signoff counts a bench that stops as no catch, so the fault was not caught.

The fault now names the project row integrator_settling_drawn, the settling of the extracted integrator, which the slewing tail fails directly, and which is a bench of 20 s a corner against the model's several minutes. On a scratch copy of the tree with the patch applied and the layouts redrawn, `signoff sim signoff/sibtel.toml settle` gave 139.6, 170.9, 173.8 and 124.2 ns at tt, ss_cold, ss_hot and ff_hot, against 40 ns. The SNDR figures above are the record of the SNDR row under the fault at the three corners where the model bench could run. A gentler fault for the SNDR row, the tail at a quarter of its width (4 of 16 fingers, in both views), was run once with the model bench at every corner on a scratch copy (`signoff sim signoff/sibtel.toml model`). It ran at every corner but left sndr at 45.48 dB at worst (ss_cold), over the limit, while model_tracks_integrator failed with 123 to 549 mV. Neither size both stops short of the bench's window and fails the SNDR row, so no planted fault in CI now shows the SNDR row itself catching a slewing OTA.

## Run times

| Bench | Corner | Wall time, one core |
|---|---|---|
| mux_psrr | each corner | 5 to 11 s |
| adc, channels 0 and 3 in turn | each corner | 4 min 17 s to 4 min 48 s |
| adc, both channels at 20 kOhm and 100 kOhm | tt | 8 min 52 s |

### Channel sources shared

The adc and mux_psrr decks first wrote out the same four channel sources, their source resistors and the static select. They now include benches/channels.spice. Rerun after that change with `signoff sim signoff/sibtel.toml BENCH --corner C`, mux_psrr gave 59.966 dB and 24.059 dB at ss_hot and 61.061 dB and 25.145 dB at tt with channel 3, and adc at tt with channel 3 gave a density of 0.633, 0.26872 mW and a residue of 0.0057161, as in the CI run of d34388a.

## Largest source resistance

A source of resistance R on the selected channel charges Cs through the mux and S1 during phi1, and the part of the step that has not settled when S1 opens stays on Cs. The sampled input is then VIN[n] + e (VDAC[n-1] - VIN[n]), where VDAC[n-1] is the reference of the previous phi2 and e is the residue that the adc bench prints. The model carries this as its source term (source_sampled in sibtel/model.py), with e in Parameters.source_residue. Because e defaults to 0, the sndr row and the error budget are unchanged, and Terms.none() still gives the ideal loop. Phi2 0 follows a whole phi1 after reset in which Cs only samples the input, so that phase carries no earlier reference and samples VIN itself.

With the term the loop becomes VO[n+1] = VO[n] + a ((1 - e) VIN[n] + e VDAC[n-1] - VDAC[n]). Its noise transfer is (1 - z^-1) / (1 - e z^-2), while the signal keeps a gain of 1 at DC. In-band quantization noise therefore rises by about 20 log10(1 / (1 - e)), which is 3.1 dB for e = 0.3. Noise injected at the virtual ground, such as kT/C and the OTA's noise, rises by the same factor because it bypasses the source path.

### Model bench

The model bench runs the adc deck at its corner, prints that run's residue and density as adc_residue and adc_density, and gives sndr_adc_db, the worst of the five tones with e at that residue. Every other figure keeps e at 0: the sndr row is the modulator's, and the density, tracking, budget and curve figures are compared with the modulator bench, whose VIN has no multiplexer. `--at channel=C`, `--at rsource=R` and `--at vin=V`, which signoff passes to the command as SIGNOFF_CHANNEL, SIGNOFF_RSOURCE and SIGNOFF_VIN, replace the values that the adc deck's own .param lines give in the bench's copy of the deck, so one model run gives the residue, the density and the SNDR at one source. A setting that does not parse or is not finite, or one that the deck declares no .param for, stops the bench with an error.

At first the bench took e from `--at source_residue=E` (SIGNOFF_SOURCE_RESIDUE) and printed param_source_residue, and the sweep ran the adc bench at each source and then the model with that residue. Once the model bench ran the adc deck itself for sndr_adc, that ran the deck twice at each source, the second time at the deck's own 10 kOhm, whose figures the sweep did not use. The setting was therefore dropped for the adc deck's own settings. The run below was made with it: `signoff sim signoff/sibtel.toml model --corner tt --at source_residue=0.3 -j 2` took 3 min 8 s. It printed param_source_residue = 0.3, so the variable reaches the bench. The figures below come from that run. The density error (0) and the tracking error (2.09 mV) are the same as in the final CI run of d1ce0b9.

| Tone bin | sndr_ideal (dB) | SNDR with e = 0.3 (dB) |
|---|---|---|
| 31 | 46.33 | 40.37 |
| 97 | 46.93 | 36.56 |
| 199 | 46.28 | 45.62 |
| 307 | 48.07 | 44.86 |
| 401 | 52.02 | 46.18 |

The worst tone lost 10.5 dB against the 47.06 dB of the final CI run, which is far more than the 3.1 dB of the linear estimate. The first-order loop's error at -6 dBFS is tonal, so a residue moves its idle tones as well as its noise floor. The sweep therefore runs the model with the residue of each resistance rather than scaling a single figure.

### Tests

tests/test_model.py checks the term against values worked out from the loop's equation above. Three clocks at 0.8 V with e = 0.5 give VO - VCM of 0.25, -0.025 and 0.3 V. e = 0 with every other term on gives the same bits and VO as the loop with the term switched off. The density from reset stays within one count of the ideal loop from 0.3 V to 1.1 V with e = 0.3. The noise test dithers the loop with 40 mV rms of OTA noise, which breaks up its tones, and compares the noise in band at bin 31 over three seeds. It read +3.09 dB for e = 0.3 (3.10 dB due) and a signal change of -0.002 dB, and it allows 0.5 dB either way. A term with e reversed (-2.3 dB) or doubled (+8.0 dB) fails it. A term that takes the current reference in place of the previous one fails the test of the worked values, and a term that scales VIN by (1 - e) fails three tests.

### Sweep

`make sweep-source` runs scripts/sweep_source.py at tt, or at the corner given as CORNER. It first runs the adc bench once at 10 kOhm with the channel at 1.05 V for the residue at the top of the range, and then two benches for each source resistance of 10, 20, 30, 40, 50 and 100 kOhm, one after another:

| Bench | Settings | Figure taken |
|---|---|---|
| adc, once | `--at channel=0 --at rsource=10000 --at vin=1.05` | residue from the run's post.log |
| mux_psrr | `--at rsource=R` | the mux_supply_rejection row (psrr_80k_db) |
| model | `--at channel=0 --at rsource=R` | the sndr_adc row (sndr_db), and adc_density and adc_residue from the run's command.log |

Each run goes to build/sweep_source/CORNER/BENCH-Rk, with signoff's output beside it in BENCH-Rk.log. The rows are read from the run's spec/values.csv, which holds one line a row (row, where, value, unit, netlist), with the corner and the `at` settings in where (for example `tt channel=0 rsource=20000`). A figure without a row, such as the residue, does not appear there, so it is read from the log of the bench's one run folder (post.log of the adc bench's post step, command.log of the model bench), with the reader of printed figures that the datasheet curves use too. Before any run the sweep checks that the adc and mux_psrr decks declare every setting that it passes, with the model bench's own reader of .param lines, and after each adc run that the record's input is the level asked for. A run that measures nothing leaves no line in values.csv and stops the sweep. A missed row still leaves its value, and signoff then exits non-zero, so the sweep goes on. The table is written to build/sweep_source/CORNER/source_sweep.csv after each resistance, and with the bounds and the residues at 0.8 V and 1.05 V to source_sweep.md at the end.

Each bound is the largest R below which every point of the sweep meets the row's limit in signoff/sibtel.limits.toml. It is interpolated on a log axis of R between the last point that meets the limit and the first that misses it. A figure that never misses gives "above 100 kOhm", and one that misses at 10 kOhm gives "below 10 kOhm". The limits are the density window of 0.595 to 0.655, 45 dB of rejection at 80 kHz, and 44 dB of model SNDR, and the smallest of the three bounds is the largest source resistance. `make source-plot` draws doc/plots/source_resistance.png (SNDR and rejection against R with their limits) from the tables at tt and ss_hot, each corner in its own marker and line, or from the CORNER=TABLE pairs given as SWEEPS.

Before the adc and mux_psrr benches existed, `make sweep-source` stopped at its first run with signoff's "there is no bench adc" and exit code 1, and wrote no table.

### Sweep runs

The first whole run, at 10, 20, 50 and 100 kOhm, was started on commit d22bc28, and the commits up to c7568ee, which shared the rejection benches' post step and added the multiplexer curves, landed in the tree while it ran. It put the SNDR bound at 27.4 kOhm, interpolated between 46.49 dB at 20 kOhm and 39.21 dB at 50 kOhm. Because the SNDR is a tonal figure, a crossing interpolated across that wide a gap is coarse, so 30 and 40 kOhm were added to the sweep. A second run on commit d34388a was started at the lowest priority beside the final CI run, and its first adc run did not finish within the bench's 10 minutes, so the sweep stopped with the error "0 lines for row density_mux" and wrote no table. It was run again alone after CI, with `make sweep-source` on commit d34388a, in 48 minutes:

| Source (kOhm) | Density for 0.8 V | Residue | Rejection at 80 kHz (dB) | Model SNDR (dB) |
|---|---|---|---|---|
| 10 | 0.6328 | 0.0057 | 61.06 | 47.36 |
| 20 | 0.6328 | 0.0543 | 55.08 | 46.49 |
| 30 | 0.6328 | 0.1192 | 51.57 | 44.52 |
| 40 | 0.6328 | 0.1784 | 49.08 | 41.63 |
| 50 | 0.6406 | 0.2282 | 47.15 | 39.21 |
| 100 | 0.6328 | 0.3770 | 41.14 | 33.63 |

The points at 10, 20, 50 and 100 kOhm gave the same figures as in the first run. The bounds are above 100 kOhm from the density, 64 kOhm from the rejection and 31.6 kOhm from the model's SNDR, so a channel can take up to 31.6 kOhm at tt. signoff exited with 1 for the model runs at 40, 50 and 100 kOhm and for mux_psrr at 100 kOhm, because the sndr and mux_supply_rejection rows miss there, which is what the sweep looks for. The density at 50 kOhm counts one more one (82 of 128). `make source-plot` drew the curve of that time from this table. The sweep was not run at any other corner then; the runs below, on the drawn blocks, add ss_hot.

### Sweeps on the drawn integrator and multiplexer

The run above used the schematic integrator and multiplexer with wire estimates. With both drawn and extracted, and S4 at 0.9 um and 6 um, the sweep was run again at tt and, for the first time, at ss_hot, where the residue at 10 kOhm is the largest of the four corners. Each ran with `make sweep-source CORNER=C` on commit 485f74e in a worktree of its own, side by side on one core each, from 01:52 to 02:34 (42 minutes each, wall time). An earlier ss_hot run on commit af80f66, whose benches and layouts are the same, had given the same residue, rejection and SNDR at every point; its tt twin was cut off when the machine was shut down. Both were run again on commit 3fdd605, where the sweep takes the density, residue and SNDR from the model bench's own adc run at each source rather than from an adc bench run before it. Every figure of both tables and both residues at 1.05 V came out the same, and the runs, side by side again, took 31 min 53 s and 32 min 4 s of wall time (58 min 41 s and 57 min 58 s of CPU time from `time`). The tables below and the datasheet's are from these runs.

| Source (kOhm) | tt density | tt residue | tt rejection (dB) | tt model SNDR (dB) | ss_hot density | ss_hot residue | ss_hot rejection (dB) | ss_hot model SNDR (dB) |
|---|---|---|---|---|---|---|---|---|
| 10 | 0.6328 | 0.0067 | 62.05 | 47.16 | 0.6328 | 0.0189 | 61.17 | 47.92 |
| 20 | 0.6328 | 0.0600 | 56.07 | 46.88 | 0.6328 | 0.0953 | 55.29 | 45.29 |
| 30 | 0.6328 | 0.1289 | 52.56 | 43.27 | 0.6328 | 0.1748 | 51.81 | 41.64 |
| 40 | 0.6328 | 0.1913 | 50.07 | 40.54 | 0.6250 | 0.2405 | 49.34 | 39.22 |
| 50 | 0.6328 | 0.2429 | 48.14 | 38.78 | 0.6250 | 0.2928 | 47.41 | 36.64 |
| 100 | 0.6328 | 0.3952 | 42.12 | 32.66 | 0.6172 | 0.4370 | 41.42 | 31.79 |

The bounds at tt are above 100 kOhm from the density, 71.8 kOhm from the rejection and 27.6 kOhm from the SNDR, and at ss_hot above 100 kOhm, 66.1 kOhm and 23.1 kOhm. The tt bound fell from 31.6 kOhm on the schematic blocks to 27.6 kOhm. With the drawn blocks the residue at 10 kOhm rose from 0.57% to 0.67% and at 30 kOhm from 11.9% to 12.9%, where the SNDR fell from 44.52 dB to 43.27 dB. The rejection rose by about 1 dB at every point. Which parts of the drawn blocks move the residue and the rejection was not separated. At each corner the sweep also ran the adc bench at 10 kOhm with the channel at 1.05 V: its residue was 0.0081 at tt and 0.0214 at ss_hot, 1.2 and 1.13 times the 0.8 V figures. The smaller ratio at ss_hot than the 1.6 seen once at ss_cold on another channel before the layout was not followed up. signoff exited with 1 for the 1.05 V runs, whose density row is for 0.8 V (0.9453 at tt and 0.9375 at ss_hot, the right density for 1.05 V), for the model at 30, 40, 50 and 100 kOhm and for mux_psrr at 100 kOhm, which is what the sweep looks for. ss_cold and ff_hot were not swept. `make source-plot` drew doc/plots/source_resistance.png from the two tables.

### Failures met on the way

| Seen | Cause | Fix |
|---|---|---|
| a first trial of the noise check, on the ideal loop without dither, moved the in-band noise by -5 to +10 dB for e = 0.3, depending on the tone | the undithered first-order loop is tonal, and e moves its idle tones | the test dithers the loop with 40 mV rms of OTA noise, after which five tones and several seeds all read 3.0 to 3.4 dB |
| `python3 -m pytest` found no pytest | the default interpreter had numpy and matplotlib but not pytest or scipy | `make deps` installed requirements.txt |

## Multiplexer curves

Two datasheet curves show the multiplexer in the waveforms themselves. doc/plots/mux_select.png shows the decoder across the two skewed changes from 01 to 10, and doc/plots/adc_phi1.png shows the error of the sampled voltage through a few phi1 phases at ss_cold. `make plots` draws both with the other curves from the spec folder of a sign-off run.

### Decoder record of mux_select

After its last figure is printed, the mux_select bench writes mux_select.txt with SEL1, SEL0, the four nfet enables (xmux.en0 to en3), the four pfet enables (xmux.enb0 to enb3), MUXO and VDD. It covers 795 ns to 830 ns and 995 ns to 1030 ns, so both skewed changes are held. The 10 ps step gives about 3,500 points in each window, which would make a file of more than 1 MB. The vectors are therefore interpolated linearly onto a grid of 25 ps from 0.5 ns before each change to 8 ns after it and of 0.5 ns elsewhere in the window, which gives 788 rows and 144 kB. The grid is built in a plot of its own, so the counts of the bench do not see it.

The bench was run with `signoff sim signoff/sibtel.toml mux_select --corner C --out build/sim/mux_select-C -j 1` at tt and ss_cold before and after the change. Every line that it prints for the codes, the overlaps and the leakage was the same in both runs: wrong_codes 0, overlaps 0, fewest channels on at once 0, leakage_error_mv 8.4076e-05 at tt and 7.1894e-05 at ss_cold. Each run took 31 s.

### Decoder curve

The curve has one column for each change. The selects of ss_cold are drawn on top, and below them the enables of the channels that switch, one row for ss_cold and one for ff_hot, with VDD/2 marked. The ff_hot row is left out when the spec folder holds no ff_hot run. A channel counts as on while its nfet gate is above VDD/2 or its pfet gate is below it, as in the bench's overlap count. The script prints the instants where each channel turns on or off. These are from the ss_cold run above and the same command at ff_hot, both with the bench of commit 5d7ff6d.

| Change | Corner | Old channel off | Next channel on | Then off | Last channel on |
|---|---|---|---|---|---|
| 800 ns, SEL1 leads | ss_cold | 1 at 800.92 ns | 3 at 801.37 ns | 3 at 806.12 ns | 2 at 806.51 ns |
| 800 ns, SEL1 leads | ff_hot | 1 at 800.54 ns | 3 at 800.73 ns | 3 at 805.68 ns | 2 at 805.85 ns |
| 1 us, SEL1 trails | ss_cold | 1 at 1001.13 ns | 0 at 1001.61 ns | 0 at 1005.92 ns | 2 at 1006.39 ns |
| 1 us, SEL1 trails | ff_hot | 1 at 1000.62 ns | 0 at 1000.83 ns | 0 at 1005.52 ns | 2 at 1005.72 ns |

Every channel is off 0.39 ns to 0.48 ns before the next one turns on at ss_cold, and 0.17 ns to 0.21 ns at ff_hot.

### Phi1 residue curve

The curve is drawn from the adc run at ss_cold and channel 0. signoff names the run folder of a bench with an `at` parameter after the corner and the value, and `signoff sim signoff/sibtel.toml adc --corner ss_cold --at channel=0 --out build/sim/adc-ss_cold -j 1` wrote spec/adc/ss_cold_channel_0.0. The script therefore takes the one folder whose name is ss_cold_channel_ followed by a number equal to 0, and it refuses none or several. The supply is taken from the high level of CLK in adc.txt, because that file holds no VDD.

The error (bp - tp) - (VIN - VCM) is drawn from S1 closing (PHI1D rising through VDD/2) to S1 opening, for four consecutive phi1 phases from the middle of the counted run that hold steps both ways. The instant where PHI1R falls through 90% of VDD is marked, as in the residue measurement. A second panel zooms in on the error at those instants. The title and legend give residue, residue_up and residue_down from the run's post.log.

| Figure, ss_cold, channel 0 | Value |
|---|---|
| residue | 1.34% |
| residue_up | 1.25% |
| residue_down | 1.48% |
| residue_offset_mv | 0.46 mV |
| density | 0.633 (81 ones) |
| error at the sample after a 519 mV up step | -6.52 mV |
| error at the sample after a 326 mV down step | +4.85 mV |

These come from the adc command above on commit 5d7ff6d, which took 2 min 15 s. They agree with the ss_cold row recorded under "The adc level and its benches".

### Tests

tests/test_plots.py reads a synthetic mux_select record from tests/cases/mux_select_good, whose enables break before make at known instants, and checks the order and time of every channel change to 1 ps. It reads tests/cases/adc_good, with a residue of 3% on up steps and 2% on down steps, and checks the error at every sample. Both curves are drawn from these records. A garbled row, a missing record or post.log, a missing residue line, a record without the second change and a run folder of the wrong channel, or of the same channel twice, are refused with PlotError. The tests fail if the pfet enable is read with the wrong polarity, if the sample is taken on PHI1R rising, or if the step direction or the sign of the sampled voltage is swapped.

### Runs of the curves

Before the final CI run, the two curves were checked by calling the script's load, derive and draw functions on a scratch spec folder that held the three runs above, and those pictures were not kept. `signoff run` names the adc bench's run folders after the row's channel values as ss_cold_channel_0 and so on, which the script accepts. The committed curves were drawn by `make plots SPEC=<clone>/build/signoff/sibtel/spec` from the `.ci/run` of commit d34388a, and again from those of 614c1a1 and ce82b66 with the same bytes, and gave the same instants and residues as the tables above. The other curves drawn by the same command came out unchanged, byte for byte.

With the multiplexer and the integrator drawn, `make plots SPEC=<clone>/build/signoff/sibtel/spec` redrew every curve from the `.ci/run` of commit 872d3dc, and again from the final one, of commit 3f683e6, with the same bytes, and the titles of the decoder and rejection curves now name the extracted blocks. The tables above are of the schematic blocks. On the extracted ones the decoder's instants are:

| Change | Corner | Old channel off | Next channel on | Then off | Last channel on |
|---|---|---|---|---|---|
| 800 ns, SEL1 leads | ss_cold | 1 at 801.33 ns | 3 at 801.89 ns | 3 at 806.78 ns | 2 at 807.32 ns |
| 800 ns, SEL1 leads | ff_hot | 1 at 800.74 ns | 3 at 800.97 ns | 3 at 806.00 ns | 2 at 806.21 ns |
| 1 us, SEL1 trails | ss_cold | 1 at 1001.71 ns | 0 at 1002.31 ns | 0 at 1006.30 ns | 2 at 1006.85 ns |
| 1 us, SEL1 trails | ff_hot | 1 at 1000.90 ns | 0 at 1001.13 ns | 0 at 1005.71 ns | 2 at 1005.93 ns |

Every channel is off 0.54 ns to 0.60 ns before the next one turns on at ss_cold, and 0.21 ns to 0.23 ns at ff_hot, a little more than on the schematic; what makes the difference was not separated. The phi1 residue curve at ss_cold, channel 0, gives a residue of 1.58% (1.49% up, 1.72% down), an offset of 0.45 mV and 81 ones, with -7.69 mV after a 513 mV up step and +5.56 mV after a 324 mV down step.

## Run times

| Bench | Corner | Wall time, one core |
|---|---|---|
| modulator, 13.4 us | tt | 2 min 8 s (ngspice alone) |
| settle, 2.03 us | tt | 20 s |
| psrr | tt | 3 s |
| ota_ac | tt | 1.3 s |
| ota_offset, 30 samples | tt | 6 s in all |
| supply_step, 7.5 us | tt | about 75 s |
| flow, the decimator through ORFS and its timing, 2 cores | tt | 1 min 34 s to 2 min 1 s |
| whole `make test`, 8 cores, fresh clone, before the OTA was drawn | all | 4 min 32 s |
| whole `.ci/run` (`make test` with the layout, both configurations and the extracted OTA), 8 cores, fresh clone of commit ad44962, empty HOME | all | 6 min 2 s |
| `signoff run signoff/sibtel.toml --only faults`, 4 cores, which first runs every row on the clean tree | all | 10 min 23 s |
| model, six decks on two workers and the model, in the final `.ci/run` beside the other benches | each corner | 4 min 42 s to 5 min 0 s |
| model under the planted tail fault, in the same run | each corner | 3 min 3 s to 3 min 10 s |
| flow, in the same run | tt | 2 min 57 s |
| faults of signoff/sibtel.toml in the same run, after its 547 s of rows | all | 6 min 21 s |
| whole `.ci/run` with the model, decimator and flow, 8 cores, fresh clone of commit d1ce0b9, empty HOME | all | 15 min 46 s |
| adc, 13.4 us, in the `.ci/run` of commit d34388a beside the other benches | each corner and channel | 2 min 4 s to 3 min 50 s |
| mux_psrr, in the same run | each corner | 5 s to 20 s |
| mux_select, 1.1 us with a 10 ps step, in the same run | each corner | 31 s |
| rows of signoff/sibtel.toml in the same run | all | 11 min 24 s |
| faults of signoff/sibtel.toml in the same run, the multiplexer's included | all | 6 min 13 s |
| whole `.ci/run` with the multiplexer and the adc level, 8 cores, fresh clone of commit d34388a, empty HOME | all | 17 min 55 s |
| whole `.ci/run`, 8 cores, fresh clone of commit 614c1a1, empty HOME | all | 18 min 4 s |
| whole `.ci/run`, 8 cores, fresh clone of commit ce82b66, empty HOME | all | 17 min 29 s |
| whole `.ci/run` with the drawn integrator and multiplexer and the configurations integrator and mux, 8 cores, fresh clone of commit 872d3dc, empty HOME | all | 19 min 46 s wall, 141 min 30 s CPU |
| the same, fresh clone of commit 0b5587f, on a slower machine state | all | 29 min 48 s wall, 214 min 18 s CPU |
| model alone on two cores at ss_cold, an hour after the run above, commit 0b5587f | ss_cold | 6 min 43 s wall, 12 min 50 s CPU |
| whole `.ci/run`, fresh clone of commit 3f683e6, empty HOME, the final run | all | 27 min 57 s wall, 205 min 36 s CPU |
| model, now with the adc deck, in that run beside the other benches | each corner | 8 min 20 s to 9 min 0 s |
| model alone, pinned to two cores with `taskset -c 0,1 signoff sim signoff/sibtel.toml model --corner ss_cold -j 1`, commit a6f396d | ss_cold | 4 min 35 s wall, 8 min 40 s CPU |
| adc, extracted multiplexer and integrator, in that run | each corner and channel | 3 min 9 s to 5 min 36 s |
| spec of signoff/sibtel.toml in that run | all | 17 min 20 s |
| faults of signoff/sibtel.toml in that run | all | 1 min 42 s |
| clockgen, 610 ns | tt | 13 s |
| comparator, 1 us, 10 ps step | tt | about 107 s |
| decimator, six streams, 11,776 clocks in Icarus | tt | 1 s |

The whole `.ci/run` of commit d34388a, which added the multiplexer, the adc level and their benches, took 17 min 55 s on 8 cores in a fresh clone with ../shared beside it and an empty HOME, against a target of 30 minutes. Both configurations ended SIGNOFF PASS, with 37 of 37 items of the sibtel specification passed and all five planted faults caught. The worst figure of every row that was there before is the same as in the run of d1ce0b9, to the digits that the README gives. The run of d1ce0b9 had taken 15 min 46 s. The `.ci/run` of commit 614c1a1, where the adc and mux_psrr decks share their channel sources, also ended SIGNOFF PASS on both configurations, in 18 min 4 s. So did the final one, of commit ce82b66, where one reader of printed figures serves the model bench, the curves and the source sweep, in 17 min 29 s, with the same worst figures and fault figures. The worst figure of every row, the adc bench's residue and power and mux_psrr's two rejections at every corner, and the five faults' figures were the same as in the run of d34388a. The model bench took 4 min 42 s to 5 min 0 s a corner beside the other benches, within the plan's 5 minutes for it. Three earlier `.ci/run`s, of commits 69c77d3, fb68c71 and e638332, made before the shared table reader, the comparator's shared rig and the single description of the model's step, gave the same values.csv in 16 min 42 s, 17 min 9 s and 16 min 23 s. Its longest decks, the modulator and the comparator's threshold staircase, run on its two workers side by side.

The `.ci/run` of commit 872d3dc, with the integrator and the multiplexer drawn and extracted into every bench and their configurations signoff/integrator.toml and signoff/mux.toml added, took 19 min 46 s on 8 cores in a fresh clone with ../shared beside it and an empty HOME, and `time` gave 140 min 21 s of user and 1 min 9 s of system CPU time, 141 min 30 s in all, against 107 CPU-minutes for the run of ce82b66 and a ceiling of about 150 that keeps CI within 120 minutes on a machine of 2 cores. It was not run on 2 cores. signoff/integrator.toml, signoff/mux.toml and signoff/ota.toml ended SIGNOFF PASS, and signoff/sibtel.toml SIGNOFF OPEN with 38 of 40 specification items passed, the two open ones being the 'tool:' rows of signoff/pending, and all four of its faults caught. The figures recorded from the precheck `make signoff JOBS=6` of commit af80f66 with the tail fault's retarget (both rejection rows of the integrator and the multiplexer at every corner, the settling, clocked rejection and tracking rows, every SNDR and sndr_adc figure, the residues, the multiplexer's gate resistance and the four faults' figures) came out the same, to the digits recorded. The model bench, which now runs the adc deck at its corner for sndr_adc, took 8 min 20 s to 9 min 0 s a corner beside the other benches, within its 15 minutes but above the plan's 5 minutes for it. The rise in CPU time has two known parts, which were not timed apart: the adc deck now runs twelve times a run (eight for the rows and four inside the model bench), and every bench that holds the integrator or the multiplexer simulates their extracted netlists. Run alone on two cores (`taskset -c 0,1`), the model bench at ss_cold took 4 min 35 s of wall time and 8 min 40 s of CPU time and gave the same sndr_adc of 47.37 dB. On a machine of 2 cores signoff runs two benches at once, so the model bench would share its cores with one more bench; shared evenly, that is about 6.5 minutes a corner against its 15, an estimate, since the whole `.ci/run` was not run on 2 cores.

The `.ci/run` of commit 0b5587f, after the review of the change (the sweep's single adc run, the row primitive's li, the pending row of the 5 MHz stretch row), ended the same way, with the same worst figure of every row and the same fault figures, but took 29 min 48 s of wall time and 214 min 18 s of CPU time (212 min 50 s user, 1 min 28 s system), half as much again as the run of 872d3dc. Its work was the same: the decks and netlists that the model bench wrote are identical to those of the earlier runs, and pytest and the layouts take seconds. The machine itself was slower then. The model bench alone on two cores at ss_cold, the same command as above on identical decks, took 6 min 43 s of wall time and 12 min 50 s of CPU time an hour after the 4 min 35 s and 8 min 40 s above, and its adc deck took 307 s of CPU time against 152 s. In that CI run the model bench took 13 min 23 s to 14 min 1 s a corner against its time-out of 15 minutes, the adc bench up to 8 min 46 s against 10 and the modulator bench up to 6 min 56 s against 10. Those time-outs are now 30, 20 and 20 minutes, about twice the slowest run seen, so that a slower machine or one of 2 cores does not time a bench out. The CPU time of a whole run therefore moves by half between runs of the same work on this machine, and the ceiling of about 150 CPU-minutes was met by the run of 872d3dc and missed by that of 0b5587f. The final `.ci/run`, of commit 3f683e6 with those time-outs, gave the same values.csv of every configuration and the same fault figures as that of 0b5587f, and its curves the same bytes, in 27 min 57 s of wall time and 205 min 36 s of CPU time (204 min 22 s user, 1 min 14 s system). Its slowest benches took 13 min 29 s (model, tt), 9 min 39 s (adc, tt) and under 10 minutes for the others, so the old time-outs of 15 and 10 minutes would have left under a minute for the adc bench.
