# Wake-request combiner constraints

# Time the ports against a virtual clock, since the block holds no register.
create_clock -name virtual -period 10
set_input_delay 1 -clock virtual [all_inputs]
set_output_delay 1 -clock virtual [all_outputs]

# Drive and load the ports
# Give every input the same transition, so that the block and the kit's block beside it see one drive.
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
