* pvcell  open-circuit voltage and stack current against storage
.include benches/fixtures.spice
.param iph=500n kpar=0.1

* one cell, open circuit at {iph}
xopen  cellp  0  0  pvcell iph={iph} kpar={kpar}
rmeter cellp  0  1T

* stack into a swept storage level at 50 nA
xstack top 0 pvstack iph=50n kpar={kpar}
vstore top 0 0

.option method=gear reltol=1e-4
.control
op
let voc = v(cellp)
echo "voc_v = $&voc"
dc vstore 0 1.4 0.005
let istack = i(vstore)*1e9
meas dc istack_1v10_na find istack at=1.10
meas dc istack_1v21_na find istack at=1.21
meas dc vopen_stack_v when istack=0.01
.endc
.end
