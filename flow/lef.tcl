proc setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return [string trim $::env($name)]
}

# magic reports its errors through puts on stderr without raising them, so
# any line there that is not a warning fails the run
set ::complaints {}
rename ::puts ::lef_puts
proc ::puts {args} {
    if {[llength $args] >= 2 && [lindex $args end-1] eq "stderr"} {
        foreach line [split [lindex $args end] "\n"] {
            set line [string trim $line]
            if {$line eq "" || [regexp -nocase {^warning} $line]
                    || [regexp {^Total of [0-9]+ warnings?\.?$} $line]} {
                continue
            }
            lappend ::complaints $line
        }
    }
    uplevel 1 [linsert $args 0 ::lef_puts]
}

proc checkpoint {step} {
    if {[llength $::complaints] > 0} {
        error "magic reported during $step: [join $::complaints {; }]"
    }
}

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
    drc off
    gds read $gds
    checkpoint "gds read"
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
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
if {[catch write_lef message]} {
    puts stderr "lef: $message"
    if {$::partial ne ""} {
        file delete -force $::partial
    }
    catch {file delete -force [file normalize $::env(OUTPUT)]}
    exit 1
}
exit 0
