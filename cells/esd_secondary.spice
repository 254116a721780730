* secondary ESD stage
.subckt esd_secondary PAD PADP VDD VSS

* series resistor
XR1 PAD PADP VSS rppd w=2u l=1.67u b=0 $ 250 ohm typical, 233 to 277 ohm over bcs, wcs and temperature

* PADP to VDD, gate on PADP
XMN1 VDD PADP PADP VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ holds PADP 0.74 V above VDD at slow_cold, leaks 85 nA at fast_hot with the pad low

* PADP to VSS, gate on VSS
XMN2 PADP VSS VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ as MN1; minimum length leaks least because of the halo implant
.ends esd_secondary
