cotter-guard datasheet
======================

cotter-guard is a self-calibrating 1.2 V input pad for IHP SG13G2. An all-NMOS two-stage ESD
network protects a two-stage continuous-time comparator that compares the pad with a reference pin
(REF). At every reset release a small successive-approximation engine connects REF to the
comparator's first input, searches a 6-bit current trim until the rising trip point sits within
4 mV of REF, and then returns the input to the pad.

::

     PAD ─┬─ esd_primary ─┬─ rppd 250 ohm ─┬─ PADP ─┐
          │ hv NMOS to    │                │ lv NMOS│ input_mux     comparator
          │ VDD and VSS   │  esd_secondary │ to VDD │ (T-switches)  ┌──────────┐
          │               │                │ and VSS├──── INP ─────►│ INP  OUT ├──► OUT
     REF ─┴───────────────┴────────────────┴────────┴──── REF ─────►│ INM      │
                                                       SEL_REF ───► └─TRIMP/N──┘
                                                       T0..T5 ─────► trim_dac (6 bit + half unit)
     cotter_cal (logic): CLK, RST_N, CMP = OUT ──► SEL_REF, T0..T5, DONE

The comparator's first stage is the pair XM1 and XM2 on a tail of 80 unit fingers (XM3), loaded by
the mirror XM4 and XM5. It drives a second stage, the PMOS XM6, with its gate on TRIMN, into a sink
of 30 of the tail's units (XM7), so the trip point is where TRIMN equals TRIMP. Once a decision is
made, the swing clamps XM12 and XM13, gated by the second stage's output, hold TRIMN near TRIMP. One
inverter drives OUT. The trim DAC steers its units between TRIMP and TRIMN, and its outer dummy
rows, 32 units with their gates on NBIAS, decouple the bias.

Every figure below names the run that made it. "Extracted" means that esd_secondary, input_mux,
comparator and trim_dac were simulated from their drawn and extracted layout, with the primary
devices, the rail clamp and the kit buffer on their schematic. "Model" means the Verilog-A model
``model/receiver.va`` compiled by OpenVAF. "signoff run" means the run of
``signoff/cotter_guard.toml`` in ``make check``, and "core run" the run of
``signoff/cotter_core.toml`` in the same ``make check``, whose benches hold the drawn cells alone
with a kit buffer (sg13g2_buf_1) on OUT. ``make yield``, ``make datasheet`` and ``make crossings``
run outside CI on the same extracted cells. The corners are typical (tt, 1.20 V, 27 C), slow_cold
(ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), and ``make
crossings`` adds the six crossings of doc/crossings.rst.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - PAD
     - in
     - protected input
   * - REF
     - in
     - reference, 0.65 to 0.75 V, also the comparator's second input
   * - OUT
     - out
     - high when PAD is above the calibrated trip point; valid once DONE is high
   * - SEL_REF
     - in
     - from the logic; high connects REF to the comparator's first input and adds the half-step unit
   * - T0 to T5
     - in
     - trim code from the logic
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

The calibration logic ``rtl/cotter_cal.sv`` has the ports clk, rst_n, cmp (from OUT), sel_ref,
trim[5:0] and done, and runs from a 10 MHz clock.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Min
     - Max
   * - VDD
     - 1.08 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 85 C
   * - REF
     - 0.65 V
     - 0.75 V
   * - Calibration clock
     - 10 MHz
     - 10 MHz
   * - VDD ramp time
     - 20 us
     -

Rules of use
------------

- REF must be settled within 0.65 to 0.75 V before rst_n is released, with VDD and the clock valid
  for at least two clock cycles. With REF still rising both input transistors are off, and the
  search ends near code 31 with the offset left uncorrected.
- REF must come from a protected pad or an on-chip reference, since the comparator's second input
  sits on it directly.
- Several pads may share one REF. Each pad edge kicks REF through the comparator's input
  capacitance, by 16 to 34 mV for about a nanosecond with no decoupling and REF fed through
  1 kohm. Decouple REF with 100 pF for each pad whose edges can coincide. The kick is then under
  0.12 mV, and from 20 ns after the edge REF stays within 0.08 mV of its source (table below).
- VDD must ramp in 20 us or more. The rail clamp holds on through an HBM decay, so a faster ramp
  turns it on, with 242 to 465 mA peak during a 1 us ramp through 1 ohm of supply resistance, and
  more from a stiffer supply, over the corners and crossings (``make crossings``, clamp_powerup
  bench, clamp schematic).
