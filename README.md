# cotter-guard

cotter-guard is a self-calibrating 1.2 V input pad for IHP SG13G2. An all-NMOS two-stage ESD
network protects a continuous-time comparator that compares the pad with a reference pin (REF). At
every reset release a small SAR engine connects REF to both comparator inputs, searches a 6-bit
current trim until the rising trip point sits within 4 mV of REF, and then returns the comparator
input to the pad. It runs from 1.08 to 1.32 V, -40 to 85 C, with REF from 0.65 to 0.75 V. A
mixed-voltage variant ties the gate of the secondary's upper NMOS to VSS, so the pad may sit up to
1 V above VDD (section "Mixed-voltage variant" under "Using the pad").

```
          esd_primary            esd_secondary             input_mux          comparator
  PAD ──┬──────────────┬──[rppd 250 ohm]──┬── PADP ─[Tsw]─┐                 ┌─────────────┐
        │ hv NMOS, GG  │ hv NMOS, GG       │ lv NMOS to VDD│                  │ INP     OUT ├─► OUT
        │ pad to VDD   │ pad to VSS        │ gate on PADP  ├── INP ──────────►│             │
        │              │                   │ lv NMOS to VSS│                  │ INM         │
        │              │                   │ gate on VSS   │   REF ─[Tsw]─────┘  ▲  TRIMP/N │
  REF ──┴──────────────────────────────────────────────────┴────────────────────┘  ▲        │
                                                               SEL_REF             │        │
  rail_clamp: VDD ── RC trigger ── 3 inverters ── lv NMOS ── VSS         trim_dac (6 bit)   │
  trim_dac bias: VDD ── 8 rppd (VCAS tap) ── 32 diode units (NBIAS) ──────► comparator tail
  cotter_cal (SystemVerilog): CLK, RST_N, CMP = OUT ─► SEL_REF, TRIM[5:0], DONE
```

## Results

The secondary stage, the mux, the comparator and the trim DAC are drawn by `layout/core.py` and
every whole-circuit figure of the base below comes from their extracted layout. Extraction gives
capacitance only, so "extracted" in the tables means the drawn cells with their wiring capacitance
and no wiring resistance. The primary devices, the rail
clamp and the output buffer stay schematic, because they belong to the pad ring. signoff marks a
row "met on the schematic" while any cell of the run is schematic, so the tables say which cells
were extracted. The corners are typical (tt, 1.20 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs
passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives), all at REF 0.70 V unless the row says
otherwise.

### Whole circuit

