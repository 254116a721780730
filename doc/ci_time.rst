CI time
=======

CI runs ``.ci/run`` on a machine of 2 cores with 120 minutes. The script runs ``tools/install.sh``,
which installs what is missing, then runs ``make check`` and ends with two lines: its wall time, and
its CPU minutes, which are the user plus system time of every process that it started (make,
signoff, ngspice, KLayout, Magic, Netgen, Verilator and OpenROAD), read from the shell's ``times``
builtin. On 2 cores the CPU minutes set a floor under the wall time. A later variant repeats most
benches, so the base check is held to 100 CPU-minutes.

With the mixed-voltage variant, ``make check`` runs three sign-off runs side by side: cotter_core,
and cotter_guard for each variant. CI is held to 200 CPU-minutes for all three, and the
specification aims at 30 minutes of wall time. Three fresh-clone runs of ``.ci/run`` gave these
figures:

.. list-table:: Fresh-clone runs of ``.ci/run`` with both variants
   :header-rows: 1

   * - Run
     - Cores
     - CI wall time
     - CPU-minutes
     - cotter_core, cotter_guard base, cotter_guard variant (wall)
   * - ``bash .ci/run`` at 2d23cd8, nothing else running
     - 8
     - 1346 s (22.4 min)
     - 147.6
     - 609 s, 1267 s, 1267 s
   * - ``taskset -c 0,1 bash .ci/run`` at 6eef7b8, with single benches on other cores beside it
     - 2
     - 4290 s (71.5 min)
     - 139.1
     - 2236 s, 4216 s, 4216 s
   * - ``bash .ci/run`` at 977fd3b, nothing else running
     - 8
     - 1354 s (22.6 min)
     - 148.6
     - 605 s, 1269 s, 1269 s