- You do not need to recalibrate when the supply or the temperature moves within the operating
  range after reset (see Drift over supply and temperature).

.. list-table:: REF kick per pad edge, pad driven 1 V past each rail through 50 ohm, REF through 1 kohm (``make datasheet``, overshoot bench, extracted)
   :header-rows: 1

   * - Decoupling on REF
     - typical
     - slow_cold
     - fast_hot
   * - none
     - 24.2 mV
     - 16.3 mV
     - 33.7 mV
   * - 1 pF
     - 6.19 mV
     - 3.87 mV
     - 8.41 mV
   * - 10 pF
     - 0.88 mV
     - 0.67 mV
     - 1.13 mV
   * - 100 pF
     - 0.094 mV
     - 0.078 mV
     - 0.115 mV

Electrical characteristics
--------------------------

.. list-table:: Electrical characteristics over the three corners; typical is the typical corner at REF 0.70 V
   :header-rows: 1
   :widths: 22 26 10 12 10 20

   * - Parameter
     - Conditions
     - Min
     - Typical
     - Max
     - Run
   * - Trip point minus REF after calibration
     - nominal devices, REF 0.65 to 0.75 V
     - -0.62 mV
     - 0.71 mV
     - 0.71 mV
     - signoff run, calibrate, extracted
   * - Trip point minus REF after calibration
     - 8 mismatch samples a corner, REF 0.65 and 0.75 V
     - -0.46 mV
     -
     - 0.91 mV
     - signoff run, calibrate, extracted
   * - Trip point minus REF after calibration
     - 10,000 mismatch samples a corner
     - -0.91 mV
     - sigma 0.44 mV
     - 3.30 mV
     - make yield, model
   * - Trip point minus REF, code held from another end of supply and temperature
     - nominal devices, REF 0.65 and 0.75 V
     - -1.67 mV
     -
     - 2.36 mV
     - core run, core_drift, extracted
   * - Trip point minus REF, code held from another end of supply and temperature
     - 8 mismatch samples at typical, REF 0.65 and 0.75 V
     - -1.55 mV
     -
     - 2.26 mV
     - core run, core_drift, extracted
   * - Offset before trim
     - nominal devices
     - -4.61 mV
     - -2.86 mV
     - -0.99 mV
     - make yield, block runs, extracted
   * - Offset before trim, sigma
     - 48 mismatch samples, typical
     -
     - 2.66 mV
     -
     - make yield, block runs, extracted
   * - Trim step, mean over 63 steps
     -
     - 1.31 mV
     - 1.38 mV
     - 1.57 mV
     - signoff run, model bench, extracted
   * - Trim step, smallest
     -
     - 1.15 mV
     - 1.25 mV
     - 1.44 mV
     - signoff run, model bench, extracted
   * - Final trim code
     - nominal devices and 8 mismatch samples a corner
     - 25
     - 29
     - 32
     - signoff run, calibrate, extracted
   * - Calibration time from reset release
     - 10 MHz clock
     -
     - 13.99 cycles
     - 15 cycles
     - signoff run, calibrate and logic benches
   * - Delay, pad to a kit buffer's output
     - 20 mV overdrive, worse edge, REF 0.65 to 0.75 V
     - 1.69 ns
     - 2.23 ns
     - 4.00 ns
     - signoff run, delay, extracted
   * - Receiver gate above VDD
     - pad 1 V above VDD through 50 ohm, 1 ns edges, VDD 1.08 and 1.32 V
     - 0.63 V
     - 0.68 to 0.69 V
     - 0.74 V
     - signoff run, overshoot, extracted
   * - Receiver gate below VSS
     - pad 1 V below VSS through 50 ohm, 1 ns edges, VDD 1.08 and 1.32 V
     - 0.39 V
     - 0.47 V
     - 0.54 V
     - signoff run, overshoot, extracted
   * - REF kick per pad edge
     - REF through 1 kohm, no decoupling, VDD 1.08 and 1.32 V
     - 16.3 mV
     - 22.5 to 27.2 mV
     - 33.7 mV
     - signoff run, overshoot, extracted
   * - Pad leakage, pad at VDD
     - 85 C, 1.32 V
     - 4.1 nA
     - 35.8 nA
     - 179.5 nA
     - signoff run, leakage, extracted
   * - Pad leakage, pad at VSS
     - 85 C, 1.32 V
     - 2.4 nA
     - 21.3 nA
     - 96.8 nA
     - signoff run, leakage, extracted
   * - Supply current, logic idle
     - typical, 27 C, pad at VSS or VDD
     -
     - 110.4 or 99.6 uA
     -
     - signoff run, supply, extracted
   * - Receiver gate from VSS, 2 kV HBM
     - NS mode, unpowered
     - 0.77 V
     - 0.81 V
     - 0.85 V
     - signoff run, hbm, extracted
   * - Receiver gate from VSS, 2 kV HBM
     - ND mode, unpowered
     - 0.75 V
     - 0.78 V
     - 0.83 V
     - signoff run, hbm, extracted
   * - Input-referred noise, estimate from .noise
     - at the trip point, code 32, 1 kHz to 10 GHz
     - 180 uV rms
     - 202 uV rms
     - 216 uV rms
     - make datasheet, noise, extracted
   * - Input noise density, estimate from .noise
     - 1 MHz
     - 24.6 nV/rtHz
     - 25.4 nV/rtHz
     - 27.3 nV/rtHz
     - make datasheet, noise, extracted
   * - Model trip point against the transistors
     - worst of 64 codes
     - 0.02 mV
     - 0.07 mV
     - 0.14 mV
     - signoff run, model bench, extracted and model
   * - Mux on-resistance, pad branch
     - INP at REF 0.70 V
     - 424 ohm
     - 666 ohm
     - 1081 ohm
     - make yield, block runs, extracted

