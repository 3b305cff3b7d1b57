proc setting {name {default ""}} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    if {$default eq ""} {
        error "$name is not set"
    }
    return $default
}

# magic reports its errors through puts on stderr without raising them, so
# they are collected here and any that is not a warning fails the run
set ::complaints {}
rename ::puts ::magic_puts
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
    uplevel 1 [linsert $args 0 ::magic_puts]
}

proc checkpoint {step} {
    if {[llength $::complaints] > 0} {
        error "magic reported during $step: [join $::complaints {; }]"
    }
}

proc read_cell {gds cell} {
    drc off
    gds read $gds
    checkpoint "gds read"
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    select top cell
}

# a failed step leaves neither its scratch nor its output
proc finish {label step scratch} {
    if {[catch $step message]} {
        puts stderr "$label: $message"
        if {[set $scratch] ne ""} {
            file delete -force [set $scratch]
        }
        catch {file delete -force [file normalize $::env(OUTPUT)]}
        exit 1
    }
    exit 0
}
