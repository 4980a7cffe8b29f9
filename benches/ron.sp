* ------------------------------------------------------------------------------
* ron.sp  load switch on-resistance at 0.9 V storage
* ------------------------------------------------------------------------------

.include $ROOT/build/layout/switch_straps.spice

.option method=gear reltol=1e-4
.param vstore=0.9

* stiff storage, the switch current through its own meter
vsupply store 0 pwl(0 0 1u {vstore})
vmeter store strapin 0

* ---------------------------------------------------------------- bias
* One bias unit from its own bench supply, as the current reference gives it;
* the driver's arming timer and latch run from it.
vbench  bench 0 pwl(0 0 1u {vstore})
ipbias  pbias 0 1n
xpdiode pbias pbias bench bench sg13_lv_pmos w=1u l=10u ng=1 m=1

* cells, driver asserted
* The switch netlist carries no strap resistance, so the figure that its
* layout script computes is put in series here.
xdriver store 0 trip enable biasok reset pbias gate awake arm driver
rsource strapin switchstore {switch_source_ohm}
xswitch switchstore 0 gate switchload switch
rdrain  switchload load {switch_drain_ohm}
cawake awake 0 3f
vinputs inputsource 0 pwl(0 0 1u {vstore})
rtrip inputsource trip 10k
renable inputsource enable 10k
rbiasok inputsource biasok 10k
rreset reset 0 10k
carm arm 0 10f

* electrode and sink, about 1 mA in all
cload load 0 300n
rload load 0 1k
isink load 0 100u

.save v(store) v(load) i(vmeter)
.tran 1u 1.2m 0 1u

.control
run
let across = v(store) - v(load)
meas tran drop avg across from=1.15m to=1.2m
meas tran current avg i(vmeter) from=1.15m to=1.2m
let ron_ohm = drop / current
let load_ma = current * 1e3
echo "ron_ohm = $&ron_ohm"
echo "load_ma = $&load_ma"
.endc
.end
