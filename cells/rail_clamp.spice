* RC-triggered rail clamp
.subckt rail_clamp VDD VSS

* trigger resistor, four segments
XR1 VDD TRA VSS rhigh w=0.5u l=103u b=0 $ four segments, for the trigger's time constant with XC1
XR2 TRA TRB VSS rhigh w=0.5u l=103u b=0
XR3 TRB TRC VSS rhigh w=0.5u l=103u b=0
XR4 TRC TRIG VSS rhigh w=0.5u l=103u b=0

* trigger capacitor
XC1 TRIG VSS cap_cmim w=30u l=30u $ sets the time constant, long against an HBM discharge and short against a 20 us supply ramp

* first inverter
XMP1 INV1 TRIG VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 $ weak, to put the trip point low
XMN1 INV1 TRIG VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* second inverter
XMP2 INV2 INV1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 $ about six times the first stage
XMN2 INV2 INV1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1

* third inverter
XMP3 GATE INV2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8 $ eight times the second stage, drives the 3 pF clamp gate
XMN3 GATE INV2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=4 $ holds the gate low against the clamp's drain coupling

* clamp device
XMC VDD GATE VSS VSS sg13_lv_nmos w=2000u l=0.13u ng=100 $ 100 fingers of 20 um for the 2 kV HBM current between the rails; minimum length leaks least

XW1 GATE VSS cparasitic c=50f
XW2 TRIG VSS cparasitic c=5f
.ends rail_clamp
