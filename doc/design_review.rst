Design review
=============

The plan was reviewed before design work by reading the specification, the plan and the locked
limits and working concrete cases through them by hand. A second review of the plan added findings
8 to 11. Findings 12 to 17 come from a review of the first landing, run with the inner nodes saved,
and of the plan for the drawn core; figures named "extracted" come from the runs with the four core
cells drawn by ``layout/core.py`` and extracted by signoff. Findings 18 to 22 come from a fresh
review of the bias and switch scheme of the comparator and trim DAC, worked at slow_cold, fast_hot
and the crossings with REF 0.65 and 0.75 V. Finding 23 comes from the review of the plan for the
Verilog-A model and its planted fault. Each finding below names the failing case, its severity, the
fix that is now in the design, and the test or run that covers it.

The figures in rows 1 to 23 come from runs made before the comparator rework, which gave the
comparator a second stage (XM6 into the sink XM7) and the swing clamps XM12 and XM13. Rows 24 to 38
come from a review of the drawn core, the model and the logic, run with the inner nodes saved, and
from a review of the plan for the rework and the mixed-voltage variant. Rows 39 and 40 come from a
fresh review of the reworked comparator and its bias on the schematic, before it was drawn, worked
at slow_cold, fast_hot and the crossings with REF 0.65 and 0.75 V. Rows 41 to 48 come from a review
of the reworked comparator as landed, with its fresh-clone CI run, and rows 49 to 53 from a review of
the plan for the mixed-voltage variant, with small runs of the landed mux. The variant's rows name
``signoff run signoff/cotter_guard.toml -D variant=mixed_voltage``, in which esd_secondary_mv and
input_mux_mv are schematics with estimated wires and the comparator and trim DAC are extracted
(capacitance only).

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
     - ``overshoot.ref_shift_mv`` and ``overshoot.ref_hold_mv`` at every corner (ref_hold_mv at
       most 0.005 mV in ``signoff run signoff/cotter_guard.toml`` with the core extracted), and
       ``make cal_pad_above_vdd``, which calibrates with the pad held 1 V above VDD at the three
       corners, outside CI (figures in doc/crossings.rst).
   * - 2
     - Trigger tau of a 0.5 us clamp falls to 0.3 us at fast_hot, so the clamp lets go during an
       HBM decay; at slow_cold a 1 us supply ramp turns it fully on.
     - serious
     - Tau of at least 1 us at fast_hot; whole-circuit benches start with VDD settled; the
       clamp's power-up has its own bench.
     - ``hbm.nd_rail_v`` (peak VDD - VSS in the ND mode), printed by the hbm bench that
       ``signoff run signoff/cotter_guard.toml`` runs for rows hbm_ns and hbm_nd: 1.09, 1.26 and
       0.94 V at typical, slow_cold and fast_hot. ``benches/blocks/clamp_powerup.sp`` with 20 us
       and 1 us ramps (``make crossings``, doc/crossings.rst).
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
     - ``model_agreement`` in ``signoff run signoff/cotter_guard.toml``: the model's trip point
       within 0.17, 0.06 and 0.31 mV of the extracted transistors at every one of the 64 codes at
       typical, slow_cold and fast_hot, with the half unit a parameter of its own.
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
     - ``make yield``: 10,000 fixed-seed calibrations of the compiled model at each corner, with
       the offset sigma (3.55 mV) and the unit and common sigmas of the DAC (6.24% and 1.38%) from 48
       mismatch runs of the blocks at typical. Every sample passes; the worst, 2.36 and 2.72 mV at
       typical and slow_cold, end at code 31 beside the 31 to 32 step (doc/datasheet.rst).
   * - 11
     - Slow transistors with low-resistance passives at -40 C and 1.32 V give the highest bias
       current while REF may be 0.65 V, where the tail has least headroom. No locked corner or listed
       crossing combines them.
     - serious
     - The crossings add slow transistors with bcs passives and fast transistors with wcs passives,
       including calibrate and delay at ss, -40 C, 1.32 V, bcs and REF 0.65 V.
     - ``make crossings`` with ``benches/crossings/cotter_guard_crossings.toml``, outside CI;
       figures in doc/crossings.rst. At ss, -40 C, 1.32 V, bcs and REF 0.65 V the tail kept 0.125 V
       of margin, the calibration left -0.22 mV, and the delay was 2.08 ns for the 20 mV steps and
       3.31 ns from a rail. The run found a failure at another crossing instead: at ff, 85 C,
       1.08 V and REF 0.75 V the input pair left saturation and the comparator never switched,
       mended in the comparator's mirror (doc/failures.rst).
   * - 12
     - Delay margin was 7% before any layout: 4.65 ns at slow_cold and REF 0.65 V against 5 ns.
       TRIMN swung only 0.31 to 0.83 V for +-20 mV at the input and took about 4 ns to reach the
       first inverter's threshold, and drawing the DAC would add load on TRIMN and TRIMP.
     - serious
     - The bias is a chain of eight rppd segments into a diode of 32 DAC units, whose current holds
       at slow_cold; the tail is 80 fingers; the bit switches are driven from VCAS, a tap of the
       bias chain, so each switch saturates and acts as a cascode that keeps its bit net off TRIMN;
       the first inverter is 1.5 um / 1 um (doc/failures.rst, entry "Delay margin at slow_cold").
     - Rows delay and delay_ref_range of ``signoff run signoff/cotter_guard.toml`` with the core
       extracted: for the 20 mV steps, worst 3.09 ns (delay) and 3.27 ns (delay_ref_range), both
       at slow_cold, the latter at REF 0.65 V (the edges from a rail are row 18). Row core_delay of ``signoff run signoff/cotter_core.toml`` on the drawn
       comparator and DAC over codes 0, 31, 32 and 63: worst 3.66 ns at slow_cold, REF 0.65 V.
   * - 13
     - No mirror ratio was a device count: the bias diode was 44 fingers of 0.5 um against DAC
       units of 0.6 um, so the unit current was not the ratio its comment gave, and two comments
       were false.
     - serious
     - The bias diode is 32 DAC units (0.6 um x 2 um) inside the DAC's array, typed out with the
       array by ``tools/gen_trim_dac.py``; the tail is 80 fingers of its own unit, 1 um x 0.7 um,
       sized for the tail's headroom at REF 0.65 V; NBIAS is a port of trim_dac.
     - Row core_trip_mismatch of ``signoff run signoff/cotter_core.toml`` on the drawn DAC and
       comparator: 16 trip points after a 6-bit search, -0.49 to 0.63 mV. LVS of trim_dac matches
       146 devices.
   * - 14
     - A pad edge kicks REF by about 100 mV through the comparator's kickback on INM; several pads
       may share one REF.
     - minor
     - None for one pad, where the kick lasts a fraction of a nanosecond and REF holds within
       0.005 mV after it. The datasheet gives the kick per edge and the decoupling for shared use.
     - ``overshoot.ref_shift_mv`` with the core extracted: 92 to 121 mV over the three corners at
       1.08 and 1.32 V. ``make datasheet`` runs the overshoot bench with 1, 10 and 100 pF on REF:
       100 pF holds the kick under 0.36 mV at every corner, which the datasheet gives a pad.
   * - 15
     - The mux's pad-branch n-well sits on PADP, which goes about 0.54 V below VSS at slow_cold in
       an undershoot, so that well injects into the substrate beside the receiver. XMPN1's N+
       diffusion on PADP goes below VSS with it. While the pad is selected INP and MPAD follow
       PADP, so the INP well (XMRP2 and XMPP2) and the pad branch's other N+ diffusions do too.
     - serious
     - In ``layout/core.py`` the PADP well (XMPP1) has a double ring of its own, a P+ ring on VSS
       inside an N+ ring on VDD, strapped to the cell's rings. XMPN1's N+ diffusion on PADP, the
       other NMOS of the row and the INP well have no ring of their own. They sit only inside the
       cell's double ring (a P+ ring on VSS inside an N+ ring on VDD), which encloses every device
       of input_mux.
     - No check covers the injection. signoff's drc on input_mux reports no violation, but its
       LU.b rule only measures the distance from each N+ area to a substrate tie, and no check of
       signoff judges injection from a well or diffusion below VSS.
   * - 16
     - A wire estimate on the top level's TRIMN would stay after extraction and count the wire
       twice; the bit nets G0 to G5, not TRIMN, carry the array's length.
     - serious
     - The switches sit at the array's edge beside the comparator; the bit nets run along the
       array; the drawn cells carry no estimated wire loads, and the top level keeps only the
       comparator-to-DAC hops (2 fF on each of TRIMP and TRIMN).
     - Extraction of the drawn cells in ``signoff run signoff/cotter_core.toml``: 76.7 fF of
       wiring in comparator and 259.5 fF in trim_dac; core_delay at codes 0, 31, 32 and 63 as in
       row 12.
   * - 17
     - The CI budget counted none of the drawn core: extraction on every whole-circuit run and a
       second configuration whose drc runs the kit's KLayout decks.
     - serious
     - ``make check`` runs both configurations side by side, so the single-threaded DRC and LVS
       overlap the simulations, and prints each one's wall time. The faults aim at short rows
       (an LVS mismatch and a leakage row). The calibrate, function and supply benches run with a
       0.3 ns maximum step instead of 0.1 ns (doc/failures.rst, Sign-off runs).
     - The wall times that ``make check`` prints for each configuration and ``.ci/run`` for the
       whole. In ``make check`` on the development machine cotter_guard took 1569 s with the
       0.1 ns step and 913 s with 0.3 ns, beside 387 to 419 s for cotter_core, and the whole
       target took 16.8 minutes. CI's machine has two cores, and a fresh clone pinned to two cores
       took 68.7 minutes in ``taskset -c 0,1 bash .ci/run``.
   * - 18
     - With the pad at VDD, INP at VDD lifts TAIL to about 0.49 V and TRIMN to 1.05 V at
       slow_cold, and only the tail current of about 23 uA pulls them back. A fall from VDD to
       20 mV below the trip point takes longer than the 20 mV step of the delay bench: 4.8 to
       6.35 ns for the comparator and DAC alone at codes 16 to 63, slow_cold and REF 0.65 V
       (a recovery deck of the review on the extracted cells, not in the project).
     - serious
     - The delay bench now also steps from VDD to 20 mV below the trip point and from VSS to
       20 mV above it, and reports the worse start of each edge. A circuit fix (a clamp on
       TRIMN's upward swing, or more tail current at slow_cold) is not built yet and is listed
       in signoff/pending as comparator_rail_recovery.
     - Rows delay and delay_ref_range of ``signoff run signoff/cotter_guard.toml`` at the
       calibrated code, with the core extracted: worst 4.38 ns (delay) and 4.71 ns (delay_ref_range, REF 0.65 V), both the fall from VDD at slow_cold, against 3.09 and 3.27 ns for the 20 mV steps.
   * - 19
     - The step from code 31 to 32 is 2.2 to 2.8 units instead of 2, because each bit's switch
       sets its bit net a little differently and the units have little margin at slow_cold (on the
       schematic, 0.076 V for the bit 2 units and 0.12 V for bits 4 and 5, doc/failures.rst), so
       their current follows the bit net. It reaches 1.86 mV at ss_cold_high_bcs
       and REF 0.65 V.
     - minor
     - None now. The half-step unit still leaves at most 1.15 mV there, and the mean step stays
       within 1.26 to 1.60 mV. Equal switch fingers and a switch in series with the bias diode
       would bring the carry step back to 2 units.
     - ``make crossings``, ``benches/blocks/core_transfer.sp`` (doc/crossings.rst).
   * - 20
     - The tail is its own unit, so its ratio to the bias current runs from 3.4 at slow_cold to
       7.5 at fast_hot (23 to 92 uA). At ff, 85 C, 1.08 V and REF 0.75 V the input pair sits
       0.04 to 0.05 V inside triode at the trip point.
     - minor
     - None now. The comparator still switches there, and the crossings meet the trip error and
       delay rows at both REF ends.
     - ``make crossings`` at ff_hot_low_wcs and ff_hot_low_bcs (doc/crossings.rst).
   * - 21
     - At fast_hot VCAS is 0.91 V against TRIMN at 0.66 V, so the bit 0 switch keeps only
       0.008 V of Vds above its Vdsat.
     - minor
     - None now. The bit's own current is one unit, so a switch in triode moves the trip point
       by a fraction of a step.
     - ``calibrate.trip_error_mv`` at fast_hot with mismatch samples.
   * - 22
     - Three comments in ``cells/trim_dac.spice`` gave figures that a run does not show (the
       bias current, the unit's share of it, and the switch drops), and two in doc/failures.rst
       held for some bits only.
     - minor
     - The comments, typed out by ``tools/gen_trim_dac.py``, and the two notes now give the
       figures of the review's runs.
     - Reading; no run.
   * - 23
     - The planted fault that must move a model figure (one unit left out of bit 4) can fail no
       row: the model's bit currents are measured on the same faulted netlist, so model_agreement
       does not move, and even ideal weights would differ by half a step, under 2 mV.
     - serious
     - The model bench also prints the smallest and mean step of the transistors' transfer, and
       the project's row dac_min_step holds the smallest step at half the mean or more at every
       corner, since a SAR search needs a monotonic DAC. model_agreement is unchanged.
     - The fault ``tests/faults/dac_bit4_unit_missing.patch`` in the faults check of ``signoff run
       signoff/cotter_guard.toml``. With it the model still agrees within 0.17 mV at typical, but
       the smallest step falls to 0.073 mV against 1.36 mV on average (``signoff sim``, model
       bench, typical); on the clean design the smallest step is 0.88 to 0.91 of the mean.
   * - 24
     - The calibration held only where it ran: the drawn comparator and DAC at tt and REF 0.70 V,
       searched at -40 C and 1.08 V and used at 85 C and 1.32 V, tripped 10.4 mV below REF, because
       the first stage balanced TRIMN against the first inverter's threshold and the trim had to
       cancel an offset of up to 15 mV that moves with supply and temperature.
     - serious
     - A second stage (XM6, gate on TRIMN, into a sink of 30 tail units) replaces the first
       inverter, so the trip point is TRIMN against TRIMP to within the second stage's own balance.
     - Rows trip_drift and trip_drift_mismatch of ``signoff run signoff/cotter_core.toml``:
       ``benches/blocks/core_drift.sp`` searches the code at each of the four ends of the supply and
       temperature ranges and finds the trip point at the other three, REF 0.65 and 0.75 V.
   * - 25
     - The fall from VDD to 20 mV below the trip point was slow (row 18), and the drawn comparator
       and DAC had no bench from a rail.
     - serious
     - Swing clamps XM12 and XM13, gated by the second stage's output, hold TRIMN near TRIMP once
       the decision is made; the second stage's sink slews STAGE within about 1 ns.
       ``benches/blocks/core_delay.sp`` brings INP from each rail at codes 0, 16, 31, 32, 47 and
       63, and prints NBIAS's kick. The fall from VDD at code 63 stays over the 4.0 ns aim
       (doc/failures.rst), listed in signoff/pending as comparator_rail_recovery.
     - Row core_delay of ``signoff run signoff/cotter_core.toml`` and rows delay and
       delay_ref_range of ``signoff run signoff/cotter_guard.toml``, core extracted.
   * - 26
     - One CI run was 121 CPU-minutes and the machine kind has 2 cores; the variant would repeat
       nearly every bench and not land within CI's two hours.
     - serious
     - .ci/run prints the CPU minutes of the whole run beside its wall time; the calibrate, delay
       and function benches are shorter, and delay_ref_range runs REF 0.65 and 0.75 V, since the
       locked delay row runs 0.70 V. No row, corner or sample was dropped.
     - The CPU minutes printed by ``.ci/run``; doc/ci_time.rst itemises each bench.
   * - 27
     - The rppd's current reached PADP through one Via1 and a 0.3 um Metal2 bus to single-via MN2
       drains, with MN2's VSS return on 0.16 um Metal1; at 2 kV HBM the rppd carries 6 to 7.5 mA as
       modelled and up to about 20 mA with a few ohm in series with the primary devices.
     - serious
     - Via arrays at both rppd heads and along every MN1 and MN2 column, a Metal2 PADP plate and
       Metal3 VDD and VSS plates sized for 24 mA at the kit's DC current densities.
     - The hbm bench prints the rppd's peak current (ns_rppd_ma, nd_rppd_ma) from the voltage
       across it and a replica rppd in the bench; the datasheet gives it with each path's width and
       via count; DRC and LVS of esd_secondary.
   * - 28
     - SIGNOFF PASS stood while parts were unbuilt: signoff's verdict and ``--release`` ignore the
       project's own rows of signoff/pending, and the README said that SIGNOFF OPEN marks them.
     - minor
     - The README says what the verdict covers, that CI prints those rows, and that no release is
       cut while one stands.
     - Reading.
   * - 29
     - The specification's own rule script (LU.b and wide-metal spacing) was neither written nor
       listed, and the documents said that the kit's whole DRC deck ran.
     - minor
     - signoff's drc runs LU.b and the wide-metal rules, so the project writes no check of its own;
       the row own_rule_script in signoff/pending and a README line say so. The documents say what
       the drc ran.
     - Reading; row 15 for the wells.
   * - 30
     - The overshoot, hbm and leakage benches, which read currents or pick the worse of PADP and
       INP, had no known-answer, both-orders or missing-input test.
     - minor
     - Known answers on the stand-in, PADP and INP each the worse one, and a missing node or a
       run cut short, which must fail; the overshoot and hbm benches now stop on either.
     - ``tests/test_benches.py`` in ``make test``.
   * - 31
     - The bit-4 slip moved only the transistors' smallest step; no figure of the model moved.
     - minor
     - The model bench prints the smallest step of the model's own transfer, held at half the mean
       step by the project's row model_min_step, which the bit-4 fault must fail.
     - The faults check of ``signoff run signoff/cotter_guard.toml``.
   * - 32
     - A pad edge kicked NBIAS by 16 mV through the tail, still 4 mV 8 ns later; NBIAS sets the tail
       and every unit.
     - minor
     - The DAC array's outer dummy rows have their gates on NBIAS (32 units, about 0.5 pF), which
       took the kick from 7.0 to 5.6 mV on the schematic at slow_cold and REF 0.65 V.
     - ``core_delay.nbias_kick_mv`` in ``signoff run signoff/cotter_core.toml``.
   * - 33
     - Nine figures in the datasheet, the review, the failures and the crossings disagreed with their
       runs or with each other, and no document said which blocks need a stability or start-up check.
     - minor
     - Each figure matches its run or names the earlier design it belongs to; the datasheet has a
       section on feedback and start-up.
     - Reading.
   * - 34
     - A trim step that is a fixed share of the tail grows with temperature as the pair's gm/ID
       falls (25.7 to 18.0 /V from -40 to 85 C for one device), so a trimmed random offset drifts.
     - serious
     - None built: the unit and the tail still come from one rppd bias. The drift bench prints the
       mean step at each of the four ends and their spread; the spread stays over the 20% aim and
       is listed in signoff/pending as step_tracking.
     - ``core_drift.step_spread``; rows trip_drift and trip_drift_mismatch hold the drift that
       results.
   * - 35
     - In the mixed-voltage variant the kit's gate and channel limits bind MN1, MN2 and the mux's
       pad-side devices with the pad held 1 V above VDD.
     - serious
     - MN1 and MN2 of esd_secondary_mv are sg13_hv_nmos. In input_mux_mv an NMOS with its gate on VDD
       (XMPC) stands before the switched NMOS, and the pad PMOS XMPF before the switched PMOS, so
       NPAD stays near VDD and no lv device sees the whole pad voltage. PG, the gate of XMPF, is
       pulled down through rhigh, so no N+ area or lv drain sits on it (doc/failures.rst).
     - Rows rating_lv, rating_hv, rating_nplus and rating_pplus of the variant's run
       (``benches/rating.py``, every MOS device of the pad in three held states).
   * - 36
     - In the variant a pad held above VDD through calibration can read low when DONE rises.
     - serious
     - A pull-up (XMUE and XMU), on while SEL_REF is low and PG is high, brings INP to VDD once the
       pad PMOS has turned off.
     - Row out_held_high of the variant's run, at slow_cold and fast_hot, REF 0.75 V.
   * - 37
     - The plan budgeted 62 uA of supply current against 93.2 uA measured; a second stage and faster
       recovery bought with tail current would pass 120 uA.
     - minor
     - Recovery is bought with the clamps, not tail current; the second stage's sink is 30 units against
       the tail's 80.
       The budget is rebuilt from the measured figure in the datasheet.
     - Row supply_current of ``signoff run signoff/cotter_guard.toml``.
   * - 38
     - 90 CPU-minutes was below the floor of the benches plus the additions.
     - minor
     - The aim is 100 CPU-minutes for the base, itemised per bench from one run.
     - doc/ci_time.rst and the CPU minutes of ``.ci/run``.
   * - 39
     - The second stage does not balance at TRIMN equal to TRIMP: the sink XM7 sits at a Vds of
       0.55 to 0.70 V while the tail sits at 0.22 to 0.38 V, so the sink carries 1.16 to 1.49 times
       its share, and TRIMN sat 8 to 28 mV below TRIMP at the trip point (first cut, 20-unit sink).
     - minor
     - The 30-unit sink with a minimum-length XM6 moves TRIMN nearer TRIMP. A sink mirrored from a
       replica of XM6 was tried and drifted more (doc/failures.rst).
     - Rows trip_drift and trip_drift_mismatch.
   * - 40
     - At fast_hot and REF 0.65 V the PMOS clamp XM12 leaked near the trip point into TRIMN, a
       positive feedback that gave 0.09 to 0.89 mV of hysteresis in 9 of 32 mismatch samples of
       the first cut; the op-based searches cannot see it.
     - minor
     - With the second stage of row 39, TRIMN sits nearer TRIMP at the trip point; a hand run of 16
       mismatch samples at fast_hot and REF 0.65 V found no hysteresis.
     - Row trip_hysteresis of ``signoff run signoff/cotter_core.toml``: ``core_trip.sp`` sweeps back
       down through the trip point, at fast_hot over 8 samples and REF 0.65 and 0.75 V.
   * - 41
     - The second stage is not a ratioed copy of the mirror: XM6 is 3.4 um / 0.13 um against the
       mirror's 12 um / 0.25 um, so the balance follows a short-channel threshold, and TRIMN sits
       10 to 67 mV below TRIMP at the trip point.
     - minor
     - None in this design. An XM6 built from the mirror's own fingers cut the drift to about
       0.5 mV on the schematic but slowed the rise from VSS by about 0.8 ns, which the variant spends
       first.
     - Rows trip_drift and trip_drift_mismatch of ``signoff run signoff/cotter_core.toml``.
   * - 42
     - The fall from VDD at code 63 takes 4.47 ns extracted at slow_cold and REF 0.65 V, because
       TAIL rises with the pad at VDD and turns XM2 off; code 63 needs a pair offset of about
       -45 mV, over 12 sigma.
     - minor
     - None; the 5 ns limit holds with 11% margin there. It stands in signoff/pending as
       comparator_rail_recovery.
     - Row core_delay of ``signoff run signoff/cotter_core.toml``, codes 0 to 63 from each rail.
   * - 43
     - Supply current has 8% margin at typical (110.2 uA) and reaches 184 uA at fast_hot, REF
       0.75 V.
     - minor
     - The variant adds one static current from VDD, about 0.3 uA into the reference of its tracking
       PMOS (XMRD), since a gate on VDD alone let INP pass 1.6 V (row 51). With the pad above VDD the
       tracking network is fed from the pad, and the pull-up carries no current once INP is at VDD.
     - Row supply_current on both variants; row pad_into_vdd of the variant, which also takes any
       change of the VDD current as the pad goes above VDD.
   * - 44
     - Device comments stated operating figures that are not what runs (XM7 "3/8 of the tail",
       XM12 and XM13 "near TRIMP", leakages, taus and HBM levels in the ESD cells).
     - minor
     - Each comment gives the sizing reason only; the figures are in the datasheet with their runs.
     - The cells' comments.
   * - 45
     - A 0 V probe between the primary and the secondary sat in ``cells/cotter_guard.spice``, an
       ideal source between the IP's blocks.
     - minor
     - The probe is gone. The hbm bench divides the voltage from the pad to PADP by the resistance of
       a replica rppd of the same size, fed 6 mA at the same corner.
     - ``hbm.ns_rppd_ma`` and ``hbm.nd_rppd_ma``, within 0.02% of the probe's figures at slow_cold.
   * - 46
     - Unmet or partial items that no list named: the 30-minute CI aim, extraction that is
       capacitance only, the ESD benches at the crossings, every case where the mux misses its
       settling budget, and search decisions of the drift bench resting on ngspice's transient
       fallback.
     - minor
     - doc/ci_time.rst gives the wall time against the 30-minute aim and signoff/pending lists the
       miss. The tables say that extraction is capacitance only. ``make crossings`` runs the
       overshoot, leakage, hbm and secondary benches, and every figure meets its limit
       (doc/crossings.rst). input_mux_settle_budget names every corner, crossing and branch. The
       drift bench took its trim bits from a solved code node that could settle just below its
       integer, so a trial code could run as the code below with one gate overdriven. It now
       rounds the code, and no operating point falls back to a transient.
     - The pending list, doc/crossings.rst and the notes of ``signoff run
       signoff/cotter_core.toml``.
   * - 47
     - The mux's well junctions are fixed capacitors, so an undershoot finds no forward diode from
       the PADP well to the substrate, and a floating well would rest on that junction.
     - minor
     - The variant has no floating well: XMPF's well is on PADP as in the base and XMPP1's on NPAD.
       Both variants keep the wells as fixed capacitances at 0 V, because the kit's well diode
       stopped the transients with a timestep too small near 0 V; the overshoot figures leave out
       the well's forward current.
     - None; ``cells/input_mux_wells.spice`` and the variant's mux say so.
   * - 48
     - The set-up was not two commands: neither ``make demo`` nor ``make check`` installed anything,
       and the README's sign-off sentence named the wrong last line.
     - minor
     - ``tools/install.sh`` installs what is missing and stops on what no package gives. ``.ci/run``
       and the README's first command run it. The README names each run's SIGNOFF line.
     - ``.ci/run``.
   * - 49
     - A pad-branch PMOS with its well on VDD costs 0.53 ns at slow_cold and REF 0.65 V from body
       effect.
     - serious
     - XMPF's well stays on PADP. PG, its gate, follows PADP once the pad is a few hundred mV above
       VDD (XMPT). A pad edge couples into PG through XMPF's gate, so a 600 fF capacitor (XMGK) holds
       it near VSS; without it the rise from VSS took 14.8 ns (doc/failures.rst).
     - Rows delay and delay_ref_range of the variant's run.
   * - 50
     - In calibration with the pad at VDD + 1 V, a single PMOS from PADP to a middle node shunted
       to VSS sees the whole 2.32 V, and so does the switched NMOS.
     - serious
     - The front stage (XMPC with its gate on VDD, and XMPF) holds NPAD near VDD, and the
       T-switch (XMPN1, XMPP1, XMPN2, XMPP2, XMPS) switches NPAD to INP as in the base.
     - Rows rating_lv, rating_hv, rating_nplus and rating_pplus of the variant's run.
   * - 51
     - A pull-up held on while PADP is above VDD breaks the search, and INP above VDD + abs(Vtp)
       opens the off reference PMOS; between VDD and the level where PG follows, INP follows the pad.
     - serious
     - The pull-up is on only while SEL_REF is low (XMUE) and PG is high (XMU, thick oxide). It
       brings INP back to VDD within one clock after SEL_REF falls with the pad held high. A small
       thick-oxide PMOS (XMPT2), whose gate sits one threshold below VDD on a diode-connected
       reference, lifts PG from about VDD on at every corner, so INP stays under 1.6 V; a gate on
       VDD alone let INP reach 1.76 V at slow_cold and 1.32 V (doc/failures.rst).
     - Rows out_held_high, receiver_gate_held and pull_up_level of the variant's run; the
       calibration rows on the variant.
   * - 52
     - An undershoot puts more than 1.6 V on an NMOS with its gate on VDD, and the held modes never
       see it.
     - minor
     - None; the overshoot waveforms are a mode of the rating bench whose worst figure and time over
       the limit are printed for each class.
     - ``rating.lv_overshoot_v`` and ``rating.lv_overshoot_ns`` of the variant's run.
   * - 53
     - "The pad at VDD + 1 V through power-up" puts more than 2 V on a gate-on-VDD device while VDD
       is near 0.
     - minor
     - The pad is held at VDD + 1 V from before the reset release with VDD settled, and at 1.5 V
       while VDD ramps.
     - Rows out_held_high and rating_lv (its ramp state) of the variant's run, and rows
       gate_tracking and gate_release, whose bench ramps VDD in 20 us with the pad at 1.5 V.
