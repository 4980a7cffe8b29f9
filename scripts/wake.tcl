# ------------------------------------------------------------------------------
# wake.tcl  wake and release levels, trim code choice
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide wake 1.0

namespace eval wake {
    variable step_v   0.015
    variable target_v 1.10
    variable code_min 0
    variable code_max 15
}

# ---------------------------------------------------------------- waveform input
# ngspice wrdata writes one row a time point, each vector as a time-value
# pair. Returns a dict of lists: time, storage, gate.
proc wake::read_table {path} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set time {}
    set storage {}
    set gate {}
    set row 0
    foreach line [split $text \n] {
        incr row
        set line [string trim $line]
        if {$line eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "$path line $row: expected 4 columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $row: '$field' is not a number"
            }
        }
        lassign $fields t1 vs t2 vg
        if {$t1 != $t2} {
            error "$path line $row: the two time columns differ"
        }
        if {[llength $time] && $t1 < [lindex $time end]} {
            error "$path line $row: time runs backwards"
        }
        lappend time $t1
        lappend storage $vs
        lappend gate $vg
    }
    if {[llength $time] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    return [dict create time $time storage $storage gate $gate]
}

# ---------------------------------------------------------------- crossings
# First time after 'from' at which gate crosses share x storage in the given
# direction (fall: from above to below). Returns {time storage} by linear
# interpolation, or an empty list when there is no such crossing.
proc wake::first_crossing {table share direction {from 0.0}} {
    if {$direction ni {fall rise}} {
        error "direction must be fall or rise, not '$direction'"
    }
    set time [dict get $table time]
    set storage [dict get $table storage]
    set gate [dict get $table gate]
    set previous ""
    for {set i 0} {$i < [llength $time]} {incr i} {
        set t [lindex $time $i]
        set margin [expr {[lindex $gate $i] - $share * [lindex $storage $i]}]
        if {$t < $from} {
            set previous ""
            continue
        }
        if {$previous ne ""} {
            lassign $previous t0 m0 v0
            set crossed [expr {$direction eq "fall" ? ($m0 > 0 && $margin <= 0)
                                                    : ($m0 < 0 && $margin >= 0)}]
            if {$crossed} {
                set weight [expr {$m0 == $margin ? 1.0 : $m0 / ($m0 - $margin)}]
                set v1 [lindex $storage $i]
                return [list [expr {$t0 + $weight * ($t - $t0)}] \
                             [expr {$v0 + $weight * ($v1 - $v0)}]]
            }
        }
        set previous [list $t $margin [lindex $storage $i]]
    }
    return {}
}

# Wake where GATE first falls below 90% of storage, release where it first
# rises above 10% of storage after that. Missing edges are errors.
proc wake::levels {table {from 0.0} {need_release 1}} {
    set wake [first_crossing $table 0.9 fall $from]
    if {![llength $wake]} {
        error "no wake: GATE never fell below 90% of storage"
    }
    set result [dict create twake [lindex $wake 0] vwake [lindex $wake 1]]
    if {$need_release} {
        set release [first_crossing $table 0.1 rise [lindex $wake 0]]
        if {![llength $release]} {
            error "no release: GATE never rose above 10% of storage after the wake"
        }
        dict set result trelease [lindex $release 0]
        dict set result vrelease [lindex $release 1]
        dict set result hyst_mv [expr {1000.0 * ([lindex $wake 1] - [lindex $release 1])}]
    }
    return $result
}

# ---------------------------------------------------------------- trim code
# One code raises the threshold by step_v, so the code that brings a wake
# measured at 'code' nearest the target is predicted by rounding.
proc wake::predict_code {vwake {code 8}} {
    variable step_v
    variable target_v
    variable code_min
    variable code_max
    if {![string is double -strict $vwake]} {
        error "wake level '$vwake' is not a number"
    }
    set predicted [expr {$code + round(($target_v - $vwake) / $step_v)}]
    return [expr {max($code_min, min($code_max, $predicted))}]
}

# Neighbour worth a confirming ramp: none when the wake lies within half a
# step of the target, else the next code towards the target.
proc wake::neighbour {code vwake} {
    variable step_v
    variable target_v
    variable code_min
    variable code_max
    set error_v [expr {$vwake - $target_v}]
    if {abs($error_v) <= $step_v / 2.0} {
        return {}
    }
    set next [expr {$error_v > 0 ? $code - 1 : $code + 1}]
    if {$next < $code_min || $next > $code_max} {
        return {}
    }
    return $next
}

# Of measured {code vwake} pairs, the code whose wake lies nearest the target.
# A tie keeps the first pair given.
proc wake::best_code {pairs} {
    variable target_v
    if {![llength $pairs]} {
        error "no measured codes to choose from"
    }
    set best ""
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "measured pair '$pair' is not a code and a level"
        }
        lassign $pair code vwake
        if {![string is integer -strict $code] || ![string is double -strict $vwake]} {
            error "measured pair '$pair' is not a code and a level"
        }
        set distance [expr {abs($vwake - $target_v)}]
        if {$best eq "" || $distance < [lindex $best 2]} {
            set best [list $code $vwake $distance]
        }
    }
    return [lindex $best 0]
}