Offset before trim
------------------

The offset before trim is the comparator's balance point with the DAC's (2c - 63) term removed,
read from the block runs of the model bench. It is -2.86 mV at typical, -4.61 mV at slow_cold and
-0.99 mV at fast_hot on nominal devices (``make yield``, nominal runs, extracted). Over 48
fixed-seed mismatch samples at typical it spreads with a sigma of 2.66 mV (from -7.25 to 2.66 mV).
The nominal codes (28 to 31 over the corners and REF 0.65 to 0.75 V, ``signoff run``, calibrate
bench) leave at least 27 codes to the nearer of codes 1 and 62. At the smallest step of any corner
(1.15 mV at slow_cold) that is 31 mV, about 12 times the offset's sigma. Over 10,000 model samples
a corner the codes stay within 20 to 37 (``make yield``).

.. image:: plots/offset.png

Calibration
-----------

While rst_n is low the logic holds SEL_REF high and the code at 100000, so the comparator settles
on REF. A two-flop synchroniser passes the release, bit 5 is decided at the third rising clock
edge and each later bit two edges on. SEL_REF falls at edge 13 and DONE rises at edge 14, or 15
if the release misses the synchroniser's first edge. While SEL_REF is high one extra unit adds
half a step, so the search compares at the middle of each step. The plot shows a calibration at
typical with REF 0.70 V (``make datasheet``, calibrate bench, extracted, with the logic in
d_cosim): code 29 after 13.99 cycles and a trip error of 0.71 mV.

.. image:: plots/calibration.png

The logic bench runs the same logic around the model at 17 offsets, from beyond code 0 to beyond
code 63, with rst_n released at 12 phases around a clock edge. Every final code equals an ideal
search on the same model, and SEL_REF and DONE fall and rise on their edges (``signoff run``,
logic bench, 204 runs and 1836 checks, 0 failed). After routing, the logic has 78.96 ns of setup
slack at the slow Liberty corner and 0.128 ns of hold slack at the fast one, with a 5% derate, and
no detailed-route violation (``signoff run``, flow bench, doc/flow.rst).

Trim transfer
-------------

A code c steers the units of its set bits to TRIMP and the rest to TRIMN, so the differential
current is (2c - 63) units and the trip point falls monotonically with the code. The model takes
its parameters from block runs at the same corner: the DAC alone with its outputs held at the
balance voltages gives the six bit currents and the half unit, and the comparator alone, loaded
by current sinks, gives its balance point against the DAC's differential current as a cubic. The
model's trip points then agree with the extracted transistors within 0.14 mV at every code
(``signoff run``, model bench).

.. image:: plots/transfer.png

.. list-table:: Trim transfer, extracted transistors against the model (``signoff run``, model bench)
   :header-rows: 1

   * - Corner
     - Mean step
     - Smallest step
     - Model error, worst code
   * - typical
     - 1.384 mV
     - 1.247 mV
     - 0.071 mV (code 0)
   * - slow_cold
     - 1.311 mV
     - 1.150 mV
     - 0.141 mV (code 0)
   * - fast_hot
     - 1.574 mV
     - 1.441 mV
     - 0.021 mV (code 56)

