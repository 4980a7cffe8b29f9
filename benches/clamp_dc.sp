* ------------------------------------------------------------------------------
* clamp_dc.sp  clamp onset, level and draw on a 10 uF store
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-4
.param vref0=0.55

* 10 uF store from 1.2 V, photocurrent stepped 50, 200, 500 and 600 nA
cstore store 0 10u
.ic v(store)=1.2
iphoto feed store pwl(0 50n 4 50n 4.01 200n 6 200n 6.01 500n 8 500n 8.01 600n 10 600n)
rfeed 0 feed 5

* bench divider and reference
edivider half 0 store 0 0.5
vreference referencesource 0 {vref0}
rreference referencesource reference 1meg

* bias units from 1 nA
vbias biassupply 0 {vdd}
inbias biassupply nbias 1n
xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
ipbias pbias 0 1n
xpbias pbias pbias biassupply biassupply sg13_lv_pmos w=1u l=10u ng=1 m=1

* clamp on the store, through its meter
vmeter store clampstore 0
xclamp clampstore 0 half reference pbias nbias clamp

* second clamp held at 1.2 V for the draw below onset
vheld heldsupply 0 {vdd}
rheld heldsupply held 5
eheldhalf heldhalf 0 held 0 0.5
xheld held 0 heldhalf reference pbias nbias clamp

.save v(store) i(vmeter) i(vheld)
* one step per 10 ms photocurrent step, under 1 mV of storage
.tran 1m 10 0 10m

.control
run
let shunt = i(vmeter)
meas tran clamp_onset_v find v(store) when shunt=10n cross=1
meas tran level_200n avg v(store) from=5.5 to=6
meas tran level_500n avg v(store) from=7.5 to=8
meas tran level_600n avg v(store) from=9.5 to=10
meas tran held_draw avg i(vheld) from=5 to=10
let clamp_v_500n = level_500n
let clamp_v_600n = level_600n
let clamp_v_200n = level_200n
let clamp_draw_na = -held_draw * 1e9
echo "clamp_v_200n = $&clamp_v_200n"
echo "clamp_v_500n = $&clamp_v_500n"
echo "clamp_v_600n = $&clamp_v_600n"
echo "clamp_draw_na = $&clamp_draw_na"
.endc
.end
