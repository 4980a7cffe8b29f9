* ------------------------------------------------------------------------------
* switch_ron_block.sp  drawn switch on-resistance at 0.9 V storage
* ------------------------------------------------------------------------------

.include $ROOT/build/layout/switch_straps.spice

.option method=gear reltol=1e-4
.param vstore=0.9

* ---------------------------------------------------------------- storage and gate
vsupply store 0 pwl(0 0 1u {vstore})
vmeter  store strapin 0
vgate   gatesource 0 0
rgate   gatesource gate 10k

* ---------------------------------------------------------------- switch and straps
* The drawn switch is extracted for capacitance only, so its strap
* resistance, computed by its layout script, is added here.
rsource strapin switchstore {switch_source_ohm}
xswitch switchstore 0 gate switchload switch
rdrain  switchload load {switch_drain_ohm}

* ---------------------------------------------------------------- electrode and sink
cload load 0 300n
rload load 0 1k
isink load 0 100u

.save v(store) v(load) i(vmeter)
.tran 1u 200u 0 1u

.control
run
let across = v(store) - v(load)
meas tran drop avg across from=150u to=200u
meas tran current avg i(vmeter) from=150u to=200u
let ron_ohm = drop / current
let load_ma = current * 1e3
echo "ron_ohm = $&ron_ohm"
echo "load_ma = $&load_ma"
.endc
.end
