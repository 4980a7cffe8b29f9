* divider_step  halving ratio, draw and storage step response with its load
* ------------------------------------------------------------------------------
* divider_step.sp  divider ratio, draw and step response
* ------------------------------------------------------------------------------
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 90 V/s ramps: 0.5 V held 300 ms, 1.1 V held, 1.2 V held, then 1.00 V and a
* 40 mV step at 340 ms, watched for 5 ms.
* The step stays below the wake threshold at every corner. A step across it
* makes the comparator decide and kick HALF, which the delay bench carries.
vsupply  supply 0 PWL(0 0  5.556m 0.5  300m 0.5  306.667m 1.1  320m 1.1
+                     321.111m 1.2  330m 1.2  332.222m 1.0  340m 1.0
+                     340.000125m 1.005  340.00025m 1.01  340.000375m 1.015
+                     340.0005m 1.02  340.000625m 1.025  340.00075m 1.03
+                     340.000875m 1.035  340.001m 1.04  345m 1.04)
rsource  supply vs 5

* ---------------------------------------------------------------- macro
* The macro's own divider is measured on its real load: the comparator
* input, the clamp gate and the HALF wire. EN is low, so the switch stays
* off while the comparator follows HALF.
xdut     vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    vs 0 en trim3 trim2 trim1 trim0 pins enable=0 code=8
xload    load 0 electrode

* ---------------------------------------------------------------- divider alone
* A second copy, unloaded, on its own meter for the draw
vmeter   vs alone 0
xalone   alone 0 halfalone divider

* ---------------------------------------------------------------- step
* 50 us a step, 4.5 mV of storage on the 90 V/s ramps, where the guard holds
* each step to 0.5 mV of storage and to 20 uV on the comparator's pair. The
* 40 mV step is written as eight 5 mV pieces, each corner a breakpoint.
xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u

.option method=gear reltol=1e-4
.tran 10u 345m 0 50u
.save v(vs) v(xdut.half) i(vmeter)

* ---------------------------------------------------------------- figures
.control
run
let half_error = (v(xdut.half) - v(vs)/2)*1e3

meas tran error_low find half_error at=299.9m
meas tran error_mid find half_error at=319.9m
echo "half_error_low_mv = $&error_low"
echo "half_error_mv = $&error_mid"

meas tran draw avg i(vmeter) from=326m to=330m
let divider_draw_na = draw*1e9
echo "divider_draw_na = $&divider_draw_na"

* Step: HALF just before it, 5 us after its start, and at the end. Settled
* once HALF stays within 1 mV of its final value.
meas tran half_before find v(xdut.half) at=339.999m
meas tran half_after find v(xdut.half) at=340.005m
meas tran half_final find v(xdut.half) at=344.999m
let step_half_mv = (half_after - half_before)*1e3
let final_step_mv = (half_final - half_before)*1e3
echo "step_half_mv = $&step_half_mv"
echo "step_final_mv = $&final_step_mv"

let settle_error = abs(v(xdut.half) - half_final)
meas tran settle_at when settle_error=1m fall=last from=339.999m
let settle_us = (settle_at - 340m)*1e6
echo "settle_us = $&settle_us"
.endc
.end
