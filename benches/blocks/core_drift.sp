* receiver core trip drift over supply and temperature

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
xwire_trimp TRIMP 0 cparasitic c=2f
xwire_trimn TRIMN 0 cparasitic c=2f

* code and half-step unit, set by alter so that no reset is needed between analyses
* The bits are taken from the code plus half a unit, because the solved CODE node can sit a hair
* below its integer, and floor() would then turn code 30 into 29 with T0 at twice VDD.
vcode CODE 0 32
vhalfset HALFSET 0 1
bt0 T0 0 v=v(vdd)*(floor(v(code)+0.5)-2*floor((v(code)+0.5)/2))
bt1 T1 0 v=v(vdd)*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bt2 T2 0 v=v(vdd)*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bt3 T3 0 v=v(vdd)*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bt4 T4 0 v=v(vdd)*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bt5 T5 0 v=v(vdd)*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bhalf HALF 0 v=v(vdd)*v(halfset)

* circuit temperature, read back beside each figure
btemp TEMPERATURE 0 v=temper

.control
set num_threads=1
save v(out) v(mid) v(vdd) v(temperature)

* bookkeeping, made before the first analysis so that every later plot sees it
let worst = 0
let step_low = 1000
let step_high = 0
let code = 0
let trial = 0
let low_edge = 0

* at each end of supply and temperature: the mean step, then the search as the logic does it
foreach search_supply 1.08 1.32
  foreach search_temp -40 85
    alter vsup dc = $search_supply
    option temp = $search_temp
    alter vhalfset dc = 0
    foreach edge_code 0 63
      alter vcode dc = $edge_code
      dc vin -0.1 0.1 0.001
      let edge = -1
      meas dc edge when v(out)=v(mid) rise=1
      if edge = -1
        echo "ERROR: no trip point at code $edge_code, $search_supply V, $search_temp C"
        quit 1
      end
      if $edge_code = 0
        let low_edge = edge
      end
    end
    let step_mv = 1000*(low_edge - edge)/63
    set supply_name = high
    if $search_supply < 1.2
      set supply_name = low
    end
    set temp_name = hot
    if $search_temp < 27
      set temp_name = cold
    end
    echo "step_{$supply_name}_{$temp_name}_mv = $&step_mv"
    let step_low = min(step_low, step_mv)
    let step_high = max(step_high, step_mv)

    alter vhalfset dc = 1
    alter vin dc = 0
    let code = 0
    foreach bit 32 16 8 4 2 1
      let trial = code + $bit
      alter vcode dc = $&trial
      op
      if v(out) < v(mid)
        let code = trial
      end
    end
    let supply_v = v(vdd)
    let temp_c = v(temperature)
    echo "searched at $&supply_v V, $&temp_c C: code $&code"

    * hold the code, then find the rising trip point at the other three ends
    alter vcode dc = $&code
    alter vhalfset dc = 0
    foreach use_supply 1.08 1.32
      foreach use_temp -40 85
        let end_distance = abs($use_supply - $search_supply) + abs($use_temp - $search_temp)
        if end_distance > 0.001
          alter vsup dc = $use_supply
          option temp = $use_temp
          dc vin -0.02 0.02 0.0002
          let trip = -1
          meas dc trip when v(out)=v(mid) rise=1
          if trip = -1
            echo "ERROR: no trip point within 20 mV at $use_supply V, $use_temp C after the search at $search_supply V, $search_temp C"
            quit 1
          end
          let trip_mv = 1000*trip
          let supply_v = v(vdd)[0]
          let temp_c = v(temperature)[0]
          echo "held code $&code used at $&supply_v V, $&temp_c C: trip $&trip_mv mV"
          if abs(trip_mv) > abs(worst)
            let worst = trip_mv
          end
        end
      end
    end
  end
end

echo "trip_drift_mv = $&worst"
let step_spread = step_high/step_low
echo "step_spread = $&step_spread"
.endc
.end
