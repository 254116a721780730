* secondary ESD stage, mixed-voltage
.subckt esd_secondary_mv PAD PADP VDD VSS

* series resistor
XR1 PAD PADP VSS rppd w=2u l=1.67u b=0 $ as the base stage

* PADP to VDD, gate on VSS
XMN1 VDD VSS PADP VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ thick oxide, since PADP may sit 1 V over VDD with the gate on VSS

* PADP to VSS, gate on VSS
XMN2 PADP VSS VSS VSS sg13_hv_nmos w=40u l=0.45u ng=8 $ as MN1

* estimated wires
XW1 PADP VSS cparasitic c=10f
.ends esd_secondary_mv
