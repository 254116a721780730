Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits and working concrete cases through them by hand. A second review of the plan added the
last four findings. Each finding below names the failing case, its severity, the fix that is now in
the design, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Pad driven 1 V above VDD in normal mode: the off REF-side switch of a plain transmission
       gate conducts and drives tens of uA into REF, and the off pad-side switch feeds INP during
       calibration.
     - serious
     - Each mux branch is a T-switch whose middle node is shunted to VSS while the branch is off.
     - ``overshoot.ref_shift_mv`` and ``overshoot.ref_hold_mv`` at every corner. The calibration
       with the pad held 1 V above VDD is a make target not built yet (listed in signoff/pending).
   * - 2
     - Trigger tau of a 0.5 us clamp falls to 0.3 us at fast_hot, so the clamp lets go during an
       HBM decay; at slow_cold a 1 us supply ramp turns it fully on.
     - serious
     - Tau of at least 1 us at fast_hot; whole-circuit benches start with VDD settled; the
       clamp's power-up has its own bench.
     - ``hbm.nd_rail_v`` (peak VDD - VSS in the ND mode) from ``make hbm``: 1.09, 1.26 and
       0.94 V at typical, slow_cold and fast_hot; signoff does not run the unpowered deck (listed
       in signoff/pending). ``benches/blocks/clamp_powerup.sp`` with 20 us and 1 us ramps, trigger
       tau 1.09 us at its lowest (``make crossings``, doc/crossings.rst).
   * - 3
     - The cycle count left out the synchroniser's two edges and the edge that applies SEL_REF, so
       DONE landed at edge 15 to 17; DONE also rose while OUT still showed REF against REF.
     - serious
     - Reset state SEL_REF = 1, trim = 100000, DONE = 0; decisions at edges 3, 5 ... 13; SEL_REF
       falls at edge 13 and DONE rises at edge 14.
     - ``calibrate.cal_cycles`` with rst_n released 2 ns after a clock edge;
       ``tests/test_cotter_cal.sh`` at several release phases.
   * - 4
     - At fast_hot the step is about 2.2 mV and the search leaves up to one whole step, so the
       trip error reaches 4.2 mV.
     - serious
     - One extra unit is steered to TRIMN while SEL_REF is high, so the search leaves half a step;
       the step is at most 1.8 mV at every corner.
     - ``calibrate.trip_error_mv`` at fast_hot, nominal and with mismatch samples.
   * - 5
     - 63 separately switched units and nine kit buffers made a 29-minute CI run before builds.
     - serious
     - One switch pair a DAC bit, calibration from a settled supply with a short ramp, planted
       faults aimed at short rows.
     - The wall time printed at the end of ``.ci/run``.
   * - 6
     - No code is balanced: code 32 steers 32 units against 31, so the offset at code 32 carries
       half a step.
     - minor
     - The transfer is written as (2c - 63) units in the reports and the model.
     - ``model_agreement``, with the Verilog-A model, not built yet (listed in signoff/pending).
   * - 7
     - The trim range was given at the typical step, only +-31.5 mV at a 1.0 mV step.
     - minor
     - Steps of 1.2 to 1.8 mV over the corners and a range of at least +-37 mV.
     - ``calibrate.final_code`` with mismatch samples at every corner.
   * - 8
     - Delay was checked only at REF 0.70 V. At REF 0.65 V the mux's PMOS has 0.65 V of drive and
       the comparator's tail has 50 mV less headroom, so the delay can pass the row and exceed
       5 ns at the low end of REF.
     - serious
     - The delay bench is also run at REF 0.65, 0.70 and 0.75 V, and the mux settling is checked at
       REF 0.65 V as well as 0.75 V.
     - Row ``delay_ref_range`` of signoff/cotter_guard.toml; ``benches/blocks/input_mux.sp``.
   * - 9
     - With REF still rising through 0.2 V at the reset release, both pair transistors are off and
       the search balances only the DAC and mirror currents. It ends near code 31 with DONE high and
       the pair's offset uncorrected.
     - serious
     - REF must be settled within 0.65 to 0.75 V, with VDD and the clock, for the 2 clock cycles
       before rst_n is released. The README states the rule.
     - A rule for the user, with no bench.
   * - 10
     - With ideal (2c - 63) steps the model always calibrates within half a step, so a yield run
       can never show the loss at the code 31 to 32 transition, where the step error is
       sqrt(63) times the unit mismatch.
     - serious
     - The model gets separate bit weights and an offset with spreads from transistor mismatch runs,
       and a make target calibrates a long fixed-seed set.
     - Not built yet; listed in signoff/pending.
   * - 11
     - Slow transistors with low-resistance passives at -40 C and 1.32 V give the highest bias
       current while REF may be 0.65 V, where the tail has least headroom. No locked corner or listed
       crossing combines them.
     - serious
     - The crossings add slow transistors with bcs passives and fast transistors with wcs passives,
       including calibrate and delay at ss, -40 C, 1.32 V, bcs and REF 0.65 V.
     - ``make crossings`` with ``benches/crossings/cotter_guard_crossings.toml``, outside CI;
       figures in doc/crossings.rst. At ss, -40 C, 1.32 V, bcs the tail kept 0.138 V of margin at
       REF 0.65 V, the calibration left -0.30 mV and the delay was 2.38 ns. The run found a failure at another crossing instead: at ff, 85 C, 1.08 V and
       REF 0.75 V the input pair left saturation and the comparator never switched, mended in the
       comparator's mirror (doc/failures.rst).
