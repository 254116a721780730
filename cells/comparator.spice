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

* output inverters
XM6 STAGE TRIMN VDD VDD sg13_lv_pmos w=1.5u l=0.13u $ wide enough to turn within 0.3 ns once TRIMN passes its threshold at slow_cold
XM7 STAGE TRIMN VSS VSS sg13_lv_nmos w=1u l=0.13u $ sets the threshold near the middle of TRIMN's swing
XM8 OUT STAGE VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ drives one kit buffer and the wire
XM9 OUT STAGE VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ half the PMOS width for a mid-rail threshold

.ends comparator
