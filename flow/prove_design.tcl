# Yosys equivalence proof of a mapped netlist
yosys -import

source [file join [file dirname [file normalize [info script]]] require_env.tcl]

set liberty [require_env FSIG_LIBERTY]
set reference [require_env FSIG_REFERENCE]
set cells [require_env FSIG_CELLS]
set design [require_env FSIG_DESIGN]
set top [require_env FSIG_TOP]
set netlist [require_env FSIG_NETLIST]

# Read the design as gold, through generic synthesis alone
read_verilog $design
prep -flatten -top $top
yosys rename $top gold
design -stash gold

# Read the mapped netlist as gate, with every cell flattened into its Liberty function
# read_liberty without -lib builds each cell from its function. It makes no port of a pg_pin and ignores
# the related power and ground pins, so each cell keeps the signal pins that the mapped netlist connects.
read_liberty $liberty
read_verilog $netlist
hierarchy -check -top $top
flatten
select -assert-none $top/c:* {t:$*} %d
yosys rename $top gate
design -stash gate

# Read the cells of the library and of the reference apart, because they share their names
read_liberty $liberty
design -stash library
read_liberty $reference
design -stash reference

# Gather the modules to compare
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
foreach cell $cells {
    design -copy-from reference -as reference.$cell $cell
    design -copy-from library -as library.$cell $cell
}

# Prove each used cell against the reference, then the mapped netlist against the design
# The design is combinational, so a SAT proof over one step is complete. Undef modelling is on, with defined
# inputs, because without it the SAT pass reads an x as zero, and the x that prep leaves for an undriven net of
# the design would then match the zero that setundef tied in the mapped netlist.
log "fsig-proof: begin"
foreach cell $cells {
    miter -equiv -flatten -make_assert -make_outputs reference.$cell library.$cell miter.$cell
    log "fsig-proof: cell $cell"
    sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports miter.$cell
}
miter -equiv -flatten -make_assert -make_outputs gold gate miter
log "fsig-proof: design"
sat -verify -prove-asserts -enable_undef -set-def-inputs -show-ports miter
log "fsig-proof: end"
