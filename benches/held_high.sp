* cotter-guard calibration with the pad held above VDD

.include ../cells/cotter_guard.spice
.include harness.inc

* supplies and reference
vdd VDD 0 {vdd}
vref ref_src 0 {vref}
rref ref_src REF 1k

* 10 MHz clock, reset released 2 ns after the third edge
vclk clk_src 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 252n 0 253n {vdd})
rrst rst_src RST_N 50

* pad 1 V above VDD through 50 ohm, from before the reset release to the end
vpad pad_src 0 pwl(0 0 100n 0 101n {vdd+1})
rpad pad_src PAD 50

xdut PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD 0 cotter_guard
xlogic CLK RST_N OUT SEL_REF T0 T1 T2 T3 T4 T5 DONE VDD 0 harness

.options noinit

.control
set num_threads=1
save v(VDD) v(DONE) v(xlogic.CMP_A) v(xdut.inp)
tran 0.1n 2.2u 0 0.3n

* calibration must end
meas tran vdd_level find v(VDD) at=10n
let half = vdd_level/2
let t_done = -1
meas tran t_done when v(DONE)=$&half rise=1
if t_done < 0
  echo "ERROR: DONE never rose"
  quit 1
end
if t_done > 1.9e-6
  echo "ERROR: calibration still running 1.9 us into the run"
  quit 1
end

* sample the buffered output as DONE rises and every 10 ns after it
let errors = 0
let samples = 0
let t_sample = t_done
while t_sample < 2.19e-6
  let level = -1
  meas tran level find v(xlogic.CMP_A) at=$&t_sample
  if level < 0
    echo "ERROR: no output sample at $&t_sample"
    quit 1
  end
  if level lt half
    let errors = errors + 1
  end
  let samples = samples + 1
  let t_sample = t_sample + 10e-9
end

* receiver gate once the pad branch is back on the pad
meas tran inp_after_done find v(xdut.inp) at=2.19u

echo "errors = $&errors"
echo "samples = $&samples"
let done_ns = 1e9 * t_done
echo "done_ns = $&done_ns"
.endc
.end
