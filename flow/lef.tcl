source [file join [file dirname [file normalize [info script]]] magic_checks.tcl]

proc write_lef {} {
    set cell [setting CELL]
    set gds [file normalize [setting GDS]]
    set output [file normalize [setting OUTPUT]]
    set ports [setting PORTS]

    file delete -force $output
    if {![file isfile $gds]} {
        error "no GDS at $gds"
    }
    file mkdir [file dirname $output]
    set ::partial [file join [file dirname $output] ".${cell}.[pid].lef"]

    # read
    read_cell $gds $cell
    checkpoint "load"

    # ports in the schematic's order
    set found {}
    for {set index [port first]} {$index ne "" && $index >= 0} {set index [port $index next]} {
        lappend found [port $index name]
    }
    set missing {}
    foreach name $ports {
        if {[lsearch -exact $found $name] < 0} {
            lappend missing $name
        }
    }
    if {[llength $missing] > 0} {
        error "$cell has no port label for {$missing}"
    }
    if {[lsort $found] ne [lsort $ports]} {
        error "$cell has ports {$found}, not {$ports}"
    }
    set index 0
    foreach name $ports {
        port $name index [incr index]
    }
    checkpoint "port order"

    # direction and use of each pin, from triples of port, direction and use
    set pins [setting PINS]
    if {[llength $pins] % 3 != 0} {
        error "PINS is not port, direction and use triples"
    }
    set named {}
    foreach {name direction use} $pins {
        if {[lsearch -exact $ports $name] < 0} {
            error "PINS names $name, which is no port of $cell"
        }
        lappend named $name
        port $name class $direction
        port $name use $use
    }
    if {[lsort $named] ne [lsort $ports]} {
        error "PINS gives {$named}, not every port of {$ports}"
    }
    checkpoint "pin classes"

    # abstract: port metal as pins, the rest as obstructions
    lef write $::partial -hide
    checkpoint "lef write"
    if {![file isfile $::partial] || [file size $::partial] == 0} {
        error "lef write wrote no $::partial"
    }
    set handle [open $::partial]
    set text [read $handle]
    close $handle
    if {![regexp -line "^MACRO $cell\$" $text] || ![regexp -line "^END $cell\$" $text]} {
        error "$::partial holds no whole macro $cell"
    }
    file rename -force $::partial $output
    puts "lef: wrote $output"
}

set ::partial ""
finish lef write_lef ::partial
