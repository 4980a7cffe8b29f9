* cycle  product store through wake, discharge, release and re-arm at {iph}
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=500n kpar=0.1

* ---------------------------------------------------------------- storage
* A 1 mA bench source charges the 10 uF store to 1.0 V in 10 ms; the stack at
* {iph} then carries it alone through the wake, the discharge into the
* electrode, the release and the re-arm (about 40 s at 50 nA, 3 s at 500 nA).
.param tcharge=10m
icharge  0 vs PWL(0 0 1u 1m {tcharge} 1m {tcharge + 1u} 0)
xstack   vs 0 pvstack iph={iph} kpar={kpar}
xstore   vs 0 store cvalue=10u

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

* ---------------------------------------------------------------- step
* The guard holds each step to 0.5 mV of storage (5 us on the 100 V/s
* pre-charge and on the discharge into the electrode) and to 20 uV on the
* comparator's pair (LEFT less RIGHT), whose swing carries the regeneration.
* The longest step, 2.5n/iph, is 0.2 mV of storage at the stack's slope.
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
* {length} covers the wake and re-arm at 27 C; a record at 70 C sets it longer.
.param length={10m + 2.4u/iph}
.tran 10u {length} 0 {2.5n/iph}
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- cycles
* A cycle is a wake, its release, and the store rising 0.3 mV above the
* release level with GATE held above 90% of storage. The wake level is the
* highest storage in the 10 ms before the wake, since the electrode's inrush
* dips storage within the step that holds the wake.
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
let wake_margin = v(xdut.gate) - 0.9*v(vs)
let release_margin = v(xdut.gate) - 0.1*v(vs)
let gate_share = v(xdut.gate)/(v(vs) + 1e-9)*100
let cycles = 0
let twake = -1
let trelease = -1
let trearm = -1
meas tran twake when wake_margin=0 fall=1 td=11m
if twake > 0
  meas tran trelease when release_margin=0 rise=1 td=$&twake
end
if trelease > 0
  meas tran vrelease find v(vs) at=$&trelease
  let tbefore = twake - 10m
  meas tran vwake max v(vs) from=$&tbefore to=$&twake
  let vrearm = vrelease + 0.3m
  meas tran trearm when v(vs)=$&vrearm rise=1 td=$&trelease
end
if trearm > 0
  let tsettled = trelease + 100u
  meas tran gate_rearm min gate_share from=$&tsettled to=$&trearm
  if gate_rearm > 90
    let cycles = 1
  end
  echo "cycle_vwake_v = $&vwake"
  echo "cycle_vrelease_v = $&vrelease"
end
echo "cycles = $&cycles"
.endc
.end
