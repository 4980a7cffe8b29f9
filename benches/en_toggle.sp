* en_toggle  EN taken low and high again at one storage level
.include cells/sourcewake.spice
.include benches/fixtures.spice

* ---------------------------------------------------------------- storage
* 90 V/s up to {level}, held there for 8 ms while EN is low from 2 ms to 5 ms
* into the hold, then 20 V/s up to 1.3 V. EN has 1 us edges through 10 kOhm.
.param level=0.95
.param thold={level/90}
.param tlow={thold + 2m}
.param thigh={thold + 5m}
.param trise={thold + 8m}
.param tstop={trise + (1.3 - level)/20 + 2m}
.csparam tlow={tlow}
.csparam thigh={thigh}
vsupply  supply 0 PWL(0 0 {thold} {level} {trise} {level} {tstop - 2m} 1.3 {tstop} 1.3)
rsource  supply vs 5
ven      enablesource 0 PWL(0 0 {thold} {level} {tlow} {level} {tlow + 1u} 0
+                          {thigh} 0 {thigh + 1u} {level} {trise} {level} {tstop - 2m} 1.3)
ren      enablesource en 10k

* ---------------------------------------------------------------- macro
xdut     vs 0 load en trim3 trim2 trim1 trim0 sourcewake
xpins    vs 0 spare trim3 trim2 trim1 trim0 pins enable=1 code=8
xload    load 0 electrode

* 5 us a step as the ramp bench; the guard holds each step to 0.5 mV of
* storage and to 20 uV on the comparator's pair.
xguard   vs xdut.xcomp.left xdut.xcomp.right stepguard dvstore=0.5m dvnode=20u
.option method=gear reltol=1e-4
.save v(vs) v(supply) v(xdut.gate) v(en)
.tran 10u {tstop} 0 5u

* ---------------------------------------------------------------- figures
* Off while EN is low: the lowest GATE share of storage from 0.5 ms after EN
* falls until it rises. After EN rises: storage at the source when GATE first
* falls below 90% of storage, and the time from EN's rise to then.
.control
run
let gate_share = v(xdut.gate)/(v(vs) + 1n)
let off_from = tlow + 0.5m
meas tran low_share min gate_share from=$&off_from to=$&thigh
meas tran twake when gate_share=0.9 fall=1 td=$&thigh
meas tran vwake find v(supply) at=twake
let gate_low_pct = low_share*100
let delay_us = (twake - thigh)*1e6
echo "gate_low_pct = $&gate_low_pct"
echo "vwake_after_v = $&vwake"
echo "wake_after_en_us = $&delay_us"
.endc
.end
