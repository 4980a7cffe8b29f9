* coldstart  stack at {iph} into 500 pF from 0 V, through wake and restart
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=50n kpar=0.1

* ---------------------------------------------------------------- source and store
* The 500 pF store empties into the electrode at wake; the run goes on
* through the collapse and the restart from near 0 V.
xstack  vs 0 pvstack iph={iph} kpar={kpar}
xstore  vs 0 store cvalue=500p

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

* ---------------------------------------------------------------- step
* The guard holds each step to 0.5 mV of storage and to 20 uV on the
* comparator's pair (LEFT less RIGHT), whose swing carries the
* regeneration. The longest step, 0.5p/iph, is 0.7 mV of storage at the stack's slope.
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
.tran 10u {4n/iph} 0 {0.5p/iph}
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- figures
* Off: lowest GATE share of storage from 0.2 V until storage first reaches
* 0.99 V. Wake: storage where GATE first falls below 90% of storage.
.control
* The kit's well diodes put their sidewall charge above fcs x php in forward
* bias through the area junction's coefficients, a step in charge and a
* capacitance about 60 times too large in this ngspice (well_junction bench).
* The stack's wells sit up to about 0.37 V forward at low storage, so the
* sidewall forward coefficient is raised to 0.95: the kit's own depletion
* charge then holds over the whole range the benches reach.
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
meas tran thigh when v(vs)=0.99 rise=1
meas tran gate_min min gate_share from=tlow to=thigh
meas tran twake when wake_margin=0 fall=1 td=tlow
meas tran vwake find v(vs) at=twake
echo "gate_min_pct = $&gate_min"
echo "vwake_v = $&vwake"
.endc
.end
