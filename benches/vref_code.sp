* ------------------------------------------------------------------------------
* vref_code.sp  reference level against trim code at storage
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-3

* storage ramped in 20 ms and held
vsupply supply 0 pwl(0 0 20m {vdd})
rsupply supply vstore 5
cstore vstore 0 100p

xbias vstore 0 pbias nbias bias_ok reset ibias

* trim levels through 10 kOhm
rhigh vstore high 10k
rlow low 0 10k

* codes 0, 4, 8, 12 and 15, pins TRIM3 to TRIM0
vdraw vstore refstore 0
xcode8 refstore 0 pbias nbias high low low low ref8 ref0 high vref
xcode0 vstore 0 pbias nbias low low low low ref0code unused0 high vref
xcode4 vstore 0 pbias nbias low high low low ref4 unused4 high vref
xcode12 vstore 0 pbias nbias high high low low ref12 unused12 high vref
xcode15 vstore 0 pbias nbias high high high high ref15 unused15 high vref

* comparator and clamp inputs
cref8 ref8 0 50f
cref0 ref0 0 10f
cref0code ref0code 0 50f
cref4 ref4 0 50f
cref12 ref12 0 50f
cref15 ref15 0 50f

.save v(ref0) v(ref8) v(ref0code) v(ref4) v(ref12) v(ref15) i(vdraw)
* 2.4 mV of storage a step on the 60 V/s ramp
.tran 20u 200m 0 40u

.control
run
meas tran level0 avg v(ref0code) from=150m to=200m
meas tran level4 avg v(ref4) from=150m to=200m
meas tran level8 avg v(ref8) from=150m to=200m
meas tran level12 avg v(ref12) from=150m to=200m
meas tran level15 avg v(ref15) from=150m to=200m
meas tran core avg v(ref0) from=150m to=200m
meas tran draw avg i(vdraw) from=150m to=200m
let vref0_mv = core*1e3
let vref_code8_mv = level8*1e3
let step_mv = (level15 - level0)*1e3/15

* deviation from ideal 7.5 mV steps about code 8
let error0 = abs((level0 - level8)*1e3 + 60)
let error4 = abs((level4 - level8)*1e3 + 30)
let error12 = abs((level12 - level8)*1e3 - 30)
let error15 = abs((level15 - level8)*1e3 - 52.5)
let step_error_mv = error0
if error4 > step_error_mv
  let step_error_mv = error4
end
if error12 > step_error_mv
  let step_error_mv = error12
end
if error15 > step_error_mv
  let step_error_mv = error15
end
let vref_draw_na = draw*1e9
let code0_mv = level0*1e3
let code15_mv = level15*1e3
echo "vref0_mv = $&vref0_mv"
echo "vref_code8_mv = $&vref_code8_mv"
echo "code0_mv = $&code0_mv"
echo "code15_mv = $&code15_mv"
echo "step_mv = $&step_mv"
echo "step_error_mv = $&step_error_mv"
echo "vref_draw_na = $&vref_draw_na"
.endc
.end
