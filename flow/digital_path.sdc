current_design digital_path

create_clock -name clk -period 100 [get_ports clk]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The estimator and quantizer latches are set late in phi2 and cleared only after the
# phi1 non-overlap, so the decisions hold 2 ns past the CLK rise.
set decisions [get_ports {e1_hi e1_lo e2_hi e2_lo q}]
set_input_delay -clock clk -max 60 $decisions
set_input_delay -clock clk -min 2 $decisions

# coefficient pins from a register on the same clock
set coefficients [get_ports {alpha_d1[*] beta_d1[*] alpha_d2[*] beta_d2[*] gamma_d[*]}]
set_input_delay -clock clk -max 20 $coefficients
set_input_delay -clock clk -min 0 $coefficients

# EN is asynchronous and is synchronised inside before it releases the state
set_false_path -from [get_ports en]

set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
