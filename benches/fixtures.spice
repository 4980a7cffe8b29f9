* ------------------------------------------------------------------------------
* fixtures.spice  photodiode stack, electrode and store models
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- simulator
* ngspice puts its gmin across every junction of a diode model, and the kit's
* well diode (ddnwpsub) holds four, so the default 1e-12 S loads each well by
* 4 pS. The comparator's release tap runs its wells at picoamps, and that load
* alone took the ramp bench's hysteresis from 202 to 326 mV at ss, 0 C. At
* 2e-14 S the tap sits less than 3 mV low there. 1e-14 S stopped some runs
* with 'Timestep too small' where the comparator switches its reference.
.option gmin=2e-14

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

* ---------------------------------------------------------------- step guard
* ngspice restarts a failed Newton solve of the kit's MOS models from the
* failed iterate, so no step may reach across a regenerative edge. The guard
* sets temporary breakpoints (an XSPICE triangle source) so that each step
* moves storage by at most {dvstore} and the comparator's regenerating pair
* (LEFT less RIGHT: LEFT leads the wake, RIGHT the release) by at most
* {dvnode}, at their present slopes. The rate is quantised to
* 2^L Hz (L = 0 to 19) so that the breakpoint spacing stays steady between
* changes. The top rate, 2^19 Hz, keeps a step near 2 us while the pair
* regenerates. Nothing of the guard connects to the circuit: it reads three
* nodes. The slopes, product cold start, ramp, trim and clamp benches carry
* two more guards on the driver's arming latch, 1 mV a step on TIMER less DET
* and on ARM less ARMB, which keep steps short while DET slides towards the
* arming snap and while ARM and ARMB follow it; without them slow rises, one
* ramp sample and one clamp code stopped at the snap.
.subckt stepguard store plus minus dvstore=0.5m dvnode=20u
bctl    ctl 0 v = min(19, log(max(1, max(abs(ddt(v(store)))/(2*dvstore),
+                 abs(ddt(v(plus) - v(minus)))/(2*dvnode))))/log(2))
aguard  ctl guard levels
rguard  guard 0 1G
.model levels triangle(cntl_array=[0 0.99 1 1.99 2 2.99 3 3.99 4 4.99 5 5.99 6
+ 6.99 7 7.99 8 8.99 9 9.99 10 10.99 11 11.99 12 12.99 13 13.99 14 14.99 15
+ 15.99 16 16.99 17 17.99 18 18.99 19]
+ freq_array=[1 1 2 2 4 4 8 8 16 16 32 32 64 64 128 128 256 256 512 512 1024
+ 1024 2048 2048 4096 4096 8192 8192 16384 16384 32768 32768 65536 65536
+ 131072 131072 262144 262144 524288]
+ out_low=0 out_high=0 duty_cycle=0.5)
.ends stepguard
