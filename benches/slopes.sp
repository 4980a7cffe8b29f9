* slopes  switch gate and wake on storage rises from 0.1 V/s to a step
* ------------------------------------------------------------------------------
* slopes.sp  switch gate on fast and slow storage rises
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* Ramp (slope in V/s): 0 to 0.95 V at {slope}, held 20 ms, then 20 V/s to
* 1.25 V. Step (slope = step): 0 to 1.26 V in 10 us, held 60 ms.
* The 0.1 V/s rise is run whole from 0 V, 9.5 s of storage, because a
* pre-charge would skip the range where the bias, BIAS_OK and VREF start.
.param step   = -1
.param slope  = 20
.param ramped = {slope > 0 ? 1 : 0}
.param trise  = {ramped ? 0.95/slope : 10u}
.param vtop   = {ramped ? 0.95 : 1.26}
.param tfinal = {ramped ? trise + 20m : 60m}
.param tstop  = {ramped ? tfinal + 0.3/20 : 61m}
.param vstop  = {ramped ? 1.25 : 1.26}
.csparam ramped = {ramped}
.csparam tfinal = {tfinal}

vsupply  supply 0 PWL(0 0 {trise} {vtop} {tfinal} {vtop} {tstop} {vstop})
rsource  supply vs 5

* ---------------------------------------------------------------- macro
xdut     vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    vs 0 en trim3 trim2 trim1 trim0 pins enable=1 code=8
xload    load 0 electrode

* ---------------------------------------------------------------- step
* 0.5 mV of storage a step on ramps up to 20 V/s, else 25 us. The
* guard holds each step to 0.5 mV of storage on the final 20 V/s ramp and to
* 20 uV on the comparator's pair, whose swing carries the regeneration.
xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
xarmguard vs xdut.xdriver.timer xdut.xdriver.det stepguard dvstore=0.5m dvnode=1m
xarmguard2 vs xdut.arm xdut.xdriver.armb stepguard dvstore=0.5m dvnode=1m

* A first rise faster than 20 V/s is held to about 2 mV a step by
* breakpoints: an XSPICE triangle source whose rate, in Hz, is its control
* level. The level drops once the rise ends, so the hold and the final ramp
* go by the guard. Nothing of it connects to the circuit.
.param tickrate = {ramped ? (slope > 20 ? slope/4m : 0) : 1.26/10u/4m}
vtick    tickcontrol 0 PWL(0 {tickrate} {trise} {tickrate} {trise + 1n} 0)
atick    tickcontrol tick ticker
rtick    tick 0 1G
.model ticker triangle(cntl_array=[0 1e9] freq_array=[1 1e9]
+                      out_low=0 out_high=0 duty_cycle=0.5)

.option method=gear reltol=1e-4
.tran 10u {tstop} 0 {ramped ? 0.5m/min(slope, 20) : 25u}
.save v(vs) v(supply) v(xdut.gate)

* ---------------------------------------------------------------- figures
* Storage is read at the source for the ramp's levels and the wake level,
* since the electrode's inrush dips storage through the 5 Ohm source. A wake
* is GATE first falling below 90% of storage. Times come from the samples,
* so that no figure rests on a measure that can fail.
.control
run
let gate_share = v(xdut.gate)/(v(vs) + 1n)*100
let wake_margin = v(xdut.gate) - 0.9*v(vs)
let count = length(time)
let later = time[1, count - 1]
let span = 2*vecmax(time)
let falls = (wake_margin[1, count - 1] lt 0)*(wake_margin[0, count - 2] ge 0)

if ramped gt 0.5
  * Off: lowest GATE share from 0.2 V until the final ramp reaches 0.99 V
  meas tran tlow when v(supply)=0.2 rise=1
  meas tran thigh when v(supply)=0.99 rise=1
  meas tran gate_min_pct min gate_share from=tlow to=thigh
  meas tran vwake_v find v(supply) when wake_margin=0 fall=1 td=tlow

  * When the wake came, against the start of the final ramp
  let woke = falls*(later gt tlow)
  let twake = span - vecmax(woke*(span - later))
  let final_at_ms = tfinal*1e3
  echo "final_at_ms = $&final_at_ms"
  if vecmax(woke) gt 0.5
    let wake_at_ms = twake*1e3
    echo "wake_at_ms = $&wake_at_ms"
  else
    echo "wake_at_ms = failed"
  end
else
  * Wake after the step, then the highest GATE share from 0.1 ms after the
  * wake, when the electrode's inrush has settled, to the end of the run
  let woke = falls*(later gt 10u)
  let twake = span - vecmax(woke*(span - later))
  if vecmax(woke) gt 0.5
    let twake_ms = twake*1e3
    let gate_max_after_pct = vecmax(gate_share*(time ge twake + 0.1m))
    echo "twake_ms = $&twake_ms"
    echo "gate_max_after_pct = $&gate_max_after_pct"
  else
    echo "twake_ms = failed"
    echo "gate_max_after_pct = failed"
  end
end
.endc
.end
