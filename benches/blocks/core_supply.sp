* receiver core supply current
.param code=32 level=0

* supply and reference
vsup VDD 0 {vdd}
vref REFS 0 {vref}
rref REFS INM 1k
vin INS 0 {vdd*level}
rin INS INP 1k

* core, code 32, half-step unit dumped
xcmp INP INM NBIAS TRIMP TRIMN OUT VDD 0 comparator
xdac T0 T1 T2 T3 T4 T5 0 NBIAS TRIMP TRIMN VDD 0 trim_dac
xload LOADX OUT VDD 0 sg13g2_buf_1
vt0 T0 0 0
vt1 T1 0 0
vt2 T2 0 0
vt3 T3 0 0
vt4 T4 0 0
vt5 T5 0 {vdd}

.control
set num_threads=1
save i(vsup)

* take the idle current from a transient with the input at each rail
foreach lvl 0 1
  alterparam level=$lvl
  reset
  tran 1n 1u
  meas tran idle avg i(vsup) from=0.8u to=1u
  let supply_ua = -idle*1e6
  echo "supply_input{$lvl}_ua = $&supply_ua"
end
.endc
.end
