* mixed-voltage variant
.param mixed_voltage=1

* ngspice needs every subcircuit that the top level names, even in a branch of .if that is not
* taken, so the base cells are declared here with no contents. Their full schematics would draw
* mismatch numbers at parse time and move this variant's fixed-seed samples.
.subckt esd_secondary PAD PADP VDD VSS
.ends esd_secondary
.subckt input_mux PADP REF SEL_REF INP VDD VSS
.ends input_mux
