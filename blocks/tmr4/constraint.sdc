current_design tmr4

# The block has no clock, so a virtual clock times its ports.
create_clock -name virtual -period 10
set_input_delay 2 -clock virtual [all_inputs]
set_output_delay 2 -clock virtual [all_outputs]
