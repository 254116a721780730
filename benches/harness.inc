* calibration logic and its buffers

* The logic runs in d_cosim. Its outputs reach the IP through kit buffers,
* and OUT drives one kit buffer, which is also the specified load.
.subckt harness CLK RST_N OUT SEL_REF T0 T1 T2 T3 T4 T5 DONE VDD VSS

* load OUT and read it back
xload CMP_A OUT VDD VSS sg13g2_buf_1
abridge_in [CLK RST_N CMP_A] [clk_d rstn_d cmp_d] to_logic
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p

* run the logic
acal [clk_d rstn_d cmp_d] [done_d sel_d t5_d t4_d t3_d t2_d t1_d t0_d] cal_logic
.model cal_logic d_cosim simulation="$ROOT/build/cotter_cal_cosim.so"

* drive the IP through kit buffers
abridge_out [done_d sel_d t5_d t4_d t3_d t2_d t1_d t0_d] [DONE sel_a t5_a t4_a t3_a t2_a t1_a t0_a] to_pins
.model to_pins dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xbuf_sel SEL_REF sel_a VDD VSS sg13g2_buf_1
xbuf_t5 T5 t5_a VDD VSS sg13g2_buf_1
xbuf_t4 T4 t4_a VDD VSS sg13g2_buf_1
xbuf_t3 T3 t3_a VDD VSS sg13g2_buf_1
xbuf_t2 T2 t2_a VDD VSS sg13g2_buf_1
xbuf_t1 T1 t1_a VDD VSS sg13g2_buf_1
xbuf_t0 T0 t0_a VDD VSS sg13g2_buf_1
.ends harness
