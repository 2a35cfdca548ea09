# Constraints of the decimator (flow/run.sh, flow/report.tcl).
current_design sahdsm_sinc3

# CLK: the modulator clock, 5.12 MHz
set clk_period 195.3125
create_clock -name clk -period $clk_period [get_ports clk]

# BS comes from the comparator's latch and RST_N from the chip's reset logic, both
# clocked by CLK; DOUT and DVALID go to a register of the same clock. Each side is given
# 20 % of the period, and inputs may change right at the edge (min 0) for hold.
set io_max [expr {0.2 * $clk_period}]
set inputs [list [get_ports bs] [get_ports rst_n]]
set_input_delay  -clock clk -max $io_max $inputs
set_input_delay  -clock clk -min 0       $inputs
set_output_delay -clock clk -max $io_max [all_outputs]
set_output_delay -clock clk -min 0       [all_outputs]

# 5 % derate, late and early, on cells and nets
set_timing_derate -late  1.05
set_timing_derate -early 0.95
