# ------------------------------------------------------------------------------
# model.test  tests of the model's parameter fits and edges
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts model.tcl]

set cases [file join [file dirname [info script]] cases]

# within a thousandth of the expected value, which a factor of 2 or a swapped
# sign misses by far
proc near {value expected} {
    expr {abs($value - $expected) <= 1e-3 * abs($expected)}
}

# ---------------------------------------------------------------- synthetic comparator run
# Storage 1.1 V, VREF 0.55 V. HALF rises from 0.50 to 0.60 V in 0.1 mV steps
# with AWAKE low, AWAKE rises, then HALF falls back to 0.40 V. TRIP rises
# at VREF + up and falls at VREF + down, over one step as a real edge would.
proc comparator_file {up down {fall 1}} {
    set path [makeFile {} comparator_[string map {. _ - m} "$up$down$fall"].txt]
    set channel [open $path w]
    set t 0.0
    set trip 0
    set halves {}
    for {set step 0} {$step <= 1000} {incr step} {lappend halves [list [expr {0.5 + $step * 1e-4}] 0]}
    for {set step 0} {$step <= 2000} {incr step} {lappend halves [list [expr {0.6 - $step * 1e-4}] 1.1]}
    foreach pair $halves {
        lassign $pair half awake
        if {!$trip && $awake == 0 && $half >= 0.55 + $up} {set trip 1}
        if {$fall && $trip && $awake > 0 && $half <= 0.55 + $down} {set trip 0}
        puts $channel [format "%.6e 1.1 %.6e %.6f %.6e 0.55 %.6e %.1f %.6e %.1f" \
            $t $t $half $t $t $awake $t [expr {1.1 * $trip}]]
        set t [expr {$t + 1e-5}]
    }
    close $channel
    return $path
}

proc comparator_table {up down {fall 1}} {
    model::read_columns [comparator_file $up $down $fall] {store half vref awake trip}
}

test trip-1 {trip points of a known comparator, signs kept} -body {
    set trips [model::trip_points [comparator_table 0.005 -0.095]]
    list [expr {abs([dict get $trips trip_up_v] - 0.005) < 2e-4}] \
         [expr {abs([dict get $trips trip_down_v] + 0.095) < 2e-4}]
} -result {1 1}

test trip-2 {a negative rising trip and a smaller hysteresis} -body {
    set trips [model::trip_points [comparator_table -0.012 -0.060]]
    list [expr {abs([dict get $trips trip_up_v] + 0.012) < 2e-4}] \
         [expr {abs([dict get $trips trip_down_v] + 0.060) < 2e-4}]
} -result {1 1}

test trip-3 {a comparator that never releases fails} -body {
    model::trip_points [comparator_table 0.005 -0.095 0]
} -returnCodes error -result {TRIP never fell while AWAKE was high}

test crossing-1 {rise and fall against a share of a column} -body {
    set table [comparator_table 0.005 -0.095]
    set up [model::crossing $table trip store 0.5 rise]
    set down [model::crossing $table trip store 0.5 fall]
    list [expr {abs([dict get $up half] - 0.555) < 2e-4}] \
         [expr {abs([dict get $down half] - 0.455) < 2e-4}]
} -result {1 1}

test crossing-2 {a constant level and a start time} -body {
    set table [comparator_table 0.005 -0.095]
    set first [model::crossing $table half "" 0.58 rise]
    set later [model::crossing $table half "" 0.58 rise 0.012]
    list [expr {abs([dict get $first time] - 8e-3) < 1e-7}] [dict size $later]
} -result {1 0}

test crossing-3 {a bad direction fails} -body {
    model::crossing [comparator_table 0.005 -0.095] trip store 0.5 up
} -returnCodes error -match glob -result {direction must be*}

test crossing-4 {an unknown column fails} -body {
    model::crossing [comparator_table 0.005 -0.095] gate store 0.5 rise
} -returnCodes error -result {no column gate}

# ---------------------------------------------------------------- threshold
test threshold-1 {storage levels from VREF, ratio and trip points} -body {
    set levels [model::threshold 0.55 0.5 0.5 0.005 -0.095]
    list [near [dict get $levels vwake] 1.11] [near [dict get $levels vrelease] 0.91] \
         [near [dict get $levels hyst] 0.2]
} -result {1 1 1}

test threshold-2 {each level takes its own ratio} -body {
    set levels [model::threshold 0.55 0.51 0.49 0.0 -0.1]
    list [near [dict get $levels vwake] [expr {0.55 / 0.51}]] \
         [near [dict get $levels vrelease] [expr {0.45 / 0.49}]]
} -result {1 1}

test threshold-3 {a ratio of zero fails} -body {
    model::threshold 0.55 0 0.5 0.005 -0.095
} -returnCodes error -match glob -result {*ratio must be positive}

test threshold-4 {a garbled figure fails} -body {
    model::threshold 0.55 0.5 0.5 5m -0.095
} -returnCodes error -result {'5m' is not a number}

