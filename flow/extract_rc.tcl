source [file join [file dirname [file normalize [info script]]] magic_checks.tcl]

proc femto {value} {
    if {![regexp {^([-+0-9.eE]+)([a-zA-Z]?)} $value -> number unit]} {
        error "capacitance $value is not a number"
    }
    set scale [dict create "" 1e15 a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9]
    set unit [string tolower $unit]
    if {![dict exists $scale $unit]} {
        error "capacitance $value has an unknown unit"
    }
    return [expr {$number * [dict get $scale $unit]}]
}

proc read_lines {path} {
    set handle [open $path]
    set lines [split [read $handle] "\n"]
    close $handle
    return $lines
}

# extresist moves every coupling capacitor onto the substrate at both of its
# ends, drops the substrate capacitance of a net that it renames, and keeps
# the couplings of a net that keeps its name, so its capacitors count some
# wiring twice and miss some (magic issue 550). the capacitors of the lumped
# netlist are spread instead over the pieces of each net, in proportion to
# the capacitance that extresist gave them, and a coupling between two split
# nets joins their main pieces.
proc regroup_capacitance {lumped split resext output} {
    set kept {}
    set nodes [dict create]
    foreach line [read_lines $split] {
        if {[regexp {^[Cc]} $line]} {
            continue
        }
        lappend kept $line
        if {[regexp {^([RrXx]|\+|\.subckt)} $line]} {
            foreach token [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first "=" $token] < 0} {
                    dict set nodes $token 1
                }
            }
        }
    }

    set weights [dict create]
    set pieces [dict create]
    foreach line [read_lines $resext] {
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+(\S+)} $line -> piece weight]
                && [dict exists $nodes $piece]} {
            if {![regexp {^(.*)\.[nt][0-9]+$} $piece -> net]} {
                set net $piece
            }
            dict lappend pieces [string trimright $net "#"] $piece
            dict set weights $piece [expr {max(0.0, $weight)}]
        }
    }

    set main [dict create]
    set sums [dict create]
    dict for {net list} $pieces {
        set best [lindex $list 0]
        set sum 0.0
        foreach piece $list {
            set sum [expr {$sum + [dict get $weights $piece]}]
            if {[dict get $weights $piece] > [dict get $weights $best]} {
                set best $piece
            }
        }
        foreach name [list $net "${net}#"] {
            if {[dict exists $nodes $name]} {
                set best $name
            }
        }
        dict set main $net $best
        dict set sums $net $sum
    }

    set added [dict create]
    set total 0.0
    foreach line [read_lines $lumped] {
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> first second value]} {
            continue
        }
        set value [femto $value]
        set total [expr {$total + $value}]
        set one [string trimright $first "#"]
        set two [string trimright $second "#"]
        if {[dict exists $pieces $one] && [dict exists $pieces $two]} {
            set ends [list [list [dict get $main $one] [dict get $main $two] $value]]
        } elseif {[dict exists $pieces $one] || [dict exists $pieces $two]} {
            if {[dict exists $pieces $one]} {
                set net $one
                set other $second
            } else {
                set net $two
                set other $first
            }
            set list [dict get $pieces $net]
            set sum [dict get $sums $net]
            set ends {}
            set rest $value
            foreach piece $list {
                if {$piece eq [dict get $main $net]} {
                    continue
                }
                if {$sum > 0} {
                    set share [expr {$value * [dict get $weights $piece] / $sum}]
                } else {
                    set share [expr {$value / [llength $list]}]
                }
                # shares under an attofarad stay on the main piece to keep the netlist short
                if {abs($share) >= 1e-3} {
                    lappend ends [list $piece $other $share]
                    set rest [expr {$rest - $share}]
                }
            }
            lappend ends [list [dict get $main $net] $other $rest]
        } else {
            set ends [list [list $first $second $value]]
        }
        foreach end $ends {
            lassign $end a b c
            set pair [lsort [list $a $b]]
            if {[dict exists $added $pair]} {
                set c [expr {$c + [dict get $added $pair]}]
            }
            dict set added $pair $c
        }
    }

    set index 0
    set capacitors {}
    set written 0.0
    dict for {pair value} $added {
        if {$value != 0} {
            lappend capacitors [format "C%d %s %s %.6gf" $index {*}$pair $value]
            set written [expr {$written + $value}]
            incr index
        }
    }
    if {abs($written - $total) > 1e-6 * max(1.0, $total)} {
        error [format "regrouped capacitance %.3f fF differs from %.3f fF" $written $total]
    }
    set at [lsearch -regexp $kept {^\.ends}]
    if {$at < 0} {
        error "netlist $split has no .ends"
    }
    set handle [open $output w]
    puts $handle [join [concat [lrange $kept 0 [expr {$at - 1}]] $capacitors [lrange $kept $at end]] "\n"]
    close $handle
    ::magic_puts [format "extract_rc: %d capacitors, %.1f fF" $index $total]
}

