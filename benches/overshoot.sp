* cotter-guard pad overshoot and undershoot
.include ../cells/cotter_guard.spice

.include overshoot_drive.inc

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS cotter_guard
xload out_buffered OUT VDD VSS sg13g2_buf_1

.control
set num_threads=1
save v(VDD) v(VSS) v(PAD) v(REF) v(refsrc) v(xdut.padp) v(xdut.inp)
tran 0.05n 150n 0 0.2n

* stop when the run was cut short or a node is missing, as a failed let keeps its old value
if time[length(time) - 1] < 149n
  echo Error: the transient ended before the pad returned from below VSS
  quit 1
end
let nodes = 0
let nodes = length(v(xdut.padp)) + length(v(xdut.inp))
if nodes < 1
  echo Error: the receiver gate is missing
  quit 1
end

* peak of the receiver gate above VDD
let above_vdd_v = max(vecmax(v(xdut.padp) - v(vdd)), vecmax(v(xdut.inp) - v(vdd)))

* peak below VSS, as a positive number
let below_vss_v = -min(vecmin(v(xdut.padp) - v(vss)), vecmin(v(xdut.inp) - v(vss)))

* largest REF excursion
let ref_error = abs(v(ref) - v(refsrc))
let ref_shift_mv = 1000 * vecmax(ref_error)

* REF error while the pad is held past each rail
meas tran ref_hold_high max ref_error from=30n to=60n
meas tran ref_hold_low max ref_error from=100n to=130n
let ref_hold_mv = 1000 * max(ref_hold_high, ref_hold_low)

* keep the waveforms for the datasheet
wrdata overshoot.dat v(pad) v(xdut.padp) v(xdut.inp) v(vdd) v(ref)

print above_vdd_v
print below_vss_v
print ref_shift_mv
print ref_hold_mv
.endc
.end
