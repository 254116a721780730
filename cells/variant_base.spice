* base variant
.param mixed_voltage=0

* The top level names both variants' cells and ngspice needs every subcircuit that it names,
* even in a branch of .if that is not taken, so the other variant's cells are defined unused.
.include esd_secondary_mv.spice
.include input_mux_mv.spice
