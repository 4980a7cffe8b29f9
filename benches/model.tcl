#!/usr/bin/env tclsh
# ------------------------------------------------------------------------------
# model.tcl  model parameters from block benches, model against transistors
# ------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts wake.tcl]
source [file join $root scripts model.tcl]

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP} {
    if {![info exists env($name)]} {
        puts stderr "model: $name is not set"
        exit 2
    }
}
set workdir $env(SIGNOFF_DIR)
set osdi [file join $root build model sourcewake.osdi]
if {![file readable $osdi]} {
    puts stderr "model: $osdi is missing (make model)"
    exit 2
}

set channel [open $env(SIGNOFF_HEADER) r]
set header [read $channel]
close $channel
if {![regexp -line {^\.temp\s} $header]} {
    puts stderr "model: the header sets no .temp"
    exit 2
}
set corner_temp $env(SIGNOFF_TEMP)

# ---------------------------------------------------------------- one run
# Writes the deck, runs ngspice and returns its output. Any ngspice error
# stops the bench. %ROOT% in a body stands for the project's root.
proc simulate {tag temp body} {
    global workdir header env root
    set deck [file join $workdir $tag.sp]
    set channel [open $deck w]
    puts $channel "* model $tag, $temp C"
    puts $channel [regsub -line {^\.temp\s.*$} $header ".temp $temp"]
    puts $channel ".include $env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $root benches fixtures.spice]"
    puts $channel [string map [list %ROOT% $root] $body]
    puts $channel ".end"
    close $channel
    set log [file join $workdir $tag.log]
    if {[catch {exec ngspice -b $deck >& $log} message]} {
        puts stderr "model: ngspice failed on $tag: $message"
        exit 1
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[regexp -nocase -line {^\s*error|failed!$} $text]} {
        puts stderr "model: ngspice reported an error on $tag, see $log"
        exit 1
    }
    return $text
}

proc figures {tag text names} {
    if {[catch {model::read_figures $text $names} result]} {
        puts stderr "model: $tag: $result"
        exit 1
    }
    return $result
}

proc columns {tag names} {
    global workdir
    if {[catch {model::read_columns [file join $workdir $tag.txt] $names} result]} {
        puts stderr "model: $tag: $result"
        exit 1
    }
    return $result
}

# ---------------------------------------------------------------- reference
# ibias and vref at code 8 (ARM high, as armed), storage at the wake level
# and then at the release level
set text [simulate reference $corner_temp {
vsupply  supply 0 pwl(0 0 20m 1.1 100m 1.1 105m 0.9 150m 0.9)
rsupply  supply vs 5
cstore   vs 0 100p
xbias    vs 0 pbias nbias bias_ok reset ibias
rhigh    vs high 10k
rlow     low 0 10k
xref     vs 0 pbias nbias high low low low vref vref0 high vref
* comparator and clamp inputs
cvref    vref 0 50f
cvref0   vref0 0 10f
.option method=gear reltol=1e-4
.save v(vref)
.tran 20u 150m 0 40u
.control
run
meas tran wake_level avg v(vref) from=80m to=100m
meas tran release_level avg v(vref) from=130m to=150m
echo "vref_wake_v = $&wake_level"
echo "vref_release_v = $&release_level"
.endc
}]
set reference [figures reference $text {vref_wake_v vref_release_v}]
set vref_wake [dict get $reference vref_wake_v]
set vref_release [dict get $reference vref_release_v]

# ---------------------------------------------------------------- divider
# The lower arm's well junction sits in the macro's top level, so it is
# placed here too.
set text [simulate divider $corner_temp {
vsupply  vs 0 1.1
xdivider vs 0 half divider
xwell    half 0 ddnwpsub l=82u w=9.2u
.control
op
let ratio = v(half)/v(vs)
echo "ratio_wake = $&ratio"
alter vsupply dc = 0.9
op
let ratio = v(half)/v(vs)
echo "ratio_release = $&ratio"
.endc
}]
set divider [figures divider $text {ratio_wake ratio_release}]

