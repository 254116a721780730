Crossings
=========

The figures on this page are of the design before the comparator rework, which added the second
stage and the swing clamps on TRIMN, unless a section says otherwise.

The locked corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). The specification's ranges also allow the crossings
below, which ``make crossings`` runs outside CI with
``benches/crossings/cotter_guard_crossings.toml``. All figures on this page but those of the
section ESD benches, which names its own run, come from one run of ``make crossings`` (and a second
run of its whole-circuit delay bench, below) with the four core
cells (esd_secondary, input_mux, comparator and trim_dac) extracted from the layout of
``layout/core.py`` and the primary devices, the rail clamp and the kit buffer on the schematic,
nominal devices and no mismatch. The block benches run at the three corners as well, for comparison,
and the whole-circuit benches at the six crossings only, since ``signoff run`` covers the corners.

.. list-table:: Crossings
   :header-rows: 1

   * - Name
     - Transistors
     - VDD
     - Temperature
     - Passives
     - What it stresses
   * - ss_cold_high_bcs
     - ss
     - 1.32 V
     - -40 C
     - bcs
     - Highest bias current on slow transistors: least tail headroom at REF 0.65 V.
   * - ss_cold_low_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - Slow and cold at low supply with low-resistance passives.
   * - ss_hot_low_wcs
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - Least drive hot, for the delay and the mux.
   * - ff_hot_low_wcs
     - ff
     - 1.08 V
     - 85 C
     - wcs
     - Fast and hot at low supply with high-resistance passives.
   * - ff_hot_low_bcs
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - Fast and hot at low supply: largest Vsg of the mirror against the least supply.
   * - ff_cold_high_bcs
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - Largest currents.

After the comparator rework
---------------------------

One run of ``make crossings`` on the reworked comparator, with the four core cells extracted. The
comparator and DAC alone (``core_transfer`` and ``core_delay``) ran at the three corners and the six
crossings, the whole circuit (``calibrate`` and ``delay``) at the six crossings, all at REF 0.65 and
0.75 V. The mean step and the step from code 31 to 32 come from core_transfer, the worst edge over
codes 0, 16, 31, 32, 47 and 63 (from each rail and by 20 mV steps) and the kick on NBIAS from
core_delay, and the trip error after calibration and the worst delay at the calibrated code from
the whole-circuit benches. No case fails a row. The slowest core edge stays the fall from VDD at
code 63 at slow_cold (row comparator_rail_recovery of signoff/pending).

