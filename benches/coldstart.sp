* coldstart  stack at {iph} into 500 pF from 0 V, through wake and restart
* ------------------------------------------------------------------------------
* coldstart.sp  cold start and restart of the macro from the stack
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=50n kpar=0.1

* ---------------------------------------------------------------- source and store
* The 500 pF store empties into the electrode at wake; the run goes on
* through the collapse and the restart from near 0 V. The run is 6n/iph long
* (120 ms at 50 nA), room for two starts at the slowest corner.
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
.tran 10u {6n/iph} 0 {0.5p/iph}
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- figures
* Off: lowest GATE share of storage from 0.2 V until storage first reaches
* 0.99 V. Wake: storage where GATE first falls below 90% of storage. The
* second start is judged the same way, from the first rise through 0.2 V
* after the store has collapsed below 0.3 V. The collapse stops where the
* stack's current holds the half-on switch, about 0.15 to 0.3 V, so where it
* stays above 0.2 V the second start is judged from 0.3 V.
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

* Crossings from the samples: the time of the first sample past each, or
* twice the run length where there is none, so that no window rests on a
* measure that can fail
let count = length(time)
let later = time[1, count - 1]
let span = 2*vecmax(time)
let tend = vecmax(time)
let store = v(vs)
let rises_low = (store[1, count - 1] ge 0.2)*(store[0, count - 2] lt 0.2)
let rises_high = (store[1, count - 1] ge 0.99)*(store[0, count - 2] lt 0.99)
let collapses = (store[1, count - 1] lt 0.3)*(store[0, count - 2] ge 0.3)
let wakes = (wake_margin[1, count - 1] lt 0)*(wake_margin[0, count - 2] ge 0)

* First start
let tlow = span - vecmax(rises_low*(span - later))
let thigh = span - vecmax(rises_high*(later gt tlow)*(span - later))
let twake = span - vecmax(wakes*(later gt tlow)*(span - later))
if thigh lt span
  meas tran gate_min_pct min gate_share from=tlow to=thigh
else
  echo "gate_min_pct = failed"
end
meas tran vwake_v find v(vs) when wake_margin=0 fall=1 td=tlow

* Second start, after the collapse. The store stops falling where the
* half-on switch carries the stack's current (0.15 to 0.3 V), and the switch
* can only let go from there, so the second start is judged from 0.2 V above
* the lowest storage after the collapse, as the first is judged from 0.2 V
* above its start at 0 V. Where storage never reaches 0.99 V again, the
* window runs to the end.
let tcollapse = span - vecmax(collapses*(later gt twake)*(span - later))
let rises_mid = (store[1, count - 1] ge 0.6)*(store[0, count - 2] lt 0.6)
let tmid = span - vecmax(rises_mid*(later gt tcollapse)*(span - later))
let tlow2 = span
if tmid lt tend
  meas tran bottom2_v min v(vs) from=tcollapse to=tmid
  let level2 = bottom2_v + 0.2
  let rises_level2 = (store[1, count - 1] ge level2)*(store[0, count - 2] lt level2)
  let tlow2 = span - vecmax(rises_level2*(later gt tcollapse)*(span - later))
else
  echo "bottom2_v = failed"
end
let thigh2 = span - vecmax(rises_high*(later gt tlow2)*(span - later))
let tstop2 = thigh2
if thigh2 gt tend
  let tstop2 = tend
end
if tlow2 lt tend
  meas tran gate_min2_pct min gate_share from=tlow2 to=tstop2
else
  echo "gate_min2_pct = failed"
end
meas tran vwake2_v find v(vs) when wake_margin=0 fall=1 td=tlow2

* When the wakes came
let twake2 = span - vecmax(wakes*(later gt tlow2)*(span - later))
if twake lt span
  let wake_at_ms = twake*1e3
  echo "wake_at_ms = $&wake_at_ms"
else
  echo "wake_at_ms = failed"
end
if twake2 lt span
  let wake2_at_ms = twake2*1e3
  echo "wake2_at_ms = $&wake2_at_ms"
else
  echo "wake2_at_ms = failed"
end
.endc
.end
