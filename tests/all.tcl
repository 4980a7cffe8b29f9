# ------------------------------------------------------------------------------
# all.tcl  runs every Tcl test file and sums the counts
# ------------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    puts "no test files in $here"
    exit 1
}
foreach file $files {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no summary line, counted as failed"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
}
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
