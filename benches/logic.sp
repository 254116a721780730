* cotter-guard calibration logic around the receiver model

.param vdd=1.2 vref=0.70
.param v_offset=0 t_release=350n
.csparam vdd_level={vdd}
.csparam half={vdd/2}
.csparam t_release={t_release}

* supplies and reference
vdd VDD 0 {vdd}
vref ref_src 0 {vref}
rref ref_src REF 1k

* 10 MHz clock, rst_n released at t_release, both with 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 {t_release - 0.5n} 0 {t_release + 0.5n} {vdd})
rrst rst_src RST_N 50

* pad 20 mV below REF, above it from 2 us and below again from 2.3 us, after DONE
vpad pad_src 0 pwl(0 {vref - 0.02} 2u {vref - 0.02} 2.001u {vref + 0.02} 2.3u {vref + 0.02} 2.301u {vref - 0.02})
rpad pad_src PADP 50

* receiver
n1 PADP REF SEL_REF T0 T1 T2 T3 T4 T5 OUT VDD 0 receiver_model
.model receiver_model cotter_receiver v_offset={v_offset}

* logic in d_cosim, reading OUT at half the supply
abridge_in [CLK RST_N OUT] [clk_d rstn_d cmp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
acal [clk_d rstn_d cmp_d] [done_d sel_d t5_d t4_d t3_d t2_d t1_d t0_d] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cotter_cal_cosim.so"
abridge_out [done_d sel_d t5_d t4_d t3_d t2_d t1_d t0_d] [DONE SEL_REF T5 T4 T3 T2 T1 T0] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* second receiver for the ideal search, REF selected, trial code from sources
nref PADP REF VDD TRIAL0 TRIAL1 TRIAL2 TRIAL3 TRIAL4 TRIAL5 OUT_TRIAL VDD 0 receiver_model
vtrial0 TRIAL0 0 0
vtrial1 TRIAL1 0 0
vtrial2 TRIAL2 0 0
vtrial3 TRIAL3 0 0
vtrial4 TRIAL4 0 0
vtrial5 TRIAL5 0 0

.options noinit

.control
pre_osdi $ROOT/build/receiver.osdi
set num_threads=1

* ideal search on the second receiver, MSB first, where a high OUT clears the trial bit
alter vtrial5 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial5 dc=0
end
alter vtrial4 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial4 dc=0
end
alter vtrial3 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial3 dc=0
end
alter vtrial2 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial2 dc=0
end
alter vtrial1 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial1 dc=0
end
alter vtrial0 dc=$&vdd_level
op
if v(out_trial) > half
  alter vtrial0 dc=0
end
op
let reference_code = (v(trial0) gt half) + 2*(v(trial1) gt half) + 4*(v(trial2) gt half) + 8*(v(trial3) gt half) + 16*(v(trial4) gt half) + 32*(v(trial5) gt half)
echo "reference_code = $&reference_code"

* run the logic on the model
save v(CLK) v(RST_N) v(OUT) v(SEL_REF) v(DONE) v(T0) v(T1) v(T2) v(T3) v(T4) v(T5)
tran 0.1n 2.6u 0 1n

* every measure starts at -1, so one that fails reads as missing
let release_time = -1
let edge_time = -1
let next_edge_time = -1
let sel_fall = -1
let done_rise = -1
let sel_after = -1
let done_after = -1
let out_pad_low = -1
let out_pad_high = -1
let out_pad_low_again = -1
let low0 = -1
let high0 = -1
let low1 = -1
let high1 = -1
let low2 = -1
let high2 = -1
let low3 = -1
let high3 = -1
let low4 = -1
let high4 = -1
let low5 = -1
let high5 = -1
let end0 = -1
let end1 = -1
let end2 = -1
let end3 = -1
let end4 = -1
let end5 = -1

* release and the clock edge nearest to it
meas tran release_time when v(RST_N)=$&half rise=1
let window = release_time - 50n
meas tran edge_time when v(CLK)=$&half rise=1 from=$&window
meas tran next_edge_time when v(CLK)=$&half rise=2 from=$&window

* SEL_REF and DONE edges
meas tran sel_fall when v(SEL_REF)=$&half fall=1 from=$&release_time
meas tran done_rise when v(DONE)=$&half rise=1 from=$&release_time

* trim, SEL_REF and DONE from 1 ns after DONE to the end
if done_rise > 0
  let settled = done_rise + 1n
  meas tran sel_after max v(SEL_REF) from=$&settled to=2.6u
  meas tran done_after min v(DONE) from=$&settled to=2.6u
  meas tran low0 min v(T0) from=$&settled to=2.6u
  meas tran high0 max v(T0) from=$&settled to=2.6u
  meas tran low1 min v(T1) from=$&settled to=2.6u
  meas tran high1 max v(T1) from=$&settled to=2.6u
  meas tran low2 min v(T2) from=$&settled to=2.6u
  meas tran high2 max v(T2) from=$&settled to=2.6u
  meas tran low3 min v(T3) from=$&settled to=2.6u
  meas tran high3 max v(T3) from=$&settled to=2.6u
  meas tran low4 min v(T4) from=$&settled to=2.6u
  meas tran high4 max v(T4) from=$&settled to=2.6u
  meas tran low5 min v(T5) from=$&settled to=2.6u
  meas tran high5 max v(T5) from=$&settled to=2.6u
end

* OUT with the pad below, above, then below REF
if done_rise > 0
  if done_rise < 1.95u
    let settled = done_rise + 1n
    meas tran out_pad_low max v(OUT) from=$&settled to=2u
  end
end
meas tran out_pad_high min v(OUT) from=2.05u to=2.3u
meas tran out_pad_low_again max v(OUT) from=2.35u to=2.6u

* trim at the end of the run
meas tran end0 find v(T0) at=2.59u
meas tran end1 find v(T1) at=2.59u
meas tran end2 find v(T2) at=2.59u
meas tran end3 find v(T3) at=2.59u
meas tran end4 find v(T4) at=2.59u
meas tran end5 find v(T5) at=2.59u

echo "half = $&half"
echo "trim_end = $&end0 $&end1 $&end2 $&end3 $&end4 $&end5"
echo "release_time = $&release_time"
echo "edge_time = $&edge_time"
echo "next_edge_time = $&next_edge_time"
echo "sel_fall = $&sel_fall"
echo "done_rise = $&done_rise"
echo "sel_after = $&sel_after"
echo "done_after = $&done_after"
echo "trim_low = $&low0 $&low1 $&low2 $&low3 $&low4 $&low5"
echo "trim_high = $&high0 $&high1 $&high2 $&high3 $&high4 $&high5"
echo "out_pad_low = $&out_pad_low"
echo "out_pad_high = $&out_pad_high"
echo "out_pad_low_again = $&out_pad_low_again"
.endc
.end
