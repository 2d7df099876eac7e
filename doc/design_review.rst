Design review
=============

The plan was reviewed before any circuit was drawn up, by reading and by hand
calculation from the kit's model files, and a second reading of the plan added
cases S-1 and S-2. Each finding below has a failing case, the change that the
design carries for it, and the bench, row or test that now shows it. A finding
whose check belongs to a part that is not built yet says so, and its part
stands in ``signoff/pending``.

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
     - 100 MOhm across CI (pole at 1.6 kHz). The bench writes its operating
       point and the measurement refuses a VO more than 20 mV from VCM.
     - psrr bench at every corner (``vo_error_mv``), test
       ``test_rejection`` refusing an off operating point.
   * - DR-2
     - Capacitance from VDD to the virtual ground puts supply charge on CI, so
       rejection is at most Cs/C_dd. Wide transmission gates for S2 and S4
       and a pair well on VDD give 33 to 39 dB whatever the OTA does.
     - Blocks supply_rejection
     - S2, S4 and the reset switch are single narrow nfet_01v8_lvt devices,
       the pair's n-well is on its common source, C_dd is budgeted at 1 fF.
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
       ``clock_reset``. The model half is not built yet.
   * - DR-5
     - Junction leakage on the virtual ground at 125 C is an input-referred
       error of about 15 mV, enough to move the count by two or three.
     - model_agreement fails at the hot corners
     - Narrow nfet switches on the virtual ground, and a model offset term
       from a transistor run at the same corner.
     - Not covered yet: the model is not built.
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
     - Not covered yet: the model and its SNDR measurement are not built.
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
     - The bench steers the operating point to a released reset with BIT at
       0, checks that state, and measures the input gain, refusing a figure
       when it is more than 5% from 0.5.
     - psrr bench (``h_in_80k``), test ``test_rejection`` refusing an off
       input gain.
