current_design bias_ctrl

# BUDGETS
# The outputs move the DAC's bit switches and the shunt, whose cap_cmim cancels the gate line's kick
# at enable. A 2 ns budget from en or trim to every output keeps that edge within a few percent of
# the gate line's recovery (tens of ns) and far inside the 200 ns start-up row. The virtual clock
# gives a quarter of its 4 ns period to each side of the block.
set clk_period 4.0
create_clock -name virtual -period $clk_period
set_input_delay [expr {0.25 * $clk_period}] -clock virtual [all_inputs]
set_output_delay [expr {0.25 * $clk_period}] -clock virtual [all_outputs]

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.02 [get_ports {sel[*] selb[*]}]
set_load 0.06 [get_ports shunt] ;# shunt switch gate in the core, 40 um wide
set_load 0.03 [get_ports drv_off] ;# runs to the driver block
