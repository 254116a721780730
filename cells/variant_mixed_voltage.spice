* mixed-voltage variant
.param mixed_voltage=1

* The top level names both variants' cells and ngspice needs every subcircuit that it names,
* even in a branch of .if that is not taken, so the base cells are defined unused.
.include esd_secondary.spice
.include input_mux.spice