The first run failed two items that were mended before the second (doc/failures.rst: the two
variants' flows in one folder, and INP past 1.6 V a little above VDD); the mends add no simulation
time to speak of. The second and third ended with all three runs in SIGNOFF PASS, and the third
changed only documents and comments against the second. So CI stays within its 200
CPU-minutes, and within its 120 minutes on 2 cores. The 30-minute aim is met on 8 cores and missed
on 2, by 41.5 minutes, and stands in ``signoff/pending`` as ci_30_minute_aim. On 2 cores the wall
time can come down only with the CPU minutes, since every bench and the flow are single-threaded
runs that already keep both cores busy.

Before the variant, with the comparator rework, two fresh-clone runs of the base and cotter_core
printed 85.6 and 97.3 CPU-minutes (14.4 and 15.9 minutes of wall time on 8 cores). The same work
reads up to 12% apart from run to run as the cores share their caches.

Where the time goes
-------------------

The table gives each bench's runs in one ``signoff run``, the CPU seconds of one run and the
CPU-minutes of all its runs. A bench runs once for each corner, each ``at`` combination of its rows
and each mismatch sample, and each [[fault]] reruns its row at every corner. Rows of one bench with
the same ``at`` values share their runs, but a row that names ``vref = 0.70`` gets runs of its own
beside a row that takes REF 0.70 V from the corner.

Each CPU figure a run is the user plus system time of one command on one core of this machine.
You can measure any bench the same way:

.. code-block:: text

   taskset -c 5 /usr/bin/time -f '%U %S' signoff sim CONFIG BENCH --corner CORNER ARGUMENTS

The benches were run at typical, slow_cold and fast_hot with the arguments in the table. The
figures leave out the start-up of ``signoff sim`` itself (1.5 s for signoff/cotter_guard.toml and
0.6 s for signoff/cotter_core.toml, taken as the difference between ``signoff sim`` of one leakage
or mux run and the same deck run alone). The figure a run is the mean of the three corners, and the
minutes add the corners up run by run. The mismatch benches were measured at typical only,
calibrate as three runs (nominal and two samples) and core_trip as two samples.

.. list-table:: signoff/cotter_guard.toml
   :header-rows: 1

   * - Bench
     - Arguments
     - Runs
     - CPU s a run, before
     - CPU s a run, after
     - CPU min, before
     - CPU min, after
   * - calibrate, nominal
     - ``--samples 0 --at vref=0.65``
     - 9
     - 34.9
     - 29.6
     - 5.2
     - 4.4
   * - calibrate, mismatch
     - ``--corner typical --samples 2 --at vref=0.65``
     - 48
     - 35.7
     - 29.2
     - 28.5
     - 23.4
   * - delay
     - ``--samples 0 --at vref=0.70``
     - 12, after 9
     - 114.2
     - 43.7
     - 22.8
     - 6.6
   * - function
     - ``--samples 0``
     - 3
     - 39.1
     - 36.2
     - 2.0
     - 1.8
   * - supply
     - ``--corner typical --samples 0``
     - 1
     - 33.7
     - 33.7
     - 0.6
     - 0.6
   * - model
     - ``--samples 0``
     - 3
     - 59.3
     - 59.3
     - 3.0
     - 3.0
   * - overshoot
     - ``--samples 0 --at vdd=1.08,1.32``
     - 6
     - 5.0
     - 5.0
     - 0.5
     - 0.5
   * - hbm
     - ``--samples 0``
     - 3
     - 8.1
     - 8.1
     - 0.4
     - 0.4
   * - leakage
     - ``--samples 0``
     - 3
     - 2.3
     - 2.3
     - 0.1
     - 0.1
   * - logic
     - ``--samples 0``
     - 1
     - 7.0
     - 7.0
     - 0.1
     - 0.1
   * - flow
     - ``--samples 0``
     - 1
     - 87.6
     - 87.6
     - 1.5
     - 1.5
   * - benches in all
     -
     - 90, after 87
     -
     -
     - 64.7
     - 42.3
   * - spec check alone
     - ``taskset -c 6,7 /usr/bin/time signoff run signoff/cotter_guard.toml --only spec``
     -
     -
     -
     -
     - 46.4
   * - faults, whole run less the spec check
     - 9 runs (3 leakage, 3 model, 3 logic) and 4 builds
     -
     -
     -
     - 3.7
     - 3.7
   * - whole run
     - ``taskset -c 5,6,7 /usr/bin/time -v signoff run signoff/cotter_guard.toml``
     -
     -
     -
     - 77.9
     - 50.1, 52.9

.. list-table:: signoff/cotter_core.toml, unchanged
   :header-rows: 1

   * - Check or bench
     - Command or arguments
     - Runs
     - CPU s a run
     - CPU min
   * - secondary
     - ``--samples 0``
     - 3
     - 0.2
     - 0.0
   * - mux
     - ``--samples 0 --at vref=0.65``
     - 6
     - 0.4
     - 0.0
   * - core_delay
     - ``--samples 0 --at vref=0.65``
     - 6
     - 115.3
     - 11.5
   * - core_trip
     - ``--corner typical --samples 2 --at vref=0.65``
     - 16
     - 7.1
     - 1.9
   * - spec check alone
     - ``taskset -c 5 /usr/bin/time signoff run signoff/cotter_core.toml --only spec``
     -
     -
     - 14.9
   * - drc, lvs, pex and faults
     - ``taskset -c 5 /usr/bin/time signoff run signoff/cotter_core.toml --only CHECK``
     -
     -
     - 0.4
   * - whole run
     - ``taskset -c 5,6,7 /usr/bin/time -v signoff run signoff/cotter_core.toml``
     -
     -
     - 15.2

.. list-table:: make check
   :header-rows: 1

   * - Part
     - Command
     - CPU min, before
     - CPU min, after
   * - logic, model, tables and core builds
     - ``make build/cotter_cal_cosim.so build/receiver.osdi tables gds``
     - 0.2
     - 0.2
   * - the project's tests
     - ``make test``
     - 1.0
     - 0.6
   * - cotter_guard
     - whole run, above
     - 77.9
     - 50.1 to 52.9
   * - cotter_core
     - whole run, above
     - 15.2
     - 15.2
   * - in all
     -
     - 94.3
     - 66.1 to 68.9

The two whole runs of cotter_guard after the savings gave the same figures. The second ran with
the delay bench's fine steps held for 12.3 instead of 8.4 ns after each edge (5% more time points
in its 9 delay runs, some 0.3 CPU-minutes) and while other work loaded the machine more heavily.
The spec check alone was run beside the first. The faults were not measured alone, since ``--only
faults`` first reruns the spec check on the clean project. Their figure is the first whole run less
the spec check, and their benches did not change.

The spec checks cost more than the sum of their runs, because signoff extracts the core and writes
a netlist for each run, and because runs that share the cores slow each other. On this machine the
CPU time of one run varied by up to 12% between measurements (function at typical: 36.7 to 41.3 s
in three runs), since other work kept the remaining cores busy, so a bench that did not change
keeps its first measurement in the after column. The figures do not include what ``.ci/run``
installs on a fresh machine.

What was shortened
------------------

No row, corner, REF value or mismatch sample was dropped. The changed benches give these figures
before and after, from the commands of the table above. The time points are the data rows that
ngspice reports in each run's log, which do not vary from one run to the next as CPU time does.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - Corner
     - Before
     - After
     - Time points, before
     - Time points, after
   * - calibrate, trip_error_mv, REF 0.65 V
     - slow_cold
     - 0.5967 mV, code 31
     - 0.5967 mV, code 31
     - 10,283
     - 8,467
   * -
     - fast_hot
     - 0.1060 mV, code 22
     - 0.1060 mV, code 22
     - 10,465
     - 8,649
   * - delay, delay_ns (rail_rise_ns), REF 0.70 V
     - slow_cold
     - 4.383 ns (2.711 ns)
     - 4.386 ns (2.741 ns)
     - 37,147
     - 13,505
   * -
     - fast_hot
     - 2.178 ns (1.752 ns)
     - 2.184 ns (1.763 ns)
     - 37,403
     - 13,735
   * - function, errors
     - slow_cold
     - 0 bits
     - 0 bits
     - 10,479
     - 9,153
   * -
     - fast_hot
     - 0 bits
     - 0 bits
     - 10,576
     - 9,264

