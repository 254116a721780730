* cotter-guard idle supply current

.include ../cells/cotter_guard.spice
.include harness.inc

* the IP has its own supply, so the logic and its buffers are not counted
vdd VDD 0 {vdd}
vdd_logic VDDL 0 {vdd}
vref ref_src 0 {vref}
rref ref_src REF 1k

* 18 clock cycles, then the clock stops low
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 18)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 252n 0 253n {vdd})
rrst rst_src RST_N 50

* pad low, then high, after calibration
vpad pad_src 0 pwl(0 0 2.4u 0 2.401u {vdd})
rpad pad_src PAD 50

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD 0 cotter_guard
xlogic CLK RST_N OUT SEL_REF T0 T1 T2 T3 T4 T5 DONE VDDL 0 harness

.options noinit

.control
set num_threads=1
save v(VDD) v(DONE) i(vdd)
* maximum step 0.3 ns: a third of the run time of 0.1 ns, with the same supply current
tran 0.1n 3.0u 0 0.3n

* calibration must be over and the clock stopped before the windows
meas tran vdd_level find v(VDD) at=10n
let half = vdd_level/2
let t_done = -1
meas tran t_done when v(DONE)=$&half rise=1
if t_done < 0
  echo "ERROR: DONE never rose"
  quit 1
end

* average the IP's current over each idle window
let low_ua = 0
let high_ua = 0
meas tran low_ua avg i(vdd) from=2.0u to=2.4u
meas tran high_ua avg i(vdd) from=2.6u to=3.0u
let low_ua = -low_ua*1e6
let high_ua = -high_ua*1e6
if low_ua le 0 or high_ua le 0
  echo "ERROR: no supply current read"
  quit 1
end
let worst = low_ua
if high_ua > low_ua
  let worst = high_ua
end
echo "pad_low_ua = $&low_ua"
echo "pad_high_ua = $&high_ua"
echo "idle_ua = $&worst"
.endc
.end
