* cycle  product store through wake, discharge, release and re-arm at {iph}
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=500n kpar=0.1

* ---------------------------------------------------------------- source and store
* A bench source charges the 10 uF store to 1.0 V in 100 ms, then the stack
* alone carries it through the wake and back.
xstack   vs 0 pvstack iph={iph} kpar={kpar}
xstore   vs 0 store cvalue=10u
icharge  0 vs PWL(0 0 1u 100u 100m 100u 100.001m 0)

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
* 2 mV of storage a step on the 10 V/s pre-charge
.tran {1.2n/iph} {2.4u/iph} 0 200u
.save v(vs) v(xdut.gate)

* ---------------------------------------------------------------- cycles
* A cycle is a wake, its release, and the store rising 10 mV above the
* release level with GATE held above 90% of storage.
.control
run
let wake_margin = v(xdut.gate) - 0.9*v(vs)
let release_margin = v(xdut.gate) - 0.1*v(vs)
let gate_share = v(xdut.gate)/(v(vs) + 1e-9)*100
let cycles = 0
let tstart = 0.1
let pass = 0
while pass < 3
  let pass = pass + 1
  let twake = -1
  let trelease = -1
  let trearm = -1
  meas tran twake when wake_margin=0 fall=1 td=$&tstart
  if twake < 0
    break
  end
  meas tran trelease when release_margin=0 rise=1 td=$&twake
  if trelease < 0
    break
  end
  meas tran vrelease find v(vs) at=$&trelease
  let vrearm = vrelease + 0.01
  meas tran trearm when v(vs)=$&vrearm rise=1 td=$&trelease
  if trearm < 0
    break
  end
  let tsettled = trelease + 100u
  meas tran gate_rearm min gate_share from=$&tsettled to=$&trearm
  if gate_rearm < 90
    break
  end
  let cycles = cycles + 1
  if pass = 1
    meas tran vwake find v(vs) at=$&twake
    echo "cycle_vwake_v = $&vwake"
    echo "cycle_vrelease_v = $&vrelease"
  end
  let tstart = trearm
end
echo "cycles = $&cycles"
.endc
.end
