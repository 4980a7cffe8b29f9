* ------------------------------------------------------------------------------
* driver_slow.sp  driver crossover current on a slow bias-ready edge
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vslow=1.32

* storage at its clamp ceiling, driver supply through its own meter
vsupply supply 0 pwl(0 0 1u {vslow})
rsupply supply store 5
vmeter store drvstore 0

* bias, one unit from its own bench supply
vbench bench 0 pwl(0 0 1u {vslow})
ipbias pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1

* cells
xdriver drvstore 0 trip enable biasok reset pbias gate awake arm driver
xswitch store 0 gate load switch

* electrode
cload load 0 300n
rload load 0 1k
cawake awake 0 3f

* trip and enable high, BIAS_OK from 0 to storage and RESET from storage to 0
* in 10 ms
vtrip tripsource 0 pwl(0 0 1u {vslow})
rtrip tripsource trip 10k
venable enablesource 0 pwl(0 0 1u {vslow})
renable enablesource enable 10k
vbiasok biasoksource 0 pwl(0 0 1m 0 11m {vslow})
rbiasok biasoksource biasok 10k
vreset resetsource 0 pwl(0 0 1u {vslow} 1m {vslow} 11m 0)
rreset resetsource reset 10k
carm arm 0 10f

.save v(store) v(gate) v(awake) v(biasok) v(arm) i(vmeter)
* The snap needs 1 us steps, 0.13 mV of BIAS_OK each. At 15 us (2 mV) the
* through current reads 20% low and the snap charge 87% low.
.tran 1u 12m 0 1u

.control
run

let draw = i(vmeter)
meas tran draw_before avg draw from=0.5m to=1m
meas tran draw_after avg draw from=11.5m to=12m
meas tran storage avg v(store) from=0.5m to=1m
let low_level = 0.1 * storage
let high_level = 0.9 * storage
meas tran arm_start when v(arm)=$&low_level rise=1 td=1m
meas tran snap_start when v(awake)=$&low_level rise=1 td=1m
meas tran snap_end when v(awake)=$&high_level rise=1 td=1m
meas tran biasok_at_snap find v(biasok) at=snap_start

* With TRIP and EN high the wake follows the arming at once, and the arming
* latch and the wake chain each regenerate; from the arming edge to the end
* of the wake they draw microamps for microseconds, so that stretch is kept
* out of the peak and reported as charge. The latch regenerates through its
* timer capacitor for about 5 us before ARM moves.
let window_start = arm_start - 5u
* After the wake the electrode pulls storage down through the bench's 5 Ohm,
* and as storage recovers the driver's capacitors take their charge back; the
* window runs on until storage is within 1 mV of its level at the end.
meas tran storage_after avg v(store) from=11.5m to=12m
let recovered_level = storage_after - 1m
meas tran recovered when v(store)=$&recovered_level rise=1 td=snap_end
let window_end = snap_end + 2u
if recovered > window_end
  let window_end = recovered
end
meas tran peak_before max draw from=1m to=$&window_start
meas tran peak_after max draw from=$&window_end to=11.5m
meas tran snap_charge integ draw from=$&window_start to=$&window_end

let steady = draw_before
if draw_after > draw_before
  let steady = draw_after
end
let peak = peak_before
if peak_after > peak_before
  let peak = peak_after
end
let through_na = (peak - steady) * 1e9
let snap_charge_pc = (snap_charge - steady * (window_end - window_start)) * 1e12
echo "through_na = $&through_na"
echo "snap_charge_pc = $&snap_charge_pc"
echo "biasok_wake_v = $&biasok_at_snap"
.endc
.end
