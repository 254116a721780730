* input mux, mixed-voltage
.subckt input_mux_mv PADP REF SEL_REF INP VDD VSS

* select inverter
XMIP SELB SEL_REF VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 $ as the base mux
XMIN SELB SEL_REF VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ half of XMIP

* reference branch, on while SEL_REF is high
XMRN1 REF SEL_REF MREF VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the base mux's reference branch
XMRP1 REF SELB MREF REF sg13_lv_pmos w=16u l=0.13u ng=8
XMRN2 MREF SEL_REF INP VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMRP2 MREF SELB INP INP sg13_lv_pmos w=16u l=0.13u ng=8
XMRS MREF SELB VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* front stage, passes PADP up to about VDD into NPAD
XMPC PADP VDD NPAD VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p pd=4.76u as=1.36p ps=9.36u $ gate on VDD, so NPAD stays near VDD or below it whatever the pad does; twice the base's NMOS, since three NMOS now stand in series
XMPF PADP PG NPAD PADP sg13_lv_pmos w=32u l=0.13u ng=16 ad=6.08p pd=38.1u as=6.68p ps=42.7u $ well on PADP; twice the base's PMOS, since three PMOS now stand in series and only they pass REF's range at 1.08 V

* gate tracking: PG follows PADP once the pad is above VDD, so XMPF turns off
XMPT PG VDD PADP PADP sg13_lv_pmos w=16u l=0.13u ng=8 as=3.64p ps=23.6u ad=3.04p pd=19u $ gate on VDD, wide, so it lifts PG within a 1 ns pad edge to VDD + 1 V
XMPT2 PG GT PADP PADP sg13_hv_pmos w=1.2u l=0.45u as=0.41p ps=3.08u ad=0.41p pd=3.08u $ gate one threshold below VDD, so it lifts PG from about VDD on at every corner; a twentieth of XMRD's density, so it passes little with the pad at VDD; thick oxide for 2.32 V to GT
XMRD GT GT VDD VDD sg13_hv_pmos w=20u l=0.45u ng=4 $ reference diode for XMPT2, thick oxide to match it
XRT1 GT RT1 VSS rhigh w=0.5u l=103u b=0 $ six segments make about 2 Mohm, a few tenths of a uA from VDD
XRT2 RT1 RT2 VSS rhigh w=0.5u l=103u b=0
XRT3 RT2 RT3 VSS rhigh w=0.5u l=103u b=0
XRT4 RT3 RT4 VSS rhigh w=0.5u l=103u b=0
XRT5 RT4 RT5 VSS rhigh w=0.5u l=103u b=0
XRT6 RT5 VSS VSS rhigh w=0.5u l=103u b=0
XRG1 PG RG1 VSS rhigh w=0.5u l=103u b=0 $ three segments make about 1 Mohm, which the pad drives only while it is above VDD; poly puts no junction on PG, which sits 1 V over VDD
XRG2 RG1 RG2 VSS rhigh w=0.5u l=103u b=0
XRG3 RG2 VSS VSS rhigh w=0.5u l=103u b=0
XMGK VDD PG VDD VDD sg13_lv_pmos w=40u l=1u ng=8 $ holds PG near VSS as a pad edge couples into it through XMPF's gate, ten times that gate

* pad switch and shunt, on while SEL_REF is low
XMPN1 NPAD SELB MPAD VSS sg13_lv_nmos w=4u l=0.13u ng=2 $ as XMPC
XMPP1 NPAD SEL_REF MPAD NPAD sg13_lv_pmos w=32u l=0.13u ng=16 $ as XMPF; well on NPAD, which the front stage keeps near VDD or below it
XMPN2 MPAD SELB INP VSS sg13_lv_nmos w=2u l=0.13u ng=2 $ the base mux's second half
XMPP2 MPAD SEL_REF INP INP sg13_lv_pmos w=16u l=0.13u ng=8
XMPS MPAD SEL_REF VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* pull-up, on while the pad is selected and PG is high
XMUE PUP SEL_REF VDD VDD sg13_lv_pmos w=1u l=0.13u $ off while SEL_REF is high, so calibration sees REF alone
XMU PUP PG INP VSS sg13_hv_nmos w=1u l=0.45u $ thick oxide for its gate on PG; brings INP to VDD once the pad PMOS has turned off

* estimated well junctions, fixed capacitances at 0 V as in the base, and wires
XWPADP PADP VSS cparasitic c=25f
XWNPAD NPAD VSS cparasitic c=25f
XWREF REF VSS cparasitic c=15f
XWINP INP VSS cparasitic c=20f
XWPG PG VSS cparasitic c=3f
.ends input_mux_mv
