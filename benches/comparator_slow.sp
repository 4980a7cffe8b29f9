* comparator_slow  comparator decision at the product's storage slope
* ------------------------------------------------------------------------------
* comparator_slow.sp  decision at the product's slope, driver as load
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 90 V/s to {vstart}, 50 ms to settle, then {slope} V/s through the wake.
* 2.8 mV/s is 28 nA net on the 10 uF store, so HALF moves at 1.4 mV/s.
.param slope=2.8m vstart=1.04 vstop=1.16
.param tsettle={vstart/90 + 50m}
.param tstop={tsettle + (vstop - vstart)/slope}
.csparam tsettle={tsettle}
vsupply  supply 0 PWL(0 0 {vstart/90} {vstart} {tsettle} {vstart} {tstop} {vstop})
rsupply  supply vs 5
xstore   vs 0 store cvalue=10u
vtrim3   t3 0 1.1
vtrim2   t2 0 0
vtrim1   t1 0 0
vtrim0   t0 0 0
ven      enable 0 PWL(0 0 {vstart/90} {vstart})

* ---------------------------------------------------------------- blocks
* The driver has its own meter, so its through-current is read apart from
* the rest of the draw.
xbias    vs 0 pbias nbias biasok reset ibias
xref     vs 0 pbias nbias t3 t2 t1 t0 vref vref0 arm vref
xdivider vs 0 half divider
xcomp    vs 0 half vref awake pbias nbias trip
+        ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 comparator
vmeter   vs drvstore 0
xdriver  drvstore 0 trip enable biasok reset pbias gate awake arm driver
xswitch  vs 0 gate load switch
xload    load 0 electrode

* The comparator ladder's well junctions, as in the top level
xwell0   ladder0 0 ddnwpsub l=8u w=2.5u
xwell1   ladder1 0 ddnwpsub l=8u w=2.5u
xwell2   ladder2 0 ddnwpsub l=8u w=2.5u
xwell3   ladder3 0 ddnwpsub l=8u w=2.5u
xwell4   ladder4 0 ddnwpsub l=8u w=2.5u
xwell5   ladder5 0 ddnwpsub l=8u w=2.5u

* The guard holds each step to 0.5 mV of storage and 20 uV on the pair.
xguard   vs xcomp.left xcomp.right stepguard dvstore=0.5m dvnode=20u

.option method=gear reltol=1e-4
.save v(vs) v(half) v(vref) v(trip) v(gate) i(vmeter)

* 0.1 s is 0.28 mV of storage on the slow ramp; the pre-charge and the
* edges are bounded by the guard.
.tran 1m {tstop} 0 0.1

.control
run

let trip_share = v(trip)/v(vs)
meas tran t10 when trip_share=0.1 rise=1 td=$&tsettle
meas tran t90 when trip_share=0.9 rise=1 td=$&tsettle
meas tran half10 find v(half) at=t10
meas tran vref10 find v(vref) at=t10
meas tran half90 find v(half) at=t90
meas tran vref90 find v(vref) at=t90
meas tran vwake find v(vs) at=t90
let start_mv = (half10 - vref10)*1e3
let overdrive_mv = (half90 - vref90)*1e3
let edge_uv = (overdrive_mv - start_mv)*1e3
let dwell_us = (t90 - t10)*1e6
echo "trip_start_mv = $&start_mv"
echo "overdrive_mv = $&overdrive_mv"
echo "edge_input_uv = $&edge_uv"
echo "dwell_us = $&dwell_us"
echo "vwake_v = $&vwake"

* Steady draw 1 s before the edge, the creep while TRIP is still under
* 10% of storage, and the peak and charge over the edge itself, where the
* driver snaps and the switch gate falls in nanoseconds. The window ends sit
* 200 us before the edge because $& passes a time with six digits, which is
* 100 us at 25 s.
let quiet_from = t10 - 1.1
let quiet_to = t10 - 0.1
let creep_to = t10 - 200u
let edge_from = t10 - 200u
let edge_to = t90 + 100u
meas tran driver_steady avg i(vmeter) from=$&quiet_from to=$&quiet_to
meas tran driver_creep max i(vmeter) from=$&quiet_to to=$&creep_to
meas tran driver_peak max i(vmeter) from=$&edge_from to=$&edge_to
meas tran driver_charge integ i(vmeter) from=$&edge_from to=$&edge_to
let steady_na = driver_steady*1e9
let creep_na = (driver_creep - driver_steady)*1e9
let peak_ua = (driver_peak - driver_steady)*1e6
let charge_pc = (driver_charge - driver_steady*(edge_to - edge_from))*1e12
echo "driver_steady_na = $&steady_na"
echo "creep_na = $&creep_na"
echo "edge_peak_ua = $&peak_ua"
echo "edge_charge_pc = $&charge_pc"
.endc
.end
