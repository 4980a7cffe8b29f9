* en_slow  draw and gate dwell on slow EN edges at 1.2 V of storage
* ------------------------------------------------------------------------------
* en_slow.sp  slow EN ramps, through-current and gate dwell
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 90 V/s to 1.2 V with EN low, settled by 20 ms. Storage is then above the
* threshold, so every EN rise wakes the macro and every fall puts it to
* sleep. The meters read the draw from storage and the current into the
* electrode, whose difference is the macro's own draw.
vsupply  supply 0 PWL(0 0 13.333m 1.2 272m 1.2)
rsource  supply meter 5
vmeter   meter vs 0

* ---------------------------------------------------------------- EN
* Ramps between 0 and 1.2 V through 10 kOhm, each followed by a 5 ms hold:
*   rise  1 ms at  20 ms    fall  1 ms at  26 ms
*   rise 10 ms at  32 ms    fall 10 ms at  47 ms
*   rise 100 ms at 62 ms    fall 100 ms at 167 ms
ven      enablesource 0 PWL(0 0  20m 0  21m 1.2  26m 1.2  27m 0  32m 0  42m 1.2
+                          47m 1.2  57m 0  62m 0  162m 1.2  167m 1.2  267m 0  272m 0)
ren      enablesource en 10k

* ---------------------------------------------------------------- macro
xdut     vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    vs 0 spare trim3 trim2 trim1 trim0 pins enable=1 code=8
vload    load loadside 0
xload    loadside 0 electrode

* ---------------------------------------------------------------- step
* 50 us a step, 4.5 mV of storage on the pre-charge, where the guard holds
* each step to 0.5 mV; the guard also holds the comparator's pair. On EN's
* ramps an XSPICE triangle source, whose rate in Hz is its control level,
* sets a breakpoint every 0.5 mV of EN. It connects to nothing.
xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
vtick    tickcontrol 0 PWL(0 0  20m 0  20.001m 1.2meg  21m 1.2meg  21.001m 0
+                          26m 0  26.001m 1.2meg  27m 1.2meg  27.001m 0
+                          32m 0  32.001m 120k  42m 120k  42.001m 0
+                          47m 0  47.001m 120k  57m 120k  57.001m 0
+                          62m 0  62.001m 12k  162m 12k  162.001m 0
+                          167m 0  167.001m 12k  267m 12k  267.001m 0)
atick    tickcontrol tick ticker
rtick    tick 0 1G
.model ticker triangle(cntl_array=[0 1e9] freq_array=[1 1e9]
+                      out_low=0 out_high=0 duty_cycle=0.5)

.option method=gear reltol=1e-4
.tran 10u 272m 0 50u
.save v(vs) v(xdut.gate) i(vmeter) i(vload)

* ---------------------------------------------------------------- figures
* For each edge the snap runs from 2 us before GATE leaves its rail (90% or
* 10% of storage) until 200 us after it reaches the other. That is the
* driver_slow bench's 1 us ahead of the driver's inner stages, which switch
* about 1 us before GATE, and room behind for the electrode's inrush and the
* dip it makes in storage (about 14 time constants). The through-current is
* the highest draw before the snap less the steady draw before the edge, or
* after the snap less the steady draw after it, whichever is larger. Each
* side is held to its own steady level because the awake draw is about 5 nA
* above the asleep one, as large as the limit. Steady levels are averages
* over the 2 ms before the edge and the last 2 ms of the hold after it. The
* dwell is the time GATE spends between 10% and 90% of storage.
.control
run
let draw = i(vmeter) - i(vload)
let gate_share = v(xdut.gate)/(v(vs) + 1n)*100
let count = length(time)
let later = time[1, count - 1]
let span = 2*vecmax(time)
let below_high = (gate_share[1, count - 1] lt 90)*(gate_share[0, count - 2] ge 90)
let below_low = (gate_share[1, count - 1] lt 10)*(gate_share[0, count - 2] ge 10)
let above_low = (gate_share[1, count - 1] gt 10)*(gate_share[0, count - 2] le 10)
let above_high = (gate_share[1, count - 1] gt 90)*(gate_share[0, count - 2] le 90)

compose starts values 20m 26m 32m 47m 62m 167m
compose lengths values 1m 1m 10m 10m 100m 100m
compose rising values 1 0 1 0 1 0

let edge = 0
while edge lt 6
  let start = starts[edge]
  let stop = start + lengths[edge]
  let length_ms = lengths[edge]*1e3
  let ramp = (later gt start)*(later lt stop)
  if rising[edge] gt 0.5
    echo "EN rise over $&length_ms ms"
    let leaves = ramp*below_high
    let reaches = ramp*below_low
  else
    echo "EN fall over $&length_ms ms"
    let leaves = ramp*above_low
    let reaches = ramp*above_high
  end

  * Steady draw
  let before_from = start - 2m
  let before_to = start - 0.1m
  let after_from = stop + 3m
  let after_to = stop + 4.9m
  meas tran steady_before avg draw from=before_from to=before_to
  meas tran steady_after avg draw from=after_from to=after_to

  * Snap and dwell
  let snap_start = span - vecmax(leaves*(span - later))
  let snap_end = span - vecmax(reaches*(span - later))
  if snap_end lt span
    let dwell_us = (snap_end - snap_start)*1e6
    echo "dwell_us = $&dwell_us"
  else
    echo "dwell_us = failed"
  end

  * Through-current on each side of the snap
  let pre = (time gt start)*(time lt stop)*(time lt snap_start - 2u)
  let post = (time gt start)*(time lt stop)*(time gt snap_end + 200u)
  let pre_extra = vecmax((draw - steady_before)*pre - (1 - pre))
  let post_extra = vecmax((draw - steady_after)*post - (1 - post))
  let through_na = pre_extra*1e9
  if post_extra gt pre_extra
    let through_na = post_extra*1e9
  end
  echo "through_na = $&through_na"

  let edge = edge + 1
end
.endc
.end