Figures of `signoff run signoff/cotter_guard.toml` in `make check`, with esd_secondary, input_mux,
comparator and trim_dac extracted and esd_primary, rail_clamp and the kit buffer schematic. The
delay bench steps the pad 20 mV past the calibrated trip point each way and also brings it from
each rail to 20 mV past the trip point. The worst delay is the rise from VSS (3.996 ns at slow_cold
and REF 0.65 V), against 3.48 ns for the 20 mV steps.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| received bits that differ from the pad pattern, whole circuit with logic, typical corner | at most 0 bits | 0 bits | typical, core extracted | met |
| received bits that differ from the pad pattern, whole circuit with logic | at most 0 bits | 0 bits | typical, core extracted | met |
| rising trip point minus REF after power-up calibration; transistors with logic | at least -4, at most 4 mV | 0.7105 mV | typical vref=0.7, core extracted | met |
| rising trip point minus REF after calibration, fixed-seed mismatch samples | at least -4, at most 4 mV | 0.9071 mV | slow_cold vref=0.65 sample 5, core extracted | met |
| 10 MHz clock cycles from reset release to calibration done | at most 16 cycles | 13.9931 cycles | typical vref=0.65, core extracted | met |
| trim code left by calibration | at least 1, at most 62 code | 28 code | slow_cold vref=0.65, core extracted | met |
| trim code left by calibration, fixed-seed mismatch samples | at least 1, at most 62 code | 25 code | slow_cold vref=0.65 sample 1, core extracted | met |
| pad to buffered output at 20 mV overdrive past the trip point, worse of rising and falling | at most 5 ns | 3.758 ns | slow_cold, core extracted | met |
| receiver gate above VDD, pad driven 1 V above VDD through 50 ohm with 1 ns edges | at most 0.9 V | 0.7399798 V | slow_cold vdd=1.32, core extracted | met |
| receiver gate below VSS, pad driven 1 V below VSS through 50 ohm with 1 ns edges | at most 0.7 V | 0.5432038 V | slow_cold vdd=1.08, core extracted | met |
| pad current with the pad at VDD, 85 C and 1.32 V | at most 300 nA | 179.5225 nA | fast_hot temp=85 vdd=1.32, core extracted | met |
| magnitude of the pad current with the pad at VSS, 85 C and 1.32 V | at most 300 nA | 96.75152 nA | fast_hot temp=85 vdd=1.32, core extracted | met |
| VDD current after calibration, pad at either rail, logic idle, from a transient | at most 120 uA | 110.38 uA | typical, core extracted | met |
| Verilog-A trip point against the transistors, worst of the 64 trim codes | at most 2 mV | 0.1409 mV | slow_cold, core extracted | met |
| failed checks of the self-checking logic bench around the analog model | at most 0 checks | 0 checks | no analog corner, logic around the model | met |
| outputs still unknown after reset in Icarus | at most 0 outputs | 0 outputs | no analog corner, logic around the model | met |
| worst setup slack of the routed logic, slow Liberty corner, 5% derate | at least 0 ns | 78.9614 ns | slow and fast Liberty corners, routed | met |
| worst hold slack of the routed logic, fast Liberty corner, 5% derate | at least 0 ns | 0.1279 ns | slow and fast Liberty corners, routed | met |
| detailed-route violations of the routed logic | at most 0 markers | 0 markers | slow and fast Liberty corners, routed | met |
| pad to buffered output at 20 mV overdrive, worse edge, at either end of the REF range | at most 5 ns | 3.996 ns | slow_cold vref=0.65, core extracted | met |
| smallest step of the transistors' 64-code transfer over its mean step | at least 0.5 of the mean step | 0.87708 of the mean step | slow_cold, core extracted | met |
| smallest step of the Verilog-A model's 64-code transfer over its mean step | at least 0.5 of the mean step | 0.87446 of the mean step | slow_cold, core extracted | met |
| receiver gate from VSS, 2 kV HBM into the pad, NS mode | at most 1.5 V | 0.8536593 V | slow_cold, core extracted | stretch, met |
| receiver gate from VSS, 2 kV HBM into the pad, ND mode | at most 1.5 V | 0.8286236 V | slow_cold, core extracted | stretch, met |

### Mixed-voltage variant

Figures of `signoff run signoff/cotter_guard.toml -D variant=mixed_voltage` in `make check`. Its
own two cells, esd_secondary_mv and input_mux_mv, are schematics with estimated wires and well
junctions, since they are not drawn yet (`signoff/pending`, mixed_voltage_variant), so signoff marks
its rows "met on the schematic". The comparator and trim DAC are extracted as in the base, and
esd_primary, rail_clamp and the kit buffer are schematic. The overshoot rows judge INP, the
receiver's gate, because PADP follows the pad above VDD (2.08 to 2.32 V at its peak).

| row | limit | base | variant | where, on the variant |
|---|---|---|---|---|
| received bits that differ from the pad pattern, typical corner and every corner | at most 0 bits | 0 | 0 | every corner |
| rising trip point minus REF after power-up calibration | at least -4, at most 4 mV | 0.7105 | 0.7112 | typical vref=0.7 |
| the same, fixed-seed mismatch samples | at least -4, at most 4 mV | 0.9071 | 0.8293 | typical vref=0.75 sample 2 |
| 10 MHz clock cycles from reset release to calibration done | at most 16 cycles | 13.9931 | 13.993 | typical vref=0.65 |
| trim code left by calibration | at least 1, at most 62 | 28 | 28 | slow_cold vref=0.65 |
| the same, fixed-seed mismatch samples | at least 1, at most 62 | 25 | 25 | slow_cold vref=0.75 sample 4 |
| pad to buffered output at 20 mV overdrive, worse edge | at most 5 ns | 3.758 | 3.935 | slow_cold |
| the same at either end of the REF range | at most 5 ns | 3.996 | 4.198 | slow_cold vref=0.65 |
| receiver gate above VDD, pad 1 V above VDD through 50 ohm, 1 ns edges | at most 0.9 V | 0.7400 | 0.6925 | slow_cold vdd=1.08 |
| receiver gate below VSS, pad 1 V below VSS | at most 0.7 V | 0.5432 | 0.5579 | slow_cold vdd=1.32 |
| pad current with the pad at VDD, 85 C and 1.32 V | at most 300 nA | 179.5 | 214.9 | fast_hot |
| magnitude of the pad current with the pad at VSS, 85 C and 1.32 V | at most 300 nA | 96.75 | 15.50 | fast_hot |
| VDD current after calibration, pad at either rail | at most 120 uA | 110.38 | 110.72 | typical |
| receiver gate from VSS, 2 kV HBM, NS mode (stretch) | at most 1.5 V | 0.8537 | 1.0277 | slow_cold |
| receiver gate from VSS, 2 kV HBM, ND mode (stretch) | at most 1.5 V | 0.8286 | 0.9767 | slow_cold |
| Verilog-A trip point against the transistors, worst code | at most 2 mV | 0.1409 | 0.1408 | slow_cold |
| smallest step of the transistors' and the model's transfer over the mean step | at least 0.5 | 0.877, 0.874 | 0.877, 0.874 | slow_cold |

