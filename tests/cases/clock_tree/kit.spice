* pin order of four kit cells
.subckt sg13g2_buf_8 X A VDD VSS
.ends
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_lgcp_1 GCLK CLK GATE VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
