* continuous-time comparator
.subckt comparator INP INM NBIAS TRIMP TRIMN OUT VDD VSS

* input pair
XM1 TRIMP INP TAIL VSS sg13_lv_nmos w=12u l=0.5u ng=4 $ 6 um2 for an offset sigma near 2.3 mV, short to keep the slow TRIMN node light, four fingers so that two share each drain
XM2 TRIMN INM TAIL VSS sg13_lv_nmos w=12u l=0.5u ng=4 $ matches XM1
XM10 TAIL VSS VSS VSS sg13_lv_nmos w=3u l=0.5u $ off dummy at the pair's left end, on its outer source column
XM11 TAIL VSS VSS VSS sg13_lv_nmos w=3u l=0.5u $ dummy at the right end

* tail
XM3 TAIL NBIAS VSS VSS sg13_lv_nmos w=80u l=0.7u ng=80 $ its own 1 um x 0.7 um unit, shorter than the DAC unit for headroom; 80 fingers carry about 5.5 times the bias current

* mirror load
XM4 TRIMP TRIMP VDD VDD sg13_lv_pmos w=12u l=0.25u ng=4 $ low Vsg, so the pair keeps its headroom at 1.08 V, ff, 85 C and REF 0.75 V; same gate area as 6u x 0.5u
XM5 TRIMN TRIMP VDD VDD sg13_lv_pmos w=12u l=0.25u ng=4 $ matches XM4

* second stage, so that the trip point is TRIMN against TRIMP rather than an inverter's threshold
XM6 STAGE TRIMN VDD VDD sg13_lv_pmos w=3.4u l=0.13u ng=2 $ carries the sink's current with TRIMN near TRIMP; minimum length keeps its gate off the slow TRIMN node
XM7 STAGE NBIAS VSS VSS sg13_lv_nmos w=30u l=0.7u ng=30 $ the tail's unit, so it tracks the tail; 30 fingers, since this current alone pulls STAGE down

* swing clamps, off at balance, where STAGE sits between TRIMN and TRIMP less a threshold
XM12 TRIMP STAGE TRIMN VDD sg13_lv_pmos w=2u l=0.13u $ clamps TRIMN to TRIMP once STAGE has fallen, so an edge from the upper rail starts near balance; small, so it leaks little into TRIMN at balance
XM13 TRIMP STAGE TRIMN VSS sg13_lv_nmos w=2u l=0.13u $ the same once STAGE has risen, for an edge to the lower rail; sized as XM12

* output inverter
XM8 OUT STAGE VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives one kit buffer and the wire
XM9 OUT STAGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ half the PMOS width for a mid-rail threshold

.ends comparator
