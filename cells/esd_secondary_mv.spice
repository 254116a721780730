* secondary ESD stage, mixed-voltage
.subckt esd_secondary_mv PAD PADP VDD VSS

* series resistor
XR1 PAD PADP VSS rppd w=2u l=1.67u b=0 $ as the base stage

* PADP to VDD, gate on VSS
XMN1 VDD VSS PADP VSS sg13_hv_nmos w=40u l=0.45u ng=8 as=13.5p ps=55.4u ad=12p pd=44.8u $ thick oxide, since PADP sits up to 2.32 V over the gate; conducts only once PADP falls below VSS

* PADP to VSS, gate on VSS
XMN2 PADP VSS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 ad=12p pd=44.8u as=13.5p ps=55.4u $ thick oxide as MN1; wider than the base's lv devices, since it has less drive at the same gate voltage

* estimated wires
XW1 PADP VSS cparasitic c=10f
.ends esd_secondary_mv
