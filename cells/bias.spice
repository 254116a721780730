* receiver bias reference
.subckt bias NBIAS VDD VSS
XR1 VDD NBIAS VSS rhigh w=0.5u l=30u b=0 $ about 91 kohm, 10 uA at typical into the diode
XM1 NBIAS NBIAS VSS VSS sg13_lv_nmos w=22u l=2u ng=44 $ 44 DAC units wide at the unit length, so every mirror ratio is a device count
XW1 NBIAS VSS cparasitic c=10f
.ends bias
