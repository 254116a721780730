* cotter-guard mixed-voltage pad overshoot and undershoot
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
let nodes = length(v(xdut.padp)) * length(v(xdut.inp))
if nodes < 1
  echo Error: PADP or the receiver gate is missing
  quit 1
end

* peaks of the receiver gate, INP, past each rail
* PADP follows the pad above VDD here, since MN1 clamps nothing there, so it is printed beside INP.
let above_vdd_v = vecmax(v(xdut.inp) - v(vdd))
let below_vss_v = -vecmin(v(xdut.inp) - v(vss))
let padp_above_vdd_v = vecmax(v(xdut.padp) - v(vdd))
let padp_below_vss_v = -vecmin(v(xdut.padp) - v(vss))

* largest REF excursion, and while the pad is held past each rail
let ref_error = abs(v(ref) - v(refsrc))
let ref_shift_mv = 1000 * vecmax(ref_error)
meas tran ref_hold_high max ref_error from=30n to=60n
meas tran ref_hold_low max ref_error from=100n to=130n
let ref_hold_mv = 1000 * max(ref_hold_high, ref_hold_low)

wrdata overshoot.dat v(pad) v(xdut.padp) v(xdut.inp) v(vdd) v(ref)

print above_vdd_v
print below_vss_v
print padp_above_vdd_v
print padp_below_vss_v
print ref_shift_mv
print ref_hold_mv
.endc
.end
