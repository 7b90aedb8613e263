# OpenSTA timing of the timed path

proc fail {message} {
    puts "Error: timed_path.tcl: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc require_file {path} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    return $path
}

# Report one input edge between markers that the checker reads
proc report_edge {label edge input output} {
    puts "timed-path: begin $label"
    if {$edge eq "rise"} {
        report_checks -path_delay max -rise_from [get_ports $input] -to [get_ports $output] \
            -format full -fields {input_pins slew cap} -digits 4 -unconstrained
    } else {
        report_checks -path_delay max -fall_from [get_ports $input] -to [get_ports $output] \
            -format full -fields {input_pins slew cap} -digits 4 -unconstrained
    }
    puts "timed-path: end $label"
}

proc main {} {
    set liberty [require_file [require_env TIMED_PATH_LIBERTY]]
    set verilog [require_file [require_env TIMED_PATH_VERILOG]]
    set spef [require_file [require_env TIMED_PATH_SPEF]]
    set sdf [require_env TIMED_PATH_SDF]
    set top [require_env TIMED_PATH_TOP]
    set input [require_env TIMED_PATH_INPUT]
    set output [require_env TIMED_PATH_OUTPUT]
    set slew [require_env TIMED_PATH_SLEW]
    set load [require_env TIMED_PATH_LOAD]

    # Read and link the design with its parasitics
    read_liberty $liberty
    read_verilog $verilog
    link_design $top
    read_spef $spef
    set_input_transition $slew [get_ports $input]
    set_load $load [get_ports $output]

    # List the arcs that the tied inputs disable
    puts "timed-path: begin disabled"
    report_disabled_edges
    puts "timed-path: end disabled"

    report_edge rise rise $input $output
    report_edge fall fall $input $output

    # Write the SDF and annotate the same design with it
    write_sdf -digits 4 $sdf
    read_sdf $sdf
    report_edge sdf-rise rise $input $output
    report_edge sdf-fall fall $input $output
    puts "timed-path: done"
}

if {[catch main message]} {
    fail $message
}
exit 0
