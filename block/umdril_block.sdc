# Umdril block constraints

# Time the ports against a virtual clock, because the block has no clock.
# The flow's reports then give the slack of every path from an input port to
# the output port, and clock tree synthesis only warns that it finds no clock
# net. The 10 ns period leaves the repair steps nothing to fix.
create_clock -name virtual -period 10

# Bound the paths between ports
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
