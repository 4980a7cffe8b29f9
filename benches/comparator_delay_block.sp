* ------------------------------------------------------------------------------
* comparator_delay_block.sp  drawn comparator delay at 10 mV overdrive
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- storage and bias
* The bias diodes run from their own bench supply, 1 nA each.
vstore  source 0 pwl(0 0 100u {vdd})
rstore  source store 5
cstore  store 0 100p
vbench  bench 0 pwl(0 0 100u {vdd})
ipbias  pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1
inbias  bench nbias 1n
xndiode nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* ---------------------------------------------------------------- inputs
* HALF settles 10 mV under VREF, then steps to 10 mV over it at 3 ms.
vref    vref_source 0 0.55
rref    vref_source vref 100k
vhalf   half_source 0 pwl(0 0.5  1m 0.5  1.5m 0.54  3m 0.54  3.001m 0.56  3.3m 0.56)
rhalf   half_source half 100k
vawake  awake_source 0 0
rawake  awake_source awake 10k

* ---------------------------------------------------------------- comparator and load
* The ladder's well junctions sit outside the cell, as in the top level.
xdut    store 0 half vref awake pbias nbias trip
+       ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 comparator
xwell0  ladder0  0 ddnwpsub l=8u w=2.5u
xwell1  ladder1  0 ddnwpsub l=8u w=2.5u
xwell2  ladder2  0 ddnwpsub l=8u w=2.5u
xwell3  ladder3  0 ddnwpsub l=8u w=2.5u
xwell4  ladder4  0 ddnwpsub l=8u w=2.5u
xwell5  ladder5  0 ddnwpsub l=8u w=2.5u
ctrip   trip 0 3f

.save v(store) v(trip) v(half_source)
.tran 1u 3.3m 0 1u

.control
run
let vmid = v(store) / 2
meas tran step_time when v(half_source)=0.55 rise=1
meas tran trip_at when v(trip)=vmid rise=1 from=2.9m
let tdelay_us = (trip_at - step_time) * 1e6
echo "tdelay_us = $&tdelay_us"
.endc
.end
