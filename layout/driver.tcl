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

# A vertical line from a device or a capacitor to the net's channel track,
# in Metal1 from devices and in Metal3 from capacitors.
proc lane {net x ly {layer m1}} {
    global lanes
    lappend lanes [list $net $x [local $ly] $layer]
}

# Diffusion under 0.3 um cannot hold a contact, so it widens to 0.3 um at
# both contacts and the gate moves 20 nm further off to keep its space.
proc edge {w} {
    expr {$w < 0.3 ? 0.38 : 0.36}
}

proc height {w l} {
    expr {$l + 2 * [edge $w]}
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
    set edge [edge $w]
    set pad [expr {max($w, 0.3)}]
    set x0 [expr {$cursor + 0.48}]
    set x1 [expr {$x0 + $pad}]
    set top [height $w $l]
    set gc [expr {$edge + $l / 2.0}]
    set xg [expr {$x0 - 0.35}]
    set xr [expr {$x1 + 0.38}]

    lrect $diff $x0 0 [expr {$x0 + $w}] $top
    lrect $diff $x0 0 $x1 0.30
    lrect $diff $x0 [expr {$top - 0.30}] $x1 $top
    lrect poly [expr {$x0 - 0.50}] $edge [expr {$x0 + $w + 0.18}] [expr {$edge + $l}]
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
    } elseif {$near eq $rail} {
        error "a device with its near side on the rail must have its far side there too"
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
        set most [expr {max($most, [height {*}[lrange $device 1 2]])}]
    }
    return $most
}

# A tie column from the channel edge up to the rail, for P+ in the well and
# N+ in the substrate that lie more than 20 um from the rail (LU.a, LU.b).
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

# A line of MIM capacitors over the row, bottom plates (Metal5) on the row's
# rail and tops (TopMetal1) on the driver nodes. Each top comes down at its
# tab through TopVia1 to Via3 onto a Metal3 lane to the node's track.
proc capacitors {caps via_ly mx} {
    global row
    set near [expr {$via_ly + 1.71}]
    foreach cap $caps {
        lassign $cap net size
        set far [expr {$near + $size}]
        set right [expr {$mx + $size}]
        lrect mimcap $mx $near $right $far
        lrect mimcc [expr {$mx + 0.2}] [expr {$near + 0.2}] [expr {$right - 0.2}] [expr {$far - 0.2}]
        lrect m6 [expr {$mx + 0.2}] [expr {$near + 0.2}] [expr {$right - 0.2}] [expr {$far - 0.2}]
        lrect m5 [expr {$mx - 0.6}] [expr {$near - 0.6}] [expr {$right + 0.6}] [expr {$far + 0.6}]
        set vx [expr {$mx + 1.02}]
        lrect m6 [expr {$vx - 0.82}] [expr {$near + 0.5}] [expr {$vx + 0.82}] [expr {$via_ly - 0.71}]
        stack $vx [local $via_ly] 3 6
        lane $net $vx $via_ly m3
        set mx [expr {$right + 2.0}]
    }

    # Plates joined along their near edges, and to the rail at the left end
    set strap [expr {$near - 0.6}]
    lrect m5 -1.5 $strap [expr {$mx - 1.4}] [expr {$strap + 1.0}]
    set stack_ly [expr {$strap + 0.5}]
    lrect m1 -1.3 [expr {$stack_ly - 0.3}] -0.7 [expr {[dict get $row rail_ly] + 0.7}]
    stack -1.0 [local $stack_ly] 1 5
    return $mx
}