Calibration yield
-----------------

``make yield`` calibrates the compiled model over 10,000 fixed-seed mismatch samples at each
corner. The spreads come from 48 fixed-seed mismatch runs of the model bench's block measurements
at typical, extracted: the offset before trim has a sigma of 2.66 mV, and the DAC's bit currents
fit a unit sigma of 6.24% with a common sigma of 1.39% for all units together. Each sample draws
its offset and every one of its 63 units and its half unit separately, so the loss at the code 31
to 32 step, where the step error is the sum of 63 unit errors, can show. A sample passes with its
trip error within +-4 mV and its code between 1 and 62. The search follows the logic's order on
the model's operating points, and the trip point is bisected to 1 uV.

.. list-table:: Calibration yield on the model (``make yield``, doc/records/calibration_yield.json)
   :header-rows: 1

   * - Corner
     - Pass
     - Trip error, mean and sigma
     - Worst sample
     - Codes
   * - typical
     - 10,000 of 10,000
     - 0.021 mV, 0.443 mV
     - 2.43 mV at code 31 (sample 7333)
     - 20 to 37
   * - slow_cold
     - 10,000 of 10,000
     - 0.014 mV, 0.388 mV
     - 2.11 mV at code 31 (sample 3418)
     - 20 to 36
   * - fast_hot
     - 10,000 of 10,000
     - 0.063 mV, 0.542 mV
     - 3.30 mV at code 31 (sample 6432)
     - 24 to 37

No sample failed. The worst sample at each corner ended at code 31, beside the step from code 31
to 32. The lowest trip errors are -0.80, -0.71 and -0.91 mV at typical, slow_cold and fast_hot.
On nominal devices the model calibrates to codes 30, 28 and 31 with trip errors of -0.68, -0.07
and -0.13 mV (``make yield``, nominal runs). The extracted transistors with the logic end at codes
29, 28 and 31 with 0.71, 0.04 and -0.06 mV (``signoff run``, calibrate bench, REF 0.70 V). At
typical the two searches end one code apart, and their trip errors differ by about one step.

.. image:: plots/yield.png

Drift over supply and temperature
---------------------------------

The calibration runs once, at reset release, and the code then stays fixed while the supply and
the temperature move. Because the second stage compares TRIMN with TRIMP, the trip point follows
the balance of the first stage and the DAC, not an inverter's threshold.

The core run's core_drift bench measures how far the trip point moves on the drawn comparator and
trim DAC. At each of the four ends of 1.08 to 1.32 V and -40 to 85 C it searches the code as the
logic does, then holds that code and finds the rising trip point at the other three ends. The
corner sets only the process and the passives, since the bench sets the supply and the
temperature itself. The figure is the trip point minus REF, so it contains the search's own error
as well as the drift.

.. list-table:: Trip point minus REF with the code held from another end (core run, core_drift, extracted)
   :header-rows: 1

   * - Row
     - Runs
     - Range
     - Worst
     - Margin to 4 mV
   * - trip_drift
     - typical, slow_cold and fast_hot at REF 0.65 and 0.75 V
     - -1.67 to 2.36 mV
     - 2.36 mV at slow_cold, REF 0.75 V
     - 1.64 mV
   * - trip_drift_mismatch
     - 8 fixed-seed mismatch samples at typical, REF 0.65 and 0.75 V
     - -1.55 to 2.26 mV
     - 2.26 mV at REF 0.65 V, sample 6
     - 1.74 mV

The worst drift stays inside the 4 mV window, so no recalibration is needed while the supply and
the temperature move within the operating range. At least 1.64 mV of the window is left on
nominal devices and 1.74 mV on the mismatch samples. A recalibration (a new reset) searches the
code again at the present supply and temperature and restores the full margin.

Every operating point of the searches converges without ngspice's transient fallback in all 22
runs.

The trim step grows with the supply and the temperature. The table gives the mean step over the
63 steps at each end and the largest over the smallest (step_spread). On nominal devices the step
is 19 to 29% larger at 1.32 V and 85 C than at 1.08 V and -40 C, and on the mismatch samples
step_spread is 1.22 to 1.26. This is more than the aim of about 20%, and it stands in
``signoff/pending`` as step_tracking.

