Design failures
===============

Each entry gives what failed, its cause and the fix now in the design.

Input mux
---------

Off reference branch fed 45 uA into REF
   With INP at VDD + 0.9 V the off 16 um PMOS of the reference branch conducted, and a 1 um middle
   shunt could not sink its current, so the middle node rose to 1.62 V. The shunts are now 8 um
   and the leakage into REF is under 20 nA at every corner (``benches/blocks/input_mux.sp``).

Settling at REF 0.65 V took 2.1 ns at slow_cold
   With the switch wells on VDD the PMOS carried about 0.4 V of reverse body bias, and near
   0.65 V it is the only device that conducts. Each well now sits on its outer node. The full-swing
   step still misses the 0.5 ns budget. The drawn mux at slow_cold settles to 1 mV in 1.51 ns at
   REF 0.65 V and 0.90 ns at REF 0.75 V, and the 40 mV step of the delay case takes 0.55 ns, also
   over the budget (``signoff sim benches/crossings/cotter_guard_crossings.toml input_mux --corner
   slow_cold --samples 0``, mux extracted). The schematic mux, with 17 fF on each well, took 1.75,
   1.04 and 0.65 ns. The full-swing step only follows a change of SEL_REF, a clock cycle before it
   is used. Before the comparator rework the delay rows held with the small step, at 3.27 ns worst
   for the 20 mV steps and 4.71 ns from a rail (``signoff run``, slow_cold, REF 0.65 V).

The well junctions stopped the transient
   The switch wells were first drawn in as the kit's antenna diodes. Their internal node stopped
   the leakage, overshoot and function benches with a timestep too small as PADP and INP passed
   0 V. Each well then became its junction capacitance, 17 fF, which is what the kit's n-well
   diode ddnwpsub gives for a 6 um x 4 um well at 0 V in plain ngspice; the same run gives 7 pA of
   reverse leakage at 85 C and 1.32 V, so leaving the diode out moves no leakage figure. The drawn
   wells give 15 and 20 fF (Layout, below).

Rail clamp and ESD network
--------------------------

Longer secondary NMOS leaked more
   A longer lv NMOS was tried to cut the leakage of MN1 and MN2, but at ff and 85 C a 0.35 um
   device leaked 16 nA/um against 2.8 nA/um at 0.13 um, because the halo implant raises the
   threshold at short length. MN1, MN2 and the clamp NMOS use the minimum length.

A leakage window past the end of the run read as zero
   ngspice returns 0 for an ``avg`` measure whose window lies outside the run, so a shortened run
   printed a false leakage of 0 nA. The leakage bench now stops with an error when the run ends
   before its last window.

Logic testbench
---------------

A search result was missed once
   The testbench changed the comparator model's delay while delayed updates were still pending,
   so an old value landed last. The model is now reloaded while reset is held.

Comparator
----------

The input pair dropped out of saturation at low supply
   At ff, 85 C, 1.08 V with low-resistance passives and REF 0.75 V the bias gave 13.6 uA and the
   tail 89 uA. The 6 um x 0.5 um mirror PMOS then needed 0.65 V of Vsg, so the pair drains sat at
   0.43 V, only 64 mV above the tail, and the output never switched within +-150 mV. The mirror
   is now 12 um x 0.25 um, the same gate area at a quarter of the overdrive squared. The run of
   ``benches/blocks/core_trip.sp`` at that crossing shows a step of 1.44 mV and a tail margin of
   0.26 V. On the schematic of that time, before the rppd bias and the cascoded DAC switches, the
   systematic offset moved to about -9 mV at typical and -15 mV at fast_hot, well inside the trim
   range, and the core delay at slow_cold and REF 0.65 V rose from 3.99 to 4.10 ns. With this
   mirror and the 17 fF well junctions of the mux, ``signoff run`` then gave a whole-circuit delay
   at slow_cold of 4.43 ns at REF 0.70 V and 4.65 ns at REF 0.65 V, against 4.27 and 4.49 ns
   before. The drawn core before the comparator rework gave an offset before trim of -7.08 mV at
   typical (doc/datasheet.rst).


