* product_coldstart  the 10 uF product store from 0 V at {iph} to the wake
* ------------------------------------------------------------------------------
* product_coldstart.sp  product store cold start, stack alone
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=50n kpar=0.1

* ---------------------------------------------------------------- source and store
* The stack alone charges the product store from 0 V, about 5 mV/s at 50 nA,
* so the run is 30u/iph long (600 s at 50 nA), room for the wake at 70 C.
xstack  vs 0 pvstack iph={iph} kpar={kpar}
xstore  vs 0 store cvalue=10u

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

* ---------------------------------------------------------------- step
* The guards hold each step to 0.5 mV of storage, 20 uV on the comparator's
* pair and 1 mV on the arming latch. The longest step, 1m, is 5 uV of storage.
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
.tran 10m {30u/iph} 0 1m
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- figures
* Off: lowest GATE share of storage from 0.2 V until the wake. Wake: storage
* where GATE first falls below 90% of storage.
.control
altermod xstack.xcell1.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell2.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell3.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell4.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell1.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell2.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell3.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell4.xwell:doutcaparea_mod fcs=0.95
run
let gate_share = v(xdut.gate)/(v(vs) + 1e-9)*100
let wake_margin = v(xdut.gate) - 0.9*v(vs)
meas tran tlow when v(vs)=0.2 rise=1
meas tran twake when wake_margin=0 fall=1 td=tlow
meas tran gate_min_pct min gate_share from=tlow to=twake
meas tran vwake_v find v(vs) at=twake
let twake_s = twake
echo "twake_s = $&twake_s"
.endc
.end
