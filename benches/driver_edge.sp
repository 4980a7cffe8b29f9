* ------------------------------------------------------------------------------
* driver_edge.sp  driver and switch gate edges and draw
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* storage from a stiff source, driver supply through its own meter
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply store 5
vmeter store drvstore 0

* ---------------------------------------------------------------- bias
* One bias unit from its own bench supply, as the current reference gives it;
* the driver's arming timer and latch run from it.
vbench  bench 0 pwl(0 0 1u {vdd})
ipbias  pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1

* cells, the gate meter splits the switch gate leakage from the driver draw
xdriver drvstore 0 trip enable biasok reset pbias gate awake arm driver
xswitch store 0 switchgate load switch
vgatemeter gate switchgate 0

* electrode
cload load 0 300n
rload load 0 1k

* comparator hysteresis input
cawake awake 0 3f

* inputs, the trip edge at 2 ms and back at 4 ms
vtrip tripsource 0 pwl(0 0 2m 0 2.001m {vdd} 4m {vdd} 4.001m 0)
rtrip tripsource trip 10k
venable enablesource 0 {vdd}
renable enablesource enable 10k
vbiasok biasoksource 0 {vdd}
rbiasok biasoksource biasok 10k
rreset reset 0 10k
carm arm 0 10f

.save v(store) v(gate) v(trip) i(vmeter) i(vgatemeter)
.tran 1u 5m 0 1u

.control
run

let share = v(gate) / (v(store) + 1e-9)
let trip_share = v(trip) / (v(store) + 1e-9)
meas tran gate_high_share avg share from=1.5m to=2m
meas tran gate_low_share avg share from=3.5m to=4m
meas tran fall_start when share=0.9 fall=1 td=1.9m
meas tran fall_end when share=0.1 fall=1 td=1.9m
meas tran trip_rise when trip_share=0.5 rise=1 td=1.9m
meas tran rise_start when share=0.1 rise=1 td=3.9m
meas tran rise_end when share=0.9 rise=1 td=3.9m
meas tran draw_off avg i(vmeter) from=1.5m to=2m
meas tran draw_on avg i(vmeter) from=3.5m to=4m
meas tran gate_off avg i(vgatemeter) from=1.5m to=2m

let tfall_ns = (fall_end - fall_start) * 1e9
let trise_us = (rise_end - rise_start) * 1e6
let tdelay_us = (fall_end - trip_rise) * 1e6
let gate_high_pct = gate_high_share * 100
let gate_low_pct = gate_low_share * 100
let driver_draw_off_na = (draw_off - gate_off) * 1e9
let switch_gate_off_na = gate_off * 1e9
let driver_draw_on_na = draw_on * 1e9
echo "tfall_ns = $&tfall_ns"
echo "trise_us = $&trise_us"
echo "tdelay_us = $&tdelay_us"
echo "gate_high_pct = $&gate_high_pct"
echo "gate_low_pct = $&gate_low_pct"
echo "driver_draw_off_na = $&driver_draw_off_na"
echo "driver_draw_on_na = $&driver_draw_on_na"
echo "switch_gate_off_na = $&switch_gate_off_na"
.endc
.end
