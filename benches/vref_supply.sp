* ------------------------------------------------------------------------------
* vref_supply.sp  reference against a slow storage ramp from 0 V
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-3

* storage from 0 to 1.32 V at 2 V/s, then held
vsupply supply 0 pwl(0 0 0.66 1.32)
rsupply supply vstore 5
cstore vstore 0 100p

xbias vstore 0 pbias nbias bias_ok reset ibias

* code 8 through 10 kOhm
rhigh vstore high 10k
rlow low 0 10k
xref vstore 0 pbias nbias high low low low ref ref0 high vref

* comparator and clamp inputs
cref ref 0 50f
cref0 ref0 0 10f

.save v(vstore) v(ref) v(ref0)
* 0.4 mV of storage a step on the 2 V/s ramp. At 2 mV a step the margin's
* minimum falls between points and reads 0.8 mV high.
.tran 0.2m 0.7 0 0.2m

.control
run
let margin = v(ref) - 0.5*v(vstore)
meas tran low_time when v(vstore)=0.3 rise=1
meas tran high_time when v(vstore)=1.05 rise=1
meas tran margin_min min margin from=$&low_time to=$&high_time
meas tran ref_low find v(ref) when v(vstore)=0.9 rise=1
meas tran ref_high find v(ref) at=0.69
meas tran core_low find v(ref0) when v(vstore)=0.9 rise=1
meas tran core_high find v(ref0) at=0.69
let vref_margin_mv = margin_min*1e3
let vref_line_mv = (ref_high - ref_low)*1e3
let vref0_line_mv = (core_high - core_low)*1e3
echo "vref_margin_mv = $&vref_margin_mv"
echo "vref_line_mv = $&vref_line_mv"
echo "vref0_line_mv = $&vref0_line_mv"
.endc
.end
