Design review
=============

The plan was reviewed before any circuit was drawn up, by reading and by
calculation from the kit's model files, and a second reading of the plan added
cases S-1 and S-2. Case S-3 came from the first corner runs and changed S4 and
the OTA bias, and those changes were reviewed again in the same way, with
short simulations of scratch copies, which gave R-1 to R-3. A review of the
first landing of the whole modulator gave L-1 to L-6. L-1 and L-2 belong to
reset and to the drawn OTA, and L-3 to L-6 to the model. The plan for the
multiplexer and the drawn integrator was reviewed by working cases through it
and recomputing its budgets, which gave M-1 to M-5. M-3 to M-5 belong to the
multiplexer, and M-1 and M-2 to the drawn integrator.
Each finding below has a failing case, the change that the design carries
for it, and the bench, row or test that now shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With 1 TOhm across CI, gmin and junction leakage on the virtual ground
       (1.6 pA at tt, about 20 pA at 125 C) push VO to a rail, so the AC
       rejection describes a triode output stage.
     - Blocks supply_rejection
     - A DC path across CI sized from the 125 C leakage, now 20 MOhm with its
       pole at 8 kHz. The bench writes its operating point and the
       measurement refuses a VO more than 20 mV from VCM.
     - psrr bench at every corner (``vo_error_mv``), test
       ``test_rejection`` refusing an off operating point.
   * - DR-2
     - Capacitance from VDD to the virtual ground puts supply charge on CI, so
       rejection is at most Cs/C_dd. Wide transmission gates for S2 and S4
       and a pair well on VDD give 33 to 39 dB whatever the OTA does.
     - Blocks supply_rejection
     - S2, S4 and the reset switch are nfet_01v8_lvt devices only, S4's
       part that stays on through phi2 is 1 um (1.27 fF measured at ss_cold),
       and the pair's n-well is on its common source.
     - psrr bench at every corner, with CLK held high so that the chip's own
       clock generator drives S4 from the perturbed VDD.
   * - DR-3
     - A final value taken at the end of a 44 ns phase lets a 10.2 ns
       single-pole step read 38 ns, although it needs 47 ns to reach 1%.
     - Settling row could pass a slow integrator
     - The settle bench holds phi2 for 300 ns and takes the final value at
       its end, timing the last exit from the 4 mV band.
     - settle bench at every corner, tests ``test_settling`` (47 ns from a
       250 ns window, a 44 ns window refused).
   * - DR-4
     - A tie at VCM on the first decision after reset lets the model and the
       transistors count 79 and 81 ones.
     - model_agreement could fail by two counts
     - BIT is blanked through the first phi1 after release, so the first
       phi2 always uses VREFN.
     - Row ``first_bit_blanked`` on the modulator bench, clockgen row
       ``clock_reset``, row ``model_agreement`` on the model bench at every
       corner, and test ``test_ideal_loop_counts_80_ones_for_0v8`` of the
       model's count from reset.
   * - DR-5
     - Junction leakage on the virtual ground at 125 C is an input-referred
       error of about 15 mV, enough to move the count by two or three.
     - model_agreement fails at the hot corners
     - Narrow nfet switches on the virtual ground, and a model offset term
       from a transistor run at the same corner.
     - Row ``model_agreement`` at ss_hot and ff_hot with the offset term
       taken from the supply_step bench at the same corner, and the project
       row ``model_tracks_integrator``, which fails the model without that
       term.
   * - DR-6
     - The kit's matching constant for pfet_01v8_lvt needs about 60 um^2 per
       pair device for 2 mV, far more gate than the plan first budgeted.
     - Blocks ota_offset_sigma
     - Pair sized first from the matching constant, then the budgets
       recomputed with 0.3 pF at the virtual ground.
     - ota_offset (30 samples at tt), ota_ac and settle at ss_hot.
   * - DR-7
     - A second stage sized only by the systematic offset rule puts the
       second pole at 1.4 to 1.8 times the unity-gain frequency, 51 to 55
       degrees of margin.
     - Blocks ota_phase_margin
     - gm6 of 800 uS at 80 uA, and Rz set by (1 + CL/Cc)/gm6.
     - ota_ac at every corner, planted fault ``ota_no_rz``.
   * - DR-8
     - The SNDR budget started from the 0 dBFS quantization figure, 6 dB too
       high for a -6 dBFS tone.
     - Blocks sndr on its own budget
     - The SNDR is the worst of five stated tones, printed beside the
       ideal-loop figure.
     - Model bench printing ``sndr_ideal_db`` (46.28 dB in the final CI
       run) beside ``sndr_db`` at every corner, tests ``test_spectrum`` (a coherent tone with known
       noise, a factor of 2 caught, a tone off its bin refused, the ideal
       loop's five tones).
   * - DR-9
     - A PMOS-input StrongARM discharges both outputs during reset, and a
       NAND latch then asserts both DAC selects through phi2.
     - Would block every density row
     - The SR latch's hold state matches the StrongARM's reset state, and
       the DAC selects are gated so that they are never on together.
     - Row ``dac_select_overlap`` and the density rows on the modulator
       bench.
   * - DR-10
     - pfet_01v8 thresholds at ss_cold leave VBP near 0.35 V and a standard
       transmission gate nearly off at 1.1 V.
     - Would block the ss_cold rows
     - The diode, tail and second-stage load are pfet_01v8_lvt at L of 1 um
       or more, and the input and DAC switches use lvt devices.
     - OTA and density rows at ss_cold, the switch_ron sweep at ss_cold
       (run outside CI, recorded in the design notes).
   * - S-1
     - A cascode bias fed from a PMOS on VBP can stay off at power-up,
       because VBP is decoupled to VDD and rises with it.
     - Would leave the OTA unbiased after power-up
     - The cascode gate bias comes from IBIAS alone, so no branch depends on
       VBP to start.
     - Row ``bias_startup``: startup bench ramping VDD from 0 V at every
       corner.
   * - S-2
     - With CLK held high the synchroniser never releases reset, so the reset
       switch shorts CI, VO sits at VCM and a poor circuit passes with the
       plan's assumed input gain of 0.5.
     - Could pass a circuit with 34 dB rejection
     - The bench holds the synchroniser in its released state, takes BIT at 0
       from the bench, checks that every control sits at a full logic level,
       and measures the input gain, refusing a figure when it is more than 5%
       from 0.5.
     - psrr bench (``h_in_80k``), test ``test_rejection`` refusing an off
       input gain.
   * - S-3
     - A DAC step that raises the bottom plate by 0.8 V kicks the top plate
       above the virtual ground, and a 0.6 um S4 with its gate at 1.62 V
       is then nearly off, so the down step took 84.5 ns at ss_cold and
       62.9 ns at ss_hot. A wider S4 couples VDD through its gate.
     - Blocked integrator_settling, then supply_rejection
     - S4 is a 1 um nfet for all of phi2 with an 8 um nfet on a boost pulse
       at the start of phi2, both edges inside PHI2. The OTA's diode has a
       replica of an input device in its drain for the tail's headroom.
     - settle and psrr benches at every corner, clockgen rows
       ``clock_boost_nested`` and ``clock_boost_end``.
   * - R-1
     - An interim S4 with a pfet whose n-well sat on the top plate passed the
       static rejection bench at 50 dB, but in phi1 its gate at VDD held
       about 12 fF of charge over the well and handed it to the virtual
       ground each phi2. With the clock running and a 50 mV supply step the
       rejection was 37 to 39 dB.
     - Would have hidden a missed supply_rejection
     - The pfet was dropped for the nfet boost of S-3. A clocked supply bench
       now holds the integrator and steps VDD with the clock running.
     - Row ``clocked_supply_rejection`` on the supply_step bench at every
       corner, tests ``test_supply``.
   * - R-2
     - The same pfet charge gave 14 to 19 mV of input-referred offset, and
       the modulator counted 83 and 84 ones where 80 or 81 are expected.
     - Would block the density rows at ff_hot
     - Removed with the pfet. The idle offset is now 0.8 to 2.2 mV.
     - supply_step bench (``idle_offset_mv``) and the density rows at every
       corner.
   * - R-3
     - With that pfet, the virtual ground rose up to 0.53 V above the top
       plate at ss_hot for about 0.5 ns, enough to forward-bias the pfet's
       drain junction to its well.
     - Low
     - Removed with the pfet. S4 now has no junction on a floating well.
     - Not needed any more. The MR replica in the OTA bias was checked in
       the same review for start-up with VCM late or absent, mirror headroom
       and the second-stage current at every corner, and held.
   * - L-1
     - The phases ran through reset, so each phi2 moved Cs (VIN - VREFN) onto
       CI, and the 0.6 um reset switch, nearly off with its source near
       0.7 V, had not removed it by the next phi2. At ss_cold with VIN at
       1.05 V, VO was 64.6 mV above VCM where RSTI fell, and the first step
       read 433.5 mV where 375 mV is due (reset bench on the unchanged
       circuit).
     - Reset left VO 65 mV off VCM at ss_cold, against 4 mV
     - The clock generator holds PHI2, PHI2X and PHI2D low through reset and
       drives S2 from PHI1R, which stays high through reset, so Cs only
       samples. The gate is a latch that passes RSTI's complement only while
       CLK is high, so the phases start at the end of the first phi1 after
       release without a glitch, and BIT stays blanked through that phi1.
     - Row ``reset_clears_integrator`` on the reset bench at every corner
       with VIN at 0.3 V and 1.1 V, clockgen row ``clock_reset`` (phases
       held through reset), and ``first_bit_blanked``.
   * - L-2
     - At ff_hot the schematic gave 47.1 dB of supply rejection at 80 kHz.
       S4's 1 um gate there is 1.6 fF from VDD (49.9 dB alone) and the OTA's
       own path gives 56.7 dB, nearly in phase, so 45 dB leaves about 0.5 fF
       more from VDD, VBP or the VDD n-well onto INN. A 20 um INN wire beside
       a VDD or VBP wire adds about 1 fF and would give 43.9 dB.
     - Would block supply_rejection on the drawn OTA
     - INN has a budget of 0.5 fF in all to VDD, VBP and the VDD well. The
       layout keeps INN off the VDD well and away from VDD and VBP wires,
       and the extraction gives 0.016 fF to VDD (its well included) and
       0.010 fF to VBP, 0.026 fF in all. The sum was committed to the design
       notes with the layout, before signoff/sibtel.toml was given the OTA's
       layout and its psrr runs were made. A scratch psrr run on a copy of
       the tree, made while the layout was drawn, is in the same commit as
       the sum, so the record does not show which came first.
     - The INN sum in the design notes (OTA layout, extracted capacitance),
       and row ``supply_rejection`` on the psrr bench at every corner with
       the OTA extracted.
   * - L-3
     - In a first-order loop the DC gain acts only through the leak, so a
       gain slip of the OTA costs under 0.1 dB of SNDR, and a planted fault
       failing ``spec:sndr`` through gain is never caught.
     - Would leave the SNDR fault uncaught
     - A slip that acts through slewing or settling, such as the tail source
       at an eighth of its width.
     - Planted fault ``ota_tail_eighth`` (2 of the tail's 16 fingers, in
       both views). It was caught by ``spec:sndr`` until the integrator was
       drawn. On the drawn integrator the model bench under it gives 41.15,
       27.60 and 34.38 dB at tt, ss_cold and ss_hot, but stops at ff_hot,
       where the fault's offset walks the held integrator of supply_step out
       of its window, and signoff counts a stopped bench as no catch. The
       fault now names ``spec:integrator_settling_drawn`` (124 to 174 ns at
       every corner). A tail at a quarter was tried for the SNDR row and
       left it at 45.48 dB at worst, so no planted fault in CI now shows the
       SNDR row itself catching a slewing OTA (design notes, the tail fault
       on the drawn integrator).
   * - L-4
     - A term-alone SNDR run measures the noise seed as much as the term:
       130 uV rms of input noise moves the worst ideal tone by up to 0.9 dB.
     - Would make the error budget meaningless
     - Input-referred terms reported as in-band power in dBFS, leak and
       settling as the SNDR change at one tone averaged over seeds, with the
       power sum beside ``sndr_db``.
     - Model bench figures ``ktc_dbfs``, ``ota_noise_dbfs``,
       ``supply_dbfs``, ``leak_delta_db`` and ``settling_delta_db`` with their
       spreads over five seeds, and ``sndr_budget_db`` beside ``sndr_db``,
       in the datasheet's error budget.
   * - L-5
     - ``sndr_db`` is the bitstream's SNDR to 80 kHz, while DATA passes the
       sinc-squared filter, which droops 7.8 dB at 80 kHz and folds shaped
       noise into the band.
     - Would let the datasheet promise more than DATA gives
     - The model bench also prints SNDR on the model filter's words at each
       tone, and the datasheet gives both and shows the droop.
     - Model bench figures ``sndr_words_binN_db`` for every tone beside
       the bitstream's, both in the datasheet with the droop curve.
   * - L-6
     - One count of density is 0.0078 against a limit of 0.015, so a model
       that ignores every block run, or has its offset of the wrong sign,
       still agrees with the transistors.
     - Would leave the model's parameters unchecked
     - A project row on the model's integrator driven by the transistors'
       own bits, against VO of the same run.
     - Project row ``model_tracks_integrator`` (at most 10 mV at every
       corner). The same runs print the error without the offset term and
       with it reversed, 37 to 259 mV in the final CI run, which the row
       fails (design notes, model).
   * - M-1
     - At ff_hot the phi2 network gives 46.5 dB of supply rejection at
       80 kHz (4.73e-3 input-referred). 47 dB would need 0.13 fF less
       coupling onto the virtual ground, and drawing the integrator can only
       add coupling.
     - The drawn integrator could miss supply_rejection
     - The drawing budget comes from the limit: at most 0.3 fF in all onto
       VG, INN and tp from every net at VDD or VBP in the held phi2, which
       gives 45.5 dB at ff_hot. 47 dB stays a target that only a circuit
       change to S4 or its gate drive can reach, run with settle at ss_hot.
     - Coupling sum of ``make coupling`` (scripts/coupling.py on the
       extracted integrator and the psrr bench's operating point), 0.057 fF
       against 0.3 fF, recorded before the first extracted psrr run, and
       0.056 fF on the final layout (design notes, integrator and
       multiplexer layout). Row ``supply_rejection_integrator_extracted`` of
       signoff/integrator.toml at every corner (47.37 dB at ff_hot at worst
       in the final CI run). S4 was narrowed to 0.9 um with a 6 um boost
       half after the attempts recorded in the design notes, each run with
       settle at ss_hot, supply_step at ss_cold and, on the extracted
       integrator, the model bench at ss_hot.
   * - M-2
     - The list of VDD-level nets left out phi2d, which is high for all of
       phi2 and runs beside Cs, and each cell is extracted alone, so
       coupling from the multiplexer's enables and n-wells onto a
       neighbouring cell shows in no netlist. Five microns of metal1 at
       minimum spacing spend the whole budget.
     - The drawn integrator could miss supply_rejection unseen
     - The list of nets comes from the psrr bench's operating point, and
       the integrator cell shields VG, INN and tp with VSS or VCM metal
       beside and above them.
     - The coupling sum's list of nets is read from the operating point
       that the psrr bench writes (psrr_nodes.raw), and counts every net at
       VDD or VBP, phi2d and phi1db included. The integrator's VSS metal3,
       metal4 and metal5 shields are in layout/integrator.py and
       doc/plots/integrator_layout.png. No clock wire crosses VG or tp. The
       multiplexer is drawn as a cell of its own (layout/mux.py), and row
       ``mux_supply_rejection_extracted`` of signoff/mux.toml runs on its
       extraction at every corner (60.62 dB at ss_hot at worst in the final
       CI run).
   * - M-3
     - The phi1 time constant left out S1's own gate and junctions and S2's
       3.39 kOhm in series with Cs. With a 10 kOhm source at ss_cold it is
       about 12 ns, and 44 ns of phi1 leaves about 2.6% of
       VIN - VDAC[n-1] on Cs, not 0.7%.
     - A residue that nothing measured
     - The budget was recomputed, and the adc bench prints the residue of
       the sampled voltage at the end of phi1 as a fraction of its step.
     - adc bench figures ``residue``, ``residue_up`` and ``residue_down`` at
       every corner with channels 0 and 3 (1.58% at ss_cold and 1.89% at
       ss_hot, the worst, in the final CI run on the extracted integrator
       and multiplexer), the rows
       ``density_mux``, and tests ``test_residue`` (a known residue in both
       step directions, a wrong sign and a wrong sampling edge caught).
   * - M-4
     - At tt the density does not see a linear residue, so a sweep of the
       source resistance bounded only by density and rejection would stop
       near 56 kOhm, where each sample recovers only about 57% of its step
       and the loop's noise transfer has changed.
     - The datasheet's largest source resistance would be unchecked
     - The model takes the sampled input as VIN + e (VDAC[n-1] - VIN), with
       e from the adc deck, and the sweep requires 44 dB of model SNDR
       besides the density and rejection bounds.
     - Model term ``source_sampled`` with tests in ``test_model`` (e = 0
       leaves the loop unchanged, e = 0.3 raises the in-band noise by
       20 log10(1/(1 - e)), a reversed or doubled e caught), the sweep
       ``make sweep-source`` with tests ``test_source_sweep``, and the
       datasheet's tables of its runs at tt and at ss_hot on commit 3fdd605
       with the extracted integrator and multiplexer, where the SNDR bounds
       of 27.6 kOhm at tt and 23.1 kOhm at ss_hot come before the rejection
       bounds of 71.8 kOhm and 66.1 kOhm.
   * - M-5
     - At ff_hot the density window of +/-0.03 is +/-24 mV of input, about
       2 uA through 11.6 kOhm, some fifty times the leakage the plan
       expected, so a leak fifty times over budget still passes the density
       row.
     - Leakage that no row could see
     - mux_select prints MUXO less the selected source at DC with the other
       channels at the ends of full scale.
     - Project row ``mux_leakage`` (at most 0.5 mV at every corner, 0.0047 mV
       at worst, at ss_hot, in the final CI run on the extracted
       multiplexer).
