# Yosys mapping onto one library
yosys -import

source [file join [file dirname [file normalize [info script]]] require_env.tcl]

set liberty [require_env FSIG_LIBERTY]
set design [require_env FSIG_DESIGN]
set top [require_env FSIG_TOP]
set netlist [require_env FSIG_NETLIST]

# Read the library cells as black boxes and the design
read_liberty -lib $liberty
read_verilog $design
hierarchy -check -top $top

# Synthesise without synth's own ABC run, whose default script warns that the network is combinational
synth -flatten -noabc -top $top

# Map with the classic mapper, because ABC's default script fails on a library of xnor2_1, inv_1 and nand2_1
abc -liberty $liberty -script {+strash;map;topo}

# Tie off undriven bits and remove what is unused
# The written libraries have no tie cell, so hilomap has nothing to map to. A constant that survives stays a
# Verilog literal, which OpenSTA reads as a logic constant, and the design has no constant output.
setundef -zero
opt_clean -purge

# Check and write the mapped netlist
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $netlist
