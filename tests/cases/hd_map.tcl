# LIBRARY AND NETLIST
read_liberty $env(HD_MAP_LIBERTY)
read_verilog $env(HD_MAP_NETLIST)
link_design hd_map

# CONSTRAINTS
create_clock -name virtual_clock -period 5
set_input_delay 0.5 -clock virtual_clock [all_inputs]
set_output_delay 0.5 -clock virtual_clock [all_outputs]
set_input_transition 0.05 [all_inputs]   ;# ns
set_load 0.005 [all_outputs]   ;# pF

# REPORT
report_checks -path_delay max -fields {slew cap} -digits 4
