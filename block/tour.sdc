# The tour has no clock. A virtual one gives its ports a budget, so that the flow's timing reports
# have paths to show.
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
