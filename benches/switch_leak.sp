* ------------------------------------------------------------------------------
* switch_leak.sp  leakage of the open switch with storage across it
* ------------------------------------------------------------------------------
* The gate sits at storage, as the sleeping driver holds it, and the load pin
* at VSS, as the discharged electrode holds it, so the whole storage voltage
* stands across the channel. An operating point: the switch has no state.

vstore vstore 0 {vdd}
vload vload 0 0
xswitch vstore 0 vstore vload switch

.control
op
let leak_na = i(vload)*1e9
echo "switch_leak_na = $&leak_na"
.endc
.end
