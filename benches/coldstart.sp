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

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
* 5 us a step, under the comparator's and driver's edges (ramp bench) and
* under 0.5 mV of storage while {iph} charges 500 pF
.tran 10u {4n/iph} 0 {min(5u, 1p/iph)}
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- figures
* Off: lowest GATE share of storage from 0.2 V until storage first reaches
* 0.99 V. Wake: storage where GATE first falls below 90% of storage.
.control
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