.. list-table:: Reworked comparator at the corners and crossings (``make crossings``, extracted)
   :header-rows: 1

   * - Case
     - REF
     - Mean step
     - Step 31 to 32
     - Half-step unit
     - core_delay, worst
     - NBIAS kick
     - Calibration, whole circuit
     - Delay, whole circuit
   * - typical
     - 0.65 V
     - 1.43 mV
     - 1.67 mV
     - 0.73 mV
     - 2.68 ns
     - 8.1 mV
     - corner: signoff run
     - corner: signoff run
   * - typical
     - 0.75 V
     - 1.34 mV
     - 1.58 mV
     - 0.70 mV
     - 2.30 ns
     - 8.0 mV
     - corner: signoff run
     - corner: signoff run
   * - slow_cold
     - 0.65 V
     - 1.37 mV
     - 1.77 mV
     - 0.66 mV
     - 4.46 ns
     - 7.9 mV
     - corner: signoff run
     - corner: signoff run
   * - slow_cold
     - 0.75 V
     - 1.26 mV
     - 1.64 mV
     - 0.62 mV
     - 3.69 ns
     - 7.9 mV
     - corner: signoff run
     - corner: signoff run
   * - fast_hot
     - 0.65 V
     - 1.61 mV
     - 1.74 mV
     - 0.84 mV
     - 2.16 ns
     - 9.1 mV
     - corner: signoff run
     - corner: signoff run
   * - fast_hot
     - 0.75 V
     - 1.54 mV
     - 1.67 mV
     - 0.81 mV
     - 1.88 ns
     - 7.8 mV
     - corner: signoff run
     - corner: signoff run
   * - ss_cold_high_bcs
     - 0.65 V
     - 1.53 mV
     - 1.89 mV
     - 0.75 mV
     - 3.79 ns
     - 9.7 mV
     - -0.25 mV, code 29
     - 2.94 ns
   * - ss_cold_high_bcs
     - 0.75 V
     - 1.43 mV
     - 1.79 mV
     - 0.70 mV
     - 3.06 ns
     - 8.8 mV
     - -0.54 mV, code 29
     - 2.48 ns
   * - ss_cold_low_bcs
     - 0.65 V
     - 1.38 mV
     - 1.78 mV
     - 0.67 mV
     - 3.68 ns
     - 7.9 mV
     - 0.14 mV, code 28
     - 3.40 ns
   * - ss_cold_low_bcs
     - 0.75 V
     - 1.28 mV
     - 1.66 mV
     - 0.63 mV
     - 3.13 ns
     - 7.9 mV
     - -0.24 mV, code 28
     - 3.02 ns
   * - ss_hot_low_wcs
     - 0.65 V
     - 1.45 mV
     - 1.85 mV
     - 0.74 mV
     - 3.03 ns
     - 8.6 mV
     - -0.11 mV, code 28
     - 2.90 ns
   * - ss_hot_low_wcs
     - 0.75 V
     - 1.36 mV
     - 1.75 mV
     - 0.70 mV
     - 2.77 ns
     - 8.3 mV
     - 0.56 mV, code 27
     - 2.77 ns
   * - ff_hot_low_wcs
     - 0.65 V
     - 1.38 mV
     - 1.50 mV
     - 0.73 mV
     - 2.26 ns
     - 6.5 mV
     - -0.31 mV, code 31
     - 2.09 ns
   * - ff_hot_low_wcs
     - 0.75 V
     - 1.32 mV
     - 1.44 mV
     - 0.70 mV
     - 1.98 ns
     - 6.3 mV
     - -0.05 mV, code 31
     - 2.03 ns
   * - ff_hot_low_bcs
     - 0.65 V
     - 1.44 mV
     - 1.56 mV
     - 0.76 mV
     - 1.87 ns
     - 6.4 mV
     - -0.46 mV, code 31
     - 1.80 ns
   * - ff_hot_low_bcs
     - 0.75 V
     - 1.38 mV
     - 1.50 mV
     - 0.73 mV
     - 1.67 ns
     - 6.2 mV
     - -0.22 mV, code 31
     - 1.77 ns
   * - ff_cold_high_bcs
     - 0.65 V
     - 1.41 mV
     - 1.50 mV
     - 0.71 mV
     - 2.68 ns
     - 9.8 mV
     - 0.45 mV, code 30
     - 2.17 ns
   * - ff_cold_high_bcs
     - 0.75 V
     - 1.33 mV
     - 1.43 mV
     - 0.68 mV
     - 2.27 ns
     - 8.4 mV
     - 0.48 mV, code 30
     - 1.88 ns

The core alone (comparator and DAC, ``benches/blocks/core_supply.sp``) draws at most 110.2 uA at
typical, 58.7 uA at slow_cold, 174.5 uA at fast_hot, 101.9 uA at ss_cold_high_bcs, 70.9 uA at
ss_cold_low_bcs, 84.7 uA at ss_hot_low_wcs, 109.2 uA at ff_hot_low_wcs, 131.6 uA at ff_hot_low_bcs,
132.6 uA at ff_cold_high_bcs, with INP at either rail. The specification limits the whole pad to 120
uA at typical and 27 C only.


Each row was run at REF 0.65 V and 0.75 V where REF bears on it.

Comparator and trim DAC
-----------------------

