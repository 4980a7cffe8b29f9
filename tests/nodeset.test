# ------------------------------------------------------------------------------
# nodeset.test  tests of the settled-state reader
# ------------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts nodeset.tcl]

# ---------------------------------------------------------------- raw files
# Three points of four variables as ngspice writes them: the scale, two
# nodes (one inside a subcircuit) and a source current. The last point holds
# values unlike the earlier ones, so reading any other point shows.
proc raw_file {name points {flags real}} {
    set path [makeFile {} $name.raw]
    set channel [open $path w]
    puts $channel "Title: * test"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: $flags"
    puts $channel "No. Variables: 5"
    puts $channel "No. Points: [llength $points]"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    puts $channel "\t1\tv(vs)\tvoltage"
    puts $channel "\t2\tv(xdut.xcomp.left)\tvoltage"
    puts $channel "\t3\tv(xdut.xm1#dbody)\tvoltage"
    puts $channel "\t4\ti(vtest)\tcurrent"
    puts $channel "Values:"
    set index 0
    foreach point $points {
        puts $channel " $index\t[lindex $point 0]"
        foreach value [lrange $point 1 end] {
            puts $channel "\t$value"
        }
        puts $channel ""
        incr index
    }
    close $channel
    return $path
}

set good {
    {0.0  0.0   0.0   0.0  0.0}
    {1e-2 1.1   0.9   0.3  -2e-9}
    {2e-2 1.234 1.018 0.31 -5.5e-7}
}

test last-1 {last point of each node voltage} -body {
    set voltages [nodeset::last_voltages [raw_file good $good]]
    list [dict get $voltages vs] [dict get $voltages xdut.xcomp.left]
} -result {1.234 1.018}

test last-2 {currents and solver nodes are left out} -body {
    lsort [dict keys [nodeset::last_voltages [raw_file good2 $good]]]
} -result {vs xdut.xcomp.left}

test last-3 {one point is read as the last} -body {
    dict get [nodeset::last_voltages [raw_file single [list [lindex $good 2]]]] vs
} -result 1.234

test lines-1 {nodeset lines name each node} -body {
    nodeset::lines [dict create vs 1.234 xdut.xcomp.left 1.018]
} -result ".nodeset v(vs)=1.234\n.nodeset v(xdut.xcomp.left)=1.018"

test missing-1 {a missing file fails} -body {
    nodeset::last_voltages [file join [temporaryDirectory] none.raw]
} -returnCodes error -match glob -result {*missing*}

test garbled-1 {a short point fails} -body {
    set points [list [lindex $good 0] [lrange [lindex $good 1] 0 3]]
    nodeset::last_voltages [raw_file short $points]
} -returnCodes error -match glob -result {*values for 2 points*}

test garbled-2 {a value that is not a number fails} -body {
    set points [list [lindex $good 0] {1e-2 1.1 nan? 0.3 0.0}]
    nodeset::last_voltages [raw_file word $points]
} -returnCodes error -match glob -result {*not a number*}

test garbled-3 {complex data fails} -body {
    nodeset::last_voltages [raw_file complex $good complex]
} -returnCodes error -match glob -result {*expected real*}

test garbled-4 {a file with no variable table fails} -body {
    set path [makeFile "Title: * test\nValues:\n 0\t0.0\n" empty.raw]
    nodeset::last_voltages $path
} -returnCodes error -match glob -result {*no variable table*}

cleanupTests