Delay margin at slow_cold
   The whole-circuit delay was 4.65 ns at slow_cold and REF 0.65 V, 7% under the 5 ns row, and the
   floorplan's wire estimates on the bit nets (3 to 14 fF instead of 1.2 to 5.8 fF) would have taken
   it past the row. The trials below ran ``benches/blocks/core_delay.sp`` at slow_cold and REF
   0.65 V on trial copies of the cells, worse edge at code 32 unless a code is named.

   1. Bias current that holds at slow_cold. The rhigh bias resistor (-2300 ppm/K, wcs) gave 5.2 uA
      at slow_cold against 9.5 uA at typical. An rppd string gives 7.4 uA there, which took the
      delay from 4.10 to 3.25 ns. Not enough on its own with the floorplan wires, but kept.
   2. Smaller input pair and mirror (8 um and 6 um instead of 12 um). The delay moved by less
      than 0.1 ns. Most of TRIMN's load was the DAC, since every clear bit's switch sits in triode
      and hangs that bit's net and unit drains on TRIMN. Dropped.
   3. A class-A second stage (PMOS common source matched to the mirror, sink from NBIAS) in place
      of the first inverter, so that its threshold tracks the first stage's balance. The rising edge
      took 3.79 ns, because a sink of a few uA slews the stage node slowly. Dropped.
   4. Fix: the bit switches are driven from VCAS, a tap of the bias string 0.75 to 0.97 V
      above VSS over the corners, so each switch saturates and acts as a cascode. The bit nets no longer follow TRIMN or
      TRIMP. At code 0 the delay fell from 4.46 to 2.96 ns. The first inverter is now 1.5 um /
      1 um, which moves its threshold less under a slow input, and the tail is 80 fingers. The
      schematic with the floorplan wires gives a worst delay of 3.59 ns over codes 0, 31, 32 and
      63 (code 63, falling), and ``signoff sim`` of the delay bench gives 3.16 ns for the whole
      circuit at slow_cold and REF 0.65 V.

The calibration held only where it ran
   The comparator's first stage drove an inverter, so its balance point was TRIMN at that inverter's
   threshold rather than at TRIMP. With a first-stage gain of 12 to 14 that left a systematic offset
   of -0.4 to -15 mV for the trim to cancel, and the offset moved with supply and temperature while
   the trim current did not. ``benches/blocks/core_drift.sp`` searches the code at each end of 1.08
   to 1.32 V and -40 to 85 C and holds it at the other three; on the old comparator (schematic,
   typical, REF 0.70 V) it gave -10.4 mV after a cold, low-supply search. The fix is a second stage,
   a PMOS with its gate on TRIMN into a sink from NBIAS, so the trip point sits where TRIMN meets
   TRIMP to within the second stage's own balance. The same bench then gave at most 1.55 mV over the
   three corners on the schematic.

The second stage slewed its output slowly
   A sink of 10 tail units (about 6.5 uA) gave rising edges of 3.65 ns on the schematic at slow_cold
   and REF 0.65 V, because the sink alone discharges STAGE. The sink is now 30 tail units, and the
   second stage's PMOS is a minimum-length 3.4 um device, whose small gate keeps TRIMN light.

A replica-biased sink balanced no better and slowed the stage
   A sink mirrored from a replica of the second stage's PMOS with its gate on TRIMP should balance
   at TRIMN equal to TRIMP at every corner. The replica's drain sits near 0.4 V while the stage's own
   drain sits at the inverter's threshold, and with the mirror's 0.25 um length the drain voltage
   moves the current, so the drift grew to 4.3 mV at fast_hot, and the weaker sink at slow_cold took
   the core delay to 4.9 ns (schematic). Dropped.

A wider second-stage PMOS drifted over temperature
   A 7 um second-stage PMOS and a 1.6 um output inverter brought the extracted fall from VDD at code
   63 from 4.47 to 3.96 ns (slow_cold, REF 0.65 V), but the PMOS then balanced well above its sink
   current at TRIMN equal to TRIMP, and the minimum-length device and the mirror differ in their
   temperature behaviour, so the extracted drift reached 4.87 mV at slow_cold and REF 0.75 V. The
   change was reverted.

