# Capacitor block tests

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set cases [file join $root tests cases extract]
set failures 0

if {[catch {source [file join $root flow extract_caps.tcl]} message]} {
    puts "extract_caps: FAIL cannot load flow/extract_caps.tcl: $message"
    exit 1
}

proc report {name passed detail} {
    if {$passed} {
        puts "extract_caps: ok   $name"
    } else {
        puts "extract_caps: FAIL $name: $detail"
        incr ::failures
    }
}

proc expect_pass {name body} {
    if {[catch {uplevel 1 $body} message]} {
        report $name 0 $message
    } else {
        report $name 1 ""
    }
}

proc expect_refusal {name pattern body} {
    if {![catch {uplevel 1 $body} message]} {
        report $name 0 "accepted"
    } elseif {![string match $pattern $message]} {
        report $name 0 "refused with the wrong message: $message"
    } else {
        report $name 1 ""
    }
}

proc case_path {name} {
    return [file join $::cases $name]
}

proc build_cards {ext res netlist} {
    set known [card_nodes [subckt_lines [case_path $netlist]]]
    return [capacitor_cards [case_path $ext] [case_path $res] $known]
}

# Sum the ground cards of each net
proc ground_by_net {cards reference} {
    set ground [dict create]
    foreach card $cards {
        lassign $card first second value
        if {$second ne $reference} continue
        regsub {\.[tn][0-9]+$} $first "" net
        dict set ground $net [expr {[dict exists $ground $net] ? [dict get $ground $net] + $value : $value}]
    }
    return $ground
}

proc require_close {what found expected} {
    if {abs($found - $expected) > 1e-12 * abs($expected)} {
        error "$what is $found fF, expected $expected fF"
    }
}

# Check ground against the lumped values of made_up.ext
expect_pass "ground of a net with a negative piece equals its lumped value" {
    lassign [build_cards made_up.ext made_up.res.ext made_up.spice] substrate cards total
    set ground [ground_by_net $cards $substrate]
    require_close "ground of A" [dict get $ground A] 0.045
    require_close "ground of VGND" [dict get $ground VGND] 0.060
    require_close "ground of n_5" [dict get $ground n_5] 0.010
    require_close "total" $total [expr {0.045 + 0.060 + 0.010 + 0.020 + 0.008}]
}

expect_pass "negative piece gets no capacitor" {
    lassign [build_cards made_up.ext made_up.res.ext made_up.spice] substrate cards
    set pieces [lmap card $cards {
        if {[lindex $card 0] ne "A" || [lindex $card 1] ne $substrate} continue
        lindex $card 2
    }]
    if {[llength $pieces] != 1} {
        error "node A has [llength $pieces] ground capacitors"
    }
    require_close "ground on node A" [lindex $pieces 0] [expr {0.045 * 10.0 / 60.0}]
}

expect_pass "net with no positive piece is split evenly" {
    lassign [build_cards made_up.ext made_up.res.ext made_up.spice] substrate cards
    foreach node {VGND VGND.t0} {
        set index [lsearch -exact -index 0 $cards $node]
        if {$index < 0} {
            error "node $node has no ground capacitor"
        }
        require_close "ground on node $node" [lindex $cards $index 2] 0.030
    }
}

expect_pass "coupling joins the net anchors" {
    lassign [build_cards made_up.ext made_up.res.ext made_up.spice] substrate cards
    foreach {first second value} {A n_5 0.020 A VGND 0.008} {
        set found [lsearch -inline -exact -index 1 \
            [lsearch -all -inline -exact -index 0 $cards $first] $second]
        if {$found eq ""} {
            error "no capacitor between $first and $second"
        }
        require_close "coupling $first to $second" [lindex $found 2] $value
    }
}

# Check that only devices and resistors make a node known
expect_refusal "node on a capacitor card only is refused" \
        "capacitance node A.n1 of net A touches no device or resistor*" {
    build_cards made_up.ext made_up.res.ext capacitor_only.spice
}

expect_pass "node on a resistor card passes" {
    set known [card_nodes [subckt_lines [case_path made_up.spice]]]
    if {![dict exists $known A.n1]} {
        error "A.n1 is not known"
    }
    build_cards made_up.ext made_up.res.ext made_up.spice
}

# Check that missing and garbled inputs fail
foreach {name ext res netlist} {
    "missing .ext" absent.ext made_up.res.ext made_up.spice
    "missing .res.ext" made_up.ext absent.res.ext made_up.spice
    "missing netlist" made_up.ext made_up.res.ext absent.spice
} {
    expect_refusal "$name is refused" "*absent*" {
        build_cards $ext $res $netlist
    }
}

foreach {name ext res netlist pattern} {
    "truncated .ext" truncated.ext made_up.res.ext made_up.spice "*cannot read the number*"
    "truncated .res.ext" made_up.ext truncated.res.ext made_up.spice "*cannot read the line*"
    "truncated netlist" made_up.ext made_up.res.ext truncated.spice "*cannot read the resistor card*"
    "netlist text as .res.ext" made_up.ext made_up.spice made_up.spice "*cannot read the line*"
    "netlist text as .ext" made_up.spice made_up.res.ext made_up.spice "*names no substrate*"
} {
    expect_refusal "$name is refused" $pattern {
        build_cards $ext $res $netlist
    }
}

if {$failures > 0} {
    puts "extract_caps: $failures failed"
    exit 1
}
puts "extract_caps: all passed"
exit 0
