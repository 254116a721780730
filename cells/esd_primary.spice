* primary ESD stage
.subckt esd_primary PAD VDD VSS

* pad to VDD, gate on VSS
XMF1 VDD VSS PAD VSS sg13_hv_nmos w=1600u l=0.45u ng=80 $ 80 fingers of 20 um for the 2 kV HBM current

* pad to VSS, grounded gate
XMF2 PAD VSS VSS VSS sg13_hv_nmos w=1600u l=0.45u ng=80 $ as MF1

XW1 PAD VSS cparasitic c=50f
.ends esd_primary