.. list-table:: Mean trim step at each end of supply and temperature, nominal devices (core run, core_drift, extracted)
   :header-rows: 1

   * - Corner, REF
     - 1.08 V, -40 C
     - 1.08 V, 85 C
     - 1.32 V, -40 C
     - 1.32 V, 85 C
     - step_spread
   * - typical, 0.65 V
     - 1.307 mV
     - 1.434 mV
     - 1.445 mV
     - 1.615 mV
     - 1.236
   * - typical, 0.75 V
     - 1.211 mV
     - 1.364 mV
     - 1.360 mV
     - 1.538 mV
     - 1.270
   * - slow_cold, 0.65 V
     - 1.371 mV
     - 1.449 mV
     - 1.509 mV
     - 1.631 mV
     - 1.190
   * - slow_cold, 0.75 V
     - 1.265 mV
     - 1.364 mV
     - 1.407 mV
     - 1.544 mV
     - 1.221
   * - fast_hot, 0.65 V
     - 1.270 mV
     - 1.442 mV
     - 1.401 mV
     - 1.608 mV
     - 1.267
   * - fast_hot, 0.75 V
     - 1.194 mV
     - 1.379 mV
     - 1.331 mV
     - 1.542 mV
     - 1.291

Delay
-----

The delay runs from the pad to the output of a kit buffer (sg13g2_buf_1) on OUT, with the pad
stepped through 50 ohm past the calibrated trip point each way and brought from each rail. The
worst of the four edges is shown (``make datasheet``, delay bench, extracted).

.. image:: plots/delay.png

.. list-table:: Worst-edge delay into a kit buffer (``make datasheet``, delay bench, extracted)
   :header-rows: 1

   * - Overdrive
     - typical, REF 0.65 V
     - typical, REF 0.70 V
     - typical, REF 0.75 V
     - slow_cold, REF 0.65 V
     - slow_cold, REF 0.70 V
     - slow_cold, REF 0.75 V
   * - 5 mV
     - 4.06 ns
     - 3.83 ns
     - 3.62 ns
     - 5.96 ns
     - 5.83 ns
     - 5.74 ns
   * - 10 mV
     - 3.11 ns
     - 2.93 ns
     - 2.77 ns
     - 4.65 ns
     - 4.34 ns
     - 4.15 ns
   * - 20 mV
     - 2.37 ns
     - 2.23 ns
     - 2.11 ns
     - 4.00 ns
     - 3.76 ns
     - 3.61 ns
   * - 50 mV
     - 1.78 ns
     - 1.74 ns
     - 1.72 ns
     - 3.53 ns
     - 3.39 ns
     - 3.29 ns

At the specified 20 mV overdrive the whole circuit holds the 5 ns limit with 1.00 ns to spare.
Its slowest edge is the rise from VSS at slow_cold and REF 0.65 V (4.00 ns), and the 20 mV steps
take at most 3.48 ns (``signoff run``, delay bench, extracted). At slow_cold the delay stays within
5 ns down to 10 mV of overdrive and exceeds it at 5 mV. At typical it stays within 4.06 ns at 5 mV.

The core run's core_delay bench drives INP of the drawn comparator and trim DAC through 1 kohm,
at codes 0, 16, 31, 32, 47 and 63. At each code it brings INP from each rail to 20 mV past the
trip point and steps it 20 mV past the trip point each way.

.. list-table:: Slowest edge of the six codes, INP to a kit buffer's output at 20 mV overdrive (core run, core_delay, extracted)
   :header-rows: 1

   * - Corner, REF
     - Rise from VSS
     - Fall from VDD
     - 20 mV step up
     - 20 mV step down
     - NBIAS kick
   * - typical, 0.65 V
     - 1.95 ns
     - 2.67 ns (code 63)
     - 1.88 ns
     - 1.81 ns
     - 8.10 mV
   * - typical, 0.75 V
     - 1.92 ns
     - 2.30 ns (code 63)
     - 1.85 ns
     - 1.70 ns
     - 8.04 mV
   * - slow_cold, 0.65 V
     - 3.46 ns
     - 4.47 ns (code 63)
     - 3.13 ns
     - 3.45 ns
     - 7.91 mV
   * - slow_cold, 0.75 V
     - 3.39 ns
     - 3.69 ns (code 63)
     - 3.05 ns
     - 3.14 ns
     - 7.89 mV
   * - fast_hot, 0.65 V
     - 1.44 ns
     - 2.15 ns (code 63)
     - 1.46 ns
     - 1.16 ns
     - 9.11 mV
   * - fast_hot, 0.75 V
     - 1.43 ns
     - 1.88 ns (code 63)
     - 1.44 ns
     - 1.10 ns
     - 7.83 mV

