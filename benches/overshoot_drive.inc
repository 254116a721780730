* overshoot drive, pad and loads

* supplies
vsupply VDD 0 {vdd}
vground VSS 0 0

* reference through 1 kohm, with the user's decoupling (1 aF, so none, unless a run sets it)
.param ref_decap=1e-18
vreference refsrc 0 {vref}
rreference refsrc REF 1k
cdecouple REF 0 {ref_decap}

* pad 1 V past each rail through 50 ohm, 1 ns edges
vpad padsrc 0 pwl(0 0 10n 0 11n {vdd+1} 60n {vdd+1} 61n 0 80n 0 81n -1 130n -1 131n 0 150n 0)
rpad padsrc PAD 50

* logic inputs, normal mode, code 100000
.include normal_inputs.inc
