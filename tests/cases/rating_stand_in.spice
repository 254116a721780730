* rating stand-in
* Every device terminal sits on a net driven by an ideal source, so each terminal difference is known.
.subckt stand_in A B C E VDD VSS
xn1 A B C VSS sg13_lv_nmos w=1u l=0.13u
xn3 C VSS A C sg13_lv_nmos w=1u
+ l=0.13u
xh2 E VDD B B sg13_hv_pmos w=1u l=0.45u $ drain on the spike
xwire A VSS cparasitic c=1f
.if (inner_choice == 1)
xinner A E C VDD VSS inner
.else
xinner A E C VDD VSS inner_other
.endif
.ends stand_in

.subckt inner P Q R VDD VSS
vn N VSS 1.65
vn2 N2 VSS 2.6
xl2 N R VDD VDD sg13_lv_pmos w=1u l=0.13u
xh1 N2 P VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends inner

.subckt inner_other P Q R VDD VSS
xl9 P Q R VSS sg13_lv_nmos w=1u l=0.13u
.ends inner_other
