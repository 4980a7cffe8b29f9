* ------------------------------------------------------------------------------
* driver_fall_block.sp  drawn driver GATE fall into the switch gate
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* ---------------------------------------------------------------- storage
vsupply supply 0 pwl(0 0 1u {vdd})
rsupply supply store 5

* ---------------------------------------------------------------- bias
* One bias unit from its own bench supply, as the current reference gives it;
* the driver's arming timer and latch run from it.
vbench  bench 0 pwl(0 0 1u {vdd})
ipbias  pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1

* ---------------------------------------------------------------- driver
* The switch is not in this bench, so its gate (about 1.1 pF) is a plain
* capacitor on GATE.
xdriver store 0 trip enable biasok reset pbias gate awake arm driver
cgate   gate 0 1.1p
cawake  awake 0 3f

* ---------------------------------------------------------------- inputs
* TRIP rises at 2 ms, with EN and BIAS_OK high and the driver armed
vtrip   tripsource 0 pwl(0 0 2m 0 2.001m {vdd})
rtrip   tripsource trip 10k
venable enablesource 0 {vdd}
renable enablesource enable 10k
vbiasok biasoksource 0 {vdd}
rbiasok biasoksource biasok 10k
rreset  reset 0 10k
carm    arm 0 10f

.save v(store) v(gate)
.tran 1u 2.5m 0 1u

.control
run
let share = v(gate) / (v(store) + 1e-9)
meas tran fall_start when share=0.9 fall=1 td=1.9m
meas tran fall_end when share=0.1 fall=1 td=1.9m
let tfall_ns = (fall_end - fall_start) * 1e9
echo "tfall_ns = $&tfall_ns"
.endc
.end
