* ------------------------------------------------------------------------------
* ibias_current.sp  unit current, own draw and BIAS_OK at storage
* ------------------------------------------------------------------------------

.option method=gear reltol=1e-3

* storage ramped in 60 ms, loads fed apart from the cell
vsupply supply 0 pwl(0 0 60m {vdd})
rsupply supply vstore 5
cstore vstore 0 100p
vdraw vstore cellstore 0

xbias cellstore 0 pbias nbias bias_ok reset ibias

* PBIAS loads of the macro: the vref quarter stack into its HV diode
xpstack1 pstack1 pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack2 pstack2 pbias pstack1 vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack3 pstack3 pbias pstack2 vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack4 anchor pbias pstack3 vstore sg13_lv_pmos w=1u l=10u ng=1
xanchor anchor anchor 0 0 sg13_hv_nmos w=0.2u l=40u ng=1
xwpbias pbias 0 cparasitic C=12f

* NBIAS loads of the comparator and clamp, seventeen with the metered unit
xnload nload nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=16
xnsource nload nload vstore vstore sg13_lv_pmos w=1u l=10u ng=1 m=16

* metered unit pair, the comparator's PBIAS unit into diode loads
xpunit punit pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
vpunit punit psink 0
xpdiode psink psink 0 0 sg13_lv_nmos w=1u l=10u ng=1
xnunit nunit nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1
vnunit nsource nunit 0
xndiode nsource nsource vstore vstore sg13_lv_pmos w=1u l=10u ng=1

* driver gate
cbias_ok bias_ok 0 2f

.save v(vstore) v(bias_ok) i(vdraw) i(vpunit) i(vnunit)
* 2 mV of storage a step on the 20 V/s ramp
.tran 20u 300m 0 100u

.control
run
meas tran source_avg avg i(vpunit) from=250m to=300m
meas tran sink_avg avg i(vnunit) from=250m to=300m
meas tran draw_avg avg i(vdraw) from=250m to=300m
meas tran storage_avg avg v(vstore) from=250m to=300m
meas tran ok_avg avg v(bias_ok) from=250m to=300m
let iunit_na = source_avg*1e9
let iunit_nmos_na = sink_avg*1e9
let ibias_draw_na = draw_avg*1e9
let bias_ok_pct = 100*ok_avg/storage_avg
echo "iunit_na = $&iunit_na"
echo "iunit_nmos_na = $&iunit_nmos_na"
echo "ibias_draw_na = $&ibias_draw_na"
echo "bias_ok_pct = $&bias_ok_pct"
.endc
.end
