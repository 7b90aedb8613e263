# Cell loading under Magic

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

# Read the layout library and load one flat cell with the port order of the kit's CDL.
# The port order is imposed before the cell is loaded, because the GDS alone gives layout order.
proc load_cell {gds cdl cell} {
    set ports [cdl_ports $cdl $cell]
    gds readonly true
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "cell $cell is not in $gds"
    }

    set port_file "$cell.ports.cdl"
    set handle [open $port_file w]
    puts $handle ".subckt $cell $ports"
    puts $handle ".ends"
    close $handle
    readspice $port_file
    load $cell

    # Check the cell
    if {[cellname list children $cell] ne ""} {
        error "cell $cell has subcells, and extresist needs a flat cell"
    }
    set found [layout_ports]
    if {$found ne $ports} {
        error "layout ports of $cell are {$found}, CDL has {$ports}"
    }
    return $ports
}
