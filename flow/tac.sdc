# Test-access controller, test mode
current_design tac

create_clock -name tck -period 100 [get_ports tck]

# Hold keeps only a skew margin, as the tester's jitter cancels within one edge.
set_clock_uncertainty -setup 0.5 [get_clocks tck]
set_clock_uncertainty -hold 0.1 [get_clocks tck]

# The tester changes tdi and trst_n between 5 and 20 ns after its rising tck edge.
set_input_delay -clock tck -max 20 [get_ports {tdi trst_n}]
set_input_delay -clock tck -min 5 [get_ports {tdi trst_n}]

# sel only steers the mux's static level shifters, which get half the period.
set_output_delay -clock tck -max 50 [get_ports {sel[*]}]
set_output_delay -clock tck -min 0 [get_ports {sel[*]}]

# pins
set_input_transition 0.5 [all_inputs]
set_load 0.02 [all_outputs]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