The NBIAS kick is the largest movement of NBIAS from its resting value during the edges. The fall
from VDD is the slowest edge at every corner, and it is slowest at code 63. The locked row
core_delay (at most 5 ns) is met with 4.47 ns. The reworked comparator aims at 4.0 ns for every
edge, and that aim is missed only by the fall from VDD at code 63 in core_delay (4.47 ns at
slow_cold and REF 0.65 V), which stands in ``signoff/pending`` as comparator_rail_recovery. At the
same corner the fall from VDD at code 47 takes 3.84 ns, and every other code and edge takes
3.46 ns or less. The whole circuit's delay bench runs at the code that its own calibration leaves
(28 to 31 on nominal devices), where the slowest edge is 4.00 ns.

Overshoot and HBM
-----------------

With the pad driven 1 V past either rail through 50 ohm with 1 ns edges, MN1 holds the receiver
gate within 0.74 V above VDD and MN2 and the junctions within 0.54 V below VSS (``signoff run``,
overshoot bench, extracted, worst over the corners at 1.08 and 1.32 V). The plot is at slow_cold
(``make datasheet``).

.. image:: plots/overshoot.png

A 2 kV HBM zap (100 pF, 1.5 kohm, 7.5 uH) into the unpowered pad keeps the receiver gate within
0.85 V of VSS in the NS mode and 0.83 V in the ND mode, at a peak current of 1.22 A (``make
datasheet``, hbm bench, slow_cold, extracted). The models carry no snapback, so only the modes with
a forward path are simulated.

.. image:: plots/hbm.png

Secondary stage under HBM
-------------------------

During a zap the pad's current divides between the primary devices and the rppd of the secondary
stage, which passes its share through PADP to MN1 and MN2. The hbm bench divides the voltage from
the pad to PADP by the resistance of a replica rppd of the same size (w=2u l=1.67u b=0), which the
bench feeds 6 mA at the same corner. The netlist of the IP carries no probe, and the figure does not
depend on device names, so it holds when the secondary is simulated from its extracted layout. The
figures at slow_cold are within 0.02% of those read earlier on a zero-volt probe in series with the rppd
(``signoff sim signoff/cotter_guard.toml hbm --corner slow_cold --samples 0``, run with each bench).

.. list-table:: Peak current through the rppd, 2 kV HBM into the unpowered pad (``signoff sim signoff/cotter_guard.toml hbm --corner slow_cold,typical,fast_hot --samples 0``, extracted)
   :header-rows: 1

   * - Mode
     - typical
     - slow_cold
     - fast_hot
   * - NS
     - 6.70 mA
     - 6.11 mA
     - 7.46 mA
   * - ND
     - 6.57 mA
     - 6.01 mA
     - 7.29 mA

These figures are an underestimate. The primary devices are plain PSP transistors (sg13_hv_nmos),
whose junctions carry no series resistance in forward conduction, while the kit's 2 kV ESD diodes
carry 5.7 ohm (diodevss_2kv) and 8.3 ohm (diodevdd_2kv) in ``sg13g2_esd.lib``. Resistance in series
with the primary raises the pad voltage during the zap and drives more current through the rppd, so
the secondary's wiring is drawn for 24 mA, more than three times the simulated peak.

The wiring is sized with the kit's DC current densities for 11 years at 105 C (SG13G2 Process
Specification Rev. 1.2, section 2.15): 2 mA/um for Metal2 and Metal3 wider than 0.3 um and 0.6 mA
for a line of 0.2 to 0.3 um, 1 mA/um for Metal1 wider than 0.36 um and 0.36 mA below, 0.3 mA a
contact and 0.4 mA a Via1 or Via2. The rppd is rated 1.2 mA for each um of width (section 2.8). An
HBM pulse lasts about 150 ns and the kit gives no pulsed rating, so the DC figures are a
conservative rule. The resistor and the transistors keep the sizes of ``cells/esd_secondary.spice``,
and the ratings marked fixed below follow from those sizes (the rppd's width and its one row of
contacts, and the 0.51 um column pitch of MN1 and MN2), not from the drawn wiring.

