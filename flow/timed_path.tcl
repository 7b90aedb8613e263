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
proc report_edge {label edge input output {fields {input_pins slew cap}} {digits 4}} {
    puts "timed-path: begin $label"
    if {$edge eq "rise"} {
        report_checks -path_delay max -rise_from [get_ports $input] -to [get_ports $output] \
            -format full -fields $fields -digits $digits -unconstrained
    } else {
        report_checks -path_delay max -fall_from [get_ports $input] -to [get_ports $output] \
            -format full -fields $fields -digits $digits -unconstrained
    }
    puts "timed-path: end $label"
}

# Read and link the design with its parasitics
proc read_design {} {
    read_liberty [require_file [require_env TIMED_PATH_LIBERTY]]
    read_verilog [require_file [require_env TIMED_PATH_VERILOG]]
    link_design [require_env TIMED_PATH_TOP]

    # Read the wires, which a path without wires leaves out with an empty TIMED_PATH_SPEF
    if {![info exists ::env(TIMED_PATH_SPEF)]} {
        fail "TIMED_PATH_SPEF is not set"
    }
    if {$::env(TIMED_PATH_SPEF) ne ""} {
        read_spef [require_file $::env(TIMED_PATH_SPEF)]
    }
    set_input_transition [require_env TIMED_PATH_SLEW] [get_ports [require_env TIMED_PATH_INPUT]]
    set_load [require_env TIMED_PATH_LOAD] [get_ports [require_env TIMED_PATH_OUTPUT]]
}

proc time_nominal {input output} {
    set sdf [require_env TIMED_PATH_SDF]
    read_design

    # List the arcs that the tied inputs disable
    puts "timed-path: begin disabled"
    report_disabled_edges
    puts "timed-path: end disabled"

    report_edge rise rise $input $output
    report_edge fall fall $input $output

    # Write the SDF and annotate the same design with it
    write_sdf -digits 4 $sdf
    read_sdf $sdf

    # List every arc as annotated or not. An arc that the SDF leaves out keeps its Liberty delay, so the
    # arrivals after the read-back cannot show it.
    puts "timed-path: begin annotation"
    report_annotated_delay -report_annotated -report_unannotated
    puts "timed-path: end annotation"

    report_edge sdf-rise rise $input $output
    report_edge sdf-fall fall $input $output
}

proc time_pocv {input output} {
    # Set the mode before the Liberty is read
    sta::set_pocv_mode normal
    read_design

    # Use lumped loads. With SPEF the default Ceff calculator of OpenSTA 3.1.0 gives every wire delay a copy
    # of its driver's sigma, which raised the path sigma of the test library by 38 to 51%.
    set_delay_calculator lumped_cap

    # Report the mean at quantile 0, then the arrival at the quantile
    set quantile [sta::pocv_quantile]
    puts "timed-path: pocv mode [sta::pocv_mode] quantile $quantile"
    set fields {input_pins slew cap variation}
    sta::set_pocv_quantile 0
    report_edge pocv-mean-rise rise $input $output $fields 6
    report_edge pocv-mean-fall fall $input $output $fields 6
    sta::set_pocv_quantile $quantile
    report_edge pocv-rise rise $input $output $fields 6
    report_edge pocv-fall fall $input $output $fields 6
}

proc main {} {
    set input [require_env TIMED_PATH_INPUT]
    set output [require_env TIMED_PATH_OUTPUT]
    set mode nominal
    if {[info exists ::env(TIMED_PATH_MODE)]} {
        set mode $::env(TIMED_PATH_MODE)
    }
    if {$mode eq "nominal"} {
        time_nominal $input $output
    } elseif {$mode eq "pocv"} {
        time_pocv $input $output
    } else {
        fail "TIMED_PATH_MODE is $mode, not nominal or pocv"
    }
    puts "timed-path: done"
}

if {[catch main message]} {
    fail $message
}
exit 0
