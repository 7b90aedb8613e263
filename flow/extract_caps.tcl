# Extraction file readers and capacitor block

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set"
    }
    return $::env($name)
}

proc require_file {path what} {
    if {![file readable $path]} {
        error "$what $path cannot be read"
    }
}

proc require_number {value path line} {
    if {![string is double -strict $value]} {
        error "$path: cannot read the number in: $line"
    }
}

# Join SPICE continuation lines
proc read_logical_lines {path} {
    set handle [open $path r]
    set lines {}
    while {[gets $handle line] >= 0} {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            set last [lindex $lines end]
            lset lines end "$last [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Find the port list of the cell in the kit CDL
proc cdl_ports {cdl cell} {
    foreach line [read_logical_lines $cdl] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $tokens 0]] ne ".subckt"} continue
        if {[lindex $tokens 1] ne $cell} continue
        set ports {}
        foreach token [lrange $tokens 2 end] {
            if {[string first "=" $token] >= 0} break
            lappend ports $token
        }
        return $ports
    }
    error "cell $cell has no .subckt line in $cdl"
}

# Keep the subcircuit of a Magic netlist, without comments
proc subckt_lines {path} {
    set inside 0
    set result {}
    foreach line [read_logical_lines $path] {
        set line [string trim $line]
        set keyword [string tolower [lindex [regexp -all -inline {\S+} $line] 0]]
        if {$keyword eq ".subckt"} {
            set inside 1
        }
        if {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend result $line
        }
        if {$keyword eq ".ends"} {
            break
        }
    }
    if {!$inside || [string tolower [lindex $result end]] ne ".ends"} {
        error "$path holds no complete subcircuit"
    }
    return $result
}

# Name a node the way ext2spice -t# prints it
proc printed_name {name} {
    return [string trimright [string trim $name \"] "#"]
}

# Sort the coupling lines of the .ext file, because Magic lists them in a
# new order on every run and extresist sums them in file order, which moves
# the last digits of the distributed values.
proc sort_ext_couplings {path} {
    set handle [open $path r]
    set lines [split [read -nonewline $handle] "\n"]
    close $handle

    set couplings {}
    foreach line $lines {
        if {[string match "cap *" $line]} {
            lappend couplings $line
        }
    }
    set sorted [lsort $couplings]
    set index 0
    set result {}
    foreach line $lines {
        if {[string match "cap *" $line]} {
            set line [lindex $sorted $index]
            incr index
        }
        lappend result $line
    }

    set handle [open "$path.tmp" w]
    puts $handle [join $result "\n"]
    close $handle
    file rename -force "$path.tmp" $path
}

# Read ground and coupling capacitance from the .ext file
proc read_ext {path} {
    set cscale 1.0
    set substrate ""
    set ground [dict create]
    set couplings {}
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            scale {
                require_number [lindex $tokens 2] $path $line
                set cscale [lindex $tokens 2]
            }
            substrate {
                set substrate [printed_name [lindex $tokens 1]]
            }
            node {
                require_number [lindex $tokens 3] $path $line
                dict set ground [printed_name [lindex $tokens 1]] [lindex $tokens 3]
            }
            cap {
                require_number [lindex $tokens 3] $path $line
                lappend couplings [list [printed_name [lindex $tokens 1]] \
                    [printed_name [lindex $tokens 2]] [lindex $tokens 3]]
            }
        }
    }
    if {$substrate eq ""} {
        error "$path names no substrate node"
    }

    # Convert to fF
    set factor [expr {$cscale / 1000.0}]
    dict for {net value} $ground {
        dict set ground $net [expr {$value * $factor}]
    }
    set converted {}
    foreach coupling $couplings {
        lassign $coupling first second value
        lappend converted [list $first $second [expr {$value * $factor}]]
    }
    return [list $substrate $ground $converted]
}

# Read the nodes of each resistive network and their share of capacitance
proc read_res_ext {path} {
    set networks [dict create]
    set handle [open $path r]
    set lines [split [read $handle] "\n"]
    close $handle
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [lindex $tokens 0]
        if {$keyword in {"" scale resist killnode attr device merge}} continue
        if {$keyword ne "rnode" || [llength $tokens] < 4} {
            error "$path: cannot read the line: $line"
        }
        require_number [lindex $tokens 3] $path $line
        set node [string trim [lindex $tokens 1] \"]
        regsub {\.[tn][0-9]+$} $node "" net
        dict lappend networks $net [list $node [lindex $tokens 3]]
    }
    return $networks
}

