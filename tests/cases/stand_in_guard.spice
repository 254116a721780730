* behavioural stand-in for testing the bench measurements

* The trip point is REF + offset - step*(code - 31.5), plus half a step while
* SEL_REF is high. OUT follows through a digital buffer with known delays, which
* change to rise_late and fall_late from the time late_from on. PADP and INP are
* fixed fractions of the pad from VSS, and the pad's paths are plain resistors.
.subckt cotter_guard PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS
+ offset=0.012 step=0.0015 rise=2n fall=1n rload_high=20k rload_low=1e12 stuck=0
+ rise_late=-1 fall_late=-1 late_from=2.75u
+ padp_gain=1 inp_gain=1 rpad_vss=1e9 rpad_vdd=1e12 rpad_ref=1e12
+ resd=1e12 rrail=1e12 abort_at=1

* select the input
bpadp PADP VSS v = padp_gain*v(PAD, VSS)
binp INP VSS v = v(SEL_REF, VSS) > 0.6 ? v(REF, VSS) : inp_gain*v(PAD, VSS)

* trip point from the trim code
btrip TRIP 0 v = v(REF) + offset - step*((v(T0)>0.6) + 2*(v(T1)>0.6) + 4*(v(T2)>0.6)
+ + 8*(v(T3)>0.6) + 16*(v(T4)>0.6) + 32*(v(T5)>0.6) - 31.5) + (v(SEL_REF)>0.6 ? step/2 : 0)

* compare, then delay each edge
bdecide DECIDE 0 v = (v(INP) > v(TRIP)) && (stuck < 0.5) ? 1 : 0
aread [DECIDE] [decide_d] read_decision
.model read_decision adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
adelay decide_d out_d edge_delay
.model edge_delay d_buffer rise_delay={rise} fall_delay={fall}
adelay_late decide_d out_late_d late_delay
.model late_delay d_buffer rise_delay={rise_late > 0 ? rise_late : rise} fall_delay={fall_late > 0 ? fall_late : fall}
adrive [out_d out_late_d] [OUT_EARLY OUT_LATE] drive_out
.model drive_out dac_bridge out_low=0 out_high=1.2 t_rise=10p t_fall=10p
bout OUT 0 v = time < late_from ? v(OUT_EARLY) : v(OUT_LATE)

* supply load that depends on the pad level
bhigh VDD VSS i = v(PAD) > 0.6 ? v(VDD)/rload_high : 0
blow VDD VSS i = v(PAD) > 0.6 ? 0 : v(VDD)/rload_low

* pad leakage to each rail and to REF
rpad PAD VSS {rpad_vss}
rpad_supply PAD VDD {rpad_vdd}
rpad_ref PAD REF {rpad_ref}
rref REF VSS 1e9

* discharge paths: primary to VSS and rail clamp
resd PAD VSS {resd}
rclamp VDD VSS {rrail}

* end the transient at abort_at
babort ABORT VSS v = time > abort_at ? sqrt(-1) : 0
rabort ABORT VSS 1k
.ends cotter_guard

* the kit's rppd as a plain resistor of rsheet ohm a square
.subckt rppd 1 2 bn w=0.5u l=0.5u b=0 rsheet=300
rbody 1 2 {rsheet*(b+1)*l/w}
.ends rppd
