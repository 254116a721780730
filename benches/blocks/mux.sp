* input mux reference error with the pad side past each rail

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* reference through 1 kohm, REF selected
vreference refsrc 0 {vref}
rreference refsrc REF 1k
vselect SEL_REF 0 {vdd}

* pad side 0.9 V above VDD, then 0.7 V below VSS
vpadp PADP 0 pwl(0 {vdd+0.9} 100n {vdd+0.9} 101n -0.7 200n -0.7)

* mux with the comparator's input pair gate on INP, 12u x 0.5u, about 40 fF
xdut PADP REF SEL_REF INP VDD VSS input_mux
xload INP VSS cparasitic c=40f

.control
set num_threads=1
save v(INP) v(REF)
tran 0.1n 200n 0 0.5n

* stop when the run ended before the last window
if time[length(time) - 1] < 199n
  echo Error: the transient ended before the undershoot window
  quit 1
end

* INP minus REF in each state, after it settles
let error = v(INP) - v(REF)
meas tran over_avg avg error from=50n to=100n
meas tran under_avg avg error from=150n to=200n
let over_error_mv = 1000 * over_avg
let under_error_mv = 1000 * under_avg
let ref_error_mv = abs(over_error_mv) >= abs(under_error_mv) ? over_error_mv : under_error_mv

print over_error_mv
print under_error_mv
print ref_error_mv
.endc
.end