``benches/blocks/core_transfer.sp``: the trip point against REF at codes 0, 31, 32 and 63, the
step (mean over the range, and from code 31 to 32), and the tail's margin Vds - Vdsat at balance.
The offset is the mean of the trip points at codes 31 and 32, where the DAC is nearest balance.
The margins are read on replicas of a tail finger and a DAC unit biased like the drawn devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF (V)
     - Offset (mV)
     - Step (mV)
     - Middle step (mV)
     - Code 0 (mV)
     - Code 63 (mV)
     - Tail margin (V)
   * - typical
     - 0.65 / 0.75
     - -7.1 / -7.3
     - 1.42 / 1.34
     - 1.65 / 1.58
     - 37.0 / 34.4
     - -52.8 / -50.3
     - 0.164 / 0.246
   * - slow_cold
     - 0.65 / 0.75
     - -0.5 / -0.3
     - 1.37 / 1.26
     - 1.73 / 1.63
     - 41.7 / 38.7
     - -44.5 / -40.5
     - 0.142 / 0.225
   * - fast_hot
     - 0.65 / 0.75
     - -14.9 / -15.7
     - 1.60 / 1.53
     - 1.71 / 1.65
     - 34.7 / 31.8
     - -66.2 / -64.8
     - 0.180 / 0.262
   * - ss_cold_high_bcs
     - 0.65 / 0.75
     - -5.6 / -5.8
     - 1.53 / 1.43
     - 1.86 / 1.79
     - 41.5 / 38.3
     - -55.1 / -51.7
     - 0.125 / 0.208
   * - ss_cold_low_bcs
     - 0.65 / 0.75
     - 0.4 / 0.7
     - 1.38 / 1.28
     - 1.78 / 1.66
     - 43.1 / 40.3
     - -43.9 / -40.1
     - 0.133 / 0.215
   * - ss_hot_low_wcs
     - 0.65 / 0.75
     - -3.2 / -3.1
     - 1.45 / 1.37
     - 1.85 / 1.75
     - 41.8 / 39.4
     - -49.6 / -46.7
     - 0.138 / 0.218
   * - ff_hot_low_wcs
     - 0.65 / 0.75
     - -9.8 / -12.3
     - 1.38 / 1.30
     - 1.48 / 1.41
     - 33.0 / 28.0
     - -54.0 / -54.0
     - 0.205 / 0.286
   * - ff_hot_low_bcs
     - 0.65 / 0.75
     - -8.2 / -10.3
     - 1.44 / 1.36
     - 1.55 / 1.48
     - 36.4 / 32.1
     - -54.1 / -53.9
     - 0.190 / 0.271
   * - ff_cold_high_bcs
     - 0.65 / 0.75
     - -10.2 / -10.7
     - 1.41 / 1.33
     - 1.49 / 1.43
     - 33.3 / 30.5
     - -55.5 / -53.4
     - 0.195 / 0.279

Every range holds zero with at least 28 mV to spare (ff_hot_low_wcs, REF 0.75 V, code 0). The mean
step stays within 1.26 to 1.60 mV. The step from code 31 to 32 is larger, 1.41 to 1.86 mV, and
passes 1.8 mV at ss_cold_high_bcs and ss_hot_low_wcs with REF 0.65 V. The half-step unit adds 0.36
to 0.49 of that step, so the search leaves at most 1.15 mV there. The tail keeps at least 0.125 V
of margin (ss_cold_high_bcs, REF 0.65 V). The bench reads the units of bits 4 and 5, and the
least margin of either at code 32 is 0.101 V (ss_hot_low_wcs, REF 0.75 V).

``benches/blocks/core_delay.sp``: the comparator's OUT, loaded by one sg13g2_buf_1, after a step
from 20 mV below to 20 mV above the trip point and back, at codes 0, 31, 32 and 63. The table gives
the worst rising / falling edge over the four codes, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF 0.65 V
     - REF 0.75 V
   * - typical
     - 1.60 / 1.79
     - 1.28 / 1.63
   * - slow_cold
     - 3.10 / 3.66
     - 2.50 / 3.22
   * - fast_hot
     - 1.21 / 1.27
     - 0.93 / 1.17
   * - ss_cold_high_bcs
     - 1.94 / 2.18
     - 1.70 / 1.94
   * - ss_cold_low_bcs
     - 2.70 / 3.09
     - 2.22 / 2.76
   * - ss_hot_low_wcs
     - 2.00 / 2.37
     - 1.61 / 2.17
   * - ff_hot_low_wcs
     - 1.15 / 1.59
     - 0.89 / 1.40
   * - ff_hot_low_bcs
     - 1.05 / 1.41
     - 0.83 / 1.26
   * - ff_cold_high_bcs
     - 1.44 / 1.50
     - 1.14 / 1.36

