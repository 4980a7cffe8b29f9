* ramp  wake and release on a 20 V/s storage ramp, centring trim code
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* Charge to 0.9 V in 10 ms, 2 ms to settle, then 20 V/s up to 1.3 V and down
* to 0.7 V. The 5 Ohm source keeps the electrode's inrush above the release
* level.
.param slope=20
vsupply  supply 0 PWL(0 0 10m 0.9 12m 0.9 {12m + 0.4/slope} 1.3 {12m + 1.0/slope} 0.7)
rsource  supply vs 5

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

.option method=gear reltol=1e-4
* 5 us a step, under the few microseconds of the comparator's and driver's
* edges and under 0.5 mV of storage on the 90 V/s charge. ngspice restarts a
* failed Newton solve of the kit's MOS models from the failed iterate, so a
* step must never reach across one of those edges.
.tran 10u {12m + 1.0/slope} 0 {min(5u, 2m/slope)}
* The guard also holds each step to 20 uV on the comparator's pair (LEFT
* less RIGHT), whose swing carries the wake's and the release's regeneration.
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
* The arming latch snaps as TIMER passes DET near 0.65 V of the pre-charge;
* without a guard there the ff run of sample 8 stopped at the snap.
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- wake and release
* Wake where GATE first falls below 90% of storage, release where it first
* rises above 10% of storage after the wake.
.control
run
let wake_margin = v(xdut.gate) - 0.9*v(vs)
let release_margin = v(xdut.gate) - 0.1*v(vs)
meas tran twake when wake_margin=0 fall=1 td=5m
meas tran vwake find v(vs) at=twake
meas tran trelease when release_margin=0 rise=1 td=twake
meas tran vrelease find v(vs) at=trelease
let hyst = (vwake - vrelease)*1000
echo "vwake_v = $&vwake"
echo "vrelease_v = $&vrelease"
echo "hyst_mv = $&hyst"
.endc
.end
