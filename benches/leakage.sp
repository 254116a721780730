* cotter-guard pad leakage at each rail
.include ../cells/cotter_guard.spice

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* reference through 1 kohm
vreference refsrc 0 {vref}
rreference refsrc REF 1k

* pad at VDD, then at VSS, through 50 ohm
vpad padsrc 0 pwl(0 {vdd} 500n {vdd} 501n 0 1u 0)
rpad padsrc PAD 50

* logic inputs, normal mode, code 100000
.include normal_inputs.inc

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS cotter_guard
xload out_buffered OUT VDD VSS sg13g2_buf_1

.control
set num_threads=1
save i(vpad) v(PAD)
tran 1n 1u 0 5n

* stop when the run ended before the last window, as avg then reads zero
if time[length(time) - 1] < 999n
  echo Error: the transient ended before the pad-low window
  quit 1
end

* average each state after it settles
meas tran pad_high_avg avg i(vpad) from=300n to=500n
meas tran pad_low_avg avg i(vpad) from=800n to=1u
let pad_high_na = 1e9 * abs(pad_high_avg)
let pad_low_na = 1e9 * abs(pad_low_avg)

print pad_high_na
print pad_low_na
.endc
.end
