# ------------------------------------------------------------------------------
# comparator.tcl  comparator rows, release ladder and MIM capacitors
# ------------------------------------------------------------------------------

units microns
snap internal
drc off
cellname rename (UNNAMED) comparator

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
set lanes  {}
set risers {}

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
    set gc [expr {0.36 + min($l / 2.0, 0.3)}]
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
    } elseif {$gate eq $near} {
        # diode strap to the near contact
        lrect m1 [expr {$xg - 0.13}] 0.02 [expr {$xg + 0.13}] $gc
        lrect m1 [expr {$xg - 0.13}] 0.02 [expr {$x0 + 0.1}] 0.28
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

# A ladder element: a diode-connected PMOS, 1/6 um, in a well of its own
# tied to its source at the near end. The well is drawn at 2.5 um x 8 um,
# the size of the junction that the top level gives it, and wells of
# different nets keep 1.8 um apart (NW.b1).
proc element {source drain} {
    global row cursor
    set start $cursor
    device pfet 1 6 $source $drain $drain
    set x0 [expr {$start + 0.48}]
    set x1 [expr {$x0 + 1}]
    lrect nsd $x0 -0.72 $x1 -0.42
    lrect nsc [expr {$x0 + 0.07}] -0.65 [expr {$x1 - 0.07}] -0.49
    lrect m1 $x0 -0.77 $x1 0.28
    set middle [expr {($x0 + $x1) / 2}]
    lrect nwell [expr {$middle - 1.25}] -0.97 [expr {$middle + 1.25}] 7.03
    set cursor [expr {$start + 4.4}]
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

proc draw_row {devices} {
    global cursor
    foreach device $devices {
        switch [lindex $device 0] {
            gap     {set cursor [expr {$cursor + [lindex $device 1]}]}
            element {element {*}[lrange $device 1 end]}
            default {device {*}$device}
        }
    }
}

proc transistors {devices} {
    lsearch -all -inline -regexp $devices {fet}
}

# A device lying with its gate length along x, contacts at both ends
proc strip {diff cont x y w l} {
    rect $diff $x $y [expr {$x + $l + 0.72}] [expr {$y + $w}]
    rect poly [expr {$x + 0.36}] [expr {$y - 0.18}] [expr {$x + 0.36 + $l}] [expr {$y + $w + 0.18}]
    foreach end [list $x [expr {$x + $l + 0.72 - 0.30}]] {
        rect $cont [expr {$end + 0.07}] [expr {$y + 0.07}] [expr {$end + 0.23}] [expr {$y + $w - 0.07}]
        rect m1 [expr {$end + 0.02}] $y [expr {$end + 0.28}] [expr {$y + $w}]
    }
}

# A Metal3 line from a via stack at x y to the net's channel track
proc riser {net x y} {
    global risers
    lappend risers [list $net $x $y]
}

# ---------------------------------------------------------------- devices
# type w l near gate far, HV devices first, then the LV ones past a gap that
# keeps every device wholly inside or outside the thick-oxide marker. The
# comparator's input devices are split into halves placed HALF VREF TAP TAP
# VREF HALF between dummies, so that the three share one centroid; the
# buffer's pair is split A B B A. Dummies have every terminal on VSS. The
# output stage and the comparator's load lead both rows, above the input
# devices, so that LEFT, RIGHT and ASLEEP stay short: at nanoamps their wiring
# sets the delay.
set pmos {
    {hvpfet 0.3  10   TRIP    ASLEEP  VSTORE}
    {gap 1.5}
    {pfet   1.4  1.4  ASLEEP  RIGHT   VSTORE}
    {pfet   0.7  2.8  LEFT    LEFT    VSTORE}
    {pfet   0.84 2.8  LEFT    RIGHT   VSTORE}
    {pfet   0.84 2.8  RIGHT   LEFT    VSTORE}
    {pfet   0.7  2.8  RIGHT   RIGHT   VSTORE}
    {pfet   0.5  0.5  SREF    AWAKE_B VSTORE}
    {pfet   0.5  2    AWAKE_B AWAKE   VSTORE}
    {pfet   1    3    TOP     BGATE   BFEED}
    {pfet   1    16   BDIODE  BDIODE  VSTORE}
    {pfet   1    16   BGATE   BDIODE  VSTORE}
    {pfet   4    10   BFEED   PBIAS   VSTORE}
    {gap 1.5}
    {hvpfet 0.3  1    BGATE   BFEED   VSTORE}
}
set nmos {
    {hvnfet 0.5  1    TRIP    ASLEEP  VSS}
    {hvnfet 0.5  1    AWAKE_B AWAKE   VSS}
    {gap 1.8}
    {nfet   0.75 10   ASLEEP  NBIAS   VSS}
    {nfet   1    8    VSS     VSS     VSS}
    {nfet   1    8    LEFT    HALF    TAIL}
    {nfet   1    8    RIGHT   VREF    SREF}
    {nfet   1    8    RIGHT   TAP     TAIL}
    {nfet   1    8    RIGHT   TAP     TAIL}
    {nfet   1    8    RIGHT   VREF    SREF}
    {nfet   1    8    LEFT    HALF    TAIL}
    {nfet   1    8    VSS     VSS     VSS}
    {nfet   1    0.5  SREF    AWAKE_B TAIL}
    {nfet   1.5  10   TAIL    NBIAS   VSS}
    {nfet   4    8    BDIODE  TOP     BTAIL}
    {nfet   4    8    BGATE   VREF    BTAIL}
    {nfet   4    8    BGATE   VREF    BTAIL}
    {nfet   4    8    BDIODE  TOP     BTAIL}
    {gap 1.0}
    {element TOP TAP}
    {element TAP N2}
    {element N2  N3}
    {element N3  N4}
    {element N4  N5}
    {element N5  VSS}
}

# The buffer's tail (0.5/80 um) and its output sink (0.5/20 um) are too long
# for the row and lie along x under the VSS rail.
set tail_length 80
set sink_length 20

# ---------------------------------------------------------------- channel
# A net whose PMOS lane passes close to another net's NMOS lane lies on a
# higher track. Nets that share a track must keep apart along it, which is
# checked.
set tracks {
    {TRIP NBIAS N4} {BTAIL N3 N5} {AWAKE BDIODE N2} BGATE AWAKE_B BFEED
    {RIGHT PBIAS} SREF TAP LEFT {ASLEEP TOP} HALF VREF TAIL
}
set pitch  0.60
set nmos_top 0
set track_y [dict create]
set y [expr {$nmos_top + 1.2}]
foreach track [lreverse $tracks] {
    foreach net $track {
        dict set track_y $net $y
    }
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
set vstore_rail_top [local [expr {[dict get $row rail_ly] + 0.8}]]

set row [dict create base $nmos_top sign -1 rail VSS \
    rail_ly [expr {[tallest [transistors $nmos]] + 1.0}]]
set cursor 0
draw_row $nmos
set nmos_right $cursor
set tail_x 0.6
set strips_right [expr {$tail_x + $tail_length + 0.72}]
rail -1.5 [expr {max($nmos_right, $strips_right) + 0.5}] psd psc
set vss_rail_bottom [local [expr {[dict get $row rail_ly] + 0.8}]]

# ---------------------------------------------------------------- long devices
# The sink lies under the tail's right end. Both gates are NBIAS and meet in
# one poly bridge, and both sources are VSS at the right end.
set tail_y [expr {$vss_rail_bottom - 1.0 - 0.5}]
set sink_y [expr {$tail_y - 1.2 - 0.5}]
set sink_x [expr {$strips_right - $sink_length - 0.72}]
strip ndiff ndc $tail_x $tail_y 0.5 $tail_length
strip ndiff ndc $sink_x $sink_y 0.5 $sink_length

# Sources to the rail
set source_x [expr {$strips_right - 0.30}]
rect m1 [expr {$source_x + 0.02}] $sink_y [expr {$source_x + 0.28}] [expr {$vss_rail_bottom + 0.1}]

# Drains out to their risers
rect m1 [expr {$tail_x - 0.6}] $tail_y [expr {$tail_x + 0.28}] [expr {$tail_y + 0.5}]
stack [expr {$tail_x - 0.35}] [expr {$tail_y + 0.25}] 1 3
riser BTAIL [expr {$tail_x - 0.35}] [expr {$tail_y + 0.25}]
rect m1 [expr {$sink_x - 0.6}] $sink_y [expr {$sink_x + 0.28}] [expr {$sink_y + 0.5}]
stack [expr {$sink_x - 0.35}] [expr {$sink_y + 0.25}] 1 3
riser TOP [expr {$sink_x - 0.35}] [expr {$sink_y + 0.25}]

# Gate bridge between the two strips, with NBIAS taken up beside it
set bridge_x [expr {$sink_x + 2.0}]
set bridge_y [expr {($tail_y + $sink_y + 0.5) / 2}]
rect poly [expr {$bridge_x - 0.15}] [expr {$sink_y + 0.5}] [expr {$bridge_x + 0.15}] $tail_y
rect pc [expr {$bridge_x - 0.08}] [expr {$bridge_y - 0.08}] [expr {$bridge_x + 0.08}] [expr {$bridge_y + 0.08}]
rect m1 [expr {$bridge_x - 0.13}] [expr {$bridge_y - 0.13}] [expr {$bridge_x + 0.8}] [expr {$bridge_y + 0.13}]
stack [expr {$bridge_x + 0.6}] $bridge_y 1 3
rect m1 [expr {$bridge_x + 0.45}] [expr {$bridge_y - 0.15}] [expr {$bridge_x + 0.75}] [expr {$bridge_y + 0.15}]
riser NBIAS [expr {$bridge_x + 0.6}] $bridge_y

# ---------------------------------------------------------------- capacitors
# MIM capacitors beside the PMOS row, above the channel's free right part:
# C1 (BGATE over TOP) and C2 (TOP over TAP), tops on TopMetal1 and bottoms on
# Metal5. Each plate comes down at its tab through the vias to Metal3, which
# falls to the plate's channel track.
set caps {
    {12 BGATE TOP}
    {13 TOP   TAP}
}
set cap_bottom [expr {$pmos_base + 3.0}]
set via_y      [expr {$cap_bottom - 1.71}]
set mx [expr {$pmos_right + 3.0}]
foreach cap $caps {
    lassign $cap size top_net bottom_net
    set my $cap_bottom
    set mtop [expr {$my + $size}]
    rect mimcap $mx $my [expr {$mx + $size}] $mtop
    rect mimcc [expr {$mx + 0.2}] [expr {$my + 0.2}] [expr {$mx + $size - 0.2}] [expr {$mtop - 0.2}]
    rect m6 [expr {$mx + 0.2}] [expr {$my + 0.2}] [expr {$mx + $size - 0.2}] [expr {$mtop - 0.2}]
    rect m5 [expr {$mx - 0.6}] [expr {$my - 0.6}] [expr {$mx + $size + 0.6}] [expr {$mtop + 0.6}]

    set vx [expr {$mx + 1.02}]
    rect m6 [expr {$vx - 0.82}] [expr {$my + 0.5}] [expr {$vx + 0.82}] [expr {$via_y - 0.71}]
    stack $vx $via_y 3 6
    riser $top_net $vx $via_y

    set bx [expr {$mx + $size - 2.5}]
    rect m5 [expr {$bx - 0.3}] [expr {$my - 0.6}] [expr {$bx + 0.3}] [expr {$via_y - 0.3}]
    stack $bx $via_y 3 5
    riser $bottom_net $bx $via_y
    set mx [expr {$mx + $size + 2.5}]
}

# ---------------------------------------------------------------- wiring
# Lanes and risers must not meet unless they are one net and overlap, and
# nets on one track must keep apart along it; both are checked before
# drawing.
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
foreach first $risers {
    foreach second $risers {
        lassign $first net1 x1 y1
        lassign $second net2 x2 y2
        if {$net1 eq $net2 || abs($x1 - $x2) >= 0.6} continue
        set t1 [dict get $track_y $net1]
        set t2 [dict get $track_y $net2]
        if {min($y1, $t1) - 0.5 < max($y2, $t2) && min($y2, $t2) - 0.5 < max($y1, $t1)} {
            error "risers $net1 at $x1 and $net2 at $x2 meet"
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
foreach item $risers {
    lassign $item net x y
    set t [dict get $track_y $net]
    set end [expr {$t + ($y > $t ? -0.15 : 0.15)}]
    rect m3 [expr {$x - 0.15}] [expr {$y + ($y > $t ? 0.25 : -0.25)}] [expr {$x + 0.15}] $end
    rect via2 [expr {$x - 0.1}] [expr {$t - 0.1}] [expr {$x + 0.1}] [expr {$t + 0.1}]
    dict lappend reach $net $x
}

set spans [dict create]
dict for {net xs} $reach {
    set left  [expr {[tcl::mathfunc::min {*}$xs] - 0.3}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    set t [dict get $track_y $net]
    dict for {other span} $spans {
        lassign $span y2 left2 right2
        if {$y2 == $t && $left < $right2 + 0.5 && $left2 < $right + 0.5} {
            error "nets $net and $other overlap on their shared track"
        }
    }
    dict set spans $net [list $t $left $right]
    rect m2 $left [expr {$t - 0.15}] $right [expr {$t + 0.15}]
}

# ---------------------------------------------------------------- ports
foreach net {HALF VREF AWAKE PBIAS NBIAS TRIP TOP TAP N2 N3 N4 N5} {
    set x [tcl::mathfunc::min {*}[dict get $reach $net]]
    pin $net m2 [expr {$x - 0.05}] [dict get $track_y $net]
}
pin VSTORE m1 0.5 [expr {$vstore_rail_top - 0.4}]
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
puts "comparator magic drc = $count"

save comparator
gds write comparator.gds
quit -noprompt
