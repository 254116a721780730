Crossings
=========

The locked corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). The specification's ranges also allow the crossings
below, which ``make crossings`` runs outside CI with
``benches/crossings/cotter_guard_crossings.toml``. All figures on this page come from one run of
``make crossings`` on the schematic (transistors with estimated wire loads, nominal devices, no
mismatch), with the comparator mirror at 12 um x 0.25 um and the mux well junctions at 17 fF. The
block benches run at the three corners as well, for comparison; the whole-circuit benches run at the
six crossings only, since ``signoff run`` covers the corners.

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

Each row was run at REF 0.65 V and 0.75 V where REF bears on it.

Comparator and trim DAC
-----------------------

``benches/blocks/core_trip.sp``: the trip point against REF at codes 0, 31, 32 and 63, the step
(mean over the range, and from code 31 to 32), and the tail's margin Vds - Vdsat. The offset is
the mean of the trip points at codes 31 and 32, where the DAC is nearest balance. The least margin
Vds - Vdsat of a DAC unit was 0.33 V (ss_cold_low_bcs).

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
     - -8.0 / -8.2
     - 1.45 / 1.37
     - 1.53 / 1.44
     - 36.8 / 34.1
     - -54.6 / -52.0
     - 0.180 / 0.263
   * - slow_cold
     - 0.65 / 0.75
     - -1.5 / -1.3
     - 1.46 / 1.32
     - 1.64 / 1.57
     - 43.2 / 39.5
     - -48.7 / -43.9
     - 0.168 / 0.251
   * - fast_hot
     - 0.65 / 0.75
     - -14.2 / -14.9
     - 1.67 / 1.60
     - 1.70 / 1.63
     - 37.5 / 34.9
     - -67.7 / -66.1
     - 0.169 / 0.251
   * - ss_cold_high_bcs
     - 0.65 / 0.75
     - -5.9 / -6.1
     - 1.62 / 1.50
     - 1.76 / 1.67
     - 43.7 / 40.3
     - -58.3 / -54.5
     - 0.138 / 0.221
   * - ss_cold_low_bcs
     - 0.65 / 0.75
     - 0.6 / 0.9
     - 1.46 / 1.34
     - 1.72 / 1.60
     - 45.5 / 42.6
     - -46.2 / -42.0
     - 0.145 / 0.228
   * - ss_hot_low_wcs
     - 0.65 / 0.75
     - -3.0 / -3.0
     - 1.49 / 1.40
     - 1.71 / 1.61
     - 43.1 / 40.6
     - -50.7 / -47.7
     - 0.152 / 0.232
   * - ff_hot_low_wcs
     - 0.65 / 0.75
     - -11.3 / -16.1
     - 1.37 / 1.28
     - 1.40 / 1.31
     - 31.2 / 23.3
     - -55.2 / -57.1
     - 0.222 / 0.303
   * - ff_hot_low_bcs
     - 0.65 / 0.75
     - -6.8 / -9.6
     - 1.51 / 1.44
     - 1.54 / 1.48
     - 40.0 / 35.3
     - -54.9 / -55.4
     - 0.182 / 0.262
   * - ff_cold_high_bcs
     - 0.65 / 0.75
     - -11.8 / -12.3
     - 1.44 / 1.36
     - 1.45 / 1.36
     - 32.4 / 29.5
     - -58.3 / -56.0
     - 0.212 / 0.296

Every range holds zero with at least 23 mV to spare (ff_hot_low_wcs, REF 0.75 V, code 0), the
step stays within 1.28 to 1.76 mV, and the tail keeps at least 0.138 V of margin, at
ss_cold_high_bcs and REF 0.65 V, the case the second review of the plan named.

``benches/blocks/core_delay.sp``: the comparator's OUT, loaded by one sg13g2_buf_1, after a step
from 20 mV below to 20 mV above the trip point at code 32 and back, rising / falling, in ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - REF 0.65 V
     - REF 0.75 V
   * - typical
     - 1.90 / 1.90
     - 1.56 / 1.77
   * - slow_cold
     - 3.82 / 4.10
     - 3.14 / 3.79
   * - fast_hot
     - 1.19 / 1.30
     - 0.98 / 1.22
   * - ss_cold_high_bcs
     - 2.01 / 1.94
     - 1.85 / 1.80
   * - ss_cold_low_bcs
     - 2.71 / 2.89
     - 2.32 / 2.72
   * - ss_hot_low_wcs
     - 2.35 / 2.53
     - 1.88 / 2.41
   * - ff_hot_low_wcs
     - 1.43 / 1.87
     - 1.03 / 1.60
   * - ff_hot_low_bcs
     - 1.13 / 1.38
     - 0.87 / 1.25
   * - ff_cold_high_bcs
     - 1.57 / 1.58
     - 1.34 / 1.47

slow_cold stays the slowest case; no crossing comes near it.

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
     - 0.73 / 0.57
     - 0.84 / 0.70
     - 0.41
   * - slow_cold
     - 1.65 / 0.93
     - 1.75 / 1.04
     - 0.65
   * - fast_hot
     - 0.44 / 0.40
     - 0.57 / 0.53
     - 0.30
   * - ss_cold_high_bcs
     - 1.06 / 0.72
     - 1.14 / 0.83
     - 0.55
   * - ss_cold_low_bcs
     - 1.48 / 0.85
     - 1.55 / 0.93
     - 0.58
   * - ss_hot_low_wcs
     - 1.13 / 0.80
     - 1.21 / 0.91
     - 0.53
   * - ff_hot_low_wcs
     - 0.57 / 0.48
     - 0.70 / 0.62
     - 0.35
   * - ff_hot_low_bcs
     - 0.52 / 0.44
     - 0.62 / 0.55
     - 0.31
   * - ff_cold_high_bcs
     - 0.49 / 0.41
     - 0.61 / 0.55
     - 0.32