# ---------------------------------------------------------------- devices
# type w l near gate far, HV group first, then the LV group past a gap that
# keeps every device wholly inside or outside the thick-oxide marker.
set pmos {
    {hvpfet 0.3  40   SLEEP  TRIP    VSTORE}
    {hvpfet 0.3  40   SLEEP  EN      VSTORE}
    {tie hvnsd hvnsc}
    {hvpfet 0.3  40   SLEEP  ARM     VSTORE}
    {hvpfet 0.3  10   SNAP   SLEEP   VSTORE}
    {hvpfet 0.3  4    HOLD   SNAP    VSTORE}
    {hvpfet 0.3  1    ARM    DET     VSTORE}
    {hvpfet 2    3    VSTORE STACK1  VSTORE}
    {hvpfet 2    3    VSTORE STACK2  VSTORE}
    {gap 1.5}
    {tie nsd nsc}
    {pfet   0.5  0.13 AWAKE  HOLD    VSTORE}
    {pfet   2    0.13 HOLD   ARM     VSTORE}
    {pfet   8    0.13 GATE   AWAKE   VSTORE}
    {pfet   1    0.5  SLEEP  ARM     VSTORE}
    {pfet   0.3  0.5  ARMB   ARM     VSTORE}
    {pfet   0.5  0.5  DET    BIAS_OK VSTORE}
    {tie nsd nsc}
    {pfet   1    10   TIMER  PBIAS   VSTORE}
    {pfet   0.15 10   TIMER  DET     VSTORE}
    {pfet   1    10   dp1    PBIAS   VSTORE}
    {pfet   1    10   dp2    PBIAS   dp1}
    {pfet   1    10   dp3    PBIAS   dp2}
    {pfet   1    10   DET    PBIAS   dp3}
}
set nmos {
    {hvnfet 0.3  10   SLEEP  TRIP    STACK1}
    {hvnfet 0.3  10   STACK1 EN      STACK2}
    {tie hvpsd hvpsc}
    {hvnfet 0.3  10   STACK2 ARM     VSS}
    {hvnfet 0.3  10   SNAP   SLEEP   VSS}
    {hvnfet 0.3  4    HOLD   SNAP    VSS}
    {hvnfet 0.2  40   DET    TIMER   VSS}
    {hvnfet 0.3  1    DET    ARM     VSS}
    {gap 1.5}
    {tie psd psc}
    {nfet   0.3  0.3  AWAKE  HOLD    VSS}
    {nfet   1    0.13 GATE   AWAKE   VSS}
    {nfet   0.5  0.5  SNAP   ARMB    VSS}
    {nfet   0.5  0.5  AWAKE  ARMB    VSS}
    {nfet   0.3  0.5  ARMB   ARM     VSS}
    {nfet   0.15 1    ARM    DET     VSS}
    {nfet   1    10   TIMER  RESET   tclr}
    {nfet   1    10   tclr   RESET   VSS}
}

# net and side of each MIM capacitor, in lines over the rows
set pmos_caps {{GATE 26}}
set nmos_near {{AWAKE 8} {HOLD 4} {DET 4} {ARM 4} {ARMB 4}}
set nmos_far  {{TIMER 18} {SLEEP 12} {SNAP 12}}

# ---------------------------------------------------------------- channel
# DET and PBIAS stand still through a wake, so their tracks keep HOLD apart
# from SNAP and AWAKE, whose coupling to it slowed the GATE fall.
set tracks {
    GATE SLEEP TRIP EN STACK1 STACK2 ARM BIAS_OK SNAP DET HOLD PBIAS AWAKE
    ARMB TIMER dp1 dp2 dp3 RESET tclr
}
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
rail -1.5 [expr {$pmos_right + 0.5}] nsd nsc
rect nwell -2.0 [local -1.0] [expr {$pmos_right + 1.0}] \
    [local [expr {[dict get $row rail_ly] + 1.1}]]
capacitors $pmos_caps 1.0 2.0

set row [dict create base $nmos_top sign -1 rail VSS \
    rail_ly [expr {[tallest [transistors $nmos]] + 1.0}]]
set cursor 0
draw_row $nmos
set nmos_right $cursor
# The near line starts 2 um further right, so that the far line's lanes pass
# between its tabs, and the far line's tabs keep the TopMetal1 space (1.64 um)
# from the near line's plates.
capacitors $nmos_near 1.0 4.0
set caps_right [capacitors $nmos_far 13.0 2.0]
rail -1.5 [expr {max($nmos_right, $caps_right, $pmos_right) + 0.5}] psd psc
set vss_rail_bottom [local [expr {[dict get $row rail_ly] + 0.8}]]

# ---------------------------------------------------------------- wiring
# Lanes must not meet unless they are one net and overlap, which is checked
# before drawing.
foreach first $lanes {
    foreach second $lanes {
        lassign $first net1 x1 y1 layer1
        lassign $second net2 x2 y2 layer2
        if {$layer1 ne $layer2 || abs($x1 - $x2) >= 0.45} continue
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
    lassign $item net x y layer
    set t [dict get $track_y $net]
    set toward [expr {$y > $t ? -1 : 1}]
    if {$layer eq "m1"} {
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$t + $toward * 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    } else {
        rect m3 [expr {$x - 0.15}] [expr {$y - $toward * 0.25}] [expr {$x + 0.15}] \
            [expr {$t + $toward * 0.15}]
        rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    }
    dict lappend reach $net $x
}
dict for {net xs} $reach {
    set t [dict get $track_y $net]
    rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$t - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$t + 0.15}]
}

# ---------------------------------------------------------------- ports
foreach net {TRIP EN BIAS_OK RESET PBIAS GATE AWAKE ARM} {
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
