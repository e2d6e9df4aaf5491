# fs_sar at 64 MHz
current_design fs_sar

set clk_period 15.625
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Both comparators decide within 5 ns of their strobe and hold their latch until
# the next strobe, so CMP and SWP are stable at the edge that captures them, one
# cycle (CMP) or two (SWP) after the strobe.
set_input_delay -max 6.0 -clock clk [get_ports {cmp swp}]
set_input_delay -min 0.5 -clock clk [get_ports {cmp swp}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {cal rst_n pd}]

# Analog controls and data outputs. CKS and CKC are CLK itself behind a gate,
# so they get no output delay.
set_output_delay 2.0 -clock clk [get_ports {trk smp short dac[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {dout[*] dvalid ovr}]
set_load 0.01 [all_outputs]

# 5% on-chip variation on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05
