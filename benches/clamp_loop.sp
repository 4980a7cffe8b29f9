* ------------------------------------------------------------------------------
* clamp_loop.sp  clamp loop gain broken at the storage pin
* ------------------------------------------------------------------------------

.param cstore=500p iph=500n vref0=0.55

* store fed so that the shunt sinks iph
cstore store 0 {cstore}
iphoto 0 store {iph}

* test source between the store and the clamp's storage pin
vtest pin store dc 0 ac 1
edivider half 0 pin 0 0.5

* reference through its source resistance
vreference referencesource 0 {vref0}
rreference referencesource reference 1meg

* bias units from 1 nA
vbias biassupply 0 {vdd}
inbias biassupply nbias 1n
xnbias nbias nbias 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
ipbias pbias 0 1n
xpbias pbias pbias pin pin sg13_lv_pmos w=1u l=10u ng=1 m=1

xclamp pin 0 half reference pbias nbias clamp

* The operating point of a current-fed store is not unique for the solver, so
* a source behind a huge inductor holds the store; the control block moves it
* until it carries no current, and it is open at every analysed frequency.
vhold holdsource 0 1.22
lhold holdsource store 1e12

.control
let low = 1.0
let high = 1.4
repeat 24
  let middle = (low + high) / 2
  alter vhold dc = $&middle
  op
  if i(vhold) < 0
    let high = middle
  else
    let low = middle
  end
  destroy all
end
let store_v = (low + high) / 2
alter vhold dc = $&store_v
ac dec 20 0.01 100meg
let loop = -v(store) / v(pin)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase find loop_deg at=unity
let pm_deg = 180 + phase
let ugf_hz = unity
echo "store_v = $&store_v"
echo "ugf_hz = $&ugf_hz"
echo "pm_deg = $&pm_deg"
.endc
.end
