* ------------------------------------------------------------------------------
* startup.sp  current reference start-up on a storage ramp
* ------------------------------------------------------------------------------

.param ramp=20
.option method=gear reltol=1e-3

* storage ramp
vsupply supply 0 pwl(0 0 {1.2/ramp} 1.2)
rsupply supply vstore 5

xbias vstore 0 pbias nbias bias_ok reset ibias

* PBIAS loads of the macro: the vref quarter stack into its HV diode, the
* anchor boost, the driver timer unit and the arming latch quarter stack
xpstack1 pstack1 pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack2 pstack2 pbias pstack1 vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack3 pstack3 pbias pstack2 vstore sg13_lv_pmos w=1u l=10u ng=1
xpstack4 anchor pbias pstack3 vstore sg13_lv_pmos w=1u l=10u ng=1
xanchor anchor anchor 0 0 sg13_hv_nmos w=0.2u l=40u ng=1
xboost boost pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
xboostsw anchor 0 boost vstore sg13_lv_pmos w=0.5u l=0.5u ng=1
xtimer timer pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
ctimer timer 0 0.5p
xdstack1 dstack1 pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
xdstack2 dstack2 pbias dstack1 vstore sg13_lv_pmos w=1u l=10u ng=1
xdstack3 dstack3 pbias dstack2 vstore sg13_lv_pmos w=1u l=10u ng=1
xdstack4 det pbias dstack3 vstore sg13_lv_pmos w=1u l=10u ng=1
xdet det det 0 0 sg13_hv_nmos w=0.2u l=40u ng=1
xwpbias pbias 0 cparasitic C=12f

* NBIAS loads of the comparator and clamp, seventeen with the metered unit
xnload nload nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=16
xnsource nload nload vstore vstore sg13_lv_pmos w=1u l=10u ng=1 m=16

* metered unit pair, the comparator's PBIAS unit
xpunit punit pbias vstore vstore sg13_lv_pmos w=1u l=10u ng=1
vpunit punit psink 0
xpdiode psink psink 0 0 sg13_lv_nmos w=1u l=10u ng=1
xnunit nload nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1

* driver gate
cbias_ok bias_ok 0 2f
creset reset 0 2f

.save v(vstore) v(bias_ok) i(vpunit)
* 2 mV of storage a step on the ramp, and at most 0.1 ms, so that a core
* that starts late from leakage snaps within a step it can follow
.tran {0.00005/ramp} {1.2/ramp+0.3} 0 {min(2m/ramp, 0.1m)}

.control
run
let iunit = i(vpunit)*1e9
let stop = time[length(time)-1]
let hold = stop - 0.1
meas tran iunit_na avg iunit from=$&hold to=$&stop
let level = 0.9*iunit_na
meas tran vstart_v find v(vstore) when iunit=$&level rise=1
let okmargin = v(bias_ok) - 0.5*v(vstore)
meas tran bias_ok_v find v(vstore) when okmargin=0 rise=1
echo "iunit_na = $&iunit_na"
echo "vstart_v = $&vstart_v"
echo "bias_ok_v = $&bias_ok_v"
.endc
.end
