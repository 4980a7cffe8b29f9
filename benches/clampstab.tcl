#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# clampstab.tcl  clamp loop margin on the whole macro
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts nodeset.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_IPH SIGNOFF_CSTORE} {
    if {![info exists env($name)]} {
        puts stderr "clampstab: $name is not set"
        exit 2
    }
}
set workdir $env(SIGNOFF_DIR)
set iph     $env(SIGNOFF_IPH)
set cstore  $env(SIGNOFF_CSTORE)

set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel

# ---------------------------------------------------------------- circuit
# The stack stays on storage as its source impedance, and a bench current
# beside it makes up the rest, so that the shunt sinks {iph}. A second macro
# held at 1.2 V, below the clamp's onset, gives the macro's own draw. The
# series test source sits between the store and the macro's storage pin.
# Settling charges storage to 1.2 V at 90 V/s through a switch that opens at
# 30 ms; the store is then 500 pF whatever the row's, since only the settled
# state is kept.
proc circuit {settle store feed} {
    global root env iph
    set control [expr {$settle ? "PWL(0 1 30m 1 30.01m 0)" : "DC 0"}]
    set copy [expr {$settle ? "PWL(0 0 13.3m 1.2)" : "DC 1.2"}]
    return [join [list \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include [file join $root cells sourcewake.spice]" \
        ".include [file join $root benches fixtures.spice]" \
        "vcopy    copy 0 $copy" \
        "xcopy    copy 0 copyload copyen ctrim3 ctrim2 ctrim1 ctrim0 sourcewake" \
        "xcpins   copy 0 copyen ctrim3 ctrim2 ctrim1 ctrim0 pins enable=0 code=8" \
        "xcload   copyload 0 electrode" \
        "vcharge  chargesource 0 PWL(0 0 13.3m 1.2)" \
        "scharge  chargesource vs charge 0 precharge" \
        "vcontrol charge 0 $control" \
        ".model   precharge sw vt=0.5 vh=0.1 ron=5 roff=1e15" \
        "xstack   stacktop 0 pvstack iph=$iph kpar=0.1" \
        "vstack   stacktop vs 0" \
        "ifeed    0 vs DC $feed" \
        "xstore   vs 0 store cvalue=$store" \
        "vtest    vm vs DC 0 AC 1" \
        "xdut     vm 0 load en trim3 trim2 trim1 trim0 sourcewake" \
        "xpins    vm 0 en trim3 trim2 trim1 trim0 pins enable=0 code=8" \
        "xload    load 0 electrode"] \n]
}

# Sidewall forward coefficient of the stack's well diodes (coldstart bench).
proc wells {} {
    set out {}
    foreach cell {1 2 3 4} {
        foreach model {doutcapcorner_mod doutcaparea_mod} {
            lappend out "altermod xstack.xcell$cell.xwell:$model fcs=0.95"
        }
    }
    return [join $out \n]
}

proc simulate {tag text} {
    global workdir
    set deck [file join $workdir $tag.sp]
    set log [file join $workdir $tag.log]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts stderr "clampstab: ngspice failed on $tag: $message"
        exit 1
    }
    set channel [open $log r]
    set output [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*error|no convergence|timestep too small|transient op} $output]} {
        puts stderr "clampstab: ngspice did not converge on $tag, see $log"
        exit 1
    }
    return $output
}

# ---------------------------------------------------------------- settled state
# 2 us a step and the guard on the comparator's pair; the output is kept at
# 10 ms points only, since only the last one is read.
set raw [file join $workdir settled.raw]
file delete -force $raw
simulate settle [join [list \
    "* clampstab settle, iph $iph" \
    $header \
    [circuit 1 500p "{$iph + 8n}"] \
    "xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u" \
    ".option method=gear interp" \
    ".control" \
    [wells] \
    "set filetype=ascii" \
    "tran 10m 80m 0 20u" \
    "write $raw" \
    ".endc" \
    ".end"] \n]

if {[catch {nodeset::last_voltages $raw} voltages]} {
    puts stderr "clampstab: $voltages"
    exit 1
}
foreach node [dict keys $voltages] {
    if {[string match xguard.* $node]} {
        dict unset voltages $node
    }
}

# ---------------------------------------------------------------- loop gain
# The first operating point takes the settling run's feed, so that it lies
# at the nodesets. The feed is then set from the draw and the stack current
# there and corrected four times by the shunt's error, so that the shunt
# sinks {iph} at the settled level. At the slow corner, cold, the NAND's
# stack nodes in the driver are held by femtoamps and still sit 0.36 V from
# their DC level at the end of the settling run, so Newton needs more than
# the default 100 iterations to reach the operating point from the nodesets.
set output [simulate loop [join [list \
    "* clampstab loop, iph $iph, store $cstore" \
    $header \
    [circuit 0 $cstore "{$iph + 8n}"] \
    [nodeset::lines $voltages] \
    ".option itl1=500" \
    ".param iph=$iph" \
    ".csparam iph={iph}" \
    ".control" \
    [wells] \
    "op" \
    "let feed = iph - i(vcopy) - i(vstack)" \
    "set feedtext = \"\$&feed\"" \
    "alter ifeed dc = \$feedtext" \
    "repeat 4" \
    "  op" \
    "  let feed = \$feedtext + iph + i(vtest) - i(vcopy)" \
    "  set feedtext = \"\$&feed\"" \
    "  alter ifeed dc = \$feedtext" \
    "end" \
    "op" \
    "let draw_na = -i(vcopy)*1e9" \
    "let shunt_na = (-i(vtest) + i(vcopy))*1e9" \
    "let stack_na = i(vstack)*1e9" \
    "let feed_na = \$feedtext*1e9" \
    "let vclamp = v(vs)" \
    "echo \"draw_na = \$&draw_na\"" \
    "echo \"shunt_na = \$&shunt_na\"" \
    "echo \"stack_na = \$&stack_na\"" \
    "echo \"feed_na = \$&feed_na\"" \
    "echo \"vclamp_v = \$&vclamp\"" \
    "ac dec 40 1m 10meg" \
    "let loop = -v(vs)/v(vm)" \
    "let gain = abs(loop)" \
    "let phase = cph(loop)*180/pi" \
    "meas ac fcross when gain=1 fall=1" \
    "meas ac phase_cross find phase at=\$&fcross" \
    "let margin = 180 + phase_cross" \
    "echo \"ugf_hz = \$&fcross\"" \
    "echo \"pm_deg = \$&margin\"" \
    ".endc" \
    ".end"] \n]]

foreach name {draw_na shunt_na stack_na feed_na vclamp_v ugf_hz pm_deg} {
    if {![regexp -line "^$name = (\\S+)\\s*$" $output -> value] || ![string is double -strict $value]} {
        puts stderr "clampstab: no figure $name in the loop run"
        exit 1
    }
    puts "$name = $value"
}
