* cycle  product store through wake, discharge, release and re-arm at {iph}
.include cells/sourcewake.spice
.include benches/fixtures.spice
.param iph=500n kpar=0.1

* ---------------------------------------------------------------- storage
* Search run (search=1): a 5 Ohm source charges to 1.0 V in 10 ms, then
* rises at 2 V/s to find the wake level with about 0.2 mV of lag. The level
* is read at the source, since the electrode's inrush dips storage within the
* step that holds the wake. The
* stack's well loss is off in this run only, where the source sets storage.
* Cycle run (search=0): a 1 mA bench source charges the 10 uF store to
* {margin} below that level in about 11 ms, and the stack at {iph} alone then
* carries it through the wake, the discharge into the electrode, the release
* and the re-arm. The wake edge needs steps of 5 us or less (ramp bench), so
* the stack's own charging is run over the last {margin} before the wake and
* the first {rearm} of the re-arm only; the rest of the charge at {iph} is
* not simulated on transistors.
.param search=1 vsearch=1.1 margin=0.3m rearm=0.3m
.param tcharge={10u*(vsearch - margin)/1m}
vramp    supply 0 PWL(0 0 10m {search} 80m {1.14*search})
rsource  supply vs {5 + 1T*(1 - search)}
icharge  0 vs PWL(0 0 1u {1m*(1 - search)} {tcharge} {1m*(1 - search)} {tcharge + 1u} 0)
xstack   vs 0 pvstack iph={iph} kpar={kpar*(1 - search)}
xstore   vs 0 store cvalue={10u*(1 - search) + 1p}
vlength  length 0 {15m + 18n/iph}

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

.option method=gear reltol=1e-4
.ic v(vs)=0 v(load)=0
.save v(vs) v(supply) v(xdut.gate) v(length)

* ---------------------------------------------------------------- cycles
* A cycle is a wake, its release, and the store rising {rearm} above the
* release level with GATE held above 90% of storage.
.control
* 5 us a step in both runs, under the comparator's and driver's edges
tran 10u 80m 0 5u
let wake_margin = v(xdut.gate) - 0.9*v(vs)
meas tran tfound when wake_margin=0 fall=1 td=10m
meas tran vfound find v(supply) at=$&tfound
set found = "$&vfound"
alterparam search = 0
alterparam vsearch = $&vfound
reset
let tstop = v(length)[0]
tran 10u $&tstop 0 5u
let wake_margin = v(xdut.gate) - 0.9*v(vs)
let release_margin = v(xdut.gate) - 0.1*v(vs)
let gate_share = v(xdut.gate)/(v(vs) + 1e-9)*100
let cycles = 0
let twake = -1
let trelease = -1
let trearm = -1
meas tran twake when wake_margin=0 fall=1 td=10m
if twake > 0
  meas tran trelease when release_margin=0 rise=1 td=$&twake
end
if trelease > 0
  meas tran vrelease find v(vs) at=$&trelease
  meas tran vwake find v(vs) at=$&twake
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
echo "search_v = $found"
echo "cycles = $&cycles"
.endc
.end
