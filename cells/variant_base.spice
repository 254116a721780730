* base variant
.param mixed_voltage=0

* ngspice needs every subcircuit that the top level names, even in a branch of .if that is not
* taken, so the mixed-voltage cells are declared here with no contents. Their full schematics would
* draw mismatch numbers at parse time and move this variant's fixed-seed samples.
.subckt esd_secondary_mv PAD PADP VDD VSS
.ends esd_secondary_mv
.subckt input_mux_mv PADP REF SEL_REF INP VDD VSS
.ends input_mux_mv
