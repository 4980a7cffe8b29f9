* comparator_trip  trip points, shift while awake, draw and delay
*------------------------------------------------------------------------------
* comparator_trip.sp  trip points, draw, through-current and delay
*------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* The release tap's well diodes run at picoamps, where the default gmin of
* 1e-12 S per junction would pull the tap down (see the bench fixtures).
.option gmin=2e-14

* ramp rate at HALF in V/s, 100 mV ramp time
.param rate=20
.param ramp={0.1/rate}
.param start=2m
.param awake_on={start + 3*ramp + 0.5m}
.param awake_off={awake_on + 0.5m + 2*ramp + 0.5m}
.param step_at={awake_off + 2.5m}
.param stop={step_at + 0.3m}

* storage with its capacitor, and a separate bench supply for the bias diodes
vstore source 0 pwl(0 0 100u {vdd})
rstore source store 5
cstore store 0 100p
vbench bench 0 pwl(0 0 100u {vdd})

* bias units, 1 nA each
ipbias pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1
inbias bench nbias 1n
xndiode nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* reference and HALF through 100 kOhm
vref vref_source 0 0.55
rref vref_source vref 100k
vhalf half_source 0 pwl(0 0.5  {start} 0.5  {start + ramp} 0.6  {start + 2*ramp} 0.5
+                       {start + 3*ramp} 0.6  {awake_on + 0.5m} 0.6  {awake_on + 0.5m + 2*ramp} 0.4
+                       {awake_off + 0.5m} 0.54  {step_at} 0.54  {step_at + 1u} 0.56  {stop} 0.56)
rhalf half_source half 100k

* AWAKE through 10 kOhm, high for the falling trip
vawake awake_source 0 pwl(0 0  {awake_on} 0  {awake_on + 1u} {vdd}  {awake_off} {vdd}  {awake_off + 1u} 0)
rawake awake_source awake 10k

* the ladder's well junctions, as in the top level
xdut store 0 half vref awake pbias nbias trip
+    ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 comparator
xwell0 ladder0 0 ddnwpsub l=8u w=2.5u
xwell1 ladder1 0 ddnwpsub l=8u w=2.5u
xwell2 ladder2 0 ddnwpsub l=8u w=2.5u
xwell3 ladder3 0 ddnwpsub l=8u w=2.5u
xwell4 ladder4 0 ddnwpsub l=8u w=2.5u
xwell5 ladder5 0 ddnwpsub l=8u w=2.5u

* driver input gate
ctrip trip 0 3f

.tran 1u {stop} 0 1u
.save v(store) v(half) v(vref) v(trip) v(half_source) i(vstore)

.control
run

let vmid = v(store)/2
meas tran start_time when v(half_source)=0.51 rise=1
meas tran up_at   when v(trip)=vmid rise=1 from=$&start_time
meas tran down_low_at when v(trip)=vmid fall=1 from=$&start_time
meas tran down_at when v(trip)=vmid fall=2 from=$&start_time
meas tran half_up   find v(half) at=up_at
meas tran vref_up   find v(vref) at=up_at
meas tran half_down_low find v(half) at=down_low_at
meas tran vref_down_low find v(vref) at=down_low_at
meas tran half_down find v(half) at=down_at
meas tran vref_down find v(vref) at=down_at
let trip_up_mv = (half_up - vref_up)*1e3
let trip_down_low_mv = (half_down_low - vref_down_low)*1e3
let trip_down_mv = (half_down - vref_down)*1e3
let hyst_half_mv = trip_up_mv - trip_down_mv
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_low_mv = $&trip_down_low_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "hyst_half_mv = $&hyst_half_mv"

* steady draw with TRIP low, then the supply current around the first slow edge
meas tran draw avg i(vstore) from=1m to=2m
let comparator_draw_na = -draw*1e9
echo "comparator_draw_na = $&comparator_draw_na"
let edge_from = up_at - 5u
let edge_to = up_at + 5u
meas tran edge avg i(vstore) from=$&edge_from to=$&edge_to
let through_na = -(edge - draw)*1e9
echo "through_na = $&through_na"

meas tran step_time when v(half_source)=0.55 rise=3
meas tran step_trip_at when v(trip)=vmid rise=1 from=$&step_time
let tdelay_us = (step_trip_at - step_time)*1e6
echo "tdelay_us = $&tdelay_us"
.endc
.end
