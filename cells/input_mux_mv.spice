* input mux, mixed-voltage
.subckt input_mux_mv PADP REF SEL_REF INP VDD VSS

* select inverter
XMIP SELB SEL_REF VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4
XMIN SELB SEL_REF VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* reference branch, on while SEL_REF is high
XMRN1 REF SEL_REF MREF VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMRP1 REF SELB MREF REF sg13_lv_pmos w=16u l=0.13u ng=8
XMRN2 MREF SEL_REF INP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMRP2 MREF SELB INP INP sg13_lv_pmos w=16u l=0.13u ng=8
XMRS MREF SELB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* front stage, passes PADP up to about VDD into NPAD
XMPC PADP VDD NPAD VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPF PADP PG NPAD PADP sg13_lv_pmos w=32u l=0.13u ng=16

* gate tracking
XMPT PG VDD PADP PADP sg13_lv_pmos w=8u l=0.13u ng=4
XMGC PG VDD PGL VSS sg13_lv_nmos w=0.3u l=0.13u
XMGD PGL VDD VSS VSS sg13_lv_nmos w=0.15u l=20u
XMGK VDD PG VDD VDD sg13_lv_pmos w=40u l=1u ng=8

* pad branch, on while SEL_REF is low
XMPN1 NPAD SELB MPAD VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMPP1 NPAD SEL_REF MPAD NPAD sg13_lv_pmos w=32u l=0.13u ng=16
XMPN2 MPAD SELB INP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMPP2 MPAD SEL_REF INP INP sg13_lv_pmos w=16u l=0.13u ng=8
XMPS MPAD SEL_REF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* pull-up, pad selected and PADP above VDD
XMUE PUP SEL_REF VDD VDD sg13_lv_pmos w=1u l=0.13u
XMU PUP PG INP VSS sg13_hv_nmos w=1u l=0.45u

* estimated well junctions and wires
XWPADP PADP VSS cparasitic c=18f
XWNPAD NPAD VSS cparasitic c=15f
XWREF REF VSS cparasitic c=15f
XWINP INP VSS cparasitic c=20f
XWPG PG VSS cparasitic c=3f
.ends input_mux_mv