.. list-table:: Paths of the drawn secondary stage (``layout/core.py``), rated at the kit's DC current densities
   :header-rows: 1
   :widths: 12 46 18 24

   * - Path
     - Drawn as
     - Vias
     - Rating
   * - PAD head
     - rppd head 2 um wide with one row of 6 contacts, its Metal1 grown to 1.96 by 1.5 um under a
       Metal3 landing of the same size, where the pad connects
     - 16 Via1 and 16 Via2, 4 by 4 each
     - 6.4 mA in the vias, 1.8 mA in the contacts (fixed)
   * - rppd
     - 2 um wide and 1.67 um long
     -
     - 2.4 mA (fixed)
   * - PADP head
     - rppd head as above, its Metal1 grown to 1.96 by 1.5 um under the PADP plate
     - 16 Via1, 4 by 4
     - 6.4 mA in the vias, 1.8 mA in the contacts (fixed)
   * - PADP
     - Metal2 plate 12.0 um wide from the head to the transistors, fed by MN1's four source columns
       and MN2's three drain columns, each on 0.28 um Metal2 over 0.25 um Metal1
     - 12 Via1 a column, 84 in all
     - 24 mA in the plate, and for each column 4.8 mA in its vias, 4.2 mA in its 14 contacts and
       0.96 mA along its strips (fixed)
   * - VDD
     - MN1's three drain columns stack Via1 and Via2 straight up into a Metal3 plate 8.1 um wide and
       12.0 um tall that reaches the cell's left and lower edges, with both N+ rings tied to it
     - 36 Via1 and 36 Via2 on the drains, 68 of each on the rings
     - 24 mA across the plate to the left edge, 14.4 mA in the drain vias, 12.6 mA in the 42 drain
       contacts (fixed)
   * - VSS
     - MN2's four source columns stack Via1 and Via2 into a Metal3 plate 8.1 by 12.0 um at the cell's
       right and lower edges, with both P+ rings tied to it, the transistors' ring also through a
       Metal2 strap along its lower side
     - 48 Via1 and 48 Via2 on the sources, 74 Via1 and 60 Via2 on the rings
     - 24 mA across the plate to the right edge, 19.2 mA in the source vias, 16.8 mA in the 56
       source contacts (fixed)

Supply and leakage
------------------

.. list-table:: Pad leakage at 85 C and 1.32 V (``signoff run``, leakage, extracted)
   :header-rows: 1

   * - Process
     - Pad at VDD
     - Pad at VSS
   * - ss
     - 4.1 nA
     - 2.4 nA
   * - tt
     - 35.8 nA
     - 21.3 nA
   * - ff
     - 179.5 nA
     - 96.8 nA

The supply current after calibration, with the clock stopped, is 110.4 uA with the pad at VSS and
99.6 uA with the pad at VDD at typical and 27 C (``signoff run``, supply bench, extracted). The
limit is 120 uA at typical and 27 C, so 9.6 uA is left. The logic and its buffers run from their
own supply and are not counted.

.. list-table:: Supply current at typical and 27 C
   :header-rows: 1
   :widths: 44 14 14 28

   * - Part
     - Pad or INP at VSS
     - Pad or INP at VDD
     - Run
   * - Whole circuit
     - 110.38 uA
     - 99.64 uA
     - ``signoff run``, supply bench, extracted
   * - Comparator and trim DAC with its bias chain, INP at a rail through 1 kohm, a kit buffer on
       OUT
     - 110.21 uA
     - 99.24 uA
     - ``make crossings``, core_supply, extracted

Nearly all of the current flows in the core. The rest of the whole circuit, 0.17 uA with the pad at
VSS and 0.40 uA with it at VDD, is the ESD stages, the rail clamp and the mux. The rail clamp alone
draws 0.18 uA at typical once a 20 us ramp has ended (``make crossings``, clamp_powerup, clamp
schematic).

Within the core, the DAC's 63 units carry 18.75 uA in all, measured with the DAC's outputs held at
the balance voltages (``make yield``, nominal runs, i_dac_ua of model_parameters). They draw it
from VDD through the mirror XM4 and XM5, so about 91 uA with INP at VSS is left for the tail, the
second stage and the bias chain. No run measures these three apart. The second stage's sink is 30
units against the tail's 80 on the same NBIAS, but its drain sits higher than the tail's, so it
carries more than 3/8 of the tail's current.

The limit applies at typical and 27 C only, and the core's own supply rises with fast transistors
and heat.