The calibrate bench ramps the pad at the same 20 mV/us as before, but over REF +-5 mV instead of
+-10 mV, which still covers the +-4 mV limit, and its run ends at 2.32 us instead of 2.85 us. All
57 calibrate runs of the whole run (9 nominal, 48 mismatch samples) gave the same trip errors,
codes and cycles as before, to the last printed digit.

The delay bench calibrates and finds the trip point at a 0.3 ns maximum step. ngspice keeps one
maximum step for a whole transient, so four pulse sources set breakpoints 0.1 ns apart for 12.3 ns
from each measured pad edge, and the delays are read on steps of 0.1 ns or less. The 12.3 ns also
cover the datasheet's delays at 5 mV overdrive, which reach 8.56 ns. The bench's pad ramp is
shortened as in the calibrate bench and every edge comes 0.5 us earlier. The steps of 20 mV give
the same delays to 1 ps. The edges from a rail read up to 30 ps later (rail_rise_ns at slow_cold),
and the row's figure up to 6 ps later. A run with a 0.05 ns maximum step throughout gave 2.725 and
4.384 ns at slow_cold, between the old and new figures, so the new bench is as accurate as the old
one. The delay bench's known-answer test, which expects 2.1 +-0.15 ns, reads 2.042 ns (2.092 ns
before).

The locked delay row runs REF 0.70 V, so delay_ref_range now runs only REF 0.65 and 0.75 V, which
removes three repeated runs. Its worst figure moved from 4.712 to 4.715 ns (slow_cold, REF
0.65 V).

The function bench sends its 16 bits at 40 Mb/s instead of 20 Mb/s and samples each 20 ns into the
bit, so its run ends at 2.2 us instead of 2.6 us.

Every known-answer test of ``tests/test_benches.py`` passes, and ``make test`` takes 0.6 instead of
1.0 CPU-minutes because the stand-in runs are shorter too.

The comparator rework
---------------------

The rework adds three benches to ``signoff/cotter_core.toml`` and one row to
``signoff/cotter_guard.toml``. The CPU seconds of one run are from ``/usr/bin/time signoff sim
signoff/cotter_core.toml BENCH --corner slow_cold --samples 0 --at vref=0.65`` on the extracted core.

.. list-table:: Additions of the comparator rework
   :header-rows: 1

   * - Bench
     - What changed
     - Runs
     - CPU s a run
     - CPU min
   * - core_delay
     - six codes instead of four, each with edges from both rails as well as the 20 mV steps, on a
       10 ps step over 50 ns a code instead of 5 ps over 62 ns
     - 6
     - 105
     - 10.5, against 11.5 before
   * - core_drift
     - new: two mean steps and a search at each of four ends, and the trip point at the other three,
       on DC sweeps with ``alter`` and no reset
     - 22 (6 nominal, 16 mismatch)
     - 31
     - 11.4
   * - core_trip
     - a second DC sweep, back down through the trip point, for trip_hysteresis
     - 32 (16 for each of two rows)
     - 11
     - 5.9, against about 2.7 before
   * - model
     - prints the smallest step of the model's own transfer; no new simulation
     - 3
     - unchanged
     - unchanged

The drift bench is the largest addition. It sweeps rather than bisects because a sweep of 200 points
costs about as much as a few operating points once no reset is needed (each ``reset`` took 0.27 s
on the core).

The mixed-voltage variant
-------------------------

The variant repeats every bench of the base but the planted faults, which run on the base alone,
with its own overshoot deck (INP judged, PADP printed) and its own two schematic cells in place of
the drawn ones. Its own benches add these runs. The CPU seconds of one run are from ``/usr/bin/time
taskset -c 5 signoff sim signoff/cotter_guard.toml BENCH -D variant=mixed_voltage`` with the
arguments given, and include signoff's own start-up of about 1.5 s.

.. list-table:: Benches of the mixed-voltage variant
   :header-rows: 1

   * - Bench
     - Arguments
     - Runs
     - CPU s a run
     - CPU min
   * - pad_high
     - ``--corner typical --samples 0``
     - 9 (3 at 85 C and 1.32 V, 6 at 1.08 and 1.32 V)
     - 13.1
     - 2.0
   * - held_high
     - ``--corner slow_cold --samples 0 --at vref=0.75``
     - 2
     - 33.8
     - 1.1
   * - startup
     - ``--corner typical --samples 0``
     - 3
     - 10.1
     - 0.5
   * - rating
     - ``--corner typical --samples 0``
     - 3
     - 15.3
     - 0.8
   * - overshoot, the variant's deck
     - ``--corner typical --samples 0 --at vdd=1.08``
     - 6
     - 7.3
     - 0.7

Less the faults, the variant costs about what the base does, so the three runs together come to
about 140 to 150 CPU-minutes against the base and cotter_core's 86 to 97.