Trim step fell below 1.2 mV with the larger tail
   With the bias diode rebuilt from 32 DAC units and the tail at 88 fingers, the tail carried 6
   times the bias current and the step fell to 1.07 mV at slow_cold and REF 0.75 V
   (``benches/blocks/core_transfer.sp``). The tail is now 80 fingers, and the cascode tap moved one
   segment up, which raised the least margin Vds - Vdsat of the bit 4 and bit 5 units from 0.04 to
   0.12 V at slow_cold (the bit 2 units keep 0.076 V). On that schematic the mean step is 1.23 to
   1.58 mV over the three corners. The drawn core before the comparator rework gave 1.26 to
   1.60 mV at REF 0.65 and 0.75 V (``make crossings``, doc/crossings.rst).

Layout
------

Outer source columns of MN2 were open in LVS
   The gate bar's Metal1 covered only the gate contacts, so the outermost VSS columns of MN2 in
   esd_secondary touched nothing and LVS reported an extra net. The gate bar's Metal1 now spans the
   whole Activ width.

The mux's well junctions could not stay in its cell
   Magic's extraction gives no n-well junction, and an ideal capacitor in a drawn cell's schematic
   fails LVS. The junctions are the subcircuit ``input_mux_wells`` instead, sized from the drawn
   wells with the kit's ddnwpsub at 0 V (REF and PADP 15 fF, INP 20 fF). ``cells/cotter_guard.spice``
   and ``benches/blocks/input_mux.sp`` load the mux with it.

A mux bench measure found no vector
   ``meas`` of ``v(INP,REF)`` failed because only v(INP) and v(REF) were saved, and the failed
   measure voided the run. The bench measures a difference vector made with ``let`` instead.

Two bit nets of the trim DAC were shorted
   G2's upper Metal2 track ran level with G4's switch stub and past G4's riser, so the two nets
   merged, which DRC cannot see and LVS reported. The risers are now ordered G0, G5, G2, G4, G3,
   G1, GH, so every track ends left of any stub at its height.

Via2 spacing and a Metal2 notch at G1's riser
   G1's stub landed 0.36 um from its own lower track at the riser and put two Via2 too close (V2.b,
   M2.b). The two are joined in Metal2 under a single Via2.

The DAC's switch-column well was short of its tap (NW.e)
   The well tap column ran 0.1 um past the PMOS column with only 0.3 um of well around it. The well
   now extends 0.4 um.

The DAC's bit nets came out at 2 to 4 times their estimate
   With 0.3 um Metal2 tracks at 0.6 um pitch, extraction gave 37 fF on G4 and 170 fF on the bit
   nets in all, against 49 fF estimated, mostly coupling between neighbouring tracks. Tracks of
   0.2 um at 1.0 um pitch, at no cost in area since the switch column sets the cell's height, bring
   them to 102 fF. The switches' cascode keeps that off TRIMN, and ``core_delay`` at slow_cold and
   REF 0.65 V moved from 3.39 ns (schematic without wire loads) to 3.69 ns with the DAC extracted
   and the comparator not yet drawn. With both drawn, before the comparator rework, it was 3.66 ns
   (``signoff run signoff/cotter_core.toml``).

Metal2 pads under the comparator's via stacks were below minimum area (M2.d)
   A Via1 under a Via2 left only the two 0.29 um square landing pads in Metal2, 0.084 um2 against
   the kit's 0.144 um2. Every stack now carries a 0.5 um by 0.3 um Metal2 pad.

Shorted pair dummies put false area on TAIL
   The first dummies at the input pair's ends had source and drain both on TAIL. Magic gives such a
   device the whole net's diffusion area once more, so the extracted TAIL carried a junction load
   that is not drawn. The dummies are now off devices from TAIL to VSS (gate, source and bulk on
   VSS), XM10 and XM11 in ``cells/comparator.spice``. The mirror's dummies stay shorted on VDD,
   where the doubled area loads no signal node.

The core's margin bench lost its devices on the extracted core
   ``benches/blocks/core_transfer.sp`` read the tail's and two DAC units' saturation voltage from the
   instances XM3, XU5_0 and XU4_0. Extraction renames every device, so with the drawn cells under
   ``make crossings`` ngspice found no such device and the bench stopped at every corner. The bench
   now biases replicas of a tail finger and a DAC unit from NBIAS, with each drain set to the node
   of the device that it copies, and reads their saturation voltage. Its first version read the
   node voltages after the replicas' operating point, when ngspice had replaced the vectors with a
   new plot, so the bench keeps them as variables across it. On the schematic at typical
   and REF 0.65 V the replicas give the same margins as the instances to within 1 uV (tail 0.164 V,
   units 0.207 and 0.197 V).

