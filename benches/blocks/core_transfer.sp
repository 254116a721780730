* receiver core trim transfer and headroom
.param code=0 half=0

* supply and reference
vsup VDD 0 {vdd}
vref REFS 0 {vref}
rref REFS INM 1k
vin INS REFS 0
rin INS INP 1k
rmida VDD MID 100k
rmidb MID 0 100k

* core
xcmp INP INM NBIAS TRIMP TRIMN OUT VDD 0 comparator
xdac T0 T1 T2 T3 T4 T5 HALF NBIAS TRIMP TRIMN VDD 0 trim_dac
xload LOADX OUT VDD 0 sg13g2_buf_1

* code
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 T5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vhalf HALF 0 {vdd*half}

.control
set num_threads=1
save v(out) v(mid) v(inp) v(inm) v(trimp) v(trimn) v(xcmp.tail) v(nbias) v(xdac.g5) v(xdac.g4)

* sweep the trip point at four codes
foreach c 0 31 32 63
  alterparam code=$c
  reset
  dc vin -0.15 0.15 0.0002
  meas dc trip when v(out)=v(mid) rise=1
  let trip_mv = trip*1000
  set trip{$c} = "$&trip_mv"
  echo "trip_code{$c}_mv = $&trip_mv"
end

* check the half-step unit at code 32
alterparam code=32
alterparam half=1
reset
dc vin -0.15 0.15 0.0002
meas dc trip when v(out)=v(mid) rise=1
let trip_half_mv = trip*1000
echo "trip_code32_half_mv = $&trip_half_mv"

* derive the step
let step_mv = ($trip0 - $trip63)/63
let step_mid_mv = $trip31 - $trip32
let half_step_mv = trip_half_mv - $trip32
let offset_mv = ($trip31 + $trip32)/2
print step_mv step_mid_mv half_step_mv offset_mv

* tail margin at balance, normal mode
alterparam half=0
reset
op
let tail_vds = v(xcmp.tail)
let tail_vdsat = @n.xcmp.xm3.nsg13_lv_nmos[vdss]
let tail_margin = tail_vds - tail_vdsat
print tail_vds tail_vdsat tail_margin

* unit margin on each side at code 32
let unit_margin_trimp = v(xdac.g5) - @n.xdac.xu5_0.nsg13_lv_nmos[vdss]
let unit_margin_trimn = v(xdac.g4) - @n.xdac.xu4_0.nsg13_lv_nmos[vdss]
print unit_margin_trimp unit_margin_trimn
.endc
.end
