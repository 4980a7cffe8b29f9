* iq  quiescent draw at {vdd} with EN low, then the draw while waiting
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 0 to {vdd} in 10 ms, held for 40 ms; the last 10 ms are averaged. Then
* storage falls to 1.05 V, under the wake, EN rises at 60 ms, and the draw
* while waiting is averaged over 90 to 100 ms.
vsupply  supply 0 PWL(0 0 10m {vdd} 50m {vdd} 55m 1.05 100m 1.05)
rsource  supply vs 5

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 unused trim3 trim2 trim1 trim0 pins enable=0 code=8
ven     ensource 0 PWL(0 0 60m 0 60.01m 1.05)
ren     ensource en 10k
xload   load 0 electrode

.option method=gear reltol=1e-4
* 5 us a step, under the comparator's edges (ramp bench), which it crosses
* near 1.1 V on the way up
.tran 10u 100m 0 5u
.save i(vsupply)

.control
run
meas tran isupply avg i(vsupply) from=40m to=50m
let iq = -isupply*1e9
echo "iq_na = $&iq"
meas tran iwait avg i(vsupply) from=90m to=100m
let iq_waiting = -iwait*1e9
echo "iq_waiting_na = $&iq_waiting"
.endc
.end