slow_cold at REF 0.65 V stays the slowest case (3.66 ns, falling edge at code 63), and no crossing
comes near it.

Input mux
---------

``benches/blocks/input_mux.sp``: settling of INP to within 1 mV, in ns, after SEL_REF selects REF
(REF side), after a full-swing pad step with the pad selected (pad side), each at REF 0.65 V and
0.75 V, and after the 40 mV pad step of the delay case.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF side 0.65 / 0.75
     - Pad side 0.65 / 0.75
     - 40 mV step
   * - typical
     - 0.65 / 0.51
     - 0.72 / 0.60
     - 0.35
   * - slow_cold
     - 1.45 / 0.83
     - 1.51 / 0.90
     - 0.55
   * - fast_hot
     - 0.39 / 0.35
     - 0.48 / 0.45
     - 0.26
   * - ss_cold_high_bcs
     - 0.94 / 0.65
     - 0.99 / 0.72
     - 0.48
   * - ss_cold_low_bcs
     - 1.34 / 0.77
     - 1.37 / 0.81
     - 0.50
   * - ss_hot_low_wcs
     - 1.00 / 0.72
     - 1.04 / 0.78
     - 0.45
   * - ff_hot_low_wcs
     - 0.50 / 0.43
     - 0.59 / 0.53
     - 0.30
   * - ff_hot_low_bcs
     - 0.47 / 0.40
     - 0.54 / 0.48
     - 0.27
   * - ff_cold_high_bcs
     - 0.43 / 0.37
     - 0.52 / 0.47
     - 0.27

The mux bench holds no comparator. Run again at slow_cold after the comparator rework (``signoff
sim benches/crossings/cotter_guard_crossings.toml input_mux --corner slow_cold --samples 0``), it
gave the same figures to the last digit shown.

The bench ran once more at the three corners and the six crossings on the mux as it stands with the
variant split (``signoff sim benches/crossings/cotter_guard_crossings.toml input_mux --corner
typical,slow_cold,fast_hot,$(CROSSING) -j 2``), and every figure of the table above came out the
same to the digits shown.

REF 0.65 V is the slower end at every corner. The 0.5 ns budget of the plan is missed on the pad
side everywhere except fast_hot and, at 0.75 V only, ff_hot_low_bcs and ff_cold_high_bcs. It is
missed on the REF side at typical, slow_cold, the three slow crossings and, at 0.65 V only,
ff_hot_low_wcs (0.502 ns). The 40 mV step misses it at slow_cold (0.55 ns) and ss_cold_low_bcs
(0.503 ns). signoff/pending lists every figure under input_mux_settle_budget. The full-swing change
only follows SEL_REF a clock cycle before it is used, and the delay rows hold with the 40 mV step.

Rail clamp
----------

``benches/blocks/clamp_powerup.sp``, supplies through 1 ohm: trigger tau from the lag behind a
20 us ramp, the time that the clamp's gate stays above VDD/2 after a 10 ns supply step (hold), the
peak current during the 20 us ramp and the current 10 us after it, and the peak during a 1 us ramp.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tau (us)
     - Hold (us)
     - 20 us ramp peak (uA)
     - After (uA)
     - 1 us ramp peak (mA)
   * - typical
     - 1.85
     - 1.35
     - 2.2
     - 0.179
     - 355
   * - slow_cold
     - 2.95
     - 2.27
     - 2.2
     - 0.00306
     - 242
   * - fast_hot
     - 1.10
     - 0.90
     - 20.8
     - 10
     - 465
   * - ss_cold_high_bcs
     - 1.46
     - 1.12
     - 1.6
     - 0.000862
     - 388
   * - ss_cold_low_bcs
     - 1.45
     - 1.13
     - 1.0
     - 0.000392
     - 242
   * - ss_hot_low_wcs
     - 2.22
     - 1.59
     - 2.4
     - 0.216
     - 252
   * - ff_hot_low_wcs
     - 2.22
     - 1.82
     - 340.4
     - 8.72
     - 320
   * - ff_hot_low_bcs
     - 1.09
     - 0.90
     - 15.3
     - 8.72
     - 320
   * - ff_cold_high_bcs
     - 1.46
     - 1.09
     - 1.4
     - 0.0469
     - 465

