* clamp  storage level held by the shunt at 500 nA, load off
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=500n kpar=0 code=8

* ---------------------------------------------------------------- source and store
* No well loss here (kpar = 0), so nearly all of the photocurrent reaches
* the store; that is the clamp's hardest case. A bench source charges the
* store to 1.2 V first.
xstack   vs 0 pvstack iph={iph} kpar={kpar}
xstore   vs 0 store cvalue=10u
icharge  0 vs PWL(0 0 1u 100u 120m 100u 120.001m 0)

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=0 code={code}
xload   load 0 electrode

* ---------------------------------------------------------------- step
* 2 mV of storage a step on the 10 V/s pre-charge; the guard holds each step
* to 0.5 mV of storage and to 20 uV on the comparator's pair (LEFT less
* RIGHT), whose swing carries the regeneration (EN low keeps the switch off).
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
* The arming latch snaps near 0.55 V; at ff with code 15 the run stopped
* there without a guard on TIMER less DET.
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
.tran 1m 2 0 200u
.save v(vs)

.control
run
meas tran vpeak max v(vs) from=120m to=2
meas tran vfinal avg v(vs) from=1.8 to=2
echo "vmax_v = $&vpeak"
echo "vfinal_v = $&vfinal"
.endc
.end
