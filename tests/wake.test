# ------------------------------------------------------------------------------
# wake.test  tests of the wake, release and trim code procedures
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts wake.tcl]

set cases [file join [file dirname [info script]] cases]

# within 2 mV, which a factor of 2 or a swapped edge misses by far
proc near {value expected} {
    expr {abs($value - $expected) < 0.002}
}

# ---------------------------------------------------------------- synthetic ramp
# Storage 0.9 V up to 1.3 V and down to 0.7 V in 1 mV steps. GATE follows
# storage, is low from the wake level on the way up to the release level on
# the way down, and moves over one step as a real edge would.
proc ramp_file {vwake vrelease} {
    set path [makeFile {} ramp_[string map {. _} $vwake]_[string map {. _} $vrelease].txt]
    set channel [open $path w]
    set awake 0
    set t 0.0
    set levels {}
    for {set mv 900} {$mv <= 1300} {incr mv} {lappend levels [expr {$mv / 1000.0}]}
    for {set mv 1299} {$mv >= 700} {incr mv -1} {lappend levels [expr {$mv / 1000.0}]}
    set peak 0
    foreach v $levels {
        if {$v >= 1.3} {set peak 1}
        if {!$awake && !$peak && $v >= $vwake} {set awake 1}
        if {$awake && $peak && $v <= $vrelease} {set awake 0}
        set g [expr {$awake ? 0.0 : $v}]
        puts $channel [format "%.6e %.6f %.6e %.6f" $t $v $t $g]
        set t [expr {$t + 5e-5}]
    }
    close $channel
    return $path
}

test levels-1 {wake and release of a known ramp} -body {
    set levels [wake::levels [wake::read_table [ramp_file 1.10 0.90]]]
    list [near [dict get $levels vwake] 1.100] [near [dict get $levels vrelease] 0.900] \
         [expr {abs([dict get $levels hyst_mv] - 200.0) < 2.0}]
} -result {1 1 1}

test levels-2 {unequal hysteresis is measured, not assumed} -body {
    set levels [wake::levels [wake::read_table [ramp_file 1.05 0.87]]]
    list [near [dict get $levels vwake] 1.050] [expr {abs([dict get $levels hyst_mv] - 180.0) < 2.0}]
} -result {1 1}

test crossing-1 {a rising gate is no wake} -body {
    set table [wake::read_table [ramp_file 1.10 0.90]]
    set rise [wake::first_crossing $table 0.9 rise]
    set fall [wake::first_crossing $table 0.9 fall]
    list [near [lindex $fall 1] 1.100] [near [lindex $rise 1] 0.900]
} -result {1 1}

test crossing-2 {crossings before 'from' are passed over} -body {
    set table [wake::read_table [ramp_file 1.10 0.90]]
    lindex [wake::first_crossing $table 0.9 fall 0.1] 0
} -result {}

test crossing-3 {a bad direction fails} -body {
    wake::first_crossing [wake::read_table [ramp_file 1.10 0.90]] 0.9 down
} -returnCodes error -match glob -result {direction must be*}

# ---------------------------------------------------------------- bad input
test input-1 {a missing file fails} -body {
    wake::read_table [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*missing*}

test input-2 {a garbled number fails} -body {
    wake::read_table [file join $cases garbled_wave.txt]
} -returnCodes error -match glob -result {*is not a number*}

test input-3 {a short row fails} -body {
    wake::read_table [file join $cases short_row_wave.txt]
} -returnCodes error -match glob -result {*expected 4 columns*}

test input-4 {an empty file fails} -body {
    wake::read_table [makeFile {} empty_wave.txt]
} -returnCodes error -match glob -result {*fewer than two points*}

test input-5 {a ramp that never wakes fails} -body {
    wake::levels [wake::read_table [ramp_file 1.40 0.90]]
} -returnCodes error -match glob -result {no wake*}

# ---------------------------------------------------------------- code prediction
test predict-1 {centred part keeps code 8} -body {
    wake::predict_code 1.10
} -result 8

test predict-2 {high wake lowers the code by whole steps} -body {
    list [wake::predict_code 1.13] [wake::predict_code 1.16]
} -result {6 4}

test predict-3 {low wake raises the code} -body {
    wake::predict_code 1.07
} -result 10

test predict-4 {the code stays within 0 to 15} -body {
    list [wake::predict_code 1.25] [wake::predict_code 0.95]
} -result {0 15}

test predict-5 {prediction from another code} -body {
    wake::predict_code 1.115 5
} -result 4

test predict-6 {a garbled level fails} -body {
    wake::predict_code 1.1x
} -returnCodes error -match glob -result {*not a number*}

test neighbour-1 {neighbour only past half a step, towards the target} -body {
    list [wake::neighbour 7 1.109] [wake::neighbour 7 1.091] [wake::neighbour 7 1.104]
} -result {6 8 {}}

test best-1 {nearest wake wins in either order} -body {
    list [wake::best_code {{6 1.104} {7 1.089}}] [wake::best_code {{7 1.089} {6 1.104}}]
} -result {6 6}

test best-2 {a wake below the target can win too} -body {
    list [wake::best_code {{9 1.093} {10 1.108}}] [wake::best_code {{10 1.108} {9 1.093}}]
} -result {9 9}

test best-3 {no pairs fail} -body {
    wake::best_code {}
} -returnCodes error -match glob -result {no measured codes*}

test best-4 {a garbled pair fails} -body {
    wake::best_code {{6 1.104} {seven 1.1}}
} -returnCodes error -match glob -result {*not a code and a level*}

cleanupTests