# supplies carry no resistance, since their guard rings and taps would add
# about 50,000 resistors and move Gm by about 1 %
set NORES {vdd vss}
set TOLERANCE 10

proc extract_rc {} {
    set cell [setting CELL]
    set gds [file normalize [setting GDS]]
    set output [file normalize [setting OUTPUT]]
    set nores $::NORES
    set ports [setting PORTS none]

    file delete -force $output
    if {![file isfile $gds]} {
        error "no GDS at $gds"
    }
    file mkdir [file dirname $output]
    set ::work [file join [file dirname $output] ".${cell}_rc.[pid]"]
    file delete -force $::work
    file mkdir $::work
    set partial [file join $::work "${cell}.spice"]

    # read and flatten
    read_cell $gds $cell
    flatten ${cell}_rc_flat
    load ${cell}_rc_flat
    cellname delete $cell
    cellname rename ${cell}_rc_flat $cell
    select top cell
    checkpoint "flatten"

    # port order
    set found {}
    for {set index [port first]} {$index ne "" && $index >= 0} {set index [port $index next]} {
        lappend found [port $index name]
    }
    if {[llength $found] == 0} {
        error "$cell has no ports"
    }
    if {$ports ne "none"} {
        if {[lsort $ports] ne [lsort $found]} {
            error "$cell has ports {$found}, not {$ports}"
        }
        set index 0
        foreach name $ports {
            port $name index [incr index]
        }
        set found $ports
    }

    # capacitance, then resistance on all nets but the supplies
    extract path $::work
    extract do capacitance
    extract do coupling
    extract no resistance
    extract no length
    extract all
    checkpoint "extract"
    extresist tolerance $::TOLERANCE
    extresist ignore none
    foreach net $nores {
        extresist ignore $net
    }
    extresist all
    checkpoint "extresist"
    if {![file isfile [file join $::work "${cell}.res.ext"]]} {
        error "extresist wrote no ${cell}.res.ext"
    }

    # netlists with and without the resistor networks
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice extresist off
    ext2spice -p $::work -o [file join $::work lumped.spice] $cell
    ext2spice extresist on
    ext2spice -p $::work -o [file join $::work split.spice] $cell
    checkpoint "ext2spice"

    regroup_capacitance [file join $::work lumped.spice] [file join $::work split.spice] \
        [file join $::work "${cell}.res.ext"] $partial

    # the netlist must be whole before it replaces the output
    set handle [open $partial]
    set text [read $handle]
    close $handle
    set header [regexp -inline -line {^\.subckt .*$} $text]
    if {[string trim [lindex $header 0]] ne ".subckt $cell [join $found]"} {
        error "netlist starts with \"[lindex $header 0]\", not the port order {$found}"
    }
    if {![regexp -line {^\.ends} $text] || ![regexp -line {^X} $text]} {
        error "netlist $partial is incomplete"
    }
    set pattern "^R\\S*\\s+(\\S+\\s+)?([join $nores |])(\\.\\S*)?\\s"
    if {[regexp -nocase -line $pattern $text line]} {
        error "supply net has resistance: $line"
    }
    file rename -force $partial $output
    file delete -force $::work
    puts "extract_rc: wrote $output"
}

set ::work ""
finish extract_rc extract_rc ::work