# ---------------------------------------------------------------- comparator
# One bias unit each way from a bench supply. HALF moves at 10 V/s, as it
# does on a 20 V/s storage ramp, through 100 kOhm. It rises through VREF with
# AWAKE low and storage at the wake level; then AWAKE rises, storage and VREF
# go to their release levels, and HALF falls until TRIP does.
set low [format %.6g [expr {$vref_wake - 0.04}]]
set high [format %.6g [expr {$vref_wake + 0.04}]]
set bottom [format %.6g [expr {$vref_release - 0.16}]]
set fall_end [format %.6g [expr {0.012 + ($high - $bottom) / 10.0}]]
set text [simulate comparator $corner_temp "
vstore   source 0 pwl(0 0 100u 1.1 11m 1.1 11.1m 0.9)
rstore   source store 5
cstore   store 0 100p
vbench   bench 0 pwl(0 0 100u 1.1 11m 1.1 11.1m 0.9)
ipbias   pbias 0 1n
xpdiode  pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1
inbias   bench nbias 1n
xndiode  nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vref     vref_source 0 pwl(0 $vref_wake 11m $vref_wake 11.001m $vref_release)
rref     vref_source vref 100k
vhalf    half_source 0 pwl(0 $low 2m $low 10m $high 12m $high $fall_end $bottom)
rhalf    half_source half 100k
vawake   awake_source 0 pwl(0 0 10.5m 0 10.501m 1.1 11m 1.1 11.1m 0.9)
rawake   awake_source awake 10k
xdut     store 0 half vref awake pbias nbias trip
+        ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 comparator
xwell0   ladder0 0 ddnwpsub l=8u w=2.5u
xwell1   ladder1 0 ddnwpsub l=8u w=2.5u
xwell2   ladder2 0 ddnwpsub l=8u w=2.5u
xwell3   ladder3 0 ddnwpsub l=8u w=2.5u
xwell4   ladder4 0 ddnwpsub l=8u w=2.5u
xwell5   ladder5 0 ddnwpsub l=8u w=2.5u
ctrip    trip 0 3f
.option method=gear reltol=1e-4
.save v(store) v(half) v(vref) v(awake) v(trip)
.tran 1u $fall_end 0 1u
.control
run
wrdata [file join $workdir comparator.txt] v(store) v(half) v(vref) v(awake) v(trip)
.endc
"]
set comparator [columns comparator {store half vref awake trip}]
if {[catch {model::trip_points $comparator} trips]} {
    puts stderr "model: comparator: $trips"
    exit 1
}

set levels [model::threshold $vref_wake \
    [dict get $divider ratio_wake] [dict get $divider ratio_release] \
    [dict get $trips trip_up_v] [dict get $trips trip_down_v]]

# ---------------------------------------------------------------- draw and leakage
# The macro with EN low at 1.2 V and then 0.9 V of storage, each averaged
# over 3 ms from 5 ms after storage stops, where the draw has settled, and
# the open switch alone with its gate at storage and its drain at VSS, at
# both ends of the temperature range. The storage exponent of the draw is
# taken at 0 C. The arming guard of the ramp bench stays: without it the
# slow corner at 0 C stopped near 0.58 V of storage. The comparator's guard
# is left out because it doubled the run; the typical and slow corners run
# without it.
set draw_points {}
set leak_points {}
set storage_points {}
foreach temp {0 70} {
    set text [simulate draw_$temp $temp {
vsupply  supply 0 pwl(0 0 10m 1.2 18m 1.2 19m 0.9 26m 0.9)
rsource  supply vs 5
vmeter   vs macro 0
xdut     macro 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    macro 0 en trim3 trim2 trim1 trim0 pins enable=0 code=8
xload    load 0 electrode
vleak    leakload 0 0
xswitch  vs 0 vs leakload switch
.include %ROOT%/cells/sourcewake.spice
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m
.option method=gear reltol=1e-4
.save i(vmeter) i(vleak)
.tran 10u 26m 0 5u
.control
run
meas tran high_draw avg i(vmeter) from=15m to=18m
meas tran low_draw avg i(vmeter) from=23m to=26m
meas tran high_leak avg i(vleak) from=15m to=18m
meas tran low_leak avg i(vleak) from=23m to=26m
let draw_high_a = high_draw - high_leak
let draw_low_a = low_draw - low_leak
echo "draw_high_a = $&draw_high_a"
echo "draw_low_a = $&draw_low_a"
echo "leak_a = $&high_leak"
.endc
}]
    set draw [figures draw_$temp $text {draw_high_a draw_low_a leak_a}]
    lappend draw_points [list $temp [dict get $draw draw_high_a]]
    lappend leak_points [list $temp [dict get $draw leak_a]]
    if {![llength $storage_points]} {
        set storage_points [list [list 0.9 [dict get $draw draw_low_a]] \
                                 [list 1.2 [dict get $draw draw_high_a]]]
    }
}
if {[catch {
    lassign [model::exponential $draw_points] tnom iq iq_tc
    lassign [model::exponential $leak_points] leak_tnom leak leak_tc
    lassign [model::power $storage_points] viq iq_viq iq_power
} message]} {
    puts stderr "model: draw: $message"
    exit 1
}

# ---------------------------------------------------------------- on-resistance
# The ron bench: driver asserted, switch with its straps, 0.9 V of storage
set text [simulate ron $corner_temp "
.include [file join $root build layout switch_straps.spice]
vsupply  store 0 pwl(0 0 1u 0.9)
vmeter   store strapin 0
vbench   bench 0 pwl(0 0 1u 0.9)
ipbias   pbias 0 1n
xpdiode  pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1
xdriver  store 0 trip enable biasok reset pbias gate awake arm driver
rsource  strapin switchstore {switch_source_ohm}
xswitch  switchstore 0 gate switchload switch
rdrain   switchload load {switch_drain_ohm}
cawake   awake 0 3f
vinputs  inputsource 0 pwl(0 0 1u 0.9)
rtrip    inputsource trip 10k
renable  inputsource enable 10k
rbiasok  inputsource biasok 10k
rreset   reset 0 10k
carm     arm 0 10f
cload    load 0 300n
rload    load 0 1k
isink    load 0 100u
.option method=gear reltol=1e-4
.save v(store) v(load) i(vmeter)
.tran 1u 1.2m 0 1u
.control
run
let across = v(store) - v(load)
meas tran drop avg across from=1.15m to=1.2m
meas tran current avg i(vmeter) from=1.15m to=1.2m
echo \"drop_v = \$&drop\"
echo \"current_a = \$&current\"
.endc
"]
set ron_figures [figures ron $text {drop_v current_a}]
if {[catch {model::resistance [dict get $ron_figures drop_v] [dict get $ron_figures current_a]} ron]} {
    puts stderr "model: ron: $ron"
    exit 1
}

# ---------------------------------------------------------------- the two ramps
# As the ramp bench: 0.9 V in 10 ms, 2 ms to settle, 20 V/s up to 1.3 V and
# down to 0.7 V, 5 Ohm of source, code 8, the electrode on VLOAD.
set parameters [dict create \
    vwake      [dict get $levels vwake] \
    hyst       [dict get $levels hyst] \
    iq         $iq \
    viq        $viq \
    iq_power   $iq_power \
    iq_tc      $iq_tc \
    ron        $ron \
    leak       $leak \
    leak_tc    $leak_tc \
    tnom       $tnom]
if {[catch {model::card behaviour $parameters} card]} {
    puts stderr "model: $card"
    exit 1
}

set stimulus {
vsupply  supply 0 PWL(0 0 10m 0.9 12m 0.9 32m 1.3 62m 0.7)
rsource  supply vs 5
xpins    vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload    load 0 electrode
.option method=gear reltol=1e-4
}

# The model's switch state is its internal node awake, which ngspice names
# after the instance. Its gate stands in as storage times (1 - awake).
simulate model_ramp $corner_temp "
$stimulus
nmacro   vs 0 load en trim3 trim2 trim1 trim0 behaviour
$card
.control
pre_osdi $osdi
tran 10u 62m 0 5u
let gate = v(vs)*(1 - v(nmacro#awake))
wrdata [file join $workdir model_ramp.txt] v(vs) gate
.endc
"

# The macro's ramp carries both of the ramp bench's guards.
simulate macro_ramp $corner_temp "
.include [file join $root cells sourcewake.spice]
$stimulus
xdut     vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m
.save v(vs) v(xdut.gate)
.control
tran 10u 62m 0 5u
wrdata [file join $workdir macro_ramp.txt] v(vs) v(xdut.gate)
.endc
"

foreach view {model macro} {
    if {[catch {wake::levels [wake::read_table [file join $workdir ${view}_ramp.txt]] 5e-3} result]} {
        puts stderr "model: $view ramp: $result"
        exit 1
    }
    set ramp($view) $result
}

# ---------------------------------------------------------------- figures
puts "vref_wake_v = $vref_wake"
puts "vref_release_v = $vref_release"
puts "ratio_wake = [dict get $divider ratio_wake]"
puts "ratio_release = [dict get $divider ratio_release]"
puts "trip_up_mv = [expr {1000.0 * [dict get $trips trip_up_v]}]"
puts "trip_down_mv = [expr {1000.0 * [dict get $trips trip_down_v]}]"
puts "param_vwake_v = [dict get $levels vwake]"
puts "param_hyst_mv = [expr {1000.0 * [dict get $levels hyst]}]"
puts "param_iq_na = [expr {1e9 * $iq}]"
puts "param_iq_power = $iq_power"
puts "param_iq_tc = $iq_tc"
puts "param_leak_na = [expr {1e9 * $leak}]"
puts "param_leak_tc = $leak_tc"
puts "param_ron_ohm = $ron"
puts "model_vwake_v = [dict get $ramp(model) vwake]"
puts "model_hyst_mv = [dict get $ramp(model) hyst_mv]"
puts "vwake_v = [dict get $ramp(macro) vwake]"
puts "hyst_mv = [dict get $ramp(macro) hyst_mv]"
puts "vwake_error_mv = [model::error_mv [dict get $ramp(model) vwake] [dict get $ramp(macro) vwake]]"
