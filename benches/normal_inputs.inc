* normal-mode logic inputs through kit buffers
vsel sel_in 0 0
vlow low_in 0 0
vhigh high_in 0 {vdd}
xbsel SEL_REF sel_in VDD VSS sg13g2_buf_1
xbt0 T0 low_in VDD VSS sg13g2_buf_1
xbt1 T1 low_in VDD VSS sg13g2_buf_1
xbt2 T2 low_in VDD VSS sg13g2_buf_1
xbt3 T3 low_in VDD VSS sg13g2_buf_1
xbt4 T4 low_in VDD VSS sg13g2_buf_1
xbt5 T5 high_in VDD VSS sg13g2_buf_1