Mixed-voltage variant
---------------------

The variant's top level picked the base cells
   The first cut of ``cells/cotter_guard.spice`` chose its cells with ``.if (mixed_voltage)`` and
   set ``.param mixed_voltage=0`` as a default after signoff's header. The last ``.param`` of a
   name wins, so the default overrode the variant's value and both variants ran the base cells
   (``signoff sim signoff/cotter_guard.toml overshoot -D variant=mixed_voltage`` printed the base's
   0.73 V at slow_cold). The default is gone, and the value comes only from
   ``cells/variant_base.spice`` or ``cells/variant_mixed_voltage.spice``. ngspice also needs every
   subcircuit that either branch of the ``.if`` names.

The other variant's unused cells moved the mismatch samples
   Each variant file first included the other variant's cells, unused, to satisfy that need. In the
   first fresh-clone run of both variants the base's trip_error_mismatch moved from 0.91 to 1.92 mV
   and final_code_mismatch from 25 to 23, with no change to the base's circuit. The unused
   definitions draw mismatch numbers as ngspice reads them, so the base's fixed-seed samples
   followed the variant's cells. With empty declarations of the other variant's cells in their
   place, calibrate at fast_hot and REF 0.65 V over 8 samples gives exactly the figures of the
   commit before the variant (-0.4558 to 0.5346 mV), and the nominal run does not move.

INP followed the pad past 1.6 V a little above VDD
   While the pad is selected and a little above VDD, XMPF still conducts until PG follows PADP, and
   INP, the receiver's gate, follows the pad. Three attempts were made. With a 1 um tracking PMOS
   (XMPT, gate on VDD) against a 6 uA pull-down, a DC sweep of the pad put INP at 1.675 V at
   fast_hot, over the 1.6 V of the kit's lv devices, with up to 84 uA from the pad through the off
   reference PMOS into VSS. An 8 um XMPT against about 1 uA gave at most 1.54 V at the corners' own
   supplies, but the row receiver_gate_held, which sweeps at 1.08 and 1.32 V, found 1.76 V at
   slow_cold and 1.32 V in the first fresh-clone run of both variants: XMPT turns on at VDD plus its
   threshold, which is near 0.45 V in slow silicon at -40 C. A small thick-oxide PMOS (XMPT2) now
   lifts PG too, with its gate on GT, the drain of a diode-connected thick-oxide PMOS (XMRD) that
   2 Mohm of rhigh biases from VDD. GT sits one threshold below VDD, so XMPT2 conducts from about
   VDD on at every corner, and at a twentieth of XMRD's current density it draws only 10 to 40 nA
   from the pad at VDD. The sweep now gives at most 1.54 V at typical and 1.32 V, and 1.50 V at
   slow_cold and 1.32 V. The reference draws about 0.3 uA from VDD, the one static current that the
   variant adds.

PG's pull-down put 1.61 V on an lv device and an N+ area on PG
   PG was first pulled down by an lv NMOS of about 1 uA below an lv cascode with its gate on VDD.
   The rating bench found the cascode's VDS at 1.609 V at slow_cold with the pad held at VDD + 1 V,
   in normal mode and in calibration, and its drain, an N+ area on PG, 2.08 to 2.32 V from the
   substrate, though PG is not a pad net. The pull-down is now 1 Mohm of rhigh, which puts no
   junction on PG, and the worst lv figure of the held states is 1.50 V, from the VDD ramp.

The base's overshoot deck failed the variant
   The first variant run judged the larger of PADP and INP, as the base's deck does, and read
   0.999 V above VDD at every corner, since nothing clamps PADP there in the variant. The variant
   runs ``benches/overshoot_mv.sp``, which judges INP, the receiver's gate, against the same 0.9 V
   and prints PADP beside it. Both decks take their drive from ``benches/overshoot_drive.inc``.

