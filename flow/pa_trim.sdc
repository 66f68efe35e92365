# Trim logic at the trim clock's 100 MHz
current_design pa_trim

set clk_period 10.0
create_clock -name trim_clock -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks trim_clock]
set_clock_uncertainty -hold 0.05 [get_clocks trim_clock]

# port drive and load
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Tester pins. The tester changes its inputs between 0.5 and 2 ns after the trim clock's edge and samples our
# outputs 2 ns before the next one.
set tester_inputs [get_ports {rst_n start trim_in[*] search read_load read_shift}]
set_input_delay -clock trim_clock -max 2.0 $tester_inputs
set_input_delay -clock trim_clock -min 0.5 $tester_inputs
set_output_delay -clock trim_clock -max 2.0 [all_outputs]
set_output_delay -clock trim_clock -min 0.0 [all_outputs]

# The comparator answers within 4 ns of the cmp_clk edge. cmp is first used two cycles after that edge, so the
# single-cycle check here is pessimistic.
set_input_delay -clock trim_clock -max 4.0 [get_ports cmp]
set_input_delay -clock trim_clock -min 0.5 [get_ports cmp]
