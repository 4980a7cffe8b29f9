* well_junction  charge of the stack's well diode across forward bias
.include benches/fixtures.spice

* ---------------------------------------------------------------- ramp
* The well of one photodiode cell (the kit's ddnwpsub at the cell's size) is
* swept from 0.15 to 0.40 V forward in 1 us, which crosses fcs x php of both
* its sidewall capacitors (0.255 and 0.318 V at 27 C). In this ngspice the
* sidewall charge above that point takes the area junction's coefficient
* (F1), so the charge steps there. The run is made as the kit gives it and
* with the sidewall forward coefficient fcs raised to 0.95, as the stack
* benches do; the charge moved over the sweep differs by the steps.
vwell  well 0 PWL(0 -0.15 1u -0.40)
xwell  well 0 ddnwpsub l=161.5u w=161.5u

.option method=gear reltol=1e-4
.control
tran 1n 1u 0 1n
meas tran kit_charge integ i(vwell) from=0 to=1u
set kit = "$&kit_charge"
altermod xwell:doutcapcorner_mod fcs=0.95
altermod xwell:doutcaparea_mod fcs=0.95
tran 1n 1u 0 1n
meas tran fixed_charge integ i(vwell) from=0 to=1u
let step_fc = ($kit - fixed_charge)*1e15
let fixed_pc = fixed_charge*1e12
echo "charge_step_fc = $&step_fc"
echo "charge_moved_pc = $&fixed_pc"
.endc
.end
