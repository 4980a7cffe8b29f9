# ------------------------------------------------------------------------------
# nodeset.tcl  node voltages of a settled transient as nodesets
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide nodeset 1.0

namespace eval nodeset {}

# ---------------------------------------------------------------- ascii raw input
# Reads an ngspice ASCII raw file (set filetype=ascii; write) and returns a
# dict of node name to its voltage at the last point. Currents, the scale and
# the solver's own internal nodes (names holding '#') are left out.
proc nodeset::last_voltages {path} {
    if {![file readable $path]} {
        error "raw file $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set count ""
    set points ""
    set names {}
    set types {}
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            error "$path: flags '[string trim $flags]', expected real"
        }
        if {$line eq "Variables:"} {
            if {$count eq ""} {
                error "$path: variables listed before their count"
            }
            for {set k 0} {$k < $count} {incr k} {
                set fields [regexp -all -inline {\S+} [lindex $lines $index]]
                incr index
                if {[llength $fields] < 3 || [lindex $fields 0] != $k} {
                    error "$path: variable line [expr {$index}] is garbled"
                }
                lappend names [lindex $fields 1]
                lappend types [lindex $fields 2]
            }
            continue
        }
        if {$line eq "Values:"} break
    }
    if {$count eq "" || $points eq "" || ![llength $names]} {
        error "$path: no variable table"
    }
    if {$points < 1} {
        error "$path: no points"
    }

    # values: each point is its index and the scale, then one value a line
    set values {}
    while {$index < $total} {
        set line [string trim [lindex $lines $index]]
        incr index
        if {$line eq ""} continue
        foreach field [regexp -all -inline {\S+} $line] {
            lappend values $field
        }
    }
    set width [expr {$count + 1}]
    if {[llength $values] != $points * $width} {
        error "$path: [llength $values] values for $points points of $count variables"
    }
    set last [lrange $values end-[expr {$count - 1}] end]
    if {[lindex $values end-$count] != $points - 1} {
        error "$path: the last point is not numbered [expr {$points - 1}]"
    }

    set result [dict create]
    foreach name $names type $types value $last {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
        if {$type ne "voltage" || [string first # $name] >= 0} continue
        if {[regexp {^v\((.+)\)$} $name -> node]} {
            set name $node
        }
        dict set result $name $value
    }
    if {![dict size $result]} {
        error "$path: no node voltages"
    }
    return $result
}

# ---------------------------------------------------------------- deck lines
proc nodeset::lines {voltages} {
    set out {}
    dict for {node value} $voltages {
        lappend out ".nodeset v($node)=$value"
    }
    return [join $out \n]
}