REF 0.65 V is the slower end at every corner. The 0.5 ns budget of the plan is missed at slow_cold
and at the slow crossings (listed in signoff/pending as input_mux_settle_budget); the full-swing
change only follows SEL_REF a clock cycle before it is used, and the delay holds with the 40 mV
step.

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
     - 0.18
     - 355
   * - slow_cold
     - 2.95
     - 2.27
     - 2.2
     - 0.003
     - 242
   * - fast_hot
     - 1.10
     - 0.90
     - 20.8
     - 10.0
     - 465
   * - ss_cold_high_bcs
     - 1.46
     - 1.12
     - 1.6
     - 0.001
     - 388
   * - ss_cold_low_bcs
     - 1.45
     - 1.13
     - 1.0
     - 0.0004
     - 242
   * - ss_hot_low_wcs
     - 2.22
     - 1.59
     - 2.4
     - 0.22
     - 252
   * - ff_hot_low_wcs
     - 2.22
     - 1.82
     - 340
     - 8.7
     - 320
   * - ff_hot_low_bcs
     - 1.09
     - 0.90
     - 15.3
     - 8.7
     - 320
   * - ff_cold_high_bcs
     - 1.46
     - 1.09
     - 1.4
     - 0.05
     - 465

The trigger tau stays at or above 1.09 us (ff_hot_low_bcs), so the clamp holds through an HBM decay
at every crossing. At ff_hot_low_wcs the long tau and the low threshold of fast, hot transistors let
the clamp conduct 340 uA during a 20 us ramp; it lets go by the end of the ramp, and the current
after it, 8.7 uA, is the clamp's subthreshold leakage at 85 C. No row covers that transient; the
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
     - 30.8
     - 89.7
   * - slow_cold
     - 16.5
     - 37.6
   * - fast_hot
     - 55.8
     - 186.8
   * - ss_cold_high_bcs
     - 37.0
     - 95.9
   * - ss_cold_low_bcs
     - 26.2
     - 62.6
   * - ss_hot_low_wcs
     - 23.8
     - 70.6
   * - ff_hot_low_wcs
     - 27.4
     - 85.1
   * - ff_hot_low_bcs
     - 42.6
     - 135.6
   * - ff_cold_high_bcs
     - 40.8
     - 111.2

Whole circuit
-------------

``benches/calibrate.sp`` and ``benches/delay.sp`` with the logic in d_cosim, nominal devices. The
configuration holds both to the rows trip_error and delay at these crossings; the run ended with
both met: trip error from -0.54 to 0.75 mV, delay at most 3.36 ns.

.. list-table::
   :header-rows: 1

   * - Crossing
     - REF (V)
     - Trip error (mV)
     - Final code
     - Cycles to DONE
     - Delay rise / fall (ns)
   * - ss_cold_high_bcs
     - 0.65
     - -0.30
     - 28
     - 13.99
     - 2.38 / 2.32
   * - ss_cold_high_bcs
     - 0.75
     - 0.58
     - 27
     - 13.99
     - 2.13 / 2.10
   * - ss_cold_low_bcs
     - 0.65
     - 0.00
     - 32
     - 13.99
     - 3.09 / 3.36
   * - ss_cold_low_bcs
     - 0.75
     - 0.41
     - 32
     - 13.99
     - 2.65 / 3.10
   * - ss_hot_low_wcs
     - 0.65
     - -0.54
     - 30
     - 13.99
     - 2.75 / 2.98
   * - ss_hot_low_wcs
     - 0.75
     - 0.75
     - 29
     - 13.99
     - 2.27 / 2.82
   * - ff_hot_low_wcs
     - 0.65
     - 0.22
     - 23
     - 13.99
     - 1.75 / 2.16
   * - ff_hot_low_wcs
     - 0.75
     - -0.40
     - 19
     - 13.99
     - 1.35 / 1.88
   * - ff_hot_low_bcs
     - 0.65
     - -0.06
     - 27
     - 13.99
     - 1.41 / 1.64
   * - ff_hot_low_bcs
     - 0.75
     - -0.32
     - 25
     - 13.99
     - 1.16 / 1.52
   * - ff_cold_high_bcs
     - 0.65
     - 0.01
     - 23
     - 13.99
     - 1.83 / 1.81
   * - ff_cold_high_bcs
     - 0.75
     - 0.17
     - 22
     - 13.99
     - 1.63 / 1.72

What was not run at the crossings: the mismatch samples, the overshoot, leakage and hbm benches,
and any extracted netlist (no layout is drawn yet).

Failures found
--------------

An earlier run of the same target, with the comparator mirror at 6 um x 0.5 um, found the
comparator dead at ff_hot_low_bcs with REF 0.75 V: the input pair left saturation and the output
never switched. The mirror was mended (doc/failures.rst, Comparator), and the run above is the one
after the fix. No crossing fails now.
