* rail clamp power-up
.include ../../cells/rail_clamp.spice

* supplies through 1 ohm: 20 us ramp, 1 us ramp, 10 ns step
vslow slow_src 0 pwl(0 0 20u {vdd} 40u {vdd})
rslow slow_src VDD_SLOW 1
vfast fast_src 0 pwl(0 0 1u {vdd} 40u {vdd})
rfast fast_src VDD_FAST 1
vstep step_src 0 pwl(0 0 10n {vdd} 40u {vdd})
rstep step_src VDD_STEP 1

xslow VDD_SLOW 0 rail_clamp
xfast VDD_FAST 0 rail_clamp
xstep VDD_STEP 0 rail_clamp

.control
set num_threads=1
save v(vdd_slow) v(xslow.trig) i(vslow) i(vfast) v(vdd_step) v(xstep.gate)
tran 10n 40u 0 20n
let slow_current = -i(vslow)
let fast_current = -i(vfast)
let trigger_lag = v(vdd_slow) - v(xslow.trig)
let gate_margin = v(xstep.gate) - 0.5 * v(vdd_step)

* trigger tau from the lag behind the slow ramp
meas tran lag_at_end find trigger_lag at=20u
meas tran supply_at_end find v(vdd_slow) at=20u
let trigger_tau_us = lag_at_end / supply_at_end * 20

* clamp current during and after each ramp
meas tran slow_peak max slow_current from=0 to=20u
meas tran slow_after find slow_current at=30u
meas tran fast_peak max fast_current from=0 to=3u
meas tran fast_after find fast_current at=30u
let slow_ramp_peak_ua = slow_peak * 1e6
let slow_after_ua = slow_after * 1e6
let fast_ramp_peak_ma = fast_peak * 1e3
let fast_after_ua = fast_after * 1e6

* time the clamp stays on after a fast step
meas tran step_release when gate_margin=0 td=20n fall=1
let hold_us = step_release * 1e6

print trigger_tau_us
print slow_ramp_peak_ua
print slow_after_ua
print fast_ramp_peak_ma
print fast_after_ua
print hold_us
.endc
.end
