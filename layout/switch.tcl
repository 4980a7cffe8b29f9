# ------------------------------------------------------------------------------
# switch.tcl  load switch array with tie rings
# ------------------------------------------------------------------------------

units microns
snap internal
drc off
cellname rename (UNNAMED) switch

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# A ring of four sides, given its outer box and width.
proc ring {layer x1 y1 x2 y2 width} {
    rect $layer $x1 $y1 $x2 [expr {$y1 + $width}]
    rect $layer $x1 [expr {$y2 - $width}] $x2 $y2
    rect $layer $x1 $y1 [expr {$x1 + $width}] $y2
    rect $layer [expr {$x2 - $width}] $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# ---------------------------------------------------------------- array
set fingers 40
set finger  4.75
set length  0.30
set strip   0.38
set pitch   [expr {$length + $strip}]
set right   [expr {$fingers * $pitch + $strip}]

# ---------------------------------------------------------------- well and ties
# The well tie ring lies under the source strap, so the body joins VSTORE in
# Metal1 without a route of its own.
set tie      0.50
set well_out [list -1.10 -1.65 [expr {$right + 1.10}] 6.20]
set sub_out  [list -2.50 -3.05 [expr {$right + 2.50}] 7.60]

rect nwell -1.40 -1.95 [expr {$right + 1.40}] 6.50

ring nsd {*}$well_out $tie
ring psd {*}$sub_out $tie
foreach {outer type} [list $well_out nsc $sub_out psc] {
    lassign $outer x1 y1 x2 y2
    set inset [expr {($tie - 0.16) / 2}]
    ring $type [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
        [expr {$x2 - $inset}] [expr {$y2 - $inset}] 0.16
    ring m1 {*}$outer $tie
}

# ---------------------------------------------------------------- fingers
rect pdiff 0 0 $right $finger

for {set index 0} {$index < $fingers} {incr index} {
    set x [expr {$strip + $index * $pitch}]
    rect poly $x -0.55 [expr {$x + $length}] [expr {$finger + 0.18}]
}
rect poly $strip -0.55 [expr {$right - $strip}] -0.25
rect pc   0.45 -0.48 [expr {$right - 0.45}] -0.32
rect m1   0.40 -0.53 [expr {$right - 0.40}] -0.27

# Sources are the even strips and run up into the strap, drains the odd ones
# and reach the drain plate through Via1 stacked on their contacts.
for {set index 0} {$index <= $fingers} {incr index} {
    set x [expr {$index * $pitch}]
    set middle [expr {$x + $strip / 2}]
    rect pdc [expr {$middle - 0.08}] 0.07 [expr {$middle + 0.08}] [expr {$finger - 0.07}]
    if {$index % 2 == 0} {
        rect m1 $x 0.02 [expr {$x + $strip}] 5.00
    } else {
        rect m1 $x 0.02 [expr {$x + $strip}] [expr {$finger - 0.02}]
        rect via1 [expr {$middle - 0.10}] 0.30 [expr {$middle + 0.10}] 4.20
    }
}

# ---------------------------------------------------------------- straps
set drain_strap  [list 0 0 $right 4.50]
set source_strap [list 0 5.00 $right 7.60]

rect m1 0 4.98 $right 6.20
rect m2 {*}$source_strap
for {set x 0.30} {$x < $right - 0.30} {set x [expr {$x + 0.60}]} {
    rect via1 $x 5.15 [expr {$x + 0.20}] 6.05
}
rect m2 {*}$drain_strap

# ---------------------------------------------------------------- ports
pin VSTORE m2 0.50 6.20 1.50 7.20
pin VLOAD  m2 [expr {$right - 1.50}] 1.50 [expr {$right - 0.50}] 2.50
pin GATE   m1 0.50 -0.53 1.50 -0.27
pin VSS    m1 -2.50 -1.00 -2.00 0.00

# ---------------------------------------------------------------- strap resistance
# The extraction is capacitance only, so the strap resistance is computed here
# from squares and put in series by the ron bench. Metal2 is 103 mOhm/sq at the
# high-resistance corner (IHP SG13G2 Magic technology, extract section, style
# ngspice, variant hrhc), against 88 mOhm/sq typical. Each strap is counted
# over its whole length, from the pin to the far finger, which bounds what
# any finger sees. The Metal1 under the source strap is left out.
set sheet_ohm 0.103
proc squares {box} {
    lassign $box x1 y1 x2 y2
    expr {($x2 - $x1) / ($y2 - $y1)}
}
set source_ohm [expr {[squares $source_strap] * $sheet_ohm}]
set drain_ohm  [expr {[squares $drain_strap] * $sheet_ohm}]
puts [format "switch source strap = %.2f sq = %.3f Ohm" [squares $source_strap] $source_ohm]
puts [format "switch drain strap  = %.2f sq = %.3f Ohm" [squares $drain_strap] $drain_ohm]

# ---------------------------------------------------------------- outputs
# Magic names the cell after the path given to save, so write from the folder.
file mkdir build/layout
cd build/layout
set include [open switch_straps.spice w]
puts $include "* switch_straps.spice  strap resistance of the drawn switch"
puts $include "* Written by layout/switch.tcl; do not edit."
puts $include [format ".param switch_source_ohm = %.4f" $source_ohm]
puts $include [format ".param switch_drain_ohm  = %.4f" $drain_ohm]
close $include

select top cell
drc on
drc check
drc catchup
set count 0
foreach {why boxes} [drc listall why] {
    puts "  $why: [llength $boxes]"
    incr count [llength $boxes]
}
puts "switch magic drc = $count"


save switch
gds write switch.gds
quit -noprompt
