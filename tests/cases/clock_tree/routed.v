module fs_sar (clk, d, q0, q1, q2);
 input clk;
 input d;
 output q0;
 output q1;
 output q2;

 sg13g2_buf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \awake$_DFF_PN0_  (.CLK(clknet_0_clk),
    .D(d),
    .Q(q0),
    .RESET_B(d));
 sg13g2_lgcp_1 \core_gate.gate  (.CLK(clknet_0_clk),
    .GATE(d),
    .GCLK(core_clk));
 sg13g2_buf_8 clkbuf_1_0__f_core_clk (.A(core_clk),
    .X(clknet_1_0__leaf_core_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_1_0__leaf_core_clk));
 sg13g2_dfrbpq_1 \cycle[0]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_core_clk),
    .D(d),
    .Q(q1),
    .RESET_B(d));
 sg13g2_dfrbpq_1 \cycle[1]$_DFF_PN0_  (.CLK(clknet_1_0__leaf_core_clk),
    .D(d),
    .Q(q2),
    .RESET_B(d));
endmodule
