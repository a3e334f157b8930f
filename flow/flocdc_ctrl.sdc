# flocdc_ctrl timing constraints

create_clock -name clk -period 2000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every input comes through an sg13g2_buf_1 on the macro's top level. 10 fF stands for a few gate inputs and
# their wire on each output.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Inputs
# The tag launches START, DYN_PD and RST_N on CLK rising, and the wakeup bench moves START from 10 ns before
# the sampling edge to 1 ns after it, so the budget is that window.
set tag_inputs [get_ports {start dyn_pd rst_n}]
set_input_delay {*}$outside -max 1990 $tag_inputs
set_input_delay {*}$outside -min 1 $tag_inputs

# The comparator strobes as CLK falls and decides within 30 ns at slow, and its latch holds the bit until the
# next CLK fall. We take the bit at the next CLK rising edge, so it arrives by 1100 ns and never moves before 1000 ns.
set_input_delay {*}$outside -max 1100 [get_ports bit_in]
set_input_delay {*}$outside -min 1000 [get_ports bit_in]

# Outputs
# RUN, RSTI, DYNPD and EN gate the phase generator and the OTAs, and RSTI gates CLK through an OR, so each must
# change while CLK is high and settle before CLK falls at 1000 ns.
set analog_outputs [get_ports {en rsti run dynpd}]
set_output_delay {*}$outside -max 1000 $analog_outputs
set_output_delay {*}$outside -min 0 $analog_outputs

# The tag reads CODE, DONE and BS on the next CLK rising edge, and we leave it half the cycle.
set tag_outputs [get_ports {code[*] done bs}]
set_output_delay {*}$outside -max 1000 $tag_outputs
set_output_delay {*}$outside -min 0 $tag_outputs

# The bias starts from START itself, before the edge that samples it, so EN follows START and RST_N through
# gates alone, within 20 ns and with no hold check. OpenSTA adds the input delay (1990 ns) and subtracts the
# output delay (1000 ns) here too, so the bound is 3010 ns.
set_max_delay 3010 -ignore_clock_latency -from [get_ports {start rst_n}] -to [get_ports en]
set_false_path -hold -from [get_ports {start rst_n}] -to [get_ports en]
