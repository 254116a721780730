* cotter-guard mixed-voltage gate tracking from power-up
.include ../cells/cotter_guard.spice

* VDD ramps from 0 in 20 us with the pad held at 1.5 V, then the pad goes to VDD + 1 V and back to VSS
vsupply VDD 0 pwl(0 0 20u {vdd})
vground VSS 0 0
vpad padsrc 0 pwl(0 1.5 26u 1.5 26.001u {vdd+1} 28u {vdd+1} 28.001u 0 30u 0)
rpad padsrc PAD 50

* reference through 1 kohm
vreference refsrc 0 {vref}
rreference refsrc REF 1k

* logic inputs: the reset state (SEL_REF high, code 100000) while VDD ramps, then the pad selected
vsel sel_in 0 pwl(0 0 20u {vdd} 25u {vdd} 25.001u 0)
vlow low_in 0 0
xbsel SEL_REF sel_in VDD VSS sg13g2_buf_1
xbt0 T0 low_in VDD VSS sg13g2_buf_1
xbt1 T1 low_in VDD VSS sg13g2_buf_1
xbt2 T2 low_in VDD VSS sg13g2_buf_1
xbt3 T3 low_in VDD VSS sg13g2_buf_1
xbt4 T4 low_in VDD VSS sg13g2_buf_1
xbt5 T5 VDD VDD VSS sg13g2_buf_1

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS cotter_guard
xload out_buffered OUT VDD VSS sg13g2_buf_1

.control
set num_threads=1
save v(VDD) v(PAD) v(xdut.padp) v(xdut.inp) v(xdut.xmux.pg)
tran 1n 30u 0 20n

if time[length(time) - 1] < 29.99u
  echo Error: the transient ended early
  quit 1
end

* through the ramp and with VDD settled, pad at 1.5 V
meas tran inp_ramp_max max v(xdut.inp) from=0 to=25u
meas tran pg_settled find v(xdut.xmux.pg) at=24.9u
meas tran padp_settled find v(xdut.padp) at=24.9u

* pad at VDD + 1 V: the gate follows PADP, and the pull-up holds INP at VDD
meas tran pg_high find v(xdut.xmux.pg) at=27.95u
meas tran padp_high find v(xdut.padp) at=27.95u
meas tran inp_high find v(xdut.inp) at=27.95u
meas tran vdd_level find v(VDD) at=27.95u
let pg_track_v = padp_high - pg_high
let inp_high_mv = 1000 * abs(inp_high - vdd_level)

* pad back at VSS: the gate returns to VSS, so the pad PMOS conducts again
meas tran pg_released find v(xdut.xmux.pg) at=29.99u
let pg_release_v = pg_released

print inp_ramp_max
print pg_settled
print padp_settled
print pg_track_v
print inp_high_mv
print pg_release_v
.endc
.end
