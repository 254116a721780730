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

* replicas of a tail finger and a DAC unit for the margins
* Extraction renames the core's devices, so each margin reads a replica biased from NBIAS with its
* drain set to the node of the device that it copies.
vrep_tail REP_TAIL 0 0
xrep_tail REP_TAIL NBIAS 0 0 sg13_lv_nmos w=1u l=0.7u ng=1
vrep_g5 REP_G5 0 0
xrep_g5 REP_G5 NBIAS 0 0 sg13_lv_nmos w=0.6u l=2u ng=1
vrep_g4 REP_G4 0 0
xrep_g4 REP_G4 NBIAS 0 0 sg13_lv_nmos w=0.6u l=2u ng=1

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
  let trip = -1
  meas dc trip when v(out)=v(mid) rise=1
  if trip = -1
    echo "ERROR: no trip point at code $c"
    quit 1
  end
  let trip_mv = trip*1000
  set trip{$c} = "$&trip_mv"
  echo "trip_code{$c}_mv = $&trip_mv"
end

* check the half-step unit at code 32
alterparam code=32
alterparam half=1
reset
dc vin -0.15 0.15 0.0002
let trip = -1
meas dc trip when v(out)=v(mid) rise=1
if trip = -1
  echo "ERROR: no trip point with the half-step unit"
  quit 1
end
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
let g5_vds = v(xdac.g5)
let g4_vds = v(xdac.g4)

* copy the drains onto the replicas, keeping them past the next operating point
alter vrep_tail dc = $&tail_vds
alter vrep_g5 dc = $&g5_vds
alter vrep_g4 dc = $&g4_vds
set tail_vds_kept = "$&tail_vds"
set g5_vds_kept = "$&g5_vds"
set g4_vds_kept = "$&g4_vds"
op
let tail_vds = $tail_vds_kept
let g5_vds = $g5_vds_kept
let g4_vds = $g4_vds_kept
let tail_vdsat = @n.xrep_tail.nsg13_lv_nmos[vdss]
let tail_margin = tail_vds - tail_vdsat
print tail_vds tail_vdsat tail_margin

* unit margin on each side at code 32
let unit_margin_trimp = g5_vds - @n.xrep_g5.nsg13_lv_nmos[vdss]
let unit_margin_trimn = g4_vds - @n.xrep_g4.nsg13_lv_nmos[vdss]
print unit_margin_trimp unit_margin_trimn
.endc
.end
