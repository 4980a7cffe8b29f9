* delay  wake delay for a 40 mV storage step across the threshold
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* Search run (search=1): charge to 0.9 V in 10 ms (90 V/s, as the ramp
* bench), then 20 V/s to the wake. The level is read at the source, since the electrode's inrush dips storage
* within the step that holds the wake.
* Step run (search=0): from the asleep state 20 mV below that level, a 1 us
* step to 20 mV above it at 30 ms, watched for 1 ms.
.param search=1 vlow=1.08 vhigh=1.12
.param piece={(vhigh - vlow)*(1 - search)/8}
vramp    supply mid PWL(0 0 10m {0.9*search} 12m {0.9*search} 32m {1.3*search})
vstep    mid edge PWL(0 0 10m {0.9*(1 - search)} 12m {0.9*(1 - search)} 20m {vlow*(1 - search)})
rsource  supply vs 5

* The step is written as eight 5 mV pieces. Each corner is a breakpoint, so
* storage moves at most 5 mV a step on the edge without a 0.1 us maximum step
* over the whole 30 ms run.
vedge    edge 0 PWL(0 0 30m 0 30.000125m {piece} 30.00025m {2*piece} 30.000375m {3*piece}
+                   30.0005m {4*piece} 30.000625m {5*piece} 30.00075m {6*piece}
+                   30.000875m {7*piece} 30.001m {8*piece})

* ---------------------------------------------------------------- macro
xdut    vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins   vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload   load 0 electrode

* The guard holds each step to 0.5 mV of storage and to 20 uV on the
* comparator's pair (LEFT less RIGHT), whose swing carries the regeneration.
xguard  vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u

.option method=gear reltol=1e-4
.save v(vs) v(supply) v(xdut.gate)

.control
* 2 us a step, under the comparator's and driver's edges (ramp bench) and
* 0.2 mV of storage on the 90 V/s pre-charge, in both runs
tran 10u 32m 0 2u
let wake_margin = v(xdut.gate) - 0.9*v(vs)
meas tran twake when wake_margin=0 fall=1 td=12m
meas tran vwake find v(supply) at=$&twake
set threshold = "$&vwake"
let vbelow = vwake - 0.02
let vabove = vwake + 0.02
alterparam search = 0
alterparam vlow = $&vbelow
alterparam vhigh = $&vabove
reset
tran 1u 31m 29m 2u
let gate_share = v(xdut.gate)/v(vs)
meas tran tgate when gate_share=0.1 fall=1 td=29.9m
meas tran tgate90 when gate_share=0.9 fall=1 td=29.9m
let delay = (tgate - 30m)*1e6
let fall = (tgate - tgate90)*1e9
echo "threshold_v = $threshold"
echo "twake_us = $&delay"
echo "tfall_ns = $&fall"
.endc
.end
