# ------------------------------------------------------------------------------
# model.tcl  model parameters from block figures, edges
# ------------------------------------------------------------------------------

package require Tcl 8.6
package provide model 1.0

namespace eval model {}

# ---------------------------------------------------------------- printed figures
# ngspice echoes figures as 'name = value'. Returns a dict of the names asked
# for; a missing or unreadable one is an error.
proc model::read_figures {text names} {
    set figures [dict create]
    foreach name $names {
        if {![regexp {^\w+$} $name]} {
            error "'$name' is no figure name"
        }
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text -> value]} {
            error "figure $name is missing"
        }
        if {![string is double -strict $value]} {
            error "figure $name is '$value', not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# ---------------------------------------------------------------- waveform input
# ngspice wrdata writes one row a time point, each vector as a time-value
# pair. Returns a dict of lists keyed by time and the given names.
proc model::read_columns {path names} {
    if {![file readable $path]} {
        error "waveform file $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set table [dict create time {}]
    foreach name $names {
        dict set table $name {}
    }
    set expected [expr {2 * [llength $names]}]
    set row 0
    set last ""
    foreach line [split $text \n] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        if {[llength $fields] != $expected} {
            error "$path line $row: expected $expected columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path line $row: '$field' is not a number"
            }
        }
        set t [lindex $fields 0]
        foreach {time value} $fields name $names {
            if {$time != $t} {
                error "$path line $row: the time columns differ"
            }
            dict lappend table $name $value
        }
        if {$last ne "" && $t < $last} {
            error "$path line $row: time runs backwards"
        }
        dict lappend table time $t
        set last $t
    }
    if {[llength [dict get $table time]] < 2} {
        error "waveform file $path holds fewer than two points"
    }
    return $table
}

# ---------------------------------------------------------------- edges
# First point after 'from' at which signal crosses share x reference in the
# given direction (rise: from below to above). A reference of "" is a
# constant 1. Returns every column of the table interpolated there, or an
# empty dict when there is no such crossing.
proc model::crossing {table signal reference share direction {from 0.0}} {
    if {$direction ni {rise fall}} {
        error "direction must be rise or fall, not '$direction'"
    }
    foreach name [list $signal $reference] {
        if {$name ne "" && ![dict exists $table $name]} {
            error "no column $name"
        }
    }
    set time [dict get $table time]
    set values [dict get $table $signal]
    set references [expr {$reference eq "" ? {} : [dict get $table $reference]}]
    set previous ""
    for {set i 0} {$i < [llength $time]} {incr i} {
        if {[lindex $time $i] < $from} continue
        set level [expr {$reference eq "" ? $share : $share * [lindex $references $i]}]
        set margin [expr {[lindex $values $i] - $level}]
        if {$previous ne ""} {
            set crossed [expr {$direction eq "rise" ? ($previous < 0 && $margin >= 0)
                                                    : ($previous > 0 && $margin <= 0)}]
            if {$crossed} {
                set weight [expr {$previous / ($previous - $margin)}]
                set point [dict create]
                dict for {name column} $table {
                    set a [lindex $column [expr {$i - 1}]]
                    set b [lindex $column $i]
                    dict set point $name [expr {$a + $weight * ($b - $a)}]
                }
                return $point
            }
        }
        set previous $margin
    }
    return {}
}

# Comparator trip points, HALF less VREF where TRIP crosses half of storage:
# rising while AWAKE is low, then falling after AWAKE has risen. Columns
# store, half, vref, awake, trip.
proc model::trip_points {table} {
    set up [crossing $table trip store 0.5 rise]
    if {![dict size $up]} {
        error "TRIP never rose"
    }
    set awake [crossing $table awake store 0.5 rise [dict get $up time]]
    if {![dict size $awake]} {
        error "AWAKE never rose after the rising trip"
    }
    set down [crossing $table trip store 0.5 fall [dict get $awake time]]
    if {![dict size $down]} {
        error "TRIP never fell while AWAKE was high"
    }
    return [dict create \
        trip_up_v   [expr {[dict get $up half] - [dict get $up vref]}] \
        trip_down_v [expr {[dict get $down half] - [dict get $down vref]}]]
}

# ---------------------------------------------------------------- threshold
# The comparator trips where HALF, a share 'ratio' of storage, stands its
# trip offset above VREF, so storage = (VREF + offset) / ratio. The ratio is
# taken at each level separately since the divider's arms sag differently.
proc model::threshold {vref ratio_wake ratio_release trip_up trip_down} {
    foreach value [list $vref $ratio_wake $ratio_release $trip_up $trip_down] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$ratio_wake <= 0 || $ratio_release <= 0} {
        error "a divider ratio must be positive"
    }
    set wake [expr {($vref + $trip_up) / $ratio_wake}]
    set release [expr {($vref + $trip_down) / $ratio_release}]
    return [dict create vwake $wake vrelease $release hyst [expr {$wake - $release}]]
}

# ---------------------------------------------------------------- fits
# y = y0 exp(k (x - x0)) through two points {x y}, in either order, with x0
# the first x of the sorted pair. Returns {x0 y0 k}.
proc model::exponential {points} {
    set pair [check_points $points]
    lassign $pair first second
    lassign $first x0 y0
    lassign $second x1 y1
    if {$y0 <= 0 || $y1 <= 0} {
        error "an exponential takes positive values only"
    }
    return [list $x0 $y0 [expr {log($y1 / $y0) / ($x1 - $x0)}]]
}

# y = y0 (x / x0)^n through two points {x y}, in either order. Returns
# {x0 y0 n} with x0 the higher x.
proc model::power {points} {
    set pair [check_points $points]
    lassign $pair second first
    lassign $first x0 y0
    lassign $second x1 y1
    if {$x0 <= 0 || $x1 <= 0 || $y0 <= 0 || $y1 <= 0} {
        error "a power law takes positive values only"
    }
    return [list $x0 $y0 [expr {log($y1 / $y0) / log($x1 / $x0)}]]
}

# Two numeric points with distinct x, sorted by x
proc model::check_points {points} {
    if {[llength $points] != 2} {
        error "a fit takes two points, not [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2
            || ![string is double -strict [lindex $point 0]]
            || ![string is double -strict [lindex $point 1]]} {
            error "point '$point' is not two numbers"
        }
    }
    set pair [lsort -real -index 0 $points]
    if {[lindex $pair 0 0] == [lindex $pair 1 0]} {
        error "the two points share x = [lindex $pair 0 0]"
    }
    return $pair
}

# Resistance of a drop carrying a current; both must be positive.
proc model::resistance {drop current} {
    foreach value [list $drop $current] {
        if {![string is double -strict $value]} {
            error "'$value' is not a number"
        }
    }
    if {$drop <= 0 || $current <= 0} {
        error "drop $drop V and current $current A do not make a resistance"
    }
    return [expr {double($drop) / $current}]
}

# ---------------------------------------------------------------- model instance
# The .model card of the compiled model, one parameter a line, in the order
# given.
proc model::card {name parameters} {
    set lines [list ".model $name sourcewake"]
    dict for {key value} $parameters {
        if {![string is double -strict $value]} {
            error "parameter $key is '$value', not a number"
        }
        lappend lines [format "+ %-10s = %.6g" $key $value]
    }
    return [join $lines \n]
}

# Difference of two wake levels in mV, either side
proc model::error_mv {model transistors} {
    foreach value [list $model $transistors] {
        if {![string is double -strict $value]} {
            error "wake level '$value' is not a number"
        }
    }
    return [expr {1000.0 * abs($model - $transistors)}]
}