# ---------------------------------------------------------------- fits
test exponential-1 {a known temperature slope in either order} -body {
    set rising [expr {1e-9 * exp(0.05 * 70)}]
    set forward [model::exponential [list {0 1e-9} [list 70 $rising]]]
    set backward [model::exponential [list [list 70 $rising] {0 1e-9}]]
    list [lindex $forward 0] [near [lindex $forward 1] 1e-9] [near [lindex $forward 2] 0.05] \
         [expr {$forward eq $backward}]
} -result {0 1 1 1}

test exponential-2 {a falling value keeps its negative slope} -body {
    set fit [model::exponential {{0 4e-9} {70 1e-9}}]
    near [lindex $fit 2] [expr {log(0.25) / 70}]
} -result 1

test exponential-3 {a value of zero fails} -body {
    model::exponential {{0 0} {70 1e-9}}
} -returnCodes error -match glob -result {*positive values only}

test exponential-4 {two points at one temperature fail} -body {
    model::exponential {{27 1e-9} {27 2e-9}}
} -returnCodes error -match glob -result {the two points share*}

test exponential-5 {one point or a garbled one fails} -body {
    list [catch {model::exponential {{0 1e-9}}} one] $one \
         [catch {model::exponential {{0 1e-9} {70 l.5e-9}}} garbled] $garbled
} -result {1 {a fit takes two points, not 1} 1 {point '70 l.5e-9' is not two numbers}}

test power-1 {a known exponent in either order, referred to the higher storage} -body {
    set forward [model::power {{0.9 4.5e-9} {1.2 8e-9}}]
    set backward [model::power {{1.2 8e-9} {0.9 4.5e-9}}]
    list [lindex $forward 0] [near [lindex $forward 1] 8e-9] [near [lindex $forward 2] 2.0] \
         [expr {$forward eq $backward}]
} -result {1.2 1 1 1}

test power-2 {a negative draw fails} -body {
    model::power {{0.9 -1e-9} {1.2 8e-9}}
} -returnCodes error -match glob -result {*positive values only}

test resistance-1 {drop over current} -body {
    near [model::resistance 0.0386 1e-3] 38.6
} -result 1

test resistance-2 {a reversed current or a garbled drop fails} -body {
    list [catch {model::resistance 0.0386 -1e-3}] [catch {model::resistance 38.6m 1e-3}]
} -result {1 1}

# ---------------------------------------------------------------- wake error
test error-1 {the difference in either order} -body {
    list [near [model::error_mv 1.115 1.100] 15.0] [near [model::error_mv 1.100 1.115] 15.0]
} -result {1 1}

test error-2 {a garbled level fails} -body {
    model::error_mv 1.1x 1.100
} -returnCodes error -match glob -result {*not a number}

# ---------------------------------------------------------------- model card
test card-1 {one parameter a line, in the order given} -body {
    model::card behaviour [dict create vwake 1.1103 ron 38.647]
} -result ".model behaviour sourcewake\n+ vwake      = 1.1103\n+ ron        = 38.647"

test card-2 {a garbled parameter fails} -body {
    model::card behaviour [dict create vwake 1.1103 ron 38,6]
} -returnCodes error -match glob -result {parameter ron*}

test card-3 {a parameter that is not a number fails} -body {
    model::card behaviour [dict create vwake 1.1103 ron NaN]
} -returnCodes error -match glob -result {*Not a Number}

# ---------------------------------------------------------------- bad input
test figures-1 {printed figures are read by name} -body {
    model::read_figures "vref_wake_v = 0.55011\nratio_wake = 0.5\n" {ratio_wake vref_wake_v}
} -result {ratio_wake 0.5 vref_wake_v 0.55011}

test figures-2 {a missing or garbled figure fails} -body {
    list [catch {model::read_figures "ratio_wake = 0.5\n" {ratio_release}} missing] $missing \
         [catch {model::read_figures "ratio_wake = 0.5x\n" {ratio_wake}} garbled] $garbled
} -result {1 {figure ratio_release is missing} 1 {figure ratio_wake is '0.5x', not a number}}

test columns-1 {a missing file fails} -body {
    model::read_columns [file join $cases no_such_wave.txt] {store gate}
} -returnCodes error -match glob -result {*missing*}

test columns-2 {a garbled number fails} -body {
    model::read_columns [file join $cases garbled_wave.txt] {store gate}
} -returnCodes error -match glob -result {*is not a number*}

test columns-3 {a short row fails} -body {
    model::read_columns [file join $cases short_row_wave.txt] {store gate}
} -returnCodes error -match glob -result {*expected 4 columns*}

test columns-4 {too few names for the columns fail} -body {
    model::read_columns [comparator_file 0.005 -0.095] {store half vref awake}
} -returnCodes error -match glob -result {*expected 8 columns, found 10}

test columns-5 {an empty file fails} -body {
    model::read_columns [makeFile {} empty_columns.txt] {store}
} -returnCodes error -match glob -result {*fewer than two points*}

cleanupTests
