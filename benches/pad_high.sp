* cotter-guard supply current with the pad above VDD
.include ../cells/cotter_guard.spice

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* reference through 1 kohm
vreference refsrc 0 {vref}
rreference refsrc REF 1k

* pad at VDD, then 1 V above it, through 50 ohm
vpad padsrc 0 pwl(0 {vdd} 500n {vdd} 501n {vdd+1} 1u {vdd+1})
rpad padsrc PAD 50

* logic inputs, normal mode, code 100000
.include normal_inputs.inc

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS cotter_guard
xload out_buffered OUT VDD VSS sg13g2_buf_1

.control
set num_threads=1
save i(vsupply) i(vpad) v(xdut.inp) v(VDD)
tran 1n 1u 0 5n

* stop when the run ended before the last window, as avg then reads zero
if time[length(time) - 1] < 999n
  echo Error: the transient ended before the pad-high window
  quit 1
end

* average each state after it settles
meas tran supply_at_vdd avg i(vsupply) from=300n to=500n
meas tran supply_above avg i(vsupply) from=800n to=1u
meas tran pad_above avg i(vpad) from=800n to=1u
meas tran inp_above avg v(xdut.inp) from=800n to=1u

* Current that the pad feeds into VDD lowers what the supply delivers. Its magnitude is taken, so a
* change either way counts against the limit.
let into_vdd_na = 1e9 * abs(supply_above - supply_at_vdd)
let pad_above_na = 1e9 * abs(pad_above)
let inp_above_v = inp_above

print into_vdd_na
print pad_above_na
print inp_above_v

* sweep the pad from VDD to VDD + 1 V: the pad PMOS passes it to INP until its gate follows
meas tran vdd_level find v(VDD) at=10n
let sweep_start = vdd_level
let sweep_stop = vdd_level + 1
dc vpad $&sweep_start $&sweep_stop 0.005
let points = length(v(xdut.inp))
if points < 200
  echo Error: the pad sweep stopped early
  quit 1
end
let inp_sweep_max_v = vecmax(v(xdut.inp))
print inp_sweep_max_v
.endc
.end