The rise from VSS took 14.8 ns
   The first cut's delay bench at slow_cold and REF 0.65 V took 14.8 ns from VSS to 20 mV past the
   trip point, against 4.0 ns on the base. A pad edge couples into PG through XMPF's gate, which
   the 1 uA pull-down discharges slowly: PG stood at 0.23 V after a 0.67 V step, and XMPF, the only
   device that passes 0.65 V at slow_cold, was nearly off. A 600 fF lv PMOS capacitor from PG to
   VDD (XMGK) holds the bump near 0.04 V. An NMOS capacitor to VSS was tried first and did little,
   since it is depleted with its gate near 0 V. XMPF and XMPP1 are 32 um and XMPC and XMPN1 4 um,
   since three devices now stand in series on each path. Row delay_ref_range gives 4.198 ns at
   slow_cold, REF 0.65 V, against 3.996 ns on the base (``signoff run signoff/cotter_guard.toml``
   with and without ``-D variant=mixed_voltage``, the variant's cells schematic and the comparator
   and DAC extracted).

Sign-off runs
-------------

The whole-circuit runs took 26 minutes with the core extracted
   With the four core cells extracted, ``signoff run signoff/cotter_guard.toml`` took 1569 s beside
   the 419 s of ``signoff/cotter_core.toml``, and ``make check`` 28.6 minutes on the development
   machine, against the 30 minutes that CI aims at. The long benches (calibrate, delay, function,
   supply) held a 0.1 ns maximum step over about 3 us, so every run took at least 29,000 time
   points on the extracted DAC. With a 0.3 ns maximum step a calibrate run at typical took 54 s
   instead of 141 s. The trip errors at typical,
   slow_cold and fast_hot and two mismatch samples at slow_cold moved by at most 0.0001 mV, and the
   supply current not at all. The delay at slow_cold and REF 0.65 V moved by only 5 ps, but the
   delay bench's known-answer test, whose stand-in switches OUT from digital events, then read
   2.29 ns for a 2.1 ns edge, so the delay bench keeps its 0.1 ns step. Calibrate, function and
   supply run at 0.3 ns, and ``make check`` then took 16.8 minutes on the same machine (cotter_guard
   913 s, with the delay bench's edges from each rail added). CI's machine has two cores, and a fresh
   clone pinned to two cores took 68.7 minutes in ``taskset -c 0,1 bash .ci/run``. All these runs
   were made before the comparator rework. The delay bench later moved to 0.3 ns too, with breakpoints
   0.1 ns apart after each measured edge, and its known-answer test reads 2.042 ns for that edge
   (doc/ci_time.rst).


The drift bench spent most of its time in resets
   The first drift bench changed the supply and the code with ``alterparam``, and every ``reset``
   that follows one took about 0.27 s on the core, 44 of them a run. The bench now sets the supply,
   the code and the half-step unit with ``alter`` on sources, and the temperature with ``option
   temp`` before each analysis, so it needs no reset, and a run takes 11 s at typical instead of
   25 s. Its first version also skipped the search end with ``continue`` inside two nested
   ``foreach`` loops, which left both loops, so that end is now skipped by a condition.

The drift bench applied a different code from the one it printed
   The drift bench drove the trim bits from the solved CODE node through ``floor()``. That node
   could settle a hair below its integer, so code 30 became T0 at twice VDD with T1 low, which is
   code 29 with an overdriven gate. It happened at some sweep points and searches and not at others,
   and the same code then gave trip points about one step apart. It was also what drove three
   operating points of the searches into ngspice's transient fallback (typical at REF 0.75 V, and
   mismatch samples 3 at REF 0.65 V and 8 at REF 0.75 V). The bits now come from the code plus half
   a unit. The nominal figures did not move, and the mismatch samples' range went from -2.49 to
   3.37 mV to -1.55 to 2.26 mV.

A coarse-then-fine drift sweep lost its trip point
   To save CPU time the drift bench's sweeps were split into a coarse sweep and a fine one of 2 mV
   around its crossing, which took a slow_cold run from 31 to 15 CPU seconds. At REF 0.75 V the fine
   sweep at 1.08 V and 85 C found no rising crossing, and the run stopped. The cause was not found,
   so the bench keeps its single sweeps of 0.2 mV and 1 mV steps.