The trigger tau stays at or above 1.09 us (ff_hot_low_bcs), so the clamp holds through an HBM decay
at every crossing. At ff_hot_low_wcs the long tau and the low threshold of fast, hot transistors let
the clamp conduct 340 uA during a 20 us ramp. It lets go by the end of the ramp, and the current
after it, 8.7 uA, is the clamp's subthreshold leakage at 85 C. No row covers that transient, and the
README's power-up rule (calibrate after VDD has settled) covers its effect on calibration.

Supply
------

``benches/blocks/core_supply.sp``: VDD current of bias, comparator and DAC at code 32, averaged
over a transient, with the input at VSS (input 0) and at VDD (input 1), in uA. The supply_current
row is set at typical alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input 0
     - Input 1
   * - typical
     - 30.6
     - 92.9
   * - slow_cold
     - 20.4
     - 49.4
   * - fast_hot
     - 43.0
     - 147.7
   * - ss_cold_high_bcs
     - 34.6
     - 92.8
   * - ss_cold_low_bcs
     - 24.5
     - 60.5
   * - ss_hot_low_wcs
     - 23.0
     - 69.9
   * - ff_hot_low_wcs
     - 27.6
     - 89.7
   * - ff_hot_low_bcs
     - 32.9
     - 107.5
   * - ff_cold_high_bcs
     - 40.6
     - 117.1

Whole circuit
-------------

