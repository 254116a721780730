* secondary ESD stage
.subckt esd_secondary PAD PADP VDD VSS

* series resistor
XR1 PAD PADP VSS rppd w=2u l=1.67u b=0 $ enough resistance that the primary takes nearly all of a zap's current, and little enough for the pad's delay

* PADP to VDD, gate on PADP
XMN1 VDD PADP PADP VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ wide enough to clamp PADP against the rppd's share of a zap

* PADP to VSS, gate on VSS
XMN2 PADP VSS VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ as MN1; minimum length leaks least because of the halo implant
.ends esd_secondary
