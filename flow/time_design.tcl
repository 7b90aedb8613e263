# OpenSTA timing of a mapped netlist
source [file join [file dirname [file normalize [info script]]] require_env.tcl]

set liberty [require_env FSIG_LIBERTY]
set netlist [require_env FSIG_NETLIST]
set top [require_env FSIG_TOP]

# Read and link
read_liberty $liberty
read_verilog $netlist
link_design $top

# Constrain every port to a virtual clock, in ns and pF
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# Report the worst path between the markers that the check reads
puts "fsig-mapping: begin"
report_checks -path_delay max -digits 4
puts "fsig-mapping: end"