``benches/calibrate.sp`` and ``benches/delay.sp`` with the logic in d_cosim. The configuration
holds both to the rows trip_error and delay at these crossings. The delay bench steps the pad 20 mV
past the calibrated trip point each way (step) and brings it from each rail to 20 mV past the trip
point (rail). The delay was run again by itself once the bench had its edges from the rails. Both
rows were met, with the trip error from -0.36 to 0.71 mV and the delay at most 3.95 ns (the fall
from VDD at ss_cold_low_bcs and REF 0.65 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - REF (V)
     - Trip error (mV)
     - Final code
     - Cycles to DONE
     - Step delay rise / fall (ns)
     - Rail delay rise / fall (ns)
   * - ss_cold_high_bcs
     - 0.65
     - -0.22
     - 28
     - 13.99
     - 1.92 / 2.08
     - 2.38 / 3.31
   * - ss_cold_high_bcs
     - 0.75
     - 0.57
     - 27
     - 13.99
     - 1.70 / 1.87
     - 1.96 / 2.94
   * - ss_cold_low_bcs
     - 0.65
     - -0.36
     - 32
     - 13.99
     - 2.57 / 2.86
     - 2.95 / 3.95
   * - ss_cold_low_bcs
     - 0.75
     - 0.02
     - 32
     - 13.99
     - 2.20 / 2.58
     - 2.27 / 3.48
   * - ss_hot_low_wcs
     - 0.65
     - 0.71
     - 29
     - 13.99
     - 2.13 / 2.44
     - 2.58 / 3.53
   * - ss_hot_low_wcs
     - 0.75
     - 0.59
     - 29
     - 13.99
     - 1.77 / 2.24
     - 2.05 / 3.18
   * - ff_hot_low_wcs
     - 0.65
     - 0.54
     - 24
     - 13.99
     - 1.33 / 1.68
     - 1.69 / 2.52
   * - ff_hot_low_wcs
     - 0.75
     - -0.10
     - 22
     - 13.99
     - 1.03 / 1.47
     - 1.54 / 2.26
   * - ff_hot_low_bcs
     - 0.65
     - -0.34
     - 26
     - 13.99
     - 1.23 / 1.51
     - 1.58 / 2.19
   * - ff_hot_low_bcs
     - 0.75
     - -0.09
     - 24
     - 13.99
     - 0.97 / 1.34
     - 1.31 / 1.96
   * - ff_cold_high_bcs
     - 0.65
     - 0.17
     - 24
     - 13.99
     - 1.46 / 1.49
     - 1.70 / 2.42
   * - ff_cold_high_bcs
     - 0.75
     - 0.32
     - 23
     - 13.99
     - 1.23 / 1.38
     - 1.47 / 2.22

ESD benches
-----------

The whole-circuit overshoot, leakage and hbm benches and the secondary stage's block bench
(``benches/blocks/secondary.sp``) ran at the three corners and the six crossings in one run of the
last step of ``make crossings``, run by itself on 2 cores as ``signoff sim
benches/crossings/cotter_guard_crossings.toml overshoot leakage hbm secondary --corner
typical,slow_cold,fast_hot,$(CROSSING) -j 2``, where ``$(CROSSING)`` is the Makefile's list of the six
crossings, on the base variant after the comparator rework. esd_secondary, input_mux, comparator and trim_dac were extracted from their layout
(capacitance only), and esd_primary, rail_clamp and the kit buffer were schematic, with nominal
devices. The configuration holds each figure to its locked row in ``signoff/cotter_guard.limits.toml``
or, for the secondary, ``signoff/cotter_core.limits.toml``, with the same supply and temperature
that the row sets. Every row was met at every corner and crossing.

The rows set part of each case themselves. The overshoot rows run at VDD 1.08 and 1.32 V at the
case's own process, passives and temperature, so ss_cold_high_bcs and ss_cold_low_bcs run the same
two cases. The leakage rows run at 85 C and 1.32 V, so the crossings differ only in process and
passives, and the passives do not move a DC leakage. The HBM zap finds the part unpowered, so the
supply of a crossing does not bear on it either.

.. list-table:: Receiver gate past each rail, pad driven 1 V past the rail through 50 ohm (limits 0.9 V above VDD and 0.7 V below VSS)
   :header-rows: 1

   * - Case
     - Above VDD at 1.08 / 1.32 V (V)
     - Below VSS at 1.08 / 1.32 V (V)
   * - typical
     - 0.682 / 0.688
     - 0.467 / 0.466
   * - slow_cold
     - 0.734 / 0.740
     - 0.543 / 0.542
   * - fast_hot
     - 0.627 / 0.633
     - 0.394 / 0.393
   * - ss_cold_high_bcs
     - 0.745 / 0.751
     - 0.549 / 0.549
   * - ss_cold_low_bcs
     - 0.745 / 0.751
     - 0.549 / 0.549
   * - ss_hot_low_wcs
     - 0.698 / 0.704
     - 0.482 / 0.481
   * - ff_hot_low_wcs
     - 0.612 / 0.618
     - 0.386 / 0.386
   * - ff_hot_low_bcs
     - 0.627 / 0.633
     - 0.394 / 0.393
   * - ff_cold_high_bcs
     - 0.666 / 0.672
     - 0.455 / 0.454

The gate comes closest to its limits in slow, cold silicon with low-resistance passives, 0.751 V
above VDD (0.149 V to spare) and 0.549 V below VSS (0.151 V to spare) at ss_cold_high_bcs and
ss_cold_low_bcs, against 0.740 and 0.543 V at slow_cold.

.. list-table:: Pad current at 85 C and 1.32 V, whole circuit and secondary stage alone (limit 300 nA each)
   :header-rows: 1

   * - Case
     - Pad at VDD (nA)
     - Pad at VSS (nA)
     - Secondary, worse state (nA)
   * - typical
     - 35.8
     - 21.3
     - 18.8
   * - slow_cold
     - 4.1
     - 2.4
     - 1.9
   * - fast_hot
     - 179.5
     - 96.8
     - 84.8
   * - ss_cold_high_bcs
     - 4.1
     - 2.4
     - 1.9
   * - ss_cold_low_bcs
     - 4.1
     - 2.4
     - 1.9
   * - ss_hot_low_wcs
     - 4.1
     - 2.4
     - 1.9
   * - ff_hot_low_wcs
     - 179.5
     - 96.7
     - 84.8
   * - ff_hot_low_bcs
     - 179.5
     - 96.8
     - 84.8
   * - ff_cold_high_bcs
     - 179.5
     - 96.8
     - 84.8

Fast transistors set the leakage whatever the passives, 179.5 nA with the pad at VDD, 40% under the
limit, as at fast_hot.

.. list-table:: 2 kV HBM into the unpowered pad (stretch rows, limit 1.5 V)
   :header-rows: 1

   * - Case
     - NS gate (V)
     - ND gate (V)
     - NS pad peak (V)
     - rppd peak NS / ND (mA)
   * - typical
     - 0.807
     - 0.782
     - 2.49
     - 6.70 / 6.57
   * - slow_cold
     - 0.854
     - 0.829
     - 2.52
     - 6.11 / 6.01
   * - fast_hot
     - 0.771
     - 0.749
     - 2.48
     - 7.46 / 7.29
   * - ss_cold_high_bcs
     - 0.884
     - 0.858
     - 2.52
     - 7.11 / 7.00
   * - ss_cold_low_bcs
     - 0.884
     - 0.858
     - 2.52
     - 7.11 / 7.00
   * - ss_hot_low_wcs
     - 0.818
     - 0.808
     - 2.83
     - 7.36 / 7.15
   * - ff_hot_low_wcs
     - 0.741
     - 0.716
     - 2.48
     - 6.38 / 6.24
   * - ff_hot_low_bcs
     - 0.771
     - 0.749
     - 2.48
     - 7.46 / 7.29
   * - ff_cold_high_bcs
     - 0.750
     - 0.727
     - 2.17
     - 6.17 / 6.04

The receiver gate reaches at most 0.884 V (NS, ss_cold_high_bcs and ss_cold_low_bcs), against
0.854 V at slow_cold. The rppd carries at most 7.46 mA (fast_hot and ff_hot_low_bcs), under the
24 mA that the secondary's wiring is drawn for. These HBM figures are an underestimate: the primary's
sg13_hv_nmos devices are plain PSP transistors whose junctions carry no series resistance in forward
conduction, unlike the kit's ESD diodes, so the run gives a lower pad voltage and a smaller
secondary current than the silicon would.

The run took 248 CPU-seconds (user 245.2 s, system 2.7 s) and 129 s of wall time on 2 cores.

Pad above VDD
-------------

``make cal_pad_above_vdd`` runs ``benches/calibrate.sp`` with the pad held 1 V above VDD through
50 ohm during the whole calibration, at the three corners and REF 0.65, 0.70 and 0.75 V, with the
core extracted as in ``signoff run``. The pad then returns below REF and ramps through the trip
point as in the normal run.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF (V)
     - Trip error (mV)
     - Final code
     - Cycles to DONE
   * - typical
     - 0.65
     - 0.72
     - 26
     - 13.99
   * - typical
     - 0.7
     - 0.41
     - 26
     - 13.99
   * - typical
     - 0.75
     - 0.11
     - 26
     - 13.99
   * - slow_cold
     - 0.65
     - 0.60
     - 31
     - 13.99
   * - slow_cold
     - 0.7
     - 0.68
     - 31
     - 13.99
   * - slow_cold
     - 0.75
     - 0.77
     - 31
     - 13.99
   * - fast_hot
     - 0.65
     - 0.11
     - 22
     - 13.99
   * - fast_hot
     - 0.7
     - -0.57
     - 22
     - 13.99
   * - fast_hot
     - 0.75
     - 0.20
     - 21
     - 13.99

Every figure matches the run with the pad below REF during calibration (``signoff run
signoff/cotter_guard.toml``) to within 0.0001 mV, so the T-switches keep the pad off INP while
SEL_REF is high.

What was not run at the crossings: the mismatch samples.

Failures found
--------------

An earlier run, with the comparator mirror at 6 um x 0.5 um, found the comparator dead at
ff_hot_low_bcs with REF 0.75 V: the input pair left saturation and the output never switched. The
mirror was mended (doc/failures.rst, Comparator). With the drawn core the first run stopped in
``benches/blocks/core_transfer.sp``, which read devices that extraction renames (doc/failures.rst,
Layout). The run above is the one after that fix. No crossing fails now.
