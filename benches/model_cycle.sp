* model_cycle  the behavioural model's cycles on the product store at {iph}
* ------------------------------------------------------------------------------
* model_cycle.sp  model wake, discharge, release and re-arm cycles
* ------------------------------------------------------------------------------
.include benches/fixtures.spice
.param iph=50n kpar=0.1

* ---------------------------------------------------------------- model parameters
* This bench simulates the compiled behavioural model, not the transistors.
* make model-cycle passes in the parameters that the model bench prints at
* the same corner. The defaults are that bench's figures at tt, 27 C (signoff
* sim model --corner tt, 2026-12-25). The draw's reference is at 0 C and its
* storage exponent is fitted between 0.9 and 1.2 V, as in that bench.
.param vwake_v  = 1.1109
.param hyst_mv  = 202.55
.param iq_na    = 6.5352
.param iq_power = 0.25826
.param iq_tc    = 0.0072435
.param leak_na  = 0.29922
.param leak_tc  = 0.050777
.param ron_ohm  = 38.647

* ---------------------------------------------------------------- storage
* A 1 mA bench source charges the 10 uF store to 1.0 V in 10 ms to save the
* first slow rise; the stack at {iph} then carries it alone through every
* wake, discharge into the electrode, release and re-arm.
.param tcharge=10m
icharge  0 vs PWL(0 0 1u 1m {tcharge} 1m {tcharge + 1u} 0)
xstack   vs 0 pvstack iph={iph} kpar={kpar}
xstore   vs 0 store cvalue=10u

* ---------------------------------------------------------------- model
nmacro   vs 0 load en trim3 trim2 trim1 trim0 behaviour
xpins    vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
vmeter   load electrode 0
xload    electrode 0 electrode
.model behaviour sourcewake
+ vwake    = {vwake_v}
+ hyst     = {hyst_mv*1e-3}
+ iq       = {iq_na*1e-9}
+ viq      = 1.2
+ iq_power = {iq_power}
+ iq_tc    = {iq_tc}
+ ron      = {ron_ohm}
+ leak     = {leak_na*1e-9}
+ leak_tc  = {leak_tc}
+ tnom     = 0

* ---------------------------------------------------------------- step
* The guard holds each step to 0.5 mV of storage on the pre-charge and the
* discharge, and to 5 mV of the drop across the switch, which carries the
* wake and the release edges. The longest step, 2.5n/iph, is 0.2 mV of
* storage at the stack's slope.
xguard   vs vs load stepguard dvstore=0.5m dvnode=5m

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
* The first wake comes about 45 s in and each cycle takes about 80 s at
* 50 nA, so {length} holds four wakes.
.param length={10m + 16u/iph}
.tran 10u {length} 0 {2.5n/iph}
.save v(vs) v(load) v(nmacro#awake) i(vmeter)

* ---------------------------------------------------------------- cycles
* A wake and a release are the model's state crossing one half, and a cycle
* runs from one wake to the next. The wake level is the highest storage in
* the 10 ms before the wake, since the electrode's inrush dips storage within
* the step that holds the wake. Re-arming is the state staying off from
* 10 ms after the release until 10 ms before the next wake. The energy is
* the power into the electrode integrated from 1 s before one wake to 1 s
* before the next, quiet times, since ngspice passes a time to a window
* with six digits only.
.control
pre_osdi $ROOT/build/model/sourcewake.osdi
* The kit's well diodes put their sidewall charge above fcs x php in forward
* bias through the area junction's coefficients (well_junction bench), so the
* stack's sidewall forward coefficient is raised to 0.95 as in the cold-start
* and cycle benches.
altermod xstack.xcell1.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell2.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell3.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell4.xwell:doutcapcorner_mod fcs=0.95
altermod xstack.xcell1.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell2.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell3.xwell:doutcaparea_mod fcs=0.95
altermod xstack.xcell4.xwell:doutcaparea_mod fcs=0.95
run
let state = v(nmacro#awake)
let power = v(load)*i(vmeter)
wrdata $ROOT/build/records/model-cycle-waves.txt v(vs) state v(load)
echo "Cycles of the behavioural model, not of the transistors"

* per cycle
let cycle = 1
let done = 0
while cycle < 4
  let next = cycle + 1
  meas tran twake when state=0.5 rise=$&cycle
  meas tran tnext when state=0.5 rise=$&next
  meas tran trelease when state=0.5 fall=$&cycle
  meas tran vrelease find v(vs) when state=0.5 fall=$&cycle
  let tbefore = twake - 10m
  meas tran vwake max v(vs) from=$&tbefore to=$&twake
  let toff = trelease + 10m
  let ton = tnext - 10m
  meas tran state_off max state from=$&toff to=$&ton
  let tstart = twake - 1
  let tend = tnext - 1
  meas tran energy integ power from=$&tstart to=$&tend
  let period = tnext - twake
  let energy_uj = energy*1e6
  echo "cycle{$&cycle}_vwake_v = $&vwake"
  echo "cycle{$&cycle}_vrelease_v = $&vrelease"
  echo "cycle{$&cycle}_period_s = $&period"
  echo "cycle{$&cycle}_energy_uj = $&energy_uj"
  echo "cycle{$&cycle}_state_off_max = $&state_off"
  let done = cycle
  let cycle = next
end
echo "cycles = $&done"
.endc
.end
