* receiver core delay at 20 mV overdrive
.param code=32 low=-0.02 high=0.02

* supply and reference
vsup VDD 0 {vdd}
vref REFS 0 {vref}
rref REFS INM 1k
vin INS REFS pulse({low} {high} 20n 0.1n 0.1n 20n 40n)
rin INS INP 1k
rmida VDD MID 100k
rmidb MID 0 100k

* core with the wire hops of the top level
xcmp INP INM NBIAS TRIMP TRIMN OUT VDD 0 comparator
xdac T0 T1 T2 T3 T4 T5 0 NBIAS TRIMP TRIMN VDD 0 trim_dac
xload LOADX OUT VDD 0 sg13g2_buf_1
xwire_inp INP 0 cparasitic c=8f
xwire_ref INM 0 cparasitic c=20f
xwire_trimp TRIMP 0 cparasitic c=2f
xwire_trimn TRIMN 0 cparasitic c=2f
xwire_out OUT 0 cparasitic c=4f

* input difference, a probe only
bdiff DIFF 0 v=v(inp)-v(inm)

* code
vt0 T0 0 {vdd*(code-2*floor(code/2))}
vt1 T1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 T2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 T3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 T4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt5 T5 0 {vdd*(floor(code/32)-2*floor(code/64))}

.control
set num_threads=1
save v(out) v(mid) v(diff) v(loadx)
let worst = 0

* at each code, find the trip point, then step 20 mV either side of it
foreach c 0 31 32 63
  alterparam code=$c
  alterparam low=-0.02
  alterparam high=0.02
  reset
  dc vin -0.1 0.1 0.0002
  let trip = -1
  meas dc trip when v(out)=v(mid) rise=1
  if trip = -1
    echo "ERROR: no trip point at code $c"
    quit 1
  end
  let trip_mv = trip*1000
  echo "trip_code{$c}_mv = $&trip_mv"
  set trip_v = "$&trip"
  let mid_v = v(mid)[0]
  set mid_v = "$&mid_v"

  let low_v = trip - 0.02
  let high_v = trip + 0.02
  alterparam low = $&low_v
  alterparam high = $&high_v
  reset
  tran 5p 62n
  let rise_delay = -1
  let fall_delay = -1
  meas tran rise_delay trig v(diff) val=$trip_v rise=1 targ v(loadx) val=$mid_v rise=1
  meas tran fall_delay trig v(diff) val=$trip_v fall=1 targ v(loadx) val=$mid_v fall=1
  if rise_delay < 0 or fall_delay < 0
    echo "ERROR: an output edge is missing at code $c"
    quit 1
  end
  let rise_ns = rise_delay*1e9
  let fall_ns = fall_delay*1e9
  echo "rise_code{$c}_ns = $&rise_ns"
  echo "fall_code{$c}_ns = $&fall_ns"
  if rise_ns > worst
    let worst = rise_ns
  end
  if fall_ns > worst
    let worst = fall_ns
  end
end
echo "delay_ns = $&worst"
.endc
.end
