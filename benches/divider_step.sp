* divider_step  halving ratio, draw and storage step response
*------------------------------------------------------------------------------
* divider_step.sp  halving ratio, draw and step response
*------------------------------------------------------------------------------

.option method=gear reltol=1e-4

* storage: 0.5 V, 1.1 V, 1.2 V, then 1.08 V and a 40 mV step
vstore source 0 pwl(0 0  100u 0.5  300m 0.5  300.1m 1.1  306m 1.1  306.01m 1.2
+                   310m 1.2  310.01m 1.08  316m 1.08  316.001m 1.12  320m 1.12)
rstore source store 5

xdut store 0 half divider

* next stages: comparator input (49 fF at 0.54 V) and clamp gate
cload half 0 60f

.tran 1u 320m 0 1u
.save v(store) v(half) i(vstore)

.control
run

meas tran half_low  find v(half)  at=299.9m
meas tran store_low find v(store) at=299.9m
let half_error_low_mv = (half_low - store_low/2)*1e3
echo "half_error_low_mv = $&half_error_low_mv"

meas tran half_mid  find v(half)  at=305.9m
meas tran store_mid find v(store) at=305.9m
let half_error_mv = (half_mid - store_mid/2)*1e3
echo "half_error_mv = $&half_error_mv"

meas tran draw avg i(vstore) from=308m to=310m
let divider_draw_na = -draw*1e9
echo "divider_draw_na = $&divider_draw_na"

meas tran half_before find v(half) at=316m
meas tran half_after  find v(half) at=316.006m
meas tran half_final  find v(half) at=320m
let step_half_mv = (half_after - half_before)*1e3
echo "step_half_mv = $&step_half_mv"

let settle_error = abs(v(half) - half_final)
meas tran settle_at when settle_error=1m fall=last from=316m
let settle_us = (settle_at - 316m)*1e6
echo "settle_us = $&settle_us"
.endc
.end
