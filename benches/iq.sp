* iq  quiescent draw from storage at {vdd} with the switch held off
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 0 to {vdd} in 10 ms, held for 40 ms; the last 10 ms are averaged.
vsupply  supply 0 PWL(0 0 10m {vdd} 50m {vdd})
rsource  supply vs 5

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=0 code=8
xload   load 0 electrode

.option method=gear reltol=1e-4
* 5 us a step, under the comparator's edges (ramp bench), which it crosses
* near 1.1 V on the way up
.tran 10u 50m 0 5u
.save i(vsupply)

.control
run
meas tran isupply avg i(vsupply) from=40m to=50m
let iq = -isupply*1e9
echo "iq_na = $&iq"
.endc
.end
