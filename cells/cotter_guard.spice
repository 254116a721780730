* cotter-guard input pad
.include input_mux_wells.spice

* The parameter mixed_voltage (variant_base.spice or variant_mixed_voltage.spice) picks the cells.
.subckt cotter_guard PAD REF OUT SEL_REF T0 T1 T2 T3 T4 T5 VDD VSS

* protection
xprimary PAD VDD VSS esd_primary
.if (mixed_voltage)
xsecondary PAD PADP VDD VSS esd_secondary_mv
.else
xsecondary PAD PADP VDD VSS esd_secondary
.endif
xclamp VDD VSS rail_clamp

* receiver
.if (mixed_voltage)
xmux PADP REF SEL_REF INP VDD VSS input_mux_mv
.else
xmux PADP REF SEL_REF INP VDD VSS input_mux
.endif
xcomparator INP REF NBIAS TRIMP TRIMN OUT VDD VSS comparator
xdac T0 T1 T2 T3 T4 T5 SEL_REF NBIAS TRIMP TRIMN VDD VSS trim_dac

* estimated wire loads
xwire_padp PADP VSS cparasitic c=15f
xwire_inp INP VSS cparasitic c=8f
xwire_ref REF VSS cparasitic c=20f
xwire_trimp TRIMP VSS cparasitic c=2f
xwire_trimn TRIMN VSS cparasitic c=2f
xwire_out OUT VSS cparasitic c=4f

* mux well junctions, inside the mixed-voltage mux while it is a schematic
.if (mixed_voltage == 0)
xmux_wells PADP REF INP VSS input_mux_wells
.endif
.ends cotter_guard
