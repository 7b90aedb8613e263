# Magic extraction of one cell

proc fail {message} {
    puts stderr "extract.tcl: $message"
    exit 1
}

proc require_env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "environment variable $name is not set"
    }
    return $::env($name)
}

proc require_file {path what} {
    if {![file readable $path]} {
        fail "$what $path cannot be read"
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
    fail "cell $cell has no .subckt line in $cdl"
}

# List the layout ports in index order
proc layout_ports {} {
    set ports {}
    set index [port first]
    while {$index != -1 && $index ne ""} {
        lappend ports [port $index name]
        set index [port $index next]
    }
    return $ports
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
        fail "$path holds no complete subcircuit"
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
    while {[gets $handle line] >= 0} {
        set tokens [regexp -all -inline {\S+} $line]
        switch -- [lindex $tokens 0] {
            scale {
                set cscale [lindex $tokens 2]
            }
            substrate {
                set substrate [printed_name [lindex $tokens 1]]
            }
            node {
                dict set ground [printed_name [lindex $tokens 1]] [lindex $tokens 3]
            }
            cap {
                lappend couplings [list [printed_name [lindex $tokens 1]] \
                    [printed_name [lindex $tokens 2]] [lindex $tokens 3]]
            }
        }
    }
    close $handle
    if {$substrate eq ""} {
        fail "$path names no substrate node"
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
    while {[gets $handle line] >= 0} {
        set tokens [regexp -all -inline {\S+} $line]
        if {[lindex $tokens 0] ne "rnode"} continue
        set node [string trim [lindex $tokens 1] \"]
        regsub {\.[tn][0-9]+$} $node "" net
        dict lappend networks $net [list $node [lindex $tokens 3]]
    }
    close $handle
    return $networks
}

# Rebuild the capacitor block from the lumped .ext values, because extresist
# moves all coupling of a resistive net to the substrate, keeps port-to-port
# coupling twice and drops the ground capacitance of the nets it renames.
# Ground capacitance is spread in the proportions extresist used, and
# coupling joins the port node of each net (else its largest-share node).
proc capacitor_cards {ext_file res_file known_nodes} {
    lassign [read_ext $ext_file] substrate ground couplings
    set networks [read_res_ext $res_file]

    # Fold coupling to the substrate into ground capacitance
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

    # Weight each node by the share that extresist gave it
    set weights [dict create]
    set anchors [dict create]
    foreach net [lsort -unique [concat [dict keys $ground] [dict keys $networks] \
            [lmap pair $pairs {lindex $pair 0}] [lmap pair $pairs {lindex $pair 1}]]] {
        if {![dict exists $networks $net]} {
            dict set weights $net [list [list $net 1.0]]
            dict set anchors $net $net
            continue
        }
        set nodes [lsort -index 0 [dict get $networks $net]]
        set total 0.0
        foreach entry $nodes {
            set total [expr {$total + [lindex $entry 1]}]
        }
        set shares {}
        set anchor ""
        set largest -1.0
        foreach entry $nodes {
            lassign $entry node value
            # Nets with no coupling get an even split because extresist
            # distributed nothing over them.
            set share [expr {$total > 0.0 ? $value / $total : 1.0 / [llength $nodes]}]
            lappend shares [list $node $share]
            if {$share > $largest} {
                set largest $share
                set anchor $node
            }
        }
        if {[lsearch -exact -index 0 $nodes $net] >= 0} {
            set anchor $net
        }
        dict set weights $net $shares
        dict set anchors $net $anchor
    }

    # Check that every node exists in Magic's own netlist
    dict for {net shares} $weights {
        foreach entry $shares {
            set node [lindex $entry 0]
            if {![dict exists $known_nodes $node]} {
                fail "capacitance node $node of net $net is not in Magic's netlist"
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
            if {$piece <= 0.0} continue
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

# Collect the nodes of device, resistor and capacitor cards
proc card_nodes {lines} {
    set nodes [dict create]
    foreach line $lines {
        set tokens [regexp -all -inline {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            X {
                set end [lsearch -glob [lrange $tokens 1 end] "*=*"]
                if {$end < 0} {
                    set end [expr {[llength $tokens] - 1}]
                }
                foreach node [lrange $tokens 1 [expr {$end - 1}]] {
                    dict set nodes $node 1
                }
            }
            [RC] {
                dict set nodes [lindex $tokens 1] 1
                dict set nodes [lindex $tokens 2] 1
            }
        }
    }
    return $nodes
}

proc main {} {
    set cell [require_env FSIG_CELL]
    set gds [require_env FSIG_GDS]
    set cdl [require_env FSIG_CDL]
    set coupled_out [require_env FSIG_OUT_COUPLED]
    set plain_out [require_env FSIG_OUT_PLAIN]
    require_file $gds "GDS"
    require_file $cdl "CDL"
    puts "extract.tcl: extracting $cell"

    set ports [cdl_ports $cdl $cell]

    # Read the layout library
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        fail "cell $cell is not in $gds"
    }

    # Impose the CDL port order before the cell is loaded
    set port_file "$cell.ports.cdl"
    set handle [open $port_file w]
    puts $handle ".subckt $cell $ports"
    puts $handle ".ends"
    close $handle
    readspice $port_file
    load $cell
    if {[cellname list children $cell] ne ""} {
        fail "cell $cell has subcells, and extresist needs a flat cell"
    }
    set found [layout_ports]
    if {$found ne $ports} {
        fail "layout ports of $cell are {$found}, CDL has {$ports}"
    }

    # Extract devices, lumped capacitance and resistive networks
    select top cell
    extract path .
    extract do resistance
    extract all
    if {![file readable "$cell.ext"]} {
        fail "Magic wrote no $cell.ext"
    }
    sort_ext_couplings "$cell.ext"
    extresist
    if {![file readable "$cell.res.ext"]} {
        fail "Magic wrote no $cell.res.ext"
    }

    # Write Magic's netlists
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -t# -o "$cell.magic.spice"
    ext2spice cthresh infinite
    ext2spice rthresh infinite
    ext2spice extresist off
    ext2spice -t# -o "$cell.plain.magic.spice"

    # Check the substrate net
    lassign [read_ext "$cell.ext"] substrate
    if {$substrate ne "VNB"} {
        fail "substrate of $cell is $substrate, not VNB"
    }

    # Rebuild the capacitor block of the coupled netlist
    set raw [subckt_lines "$cell.magic.spice"]
    set kept {}
    set magic_total 0.0
    foreach line $raw {
        if {[string toupper [string index $line 0]] eq "C"} {
            set value [lindex [regexp -all -inline {\S+} $line] 3]
            set magic_total [expr {$magic_total + [string trimright $value fF]}]
        } else {
            lappend kept $line
        }
    }
    set header [lindex $kept 0]
    if {[lrange [regexp -all -inline {\S+} $header] 2 end] ne $ports} {
        fail "Magic wrote the ports of $cell as {$header}"
    }
    lassign [capacitor_cards "$cell.ext" "$cell.res.ext" [card_nodes $raw]] \
        substrate cards total
    set coupled [lrange $kept 0 end-1]
    set index 0
    foreach card $cards {
        lassign $card first second value
        lappend coupled [format "C%d %s %s %.6gf" $index $first $second $value]
        incr index
    }
    lappend coupled ".ends"

    # Keep the plain netlist free of wiring
    set plain [subckt_lines "$cell.plain.magic.spice"]
    foreach line $plain {
        if {[string toupper [string index $line 0]] in {R C}} {
            fail "plain netlist of $cell holds a wiring element: $line"
        }
    }

    write_netlist $coupled_out "* $cell coupled, generated by flow/extract.tcl" $coupled
    write_netlist $plain_out "* $cell plain, generated by flow/extract.tcl" $plain
    puts [format "extract.tcl: %s capacitance %.5f fF as Magic wrote it, %.5f fF written" \
        $cell $magic_total $total]
}

if {[catch {main} message]} {
    fail $message
}
exit 0
