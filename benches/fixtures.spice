* ------------------------------------------------------------------------------
* fixtures.spice  photodiode stack, electrode and store models
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- photodiode cell
* P+/NWELL junction (dpantenna) with its photocurrent, and the well's own
* junction to substrate (ddnwpsub), which collects kpar of the photocurrent.
* 157.5 um square gives about 0.50 V open circuit at 500 nA, tt, 27 C.
.subckt pvcell anode cathode sub iph=500n kpar=0.1
xjunction  anode   cathode  dpantenna l=157.5u w=157.5u
xwell      cathode sub      ddnwpsub  l=161.5u w=161.5u
iphoto     cathode anode    {iph}
iwell      cathode sub      {kpar*iph}
.ends pvcell

* ---------------------------------------------------------------- four-cell stack
* Bottom cell's well sits on VSS, so only the three upper wells lose current.
.subckt pvstack top vss iph=500n kpar=0.1
xcell1  n1   vss  vss  pvcell iph={iph} kpar={kpar}
xcell2  n2   n1   vss  pvcell iph={iph} kpar={kpar}
xcell3  n3   n2   vss  pvcell iph={iph} kpar={kpar}
xcell4  top  n3   vss  pvcell iph={iph} kpar={kpar}
.ends pvstack

* ---------------------------------------------------------------- electrode load
* Off-chip electrode, 300 nF in parallel with 1 kOhm, through 2 Ohm of wiring.
.subckt electrode plus minus
rwire   plus  node   2
cload   node  minus  300n
rload   node  minus  1k
.ends electrode

* ---------------------------------------------------------------- storage capacitor
* Off-chip ceramic store with 0.1 Ohm of series resistance and 1 GOhm of leakage.
.subckt store plus minus cvalue=10u
resr   plus  node   0.1
cbody  node  minus  {cvalue}
rleak  plus  minus  1G
.ends store

* ---------------------------------------------------------------- static pins
* EN and TRIM tied to storage or ground through 10 kOhm, as a product ties them.
* The open side is 1 TOhm so that one subcircuit serves every code.
.subckt pins vstore vss en trim3 trim2 trim1 trim0 enable=1 code=8
ren_high  vstore en     {10k + 1T*(1 - enable)}
ren_low   en     vss    {10k + 1T*enable}
rt3_high  vstore trim3  {10k + 1T*(1 - (floor(code/8) - 2*floor(code/16)))}
rt3_low   trim3  vss    {10k + 1T*(floor(code/8) - 2*floor(code/16))}
rt2_high  vstore trim2  {10k + 1T*(1 - (floor(code/4) - 2*floor(code/8)))}
rt2_low   trim2  vss    {10k + 1T*(floor(code/4) - 2*floor(code/8))}
rt1_high  vstore trim1  {10k + 1T*(1 - (floor(code/2) - 2*floor(code/4)))}
rt1_low   trim1  vss    {10k + 1T*(floor(code/2) - 2*floor(code/4))}
rt0_high  vstore trim0  {10k + 1T*(1 - (code - 2*floor(code/2)))}
rt0_low   trim0  vss    {10k + 1T*(code - 2*floor(code/2))}
.ends pins
