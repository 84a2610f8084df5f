# ----------------------------------------------------------------------------------------------
# mcml_routed.sdc  constraints of the routed MCML block
# ----------------------------------------------------------------------------------------------
# The block holds no register. A virtual clock times the ports, so clock tree synthesis finds
# no clock net and builds no tree.
create_clock -name key_clock -period 1.0

# port budgets
set_input_delay  0.2 -clock key_clock [all_inputs]
set_output_delay 0.2 -clock key_clock [all_outputs]
set_load         0.005 [all_outputs]

# The bias and sleep inputs are static, so they take no path.
set_false_path -from [get_ports {IREF SLEEP_N}]