.. list-table:: Core supply current over the corners and crossings (``make crossings``, core_supply, extracted)
   :header-rows: 1

   * - Corner
     - INP at VSS
     - INP at VDD
   * - typical
     - 110.2 uA
     - 99.2 uA
   * - slow_cold
     - 58.7 uA
     - 50.1 uA
   * - fast_hot
     - 174.5 uA
     - 172.1 uA
   * - six crossings
     - 70.9 to 131.6 uA
     - 61.4 to 132.6 uA

Noise
-----

The input-referred noise is an estimate from ``.noise``. ngspice's devices are silent in a
transient, so the noise of the clocked search is not simulated. The figure is the output noise of
the first stage at its trip point (code 32), integrated from 1 kHz to 10 GHz and divided by the
first stage's gain at 1 kHz. At 202 uV rms at typical, and 216 uV rms at fast_hot, it is small
beside the 4 mV window (``make datasheet``, noise bench, extracted).

.. image:: plots/noise.png

Feedback and start-up
---------------------

No block is a feedback amplifier or biases itself. The ESD stages, the mux and the trim DAC's
switches hold no loop, and the table gives what the other blocks hold and how their settling or
power-up is shown.

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Loop or bias
     - Shown by
   * - Rail clamp
     - An RC trigger (rhigh and a MIM capacitor) drives three inverters into the clamp NMOS. There
       is no loop.
     - ``benches/blocks/clamp_powerup.sp`` in ``make crossings``, with 20 us and 1 us supply ramps
       and a 10 ns supply step (doc/crossings.rst, Rail clamp). The trigger's time constant is 1.09
       to 2.95 us over the corners and crossings, the clamp lets go 0.90 to 2.27 us after the
       supply step, and after a 20 us ramp it draws at most 10.0 uA (fast_hot).
   * - Bias
     - Eight rppd segments from VDD into 32 diode-connected DAC units set NBIAS, and VCAS is a tap
       of the chain. There is no loop and no second operating point, so no start-up circuit is
       needed. The DAC's outer dummy rows, 32 units with their gates on NBIAS, decouple it.
     - The circuit itself: a resistor into diodes has one operating point. During the edges of
       core_delay NBIAS moves by at most 9.1 mV from its resting value (core run, fast_hot,
       REF 0.65 V).
   * - Comparator
     - Open loop. Its only local loop runs from TRIMN through the second stage (XM6 onto STAGE) and
       the swing clamps XM12 and XM13 back to TRIMN. The clamps conduct only once STAGE has swung
       away from the trip point, so the loop is open at the trip point.
     - The step responses of core_delay (core run, 20 mV steps and edges from each rail at six
       codes) show the clamped nodes settle. The row trip_hysteresis of the same run, the rising
       minus the falling trip point at fast_hot over 8 mismatch samples, stays between -0.55 and
       0.07 uV at REF 0.65 and 0.75 V, against a limit of 0.5 mV, so the clamps are off at the
       trip point.
   * - Calibration logic
     - Digital, with no analog loop.
     - The logic bench (204 runs, 0 failed checks) and the reset test in Icarus (0 unknown
       outputs), ``signoff run``, rows logic_bench and logic_reset.

Layout
------

The secondary stage, the mux, the comparator and the trim DAC are drawn by ``layout/core.py``,
each in a P+ ring on VSS and an N+ ring on VDD. They pass signoff's drc and LVS (core run). The drc
runs the kit's KLayout decks in two passes, LU.b (every N+ area within 20 um of a substrate tie) in
the first and the wide-metal spacing (M1.e/f, M2 to M5.e/f) and TopMetal in the second. It runs no
antenna rules, and density rules only on cells marked density = true, which none of these is. The
primary devices and the rail clamp belong to the pad ring and are not drawn here.

.. image:: plots/core.png

.. list-table:: Drawn cells (core run)
   :header-rows: 1

   * - Cell
     - Area
     - LVS
     - Extracted wiring
   * - esd_secondary
     - 358.3 um2
     - 3 devices, 4 ports
     - 50.7 fF
   * - input_mux
     - 710.9 um2
     - 12 devices, 6 ports
     - 62.5 fF
   * - comparator
     - 718.8 um2
     - 13 devices, 8 ports
     - 99.8 fF
   * - trim_dac
     - 2866.0 um2
     - 178 devices, 12 ports
     - 281.2 fF
   * - core, in all
     - 4654.0 um2
     -
     -
