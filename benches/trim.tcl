#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# trim.tcl  trim search at 27 C, then the trimmed ramp
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wake.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "trim: $name is not set"
        exit 2
    }
}
set workdir $env(SIGNOFF_DIR)
set row_temp $env(SIGNOFF_TEMP)

set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
if {![regexp -line {^\.temp\s} $header]} {
    puts stderr "trim: the header sets no .temp"
    exit 2
}

# ---------------------------------------------------------------- one ramp
# Charge to 0.9 V in 10 ms, 2 ms to settle, then 20 V/s, as the ramp bench.
# A search ramp stops at 1.3 V; a full ramp comes back down to 0.7 V for the
# release. The 5 us maximum step stays under the comparator's and driver's
# edges (ramp bench).
proc ramp {tag code temp full} {
    global workdir header root env
    set deck [file join $workdir $tag.sp]
    set data [file join $workdir $tag.txt]
    file delete -force $data
    set stop [expr {$full ? "62m" : "32m"}]
    set channel [open $deck w]
    puts $channel "* trim $tag, code $code, $temp C"
    puts $channel [regsub -line {^\.temp\s.*$} $header ".temp $temp"]
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root cells sourcewake.spice]"
    puts $channel ".include [file join $root benches fixtures.spice]"
    puts $channel "vsupply supply 0 PWL(0 0 10m 0.9 12m 0.9 32m 1.3 62m 0.7)"
    puts $channel "rsource supply vs 5"
    puts $channel "xdut vs 0 load en trim3 trim2 trim1 trim0 sourcewake"
    puts $channel "xpins vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=$code"
    puts $channel "xload load 0 electrode"
    # 5 us a step, and the guard holds each step to 20 uV on the comparator's
    # pair (LEFT less RIGHT), whose swing carries the wake's and the release's
    # regeneration
    puts $channel "xguard vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u"
    # and to 1 mV on TIMER less DET, where the arming latch snaps on the
    # pre-charge, as in the ramp bench
    puts $channel "xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m"
    puts $channel "xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m"
    puts $channel ".option method=gear reltol=1e-4"
    puts $channel ".save v(vs) v(xdut.gate)"
    puts $channel ".control"
    puts $channel "tran 10u $stop 0 5u"
    puts $channel "wrdata $data v(vs) v(xdut.gate)"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [file join $workdir $tag.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts stderr "trim: ngspice failed on $tag: $message"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*error} $text]} {
        puts stderr "trim: ngspice reported an error on $tag, see $log"
        exit 1
    }
    if {[catch {wake::levels [wake::read_table $data] 5e-3 $full} levels]} {
        puts stderr "trim: $tag: $levels"
        exit 1
    }
    return $levels
}

# ---------------------------------------------------------------- code at 27 C
set centre [dict get [ramp search_code8 8 27 0] vwake]
set code [wake::predict_code $centre 8]
set measured [list [list 8 $centre]]
if {$code != 8} {
    lappend measured [list $code [dict get [ramp search_code$code $code 27 0] vwake]]
}
set confirmed [lindex $measured end 1]
set next [wake::neighbour $code $confirmed]
if {$next ne "" && $next != 8} {
    lappend measured [list $next [dict get [ramp search_code$next $next 27 0] vwake]]
}
set chosen [wake::best_code $measured]

# ---------------------------------------------------------------- trimmed ramp
set final [ramp trimmed $chosen $row_temp 1]
puts "vwake_27c_v = $centre"
puts "trim_code = $chosen"
puts "vwake_v = [dict get $final vwake]"
puts "hyst_mv = [dict get $final hyst_mv]"