The logic bench, the reset test and the flow are the same in both variants (0 failed checks, 0
unknown outputs, 78.96 ns setup and 0.128 ns hold slack, 0 route violations). The variant's own
rows:

| row | limit | worst figure | where |
|---|---|---|---|
| change in VDD current as the pad goes from VDD to VDD + 1 V, 85 C and 1.32 V | at most 300 nA | 20.6 nA | fast_hot |
| OUT samples low from DONE's rise to 550 ns after it, pad held at VDD + 1 V from before the reset release | at most 0 | 0 | slow_cold and fast_hot, vref=0.75 |
| highest INP as a DC sweep holds the pad anywhere from VDD to VDD + 1 V | at most 1.6 V | 1.5353 V | typical vdd=1.32 |
| worst VGS, VGD, VGB or VDS of an lv device: pad at VDD + 1 V in normal mode and calibration, VDD ramping with the pad at 1.5 V | at most 1.6 V | 1.4997 V (XMPC's VGD as the ramp starts) | slow_cold |
| the same, hv devices | at most 3.0 V | 2.3198 V (the primary's XMF1, VGS) | fast_hot |
| worst VDB or VSB of an N+ area off PAD and PADP, same states | at most 1.6 V | 1.4756 V | fast_hot |
| worst VDB or VSB of a P+ area, same states | at most 1.6 V | 1.4753 V | fast_hot |
| PADP minus the pad PMOS's gate, pad at VDD + 1 V after a 20 us VDD ramp with the pad at 1.5 V | at most 0.05 V | 0.00045 V | fast_hot |
| INP from VDD with the pad at VDD + 1 V and selected | at most 20 mV | 0.134 mV | fast_hot |
| the pad PMOS's gate 2 us after the pad returns from VDD + 1 V to VSS | at most 0.1 V | 0.0518 V | slow_cold |

N+ areas on PAD and PADP see the pad's level, 2.08 to 2.32 V from the substrate with the pad 1 V
above VDD, as the kit's own I/O pad diodes do, so the rating bench prints them and no row holds
them. The bench's fourth mode, the locked overshoot waveforms, puts up to 1.81 to 1.95 V on an lv
device (XMPP1's gate to drain as a 1 ns edge rises to VDD + 1 V, before PG follows) and keeps some
lv device over 1.6 V for 51 to 52 ns of the 150 ns waveform, most of it XMPC's gate to source
while the pad is held 1 V below VSS. The same mode on the base puts 1.81 to 1.95 V on its
pad-branch devices for about 100 ns, since the base is not rated for a pad held above VDD
(`signoff sim` of `benches/rating.py` with the base's cells, run once outside CI).

### Drawn core cells

Figures of `signoff run signoff/cotter_core.toml` in `make check`. Each bench holds its cells
extracted from `build/gds/CELL.gds`. core_delay brings INP from each rail to 20 mV past the trip
point and steps it 20 mV past the trip point each way, at codes 0, 16, 31, 32, 47 and 63, and prints
how far NBIAS moves. core_drift searches the code at each end of the supply and temperature ranges
and finds the trip point at the other three. core_trip also sweeps back down through the trip point
for its hysteresis. The slowest edge, the fall from VDD at code 63, misses the 4.0 ns aim of the
rework and is listed in `signoff/pending` (comparator_rail_recovery).

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| pad current into the drawn secondary stage, pad at either rail, 85 C and 1.32 V, worse state | at most 300 nA | 84.84508 nA | fast_hot temp=85 vdd=1.32, extracted | met |
| INP minus REF through the drawn mux while SEL_REF is high, pad side held 0.9 V above VDD and 0.7 V below VSS, worse state | at least -4, at most 4 mV | -0.004748363 mV | fast_hot vref=0.65, extracted | met |
| drawn comparator, INP to a kit buffer's output at 20 mV overdrive past the trip point, worse edge | at most 5 ns | 4.46517 ns | slow_cold vref=0.65, extracted | met |
| rising trip point minus REF of the drawn comparator and trim DAC after a 6-bit search, fixed-seed mismatch samples | at least -4, at most 4 mV | 0.832548 mV | typical vref=0.75 sample 5, extracted | met |
| rising trip point minus REF of the drawn comparator and trim DAC, code searched at one end of 1.08 to 1.32 V and -40 to 85 C and held at the other three | at least -4, at most 4 mV | 2.36301 mV | slow_cold vref=0.75, extracted | met |
| trip drift as trip_drift, fixed-seed mismatch samples | at least -4, at most 4 mV | 2.26292 mV | typical vref=0.65 sample 6, extracted | met |
| rising minus falling trip point of the drawn comparator and trim DAC after the search, fixed-seed mismatch samples | at most 0.5 mV | 6.79e-05 mV | fast_hot vref=0.75 sample 1, extracted | met |

| cell | DRC | LVS | area | extracted wiring |
|---|---|---|---|---|
| esd_secondary | no violation | 3 devices and 4 ports match | 358.3 um2 | 50.67 fF |
| input_mux | no violation | 12 devices and 6 ports match | 710.9 um2 | 62.53 fF |
| comparator | no violation | 13 devices and 8 ports match | 718.8 um2 | 99.79 fF |
| trim_dac | no violation | 178 devices and 12 ports match | 2866.0 um2 | 281.21 fF |

![drawn core](doc/plots/core.png)

The picture shows, from left to right, esd_secondary, input_mux, comparator and trim_dac, each in
its P+ ring on VSS and N+ ring on VDD (`make plots`). The comparator's input pair is one common-
centroid row of eight fingers (INP INP INM INM INM INM INP INP) with an off dummy at each end, the
mirror above it repeats the order with dummies, the tail's eight rows lie below it and the second
stage's two sink rows below those, all of one 1 um x 0.7 um unit. The swing clamps, the second
stage's PMOS and the output inverter stand in columns beside the mirror. The trim
DAC's 64 units and the 32 units of the bias diode share one array, each bit's units spread about its
centre, with dummy units at the row ends and a row along the outer edges whose gates decouple NBIAS. Its bit switches sit
at the array's edge beside the comparator, so TRIMP and TRIMN stay short and the bit nets carry the
length. The mux's pad-branch n-well, which goes below VSS in an undershoot, has rings of its own.
XMPN1's N+ diffusion on PADP and the INP well sit only inside the cell's rings
(doc/design_review.rst, row 15).

The DRC column is signoff's drc, which runs the kit's KLayout decks in two passes: LU.b (every N+
area within 20 um of a substrate tie) in the first, and the wide-metal spacing (M1.e/f, M2 to
M5.e/f) and TopMetal in the second. It runs no antenna rules, and density rules only on cells
marked density = true, which none of the four is. The specification also asks for a script of the
project's own that measures LU.b and the wide-metal spacing. The project writes no check that
signoff makes, and signoff's drc runs both rules, so that script is not written. It stands in
`signoff/pending` as own_rule_script.

### Model, logic and flow

The Verilog-A model `model/receiver.va` (compiled by OpenVAF) covers the mux as its on-resistance,
the comparator's balance point with its offset, finite gain and one pole, and the trim DAC as six
separate bit currents plus the half-step unit. The model bench (`benches/model.py`) measures the
parameters on the extracted blocks at the same corner, then finds the trip point of the model and
of the transistors at all 64 codes. The logic bench (`benches/logic.py`) runs `rtl/cotter_cal.sv`
in d_cosim around the compiled model at 17 offsets across the trim range and 12 release phases,
and an Icarus test counts unknown outputs after reset. The flow bench (`flow/cotter_cal.sh`) runs
the stock OpenROAD flow on the logic with sg13g2_stdcell (doc/flow.rst). Their rows are in the
whole-circuit table above. The datasheet, `doc/datasheet.rst`, has the transfer, the calibration
yield over 10,000 model samples a corner, and the main curves.

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

The crossings that the specification's ranges allow (slow and cold at high supply, fast and hot at
low supply, and slow transistors against low-resistance passives and fast against high) are run
outside CI by `make crossings` on the extracted core. It runs the block benches of
`benches/crossings/cotter_guard_crossings.toml`, the whole-circuit calibrate and delay benches at
REF 0.65 and 0.75 V, and the ESD benches (overshoot, leakage, hbm and the secondary stage's block
bench), each held to its locked row. `make cal_pad_above_vdd` calibrates with the pad held 1 V
above VDD. Their figures are in `doc/crossings.rst`. `make yield` measures the model's parameters
over 48 mismatch runs of the blocks and calibrates 10,000 samples of the compiled model at each
corner, and writes `doc/records/calibration_yield.json`. `make datasheet` then runs the benches
behind the datasheet's curves (`benches/datasheet/cotter_guard_datasheet.toml`) and writes its plots
to `doc/plots`.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice with d_cosim and
`vlnggen`, Verilator, Icarus Verilog, OpenVAF, OpenROAD-flow-scripts under `$FLOW_HOME` (default
`/opt/orfs/flow`) with its Yosys and OpenROAD, Magic and netgen (LVS and extraction of the drawn
cells), KLayout (DRC, and `make plots`), Python 3 with gdstk and matplotlib, and the `signoff`
command. `signoff` is the project's sign-off tool. It is not part of this repository, but the
project cannot be checked without it.

Run these from the repository's root. The times are those of a fresh clone on this machine.

```
bash tools/install.sh   # installs what is missing, stops on what no package provides
make demo               # the whole circuit at typical: calibration, then a pad ramp (about 45 s)
make test               # the project's own tests on stand-ins with known answers (about 70 s)
make check              # builds, tests, then the three signoff runs side by side (about 23 min)
```

`tools/install.sh` first looks for what no package provides: signoff, OpenVAF, OpenROAD, Yosys,
Magic, netgen, KLayout, the flow under `$FLOW_HOME` and the kit under `$PDK_ROOT`. It names every
one that is missing and stops before it installs anything. It then installs the missing Debian
packages among make, python3, g++, perl, patch, ngspice, Verilator and Icarus Verilog with
apt-get (through sudo when you are not root), and gdstk and matplotlib with pip into the `python3`
on your PATH. Debian's own `/usr/bin/python3` refuses pip unless told, so there the script passes
`--break-system-packages` and says so. It prints each thing that it installs, and it stops with a
plain message when apt-get or pip fails. It works with an empty HOME.

`make demo` builds the logic for d_cosim and draws the core, then calibrates the whole circuit at
typical and prints the final code, the trip point and its error against REF, and the clock cycles
that the search took. `make test` builds the logic and the compiled model and runs the tests in
`tests/`. They use behavioural stand-ins whose answers are known, so they check the benches'
measurements, the logic, the model bench, the flow's report reader and the yield tool, not the
circuit. `make check` draws the core, runs the tests, and then runs the three sign-off runs below
at the same time, so the single-threaded DRC, LVS and logic flows overlap the simulations. It took
22 minutes of wall time on 8 cores and 72 minutes on 2, about 140 to 150 CPU-minutes, in
fresh-clone runs of `.ci/run` (doc/ci_time.rst). `.ci/run` runs `tools/install.sh`, then `make check` with an
empty HOME, and prints its own wall time and CPU minutes (user plus system time of every process it
started). CI has 2 cores and 120 minutes, and `doc/ci_time.rst` gives the CPU time of every bench
and check.

Three sign-off runs must each end in `SIGNOFF PASS`:

```
signoff run signoff/cotter_core.toml
signoff run signoff/cotter_guard.toml
signoff run signoff/cotter_guard.toml -D variant=mixed_voltage
```

Each run's last line is its SIGNOFF line, and only `SIGNOFF PASS` is signed off. `make check`
prints each configuration's log and then a line with that configuration's wall time, so the SIGNOFF
line is the last line of each log and the line just above its wall time, not the last line that
`make check` prints. Rows of `signoff/pending` whose keys have no colon are the project's own open
items, such as a part that is not built yet. signoff's verdict and `signoff run --release` ignore
them (a release run of `signoff/cotter_core.toml` passed with three of them standing), so a pass
does not close them. CI prints them before it runs the check, and no release is cut while one of
them stands.

While you work on a circuit, run one bench at one corner, for example `make delay
CORNER=slow_cold` or `make hbm CORNER=fast_hot VARIANT=mixed_voltage`. The corners are typical,
slow_cold and fast_hot, and the variants base (the default) and mixed_voltage.

## Using the pad

### Pins

| pin | direction | function |
|---|---|---|
| PAD | in | the protected input |
| REF | in | reference, 0.65 to 0.75 V, connected to the comparator's second input |
| OUT | out | comparator output, high when PAD is above the calibrated trip point |
| SEL_REF | in | from the logic; high connects REF to the comparator's first input and adds the half-step unit |
| T0 to T5 | in | trim code from the logic |
| VDD, VSS | supply | 1.08 to 1.32 V |

The logic `rtl/cotter_cal.sv` has the ports clk, rst_n, cmp (from OUT), sel_ref, trim[5:0] and done.

### Calibration

While rst_n is low the logic holds SEL_REF high and the trim code at 100000, so the comparator
settles on REF. After the release of rst_n a two-flop synchroniser passes it, bit 5 is decided at
the third rising clock edge and each later bit two edges on. SEL_REF falls at edge 13 and DONE
rises at edge 14, or 15 if the release misses a setup window. OUT is not valid until DONE is high.
A new reset repeats the search. The clock is 10 MHz.

You must hold VDD, the clock and REF valid for at least 2 clock cycles before you release rst_n,
with REF settled within 0.65 to 0.75 V. With REF still rising (near 0.2 V, for example) both input
transistors are off, the search balances only the trim currents and ends near code 31 with DONE
high, and the comparator's offset is left uncorrected. Decouple REF at the pin if it comes through a
filter, and release reset only after the filter has settled.

The trim moves the trip point by 1.26 to 1.61 mV a step on average and 1.43 to 1.89 mV from code 31
to 32, so codes 0 to 63 span at least 79 mV over the corners and crossings (`make crossings`,
doc/crossings.rst). The transfer is (2c - 63) units for code c, so no code is balanced. While
SEL_REF is high one extra unit adds 0.37 to 0.49 of the step from code 31 to 32, so on nominal
devices the search leaves the trip point within 1.15 mV of REF.

The comparator's first stage drives a second stage whose balance point is TRIMN equal to TRIMP, so
the calibration holds when the supply and the temperature move after it. A code searched at any end
of 1.08 to 1.32 V and -40 to 85 C keeps the trip point within the 4 mV window at the other ends
(rows trip_drift and trip_drift_mismatch below), and you need not reset the pad again when the
supply or the temperature settles. A new reset restores the full margin.

### Power-up

The rail clamp holds on through an HBM decay, so a supply ramp faster than about 1 us turns it on
(240 to 470 mA peak during a 1 us ramp through 1 ohm of supply resistance, and more from a stiffer
supply, on the schematic of the clamp). Ramp VDD in 20 us or more: the clamp then draws a few uA at
most of the corners, but up to 340 uA during the ramp with fast transistors at 85 C, 1.08 V and
high-resistance passives. Calibrate only after VDD has settled (`benches/blocks/clamp_powerup.sp`,
figures from `make crossings` in doc/crossings.rst).

### Mixed-voltage variant

The variant ties the gate of the secondary's upper NMOS (MN1) to VSS, so nothing clamps PADP above
VDD and no current flows from the pad into VDD. Use it where the pad sees a higher level than VDD,
for example 1.8 V signalling, or is driven while VDD is off. Its pins, calibration and timing are
those of the base. signoff runs it with `-D variant=mixed_voltage`, and a bench at one corner with
`make delay CORNER=slow_cold VARIANT=mixed_voltage`. The top level `cells/cotter_guard.spice` picks
the cells by the parameter `mixed_voltage`, which `cells/variant_base.spice` or
`cells/variant_mixed_voltage.spice` sets.

| state | pad level |
|---|---|
| VDD 1.08 to 1.32 V, normal operation or calibration | up to VDD + 1 V, indefinitely |
| VDD off or ramping | up to 1.5 V |

In esd_secondary_mv, MN1 and MN2 are thick-oxide NMOS (sg13_hv_nmos), since with the pad 1 V above
VDD both see 2.08 to 2.32 V from gate to drain, past the 1.6 V of the kit's lv devices, and a stack
with a gate on VDD would fail with VDD off. Both conduct only once PADP falls below VSS.

In input_mux_mv the pad branch passes PADP up to about VDD and no further. An NMOS with its gate on
VDD (XMPC) and the PMOS XMPF feed the middle node NPAD, and the base's T-switch follows from NPAD
to INP. XMPF's gate, PG, is held near VSS by 1 Mohm of rhigh and a 600 fF capacitor. Two PMOS lift
it to PADP once the pad passes VDD, so XMPF turns off and NPAD stays near VDD: a small thick-oxide
one (XMPT2) whose gate sits one threshold below VDD, on a diode-connected reference (XMRD and 2 Mohm
of rhigh), and a wide one with its gate on VDD (XMPT) that follows a fast edge. A pull-up (XMUE,
XMU) then holds INP at VDD while the pad is selected, and is off during calibration, so the search
sees REF alone. The reference draws about 0.3 uA from VDD, the variant's only added static current
(supply_current, 110.72 uA on the variant against 110.38 uA on the base). With the pad 1 V above
VDD the pad drives 1.4 to 3.6 uA into the rhigh pull-down (`pad_high.pad_above_na` over its runs)
and at most 20.6 nA into VDD (row pad_into_vdd).

Once the pad returns from VDD + 1 V to VSS, PG is within 0.052 V of VSS 2 us later (row
gate_release). Until then XMPF conducts less, so a level near the trip point reaches INP more
slowly, while a fall to VSS passes through the NMOS path at once. While the pad is selected and
only a little above VDD, INP follows it until PG does, so the receiver's gate stays under 1.6 V in
DC by a margin of about 65 mV (row receiver_gate_held above). A rising edge to VDD + 1 V passes
more to INP before PG has followed it, as the overshoot row allows, and puts up to 1.95 V across
XMPP1 (`rating.lv_overshoot_v`). An undershoot puts more than 1.6 V on XMPC's gate for as long as
it lasts, as it does on the base's pad-branch NMOS.

## Files

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, with the mixed-voltage variant's `esd_secondary_mv.spice` and `input_mux_mv.spice`; `trim_dac.spice` is typed out by `tools/gen_trim_dac.py`, `input_mux_wells.spice` holds the base mux's well junctions, which extraction does not give, and `variant_base.spice` and `variant_mixed_voltage.spice` pick the top level's cells |
| rtl/ | calibration logic and its d_cosim wrapper |
| model/ | Verilog-A model of the mux, comparator and trim DAC |
| benches/ | whole-circuit benches of the sign-off, the variant's device rating bench `rating.py`, the model and logic benches, block benches under `benches/blocks/`, and the configurations of `make crossings`, `make yield` and `make datasheet` |
| flow/ | OpenROAD flow of the logic, its settings and the reader of its reports |
| tools/install.sh | installs the missing packages and checks for the tools that no package provides (first set-up step, and the start of `.ci/run`) |
| tools/device_tables.py | gm/ID and delay tables swept in ngspice for sizing (`make tables`) |
| layout/core.py | gdstk script that draws the four core cells (`make gds`, into `build/gds/`) |
| tools/gen_trim_dac.py | types out `cells/trim_dac.spice` |
| tools/plot_core.py | KLayout script for `doc/plots/core.png` (`make plots`) |
| tools/calibration_yield.py | calibrates mismatch samples of the compiled model (`make yield`) |
| tools/datasheet_plots.py | the datasheet's plots from its runs (`make datasheet`) |
| signoff/ | sign-off configurations (`cotter_guard.toml` with one include a variant), the locked limits and the list of open items |
| tests/ | the project's own tests and planted faults |
| doc/ | datasheet, design review, design failures, crossings, the flow, CI time, the yield record and the plots |

## References

The ESD network is the four-path input protection of Ming-Dou Ker and Tain-Shun Wu,
"Latchup-free fully-protected ESD protection circuit for input pad of submicron CMOS ICs",
section 2, built here with SG13G2's NMOS devices alone. The rail clamp and the ESD modes follow
Steven H. Voldman, "Electrostatic Discharge Protection and Latch-Up Design and Methodologies for
ASIC Development".
