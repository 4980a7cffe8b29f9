# ------------------------------------------------------------------------------
# driver.tcl  wake driver rows, channel and MIM capacitors
# ------------------------------------------------------------------------------

units microns
snap internal
drc off
cellname rename (UNNAMED) driver

proc rect {layer x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# Stacked vias from metal "low" up to metal "high" with square pads between.
proc stack {x y low high} {
    for {set level $low} {$level < $high} {incr level} {
        if {$level > $low} {
            rect m$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
    for {set level $low} {$level < $high} {incr level} {
        set half [expr {$level == 5 ? 0.31 : 0.1}]
        rect via$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

proc pin {name layer x y} {
    box [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- rows
# Each row grows away from the channel: local y is measured from the row's
# channel edge, and sign gives the direction. Devices stand with their gate
# length along y, the near contact toward the channel and the far contact
# toward the rail.
set lanes {}

proc local {ly} {
    global row
    expr {[dict get $row base] + [dict get $row sign] * $ly}
}

proc lrect {layer x1 ly1 x2 ly2} {
    rect $layer $x1 [local $ly1] $x2 [local $ly2]
}

proc lane {net x ly} {
    global lanes
    lappend lanes [list $net $x [local $ly]]
}

proc device {type w l near gate far} {
    global row cursor
    set rail [dict get $row rail]
    set rail_ly [dict get $row rail_ly]
    switch $type {
        pfet   {set diff pdiff;   set cont pdc}
        hvpfet {set diff hvpdiff; set cont hvpdc}
        nfet   {set diff ndiff;   set cont ndc}
        hvnfet {set diff hvndiff; set cont hvndc}
    }
    set x0 [expr {$cursor + 0.48}]
    set x1 [expr {$x0 + $w}]
    set top [expr {$l + 0.72}]
    set gc [expr {0.36 + $l / 2.0}]
    set xg [expr {$x0 - 0.35}]
    set xr [expr {$x1 + 0.38}]

    lrect $diff $x0 0 $x1 $top
    lrect poly [expr {$x0 - 0.50}] 0.36 [expr {$x1 + 0.18}] [expr {0.36 + $l}]
    lrect poly [expr {$x0 - 0.50}] [expr {$gc - 0.15}] [expr {$x0 - 0.20}] [expr {$gc + 0.15}]
    lrect pc [expr {$xg - 0.08}] [expr {$gc - 0.08}] [expr {$xg + 0.08}] [expr {$gc + 0.08}]
    lrect m1 [expr {$xg - 0.13}] [expr {$gc - 0.13}] [expr {$xg + 0.13}] [expr {$gc + 0.13}]
    lrect $cont [expr {$x0 + 0.07}] 0.07 [expr {$x1 - 0.07}] 0.23
    lrect $cont [expr {$x0 + 0.07}] [expr {$top - 0.23}] [expr {$x1 - 0.07}] [expr {$top - 0.07}]
    lrect m1 $x0 0.02 $x1 0.28
    lrect m1 $x0 [expr {$top - 0.28}] $x1 [expr {$top - 0.02}]

    if {$near eq $rail} {
        lrect m1 $x1 0.02 [expr {$xr + 0.13}] 0.28
        lrect m1 [expr {$xr - 0.13}] 0.02 [expr {$xr + 0.13}] [expr {$rail_ly + 0.1}]
    } else {
        lane $near [expr {($x0 + $x1) / 2}] 0.15
    }
    if {$gate eq $rail} {
        lrect m1 [expr {$xg - 0.13}] $gc [expr {$xg + 0.13}] [expr {$rail_ly + 0.1}]
    } else {
        lane $gate $xg $gc
    }
    if {$far eq $rail} {
        lrect m1 $x0 [expr {$top - 0.1}] $x1 [expr {$rail_ly + 0.1}]
    } else {
        lrect m1 $x1 [expr {$top - 0.28}] [expr {$xr + 0.13}] [expr {$top - 0.02}]
        lane $far $xr [expr {$top - 0.15}]
    }
    set cursor [expr {$xr + 0.38}]
}

# Rail over its tie strip
proc rail {x1 x2 tap tapc} {
    global row
    set ly [dict get $row rail_ly]
    lrect m1 $x1 $ly $x2 [expr {$ly + 0.8}]
    lrect $tap [expr {$x1 + 0.1}] [expr {$ly + 0.1}] [expr {$x2 - 0.1}] [expr {$ly + 0.7}]
    lrect $tapc [expr {$x1 + 0.2}] [expr {$ly + 0.32}] [expr {$x2 - 0.2}] [expr {$ly + 0.48}]
}

proc tallest {devices} {
    set most 0
    foreach device $devices {
        set most [expr {max($most, [lindex $device 2] + 0.72)}]
    }
    return $most
}

# A tie column from the channel edge up to the rail, for wells whose far rail
# lies more than 20 um from some of their P+ (LU.a). The NMOS row repeats the
# PMOS row's columns so that the lanes of both rows keep apart.
proc tie {tap tapc} {
    global row cursor
    set ly [expr {[dict get $row rail_ly] + 0.1}]
    set x [expr {$cursor + 0.3}]
    lrect $tap $x -0.3 [expr {$x + 0.5}] $ly
    lrect $tapc [expr {$x + 0.17}] -0.2 [expr {$x + 0.33}] [expr {$ly - 0.1}]
    lrect m1 $x -0.25 [expr {$x + 0.5}] $ly
    set cursor [expr {$x + 0.8}]
}

proc draw_row {devices} {
    global cursor
    foreach device $devices {
        switch [lindex $device 0] {
            gap     {set cursor [expr {$cursor + [lindex $device 1]}]}
            tie     {tie {*}[lrange $device 1 end]}
            default {device {*}$device}
        }
    }
}

proc transistors {devices} {
    lsearch -all -inline -regexp $devices {fet}
}

# ---------------------------------------------------------------- devices
# type w l near gate far, HV group first, then the LV group past a gap that
# keeps every device wholly inside or outside the thick-oxide marker.
set pmos {
    {hvpfet 0.3 40 SLEEP TRIP    VSTORE}
    {hvpfet 0.3 40 SLEEP EN      VSTORE}
    {tie hvnsd hvnsc}
    {hvpfet 0.3 40 SLEEP BIAS_OK VSTORE}
    {hvpfet 0.3 10 SNAP  SLEEP   VSTORE}
    {hvpfet 0.3 4  HOLD  SNAP    VSTORE}
    {hvpfet 2   3  VSTORE STACK1 VSTORE}
    {hvpfet 2   3  VSTORE STACK2 VSTORE}
    {gap 1.5}
    {tie nsd nsc}
    {pfet   0.5 0.13 AWAKE HOLD    VSTORE}
    {pfet   2   0.13 HOLD  BIAS_OK VSTORE}
    {pfet   8   0.13 GATE  AWAKE   VSTORE}
}
set nmos {
    {hvnfet 0.3 10 SLEEP  TRIP    STACK1}
    {hvnfet 0.3 10 STACK1 EN      STACK2}
    {tie hvpsd hvpsc}
    {hvnfet 0.3 10 STACK2 BIAS_OK VSS}
    {hvnfet 0.3 10 SNAP   SLEEP   VSS}
    {hvnfet 0.3 4  HOLD   SNAP    VSS}
    {gap 6.48}
    {gap 1.5}
    {tie psd psc}
    {nfet   0.3 0.3  AWAKE HOLD  VSS}
    {nfet   1   0.13 GATE  AWAKE VSS}
}

# ---------------------------------------------------------------- channel
set tracks {SLEEP TRIP EN BIAS_OK SNAP HOLD AWAKE GATE STACK1 STACK2}
set pitch  0.60
set nmos_top 0
set track_y [dict create]
set y [expr {$nmos_top + 1.2}]
foreach net [lreverse $tracks] {
    dict set track_y $net $y
    set y [expr {$y + $pitch}]
}
set pmos_base [expr {$y + 0.6}]

# ---------------------------------------------------------------- placement
set row [dict create base $pmos_base sign 1 rail VSTORE \
    rail_ly [expr {[tallest [transistors $pmos]] + 1.0}]]
set cursor 0
draw_row $pmos
set pmos_right $cursor
rail -0.5 [expr {$pmos_right + 0.5}] nsd nsc
rect nwell -1.0 [local -1.0] [expr {$pmos_right + 1.0}] \
    [local [expr {[dict get $row rail_ly] + 1.1}]]

set row [dict create base $nmos_top sign -1 rail VSS \
    rail_ly [expr {[tallest [transistors $nmos]] + 1.0}]]
set cursor 0
draw_row $nmos
set nmos_right $cursor
set vss_rail_bottom [local [expr {[dict get $row rail_ly] + 0.8}]]

# ---------------------------------------------------------------- capacitors
# The NAND's stack nodes carry thick-oxide gate capacitors in the PMOS row
# instead, since a MIM there leaves the DC solution singular.
# MIM tops (TopMetal1) are the driver nodes, bottoms (Metal5) are VSS. Each top
# comes down at its tab through TopVia1 to Via3 onto a Metal3 line that rises
# to the node's channel track.
set caps {
    {SLEEP 12} {SNAP 12} {HOLD 8} {AWAKE 8}
}
set via_y   [expr {$vss_rail_bottom - 1.0}]
set cap_top [expr {$via_y - 1.71}]
set mx 2.0
set risers [dict create]
foreach cap $caps {
    lassign $cap net size
    set my [expr {$cap_top - $size}]
    rect mimcap $mx $my [expr {$mx + $size}] $cap_top
    rect mimcc [expr {$mx + 0.2}] [expr {$my + 0.2}] \
        [expr {$mx + $size - 0.2}] [expr {$cap_top - 0.2}]
    rect m6 [expr {$mx + 0.2}] [expr {$my + 0.2}] \
        [expr {$mx + $size - 0.2}] [expr {$cap_top - 0.2}]
    rect m5 [expr {$mx - 0.6}] [expr {$my - 0.6}] \
        [expr {$mx + $size + 0.6}] [expr {$cap_top + 0.6}]
    set vx [expr {$mx + 1.02}]
    rect m6 [expr {$vx - 0.82}] [expr {$cap_top - 0.5}] [expr {$vx + 0.82}] [expr {$via_y + 0.71}]
    stack $vx $via_y 3 6
    dict set risers $net [list $vx $via_y]
    set mx [expr {$mx + $size + 2.0}]
}
set caps_right $mx

# Bottom plates joined along their tops, and to the VSS rail at the left end.
set strap_top [expr {$cap_top + 0.6}]
rect m5 -1.5 [expr {$strap_top - 1.0}] [expr {$caps_right - 1.4}] $strap_top
set stack_y [expr {$strap_top - 0.5}]
rect m1 -1.3 [expr {$stack_y - 0.3}] -0.7 [expr {$vss_rail_bottom + 0.1}]
stack -1.0 $stack_y 1 5

rail -1.5 [expr {max($nmos_right, $caps_right) + 0.5}] psd psc

# ---------------------------------------------------------------- wiring
# Lanes must not meet unless they are one net and overlap, which is checked
# before drawing.
foreach first $lanes {
    foreach second $lanes {
        lassign $first net1 x1 y1
        lassign $second net2 x2 y2
        if {abs($x1 - $x2) >= 0.45} continue
        if {$net1 eq $net2 && abs($x1 - $x2) < 0.2} continue
        set t1 [dict get $track_y $net1]
        set t2 [dict get $track_y $net2]
        if {min($y1, $t1) - 0.4 < max($y2, $t2) && min($y2, $t2) - 0.4 < max($y1, $t1)} {
            error "lanes $net1 at $x1 and $net2 at $x2 meet"
        }
    }
}

set reach [dict create]
foreach item $lanes {
    lassign $item net x y
    set t [dict get $track_y $net]
    set end [expr {$t + ($y > $t ? -0.15 : 0.15)}]
    rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $end
    rect via1 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    dict lappend reach $net $x
}
dict for {net point} $risers {
    lassign $point x y
    set t [dict get $track_y $net]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.25}] [expr {$x + 0.15}] [expr {$t + 0.15}]
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    dict lappend reach $net $x
}
dict for {net xs} $reach {
    set t [dict get $track_y $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$t - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$t + 0.15}]
}

# ---------------------------------------------------------------- ports
foreach net {TRIP EN BIAS_OK GATE AWAKE} {
    set x [tcl::mathfunc::min {*}[dict get $reach $net]]
    pin $net m2 [expr {$x - 0.05}] [dict get $track_y $net]
}
set row [dict create base $pmos_base sign 1]
pin VSTORE m1 0.5 [local [expr {[tallest [transistors $pmos]] + 1.4}]]
pin VSS m1 0.5 [expr {$vss_rail_bottom + 0.4}]

# ---------------------------------------------------------------- outputs
file mkdir build/layout
cd build/layout
select top cell
drc on
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    incr count [llength $boxes]
}
puts "driver magic drc = $count"

save driver
gds write driver.gds
quit -noprompt
