# cotter-guard

cotter-guard is a self-calibrating 1.2 V input pad for IHP SG13G2. An all-NMOS two-stage ESD
network protects a continuous-time comparator that compares the pad with a reference pin (REF). At
every reset release a small SAR engine connects REF to both comparator inputs, searches a 6-bit
current trim until the rising trip point sits within 4 mV of REF, and then returns the comparator
input to the pad. It runs from 1.08 to 1.32 V, -40 to 85 C, with REF from 0.65 to 0.75 V.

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
  bias: VDD ── rhigh ── diode NMOS (NBIAS) ─────────────────────────────► comparator, trim_dac
  cotter_cal (SystemVerilog): CLK, RST_N, CMP = OUT ─► SEL_REF, TRIM[5:0], DONE
```

## Results

Every figure below comes from the schematic (transistors with estimated wire loads, no extracted
layout yet) and names the corner of the run that made it. The corners are typical (tt, 1.20 V,
27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives),
all at REF 0.70 V unless the row says otherwise. The figures are those of
`signoff run signoff/cotter_guard.toml` on the schematic.

| row | limit | worst figure | run that made it | status |
|---|---|---|---|---|
| received bits that differ from the pad pattern, whole circuit with logic, typical corner | at most 0 bits | 0 bits | typical, schematic | met on the schematic |
| received bits that differ from the pad pattern, whole circuit with logic | at most 0 bits | 0 bits | typical, schematic | met on the schematic |
| rising trip point minus REF after power-up calibration; transistors with logic | at least -4, at most 4 mV | 0.8675 mV | fast_hot vref=0.7, schematic | met on the schematic |
| rising trip point minus REF after calibration, fixed-seed mismatch samples | at least -4, at most 4 mV | 1.237 mV | slow_cold vref=0.75 sample 4, schematic | met on the schematic |
| 10 MHz clock cycles from reset release to calibration done | at most 16 cycles | 13.993 cycles | typical vref=0.65, schematic | met on the schematic |
| trim code left by calibration | at least 1, at most 62 code | 22 code | fast_hot vref=0.7, schematic | met on the schematic |
| trim code left by calibration, fixed-seed mismatch samples | at least 1, at most 62 code | 18 code | fast_hot vref=0.75 sample 6, schematic | met on the schematic |
| pad to buffered output at 20 mV overdrive past the trip point, worse of rising and falling | at most 5 ns | 4.425 ns | slow_cold, schematic | met on the schematic |
| receiver gate above VDD, pad driven 1 V above VDD through 50 ohm with 1 ns edges | at most 0.9 V | 0.73981 V | slow_cold vdd=1.32, schematic | met on the schematic |
| receiver gate below VSS, pad driven 1 V below VSS through 50 ohm with 1 ns edges | at most 0.7 V | 0.54321 V | slow_cold vdd=1.08, schematic | met on the schematic |
| pad current with the pad at VDD, 85 C and 1.32 V | at most 300 nA | 180.43 nA | fast_hot temp=85 vdd=1.32, schematic | met on the schematic |
| magnitude of the pad current with the pad at VSS, 85 C and 1.32 V | at most 300 nA | 96.928 nA | fast_hot temp=85 vdd=1.32, schematic | met on the schematic |
| VDD current after calibration, pad at either rail, logic idle, from a transient | at most 120 uA | 90.03 uA | typical, schematic | met on the schematic |
| receiver gate from VSS, 2 kV HBM into the pad, NS mode | at most 1.5 V | 0.854 V | slow_cold, schematic, `make hbm` in plain ngspice | stretch; signoff does not run it (signoff/pending) |
| receiver gate from VSS, 2 kV HBM into the pad, ND mode | at most 1.5 V | 0.829 V | slow_cold, schematic, `make hbm` in plain ngspice | stretch; signoff does not run it (signoff/pending) |
| Verilog-A trip point against the transistors, worst of the 64 trim codes | at most 2 mV | - | - | not measured |
| failed checks of the self-checking logic bench around the analog model | at most 0 checks | - | - | not measured |
| outputs still unknown after reset in Icarus | at most 0 outputs | - | - | not measured |
| worst setup slack of the routed logic, slow Liberty corner, 5% derate | at least 0 ns | - | - | not measured |
| worst hold slack of the routed logic, fast Liberty corner, 5% derate | at least 0 ns | - | - | not measured |
| detailed-route violations of the routed logic | at most 0 markers | - | - | not measured |
| pad to buffered output at 20 mV overdrive, worse edge, over the REF range | at most 5 ns | 4.653 ns | slow_cold vref=0.65, schematic | met on the schematic |

Rows that are not met, and every part of the specification that is not built yet, are listed in
`signoff/pending`, which CI prints.

The crossings that the specification's ranges allow (slow and cold at high supply, fast and hot at
low supply, and slow transistors against low-resistance passives and fast against high) are run
outside CI by `make crossings`, which runs the block benches of
`benches/crossings/cotter_guard_crossings.toml` and the whole-circuit calibrate and delay benches
at REF 0.65 and 0.75 V. Its figures are in `doc/crossings.rst`.

## Setting up

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice with d_cosim and
`vlnggen`, Verilator, Icarus Verilog, Python 3 and the `signoff` command. `signoff` is the project's
sign-off tool and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is
signed off. A last line of `SIGNOFF OPEN` means that the rows listed in `signoff/pending` are still
open.

Two commands do all the set-up on a fresh machine:

```
make demo     # the whole circuit at typical: calibration, then a pad ramp through the trip point
make check    # builds from source, runs the project's tests, then signoff run, whole
```

`.ci/run` installs what is missing, runs `make check` and prints the wall time. While you work on a
circuit, run one bench at one corner, for example `make delay CORNER=slow_cold`. An HBM zap
finds the part unpowered, so its deck sets no supply and `signoff` does not run it; `make hbm
CORNER=...` runs it in plain ngspice and prints the peak receiver gate voltage in both modes and
the peak VDD - VSS in the ND mode (1.26 V at slow_cold). The corners are
typical, slow_cold and fast_hot.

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

The trim moves the trip point by 1.2 to 1.8 mV a step, over a range of at least +-37 mV. The
transfer is (2c - 63) units for code c, so no code is balanced. While SEL_REF is high one extra unit
adds half a step, so the search leaves the trip point within half a step of REF.

### Power-up

The rail clamp holds on through an HBM decay, so a supply ramp faster than about 1 us turns it on
(240 to 470 mA peak during a 1 us ramp). Ramp VDD in 20 us or more: the clamp then draws a few uA
at most of the corners, but up to 340 uA during the ramp with fast transistors at 85 C, 1.08 V and
high-resistance passives. Calibrate only after VDD has settled (`benches/blocks/clamp_powerup.sp`,
figures from `make crossings` in doc/crossings.rst).

## Files

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; `trim_dac.spice` is typed out by `tools/gen_trim_dac.py` |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | whole-circuit benches of the sign-off, and block benches under `benches/blocks/` |
| tools/device_tables.py | gm/ID and delay tables swept in ngspice for sizing (`make tables`) |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| tests/ | the project's own tests and planted faults |
| doc/ | design review and design failures |

## References

The ESD network is the four-path input protection of Ming-Dou Ker and Tain-Shun Wu,
"Latchup-free fully-protected ESD protection circuit for input pad of submicron CMOS ICs",
section 2, built here with SG13G2's NMOS devices alone. The rail clamp and the ESD modes follow
Steven H. Voldman, "Electrostatic Discharge Protection and Latch-Up Design and Methodologies for
ASIC Development".