Edges from a rail were slower than the delay bench's steps
   The delay bench stepped the pad only between 20 mV on either side of the trip point. With the pad
   at VDD, TAIL rose to about 0.49 V and TRIMN to 1.05 V at slow_cold, and the tail current had to
   pull both back before the output fell: 4.71 ns for the whole circuit at its calibrated code
   (slow_cold, REF 0.65 V), and 4.8 to 6.35 ns for the comparator and DAC alone at codes 16 to 63,
   before the rework. The delay bench and ``benches/blocks/core_delay.sp`` now bring the input from
   each rail as well, core_delay at codes 0, 16, 31, 32, 47 and 63. Swing clamps between TRIMN and
   TRIMP, gated by the second stage's output, now hold TRIMN near TRIMP once the decision is made.
   Three changes were tried against a 4.0 ns aim with the core extracted (slow_cold, REF 0.65 V):
   the clamps with a 20-unit sink (4.34 ns for the fall from VDD at code 63, with the rises from VSS at
   4.0 to 4.2 ns), the 30-unit sink with the minimum-length PMOS (4.47 ns, the fall from VDD at code
   63, 3.84 ns at code 47 and 3.46 ns or less elsewhere), and the wider PMOS above (3.96 ns, reverted for its drift). The second is kept, and the
   4.0 ns aim stays open in signoff/pending.

The hbm bench lost its probe
   Taking the 0 V probe out of ``cells/cotter_guard.spice`` left ``benches/hbm.sp`` reading a
   current that no longer existed, so every hbm row read "not measured", and the tests, which ran
   on a stand-in that still had the probe, passed. The bench now divides the voltage from the pad
   to PADP by the resistance of a replica rppd fed 6 mA, and the stand-in has no probe either.

The two variants' flows ran in one folder
   ``make check`` runs both variants of cotter_guard at the same time, and each runs the flow bench,
   which emptied and used ``build/flow``. In the first fresh-clone run the base's flow failed in
   detailed routing while the variant's passed. The script now works in ``flow`` inside signoff's
   run folder of the bench when there is one.

Calibration logic flow
----------------------

The finish report gave no slack for each corner
   With both Liberty corners loaded, the flow's finish metrics and ``6_finish.rpt`` give one worst
   setup and one worst hold path over both corners, and ``report_worst_slack -corner`` stopped the
   first corner report with STA-0562, because this OpenROAD names its corners scenes. The hook
   ``flow/final_corners.tcl`` now writes each corner's worst max and min path with
   ``report_checks -scenes``, and ``flow/flow_figures.py`` stops when a corner has no path.

Receiver model and its records
------------------------------

The model's operating point failed
   The first compiled model stopped every operating point with "timestep too small" and printed
   nan on OUT. Its output stage divided by V(VDD, VSS), which is zero while ngspice ramps the
   sources up. The division now takes the supply with a floor of 0.1 V, and the model's trip
   points agree with the transistors within 0.31 mV (``signoff sim signoff/cotter_guard.toml model``
   at the three corners).

The first bit-4 fault shorted NBIAS to VSS
   The planted slip first drew the last bit-4 unit of the upper middle row as a dummy. The dummy
   sat on the gate bar where the row takes its NBIAS via, so the bar was split there and extraction
   found NBIAS shorted to the substrate. The patch now leaves out the first bit-4 unit of the row,
   and the extracted model bench at typical reads a smallest step of 0.073 mV against 1.36 mV on
   average, with LVS of trim_dac still matching.

Yield decks of 1,000 model instances ran for over 10 minutes
   The calibration deck of ``tools/calibration_yield.py`` keeps each sample's bisection bounds in
   control variables and reads each output by name. With 1,000 instances one deck was still
   running after 10 minutes, while 100 instances took 4 s. The cost grows with the square of the
   instances, so the decks now hold 100 samples each and six run side by side.

Integrated input noise read 19 mV
   The first noise deck integrated ngspice's input-referred spectrum from 1 kHz to 10 GHz and
   printed 19,016 uV. Far above the first stage's pole the input-referred density is the output
   noise divided by a gain that has fallen away, so the integral is meaningless there. The deck
   now integrates the output noise at TRIMN over the band and divides it by the first stage's gain
   at 1 kHz, which gives 183 uV at typical.
