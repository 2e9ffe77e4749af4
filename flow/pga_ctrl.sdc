# pga_ctrl timing constraints

# Budget pin to pin paths with a virtual clock
# pga_ctrl has no clock. Its inputs come from the firmware's register and its
# outputs drive level shifters that capture nothing, so the paths are held to
# the register's 20 ns budget from its clock edge to the tap drivers.
set budget_ns 20.0
create_clock -name reg_clock -period $budget_ns

# Launch from the register
# 4 ns covers the register's clock to output and the route to the macro's
# pins at the slow corner. The minimum is the fast register alone. Each
# input is driven by a register's own output stage.
set_input_delay -max 4.0 -clock reg_clock [all_inputs]
set_input_delay -min 0.2 -clock reg_clock [all_inputs]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -pin Q [all_inputs]

# Capture at the level shifters
# 10 ns is held back for the shifter (a select falls in about 6 ns) and the
# tap driver behind it, so pga_ctrl keeps 6 ns. The shifters hold no data,
# so there is no hold requirement at the outputs.
set_output_delay -max 10.0 -clock reg_clock [all_outputs]
set_output_delay -min 0.0 -clock reg_clock [all_outputs]

# Load each output with a shifter's pull-down gate and its route
# The hv nmos gate of 4 um by 0.45 um is well under 10 fF, and the rest is route.
set_load 0.02 [all_outputs]

# Derate every path by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