# Share a net's capacitance over its nodes
proc node_shares {pieces} {
    set positive [dict create]
    set total 0.0
    foreach entry $pieces {
        lassign $entry node value
        if {$value <= 0.0} continue
        set total [expr {$total + $value}]
        if {[dict exists $positive $node]} {
            set value [expr {[dict get $positive $node] + $value}]
        }
        dict set positive $node $value
    }

    # Split evenly when no piece is positive, because extresist then gave
    # no usable proportions (nets with no coupling, or only negative pieces).
    set shares {}
    if {$total <= 0.0} {
        set nodes [lsort -unique [lmap entry $pieces {lindex $entry 0}]]
        foreach node $nodes {
            lappend shares [list $node [expr {1.0 / [llength $nodes]}]]
        }
        return $shares
    }
    foreach node [lsort [dict keys $positive]] {
        lappend shares [list $node [expr {[dict get $positive $node] / $total}]]
    }
    return $shares
}

# Read lumped ground and coupling, with coupling to the substrate folded into ground
proc lumped_capacitance {ext_file} {
    lassign [read_ext $ext_file] substrate ground couplings
    set pairs {}
    foreach coupling $couplings {
        lassign $coupling first second value
        if {$first eq $substrate} {
            set first $second
            set second $substrate
        }
        if {$second ne $substrate} {
            if {[string compare $first $second] > 0} {
                set coupling [list $second $first $value]
            }
            lappend pairs $coupling
            continue
        }
        if {![dict exists $ground $first]} {
            dict set ground $first 0.0
        }
        dict set ground $first [expr {[dict get $ground $first] + $value}]
    }
    return [list $substrate $ground $pairs]
}

# Rebuild the capacitor block from the lumped .ext values, because extresist
# adds the whole coupling of each net it processes to that net's ground
# capacitance while ext2spice still writes the coupling capacitors.
# Ground capacitance is spread in the proportions extresist used, and
# coupling joins the port node of each net (else its largest-share node).
proc capacitor_cards {ext_file res_file known_nodes} {
    lassign [lumped_capacitance $ext_file] substrate ground pairs
    set networks [read_res_ext $res_file]

    # Weight each node by the share that extresist gave it
    set weights [dict create]
    set anchors [dict create]
    foreach net [lsort -unique [concat $substrate [dict keys $ground] [dict keys $networks] \
            [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]] {
        if {![dict exists $networks $net]} {
            dict set weights $net [list [list $net 1.0]]
            dict set anchors $net $net
            continue
        }
        set pieces [dict get $networks $net]
        set shares [node_shares $pieces]
        set anchor ""
        set largest -1.0
        foreach entry $shares {
            lassign $entry node share
            if {$share > $largest} {
                set largest $share
                set anchor $node
            }
        }
        if {[lsearch -exact -index 0 $pieces $net] >= 0} {
            set anchor $net
        }
        dict set weights $net $shares
        dict set anchors $net $anchor
    }

    # Check that a device or resistor of Magic's netlist touches every node
    dict for {net shares} $weights {
        foreach node [lsort -unique [concat [dict get $anchors $net] \
                [lmap entry $shares {lindex $entry 0}]]] {
            if {![dict exists $known_nodes $node]} {
                error "capacitance node $node of net $net touches no device or resistor in Magic's netlist"
            }
        }
    }
    set reference [dict get $anchors $substrate]

    # Write ground capacitance, then coupling between the net anchors
    set cards {}
    set total 0.0
    foreach net [lsort [dict keys $ground]] {
        set value [dict get $ground $net]
        if {$net eq $substrate || $value <= 0.0} continue
        foreach entry [dict get $weights $net] {
            lassign $entry node share
            set piece [expr {$value * $share}]
            lappend cards [list $node $reference $piece]
            set total [expr {$total + $piece}]
        }
    }
    foreach pair [lsort -index 0 [lsort -index 1 $pairs]] {
        lassign $pair first second value
        if {$value <= 0.0} continue
        lappend cards [list [dict get $anchors $first] [dict get $anchors $second] $value]
        set total [expr {$total + $value}]
    }
    return [list $substrate $cards $total]
}

# Write lines to a temporary file and move it into place
proc write_netlist {path title lines} {
    file mkdir [file dirname $path]
    set temporary "$path.[pid].tmp"
    set handle [open $temporary w]
    puts $handle $title
    foreach line $lines {
        puts $handle $line
    }
    close $handle
    file rename -force $temporary $path
}

# Collect the nodes of device and resistor cards
proc card_nodes {lines} {
    set nodes [dict create]
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [lindex $tokens 0]] {
            .SUBCKT - .ENDS {}
            X* {
                set end [lsearch -glob $tokens "*=*"]
                if {$end < 0} {
                    set end [llength $tokens]
                }
                # Leave out the name and the model
                if {$end < 3} {
                    error "cannot read the device card: $line"
                }
                foreach node [lrange $tokens 1 [expr {$end - 2}]] {
                    dict set nodes $node 1
                }
            }
            R* {
                if {[llength $tokens] < 4} {
                    error "cannot read the resistor card: $line"
                }
                dict set nodes [lindex $tokens 1] 1
                dict set nodes [lindex $tokens 2] 1
            }
            C* {
                if {[llength $tokens] < 4} {
                    error "cannot read the capacitor card: $line"
                }
            }
            default {
                error "cannot read the card: $line"
            }
        }
    }
    return $nodes
}
