# sourcewake design failures

Each entry gives a failure met while building the first transistor cut, its cause, and the fix or its
present state. Figures name the bench that showed them; all are on the schematic.

## 1 Current reference (ibias)

| Failure | Cause | Fix |
|---|---|---|
| The core sat in a leakage state and the start-up took that state for a running core. | A long LV NMOS has almost no threshold at nanoamps (Vgs of 0.02 to 0.08 V at 0.25 nA in 1 um/10 um) and leaks 0.09 nA (tt, 27 C) to 1.35 nA (ff, 70 C) per unit at Vgs = 0. | HV NMOS for the weak-inversion pair; LV NMOS only where it is fully on. |
| A PMOS self-cascode beta multiplier had no nanoamp operating point and ran away to hundreds of nA. | With the resistor device sharing the diode's gate, the stack is one composite transistor with a fixed current ratio. | An Oguey-type core: the HV pair's PTAT drop sits across a self-cascode with its own gate. |
| No start-up at ss, 0 C. | Injecting only into the pair diode let the pair's source rise, because the self-cascode gate had no current. | A second injector leg into the self-cascode gate. |
| The startup row read 0.96 V at ff, 70 C (limit 0.74 V). | The bench hung 12 PMOS units with low drains on PBIAS; their gate tunnelling grows with storage and pulled the quarter-unit diode. The macro has far fewer PBIAS loads. | Bench loads set to what the macro really hangs on each line; the row reads 0.556 V at worst (startup bench, ff, 0.2 V/s). |
| The start-up path still pulls current while the core runs at ff, 70 C. | The sense node sits about 7 mV below storage there, so the injector is not fully off. | Open. Removing the injector broke the ss start; a sense pull-down that does not rely on leakage against leakage is needed. |

## 2 Reference (vref)

| Failure | Cause | Fix |
|---|---|---|
| A diode-connected level shifter lost the temperature compensation when hot. | Vds = Vgs falls to about 0 V at 70 C, so the device leaves saturation. | A saturated follower with a wide negative-Vgs LV cascode on the same gate. |
| Trim step error of 2.9 mV at tt and up to 10 mV over corners (vref_code bench; aim 1.5 mV). | Sixteen followers of geometric width leave the logarithmic law in moderate inversion. | Open; a linear ratio ladder is the planned fix. |
| VREF moves 2.6 mV (tt) and 10 mV (ff) between 0.9 and 1.32 V of storage (vref_supply bench; aim 1 mV). | Not confirmed; the shared trim cascode and the switch tree's leakage are suspected. | Open. |

## 3 Divider and comparator

| Failure | Cause | Fix |
|---|---|---|
| The comparator drew 2.47 nA against a 2 nA target. | LV NMOS off-current at Vgs = 0 is about 0.1 nA per 0.5 um device at 27 C, close to a bias unit. | Thick-oxide NMOS for the AWAKE inverter, the feedback switch and the TRIP pull-down. |
| Bias copies ran 25% above the unit. | A copy with large Vds carries more than the diode unit. | Three units in series for the second-stage load; one unit for the tail. |
| Nineteen long copies for the 100 mV trip shift gave 118 mV at ff, 70 C and loaded the mirror. | Too many parallel devices on the mirror node. | One short device (12.4 um/2 um), 98 mV at tt. |
| TRIP rose at ss, 0 C with 0.30 to 0.34 V of storage. | The thick-oxide pull-down cannot turn on there while a thin-oxide pull-up can. | Thick-oxide pull-up as well; TRIP now stays at or below 0.078 V from 0.3 V up. |
| The divider step gave 18.9 mV for a 40 mV storage step. | HALF carries about 49 fF of comparator input, not the 20 fF first assumed. | The upper balancing capacitor grew from 10 x 10 um to 10 x 14.3 um; the step is now 20.00 mV at tt. |
| After a fast pre-charge the macro woke at 0.9 V of storage (ramp bench, typical corner). | VREF takes about 1.5 ms after the bias arrives to pass HALF, so the comparator rightly reported HALF above VREF. | An arming latch holds TRIP low until the comparator has once decided HALF below VREF with one unit of bias flowing; its start state is set by two MIM capacitors. The ramp then wakes at 1.0837 V with 178.75 mV of hysteresis. |
| The first arming latch armed itself during power-up and disarmed at the wake at ff. | Thin-oxide NMOS leakage beat the capacitive start state and the half-unit pull-up. | Thick-oxide devices for every part of the latch that must stay off. |
| The run stopped at the arming instant. | DECIDE, with 1 fF, rose almost at once as VREF crossed HALF. | A 13 fF MIM on DECIDE; it raises the delay at 10 mV overdrive from 40 us to 70.6 us (comparator_trip bench). |
| HALF is 1.73 mV off at 0.5 V of storage at ss, 0 C (aim 1 mV). | The stack carries only femtoamps there, so a 1% capacitor mismatch decays over seconds. | Open. |
| The drawn comparator takes 88.9 us (tt), 107.0 us (ss) and 39.4 us (ff) from a 10 mV step at HALF to TRIP, against a 50 us share of the wake delay; with it extracted, wake_delay reads 115.5 us at ss (limit 100 us). | The schematic already takes 71.9, 86.1 and 31.4 us, with no wire load on LEFT, RIGHT, ASLEEP or TRIP; the drawn wiring adds about 13 us on LEFT and RIGHT and 10 us on ASLEEP and TRIP at ss (an extracted netlist with its wiring capacitance removed, comparator_delay_block bench). Reordering the channel tracks gained 3 us. | Open: more regeneration current or less capacitance on the pair and the output stage. The comparator stays a schematic block in the models configuration meanwhile. |

## 4 Driver, switch and clamp

| Failure | Cause | Fix |
|---|---|---|
| A 10 mA load read 1.1 kOhm in the ron bench. | At 0.9 V and ss the switch saturates below 10 mA. | The ron bench draws about 1 mA (the electrode's 1 kOhm and a 100 uA sink). |
| The driver's Schmitt stage passed 45 nA as it snapped. | Its feedback devices were at full gate drive at the snap. | A diode-connected HV device in series with each feedback device, about 3 nA. |
| The clamp drew 3 nA below onset. | An LV NMOS shunt leaks nanoamps at zero gate voltage. | HV mirror and shunt, 0.58 nA. |
| The clamp onset sat at 1.20 V with a 1:5 pair. | The slope factor is about 1.2, so the pair gave about 50 mV. | A 1:7 pair, onset 1.222 V at tt. |
| The clamp snapped from 3 nA to 8 uA and latched below onset at 70 C. | Its adaptive tail, taken from the shunt current, is positive feedback. | Adaptive tail removed; a thick-oxide channel resistor under the drive device makes the shunt nearly linear. |
| The clamp loop had 17 to 35 degrees of margin with 500 pF at 500 nA. | The exponential shunt's transconductance put the crossover above the amplifier's output pole. | The same channel resistor; at least 62 degrees on the clamp_loop bench at tt, ss and ff. |
| During a cold start the switch was on at 0.18 V of storage and the store stalled there for 3 ms (coldstart bench, 200 nA). | With nothing biased, the HV stages of the driver are off and its last buffer's input floated low, so AWAKE sat at storage and GATE at VSS. | An LV PMOS on the buffer node, gated by BIAS_OK, holds the switch off until the bias runs. |

## 5 Whole circuit

| Failure | Cause | Fix |
|---|---|---|
| ngspice stopped with 'Timestep too small' at nanoamp events, under every option set, and no smaller step could continue from the last accepted point. | ngspice restarts a failed Newton solve from the failed iterate. The kit's MOS models are compiled Verilog-A, which evaluate at that iterate rather than at a prediction from the last accepted point, so after one failed solve every retry starts from the diverged values (read in the public ngspice source; the installed build behaves the same). A solve fails where one step reaches across a regenerative edge on femtofarads. | The loops that regenerate on femtofarads were removed or rebuilt (below), every switching node carries a MIM capacitor, and benches that cross an edge keep their step at 5 us or less. |
| abstol = 1e-14 in every bench made the photodiode stack crawl (a 12 ms pre-charge over 60 s of CPU). | It tightened the truncation test on the stack's large junction charges. | Removed everywhere. Every transient has an explicit maximum step tied to its storage slope instead. |
| The bias start-up and BIAS_OK stopped the run near 0.49 V of storage (current reference alone, 1 ms steps). | BIAS_OK and the start-up sense node each sat between two nanoamp currents on femtofarads, and the start-up release snapped. | About 1 pF of MIM on the sense and BIAS_OK detector nodes, BIAS_OK through two thick-oxide inverters without hysteresis, and a 160 um long injector into the self-cascode so that its release barely moves the core. A scan over four ramp rates, four maximum steps and three corners (40 runs) runs without a stop. |
| The run stopped where the bias start set the comparator's arming latch (0.51 V of storage) and where TRIP met the driver's Schmitt stage. | Both are loops that regenerate on femtofarads. | The arming latch is gone: BIAS_OK rises milliseconds after the core, when VREF already sits above HALF, and holds the driver until then. The driver's Schmitt feedback is gone, since TRIP now arrives as a regenerated edge. |
| The comparator's TRIP crawled with the input and dwelt mid-rail for tens of milliseconds. | Its feedback device was thick-oxide and did not conduct until TRIP passed about 0.5 V. | A cross-coupled (Allstot) load regenerates within about 2 mV of HALF; a 42-unit load switched in by AWAKE holds the awake state down to about 100 mV lower at HALF. |
| With the output stage on the diode side (LEFT), the release came only 20 mV below the wake. | LEFT follows the pair current continuously, so the output tripped before the latch let go. | The output stage reads RIGHT, which the cross-coupled load holds until the latch flips. |
| Stacked inverters in the driver (two devices in series) stopped the run as SLEEP fell. | The node between the stacked devices held 1 fF and was kicked below ground. | Single long devices and MIM capacitors on SLEEP, SNAP, HOLD and AWAKE. |
| The cold start from 0 V crawled at about 0.09 V of storage (steps near 0.1 ns), and so did the product cycle's pre-charge, at any step of 5 us or less; with 20 us steps the stack alone passed. | The kit's well-to-substrate diode (ddnwpsub) holds two sidewall capacitors, and this ngspice computes a sidewall's charge above fcs x php in forward bias with the area junction's coefficient (F1 from vj and mj), so the charge steps there: about 40 fC over the two (well_junction bench, typical corner). With kpar = 0.1 the upper wells' photocurrent holds the stack's inner nodes near -0.28 V at low storage (-0.36 V at 0 C), across the corner capacitor's 0.255 V, and no step can cross a step in charge. The well diodes are in the bench fixture, not in the macro. | Every bench with the stack raises the sidewall forward coefficient fcs of the two capacitors (doutcapcorner_mod, doutcaparea_mod) to 0.95 with altermod, so the kit's own depletion charge holds up to 0.48 and 0.60 V forward, beyond the wells' bias in any bench; the well_junction bench prints the charge step as the kit gives it and the charge with the change. The cold start then runs at tt, 0, 27 and 70 C. |
| The delay bench's search read the wake at 1.055 V, 55 mV low, and its step run then never crossed the threshold. | Storage was read at the wake's time point, which the 2 us step places inside the electrode's inrush dip through the 5 Ohm source. | The search reads the level at the source, where the macro's nanoamps drop nothing. The cycle bench does the same. |
| With the new current reference the planted start-up fault gave no figure: the startup bench at tt and ss stopped with 'Timestep too small', an error rather than a missed row, so the fault was not caught (clean-clone CI of commit 594dc12). | At 0.2 V/s the bench stepped 10 ms, and a core that starts late from leakage snaps within one such step. | The startup bench's step is at most 0.5 ms; the faulted core then starts at 1.06 V at tt, 20 V/s (a measured miss), and the sound core still starts at 0.55 V or less at every corner. |
| The product cycle on 10 uF at 50 nA could not run at 5 us steps in the time CI allows (about 40 s of stack charging at 2.6 mV/s), and with long steps the run stopped at the wake. | At the product's slope the comparator's LEFT node falls over seconds before it regenerates; with steps of 50 ms the step that met the regeneration failed its Newton solve, and the failed iterate then ended the run (above). A guard on the storage slope alone (0.5 mV a step) still stopped there. | A step guard in the bench fixture (stepguard: an XSPICE triangle source whose temporary breakpoints hold each step to 0.5 mV of storage and to 20 uV on the comparator's pair, LEFT less RIGHT, at their present slopes, rate quantised to 2^L Hz) lets the slow phases run at up to 50 ms a step and resolves the wake, the discharge and the release. The cycle bench then charges 10 uF to 1.0 V with a 1 mA bench source and runs the stack alone through wake, release and re-arm, as the plan's stimulus says. |
| With the guard on LEFT alone, the trimmed ramp of ff, 70 C, sample 3 still stopped at its release (51.3 ms, 0.91 V; working-tree signoff run of 2026-12-24). | At the release RIGHT carries the regeneration and LEFT barely moves, so the guard let 2 us steps meet RIGHT's fall. | The guard reads LEFT less RIGHT; that run then finishes, and the 16 ff trim runs and the ramps at tt and ss finish. |
| On a cold start at 0 C the switch gate fell to 55% of storage near 0.2 V (tt, 50 nA) and to 1% at 200 nA, so the switch was half on before the bias ran. | At low storage only the driver's M21 (0.3/1 um) held HOLD at storage; in subthreshold at 0 C it could not follow the ramp, so AWAKE followed storage up through M15 and the 1 um pull-down pulled GATE down. GATE's own pull-up (0.3/2 um) also lagged a 200 nA ramp. | M21 is 2/0.13 um and M17 8/0.13 um: HOLD and GATE now follow storage from 0.1 V. Both conduct only while their gates are low (not yet armed, or asleep), so the awake draw is unchanged. The tt cold start holds GATE at 99.5% of storage or more at 0, 27 and 70 C. |
| Open: at ss, 0 C a 900 V/s pre-charge (the delay bench's first quick charge) woke the macro at 0.875 V of storage and held it awake. | BIAS_OK rose about 1 ms after the bias core, while VREF was still at 0.25 V and HALF above it, so TRIP, EN and BIAS_OK were all high; the hold then kept the comparator awake. The plan asks BIAS_OK to rise only after VREF and the comparator hold TRIP low, and at this pace it does not. Ramps of 90 V/s or less (ramp, delay, cold start at 50 and 200 nA) are not affected. | The delay bench now pre-charges at 90 V/s, as the ramp bench does. The circuit fix (BIAS_OK held until TRIP is low) is open and listed in signoff/pending. |
| The whole macro's operating point did not converge for the loop analysis (clampstab bench), from a held storage level or from nodesets taken at the end of a settled transient. | Bisected on operating points of single blocks at 1.2 V: the driver alone failed, and it converged with plain capacitors in place of its MIMs, or with only the MIMs on the NAND's stack nodes (STACK1, STACK2) left out. The kit's cap_cmim has 55 mOhm in series with its plate, and a stack node between off devices has femtosiemens to anything else, so the node pair is singular to the solver's precision in DC. In a transient the capacitor's own conductance hides it. | The two stack capacitors are now thick-oxide PMOS gate capacitors (2 um x 3 um, body and channel on storage), which hold a stack node in a transient as before and add no DC path. The macro's operating point at 1.2 V then converges from nodesets, and the clampstab bench (a settled transient whose last point becomes nodesets, then the operating point and the loop gain) gives 59.0 to 90 degrees at tt (`signoff sim ... clampstab --corner tt`, 2026-12-24). |
| The first clampstab operating points gave a 9.9 uA draw. | The copy of the macro that measures the draw was held by a ramp whose value at time zero, the one an operating point takes, is 0 V. | The copy is held by a DC source at 1.2 V in the loop deck. |
| The design review of the first cut saw GATE rise 2.4 mV after the wake at ss, 0 C on the ramp bench and asked whether the release chatters. | In that cut TRIP crawled with the input, so the driver saw a slow edge. The ramp bench's 5 Ohm source lets the electrode's inrush pull storage down at the wake. | Traced on this cut with the ramp deck at ss, 0 C, samples 1 to 12 (ngspice runs of 2026-12-24 with GATE, TRIP, HALF and VREF saved): storage dips to 1.052 to 1.067 V at the wake (48 to 62 mV), GATE stays at or below 5.7 uV from 20 us after the wake until the release, and the release comes 180.8 to 196.2 mV below the wake. No chatter remains; the regenerating comparator and its 100 mV awake hysteresis at HALF hold through the dip. |

## 6 Defined states through fast rises and collapses

The failures below were met while the arming and the storage reset were built and the divider's
wells were put in. All are on the schematic, from `signoff sim` runs of the named bench or from
ngspice runs of decks copied from their run folders.

| Failure | Cause | Fix |
|---|---|---|
| A storage rise of 1000 V/s woke the macro at 0.84 to 0.89 V and it stayed awake (slopes bench, tt and ss). | BIAS_OK was a storage-level detector delayed by 1 pF; VREF was still below HALF when it rose, and the awake hysteresis then held TRIP. | The driver arms only after a timer: the anchor's own unit current charges a 0.5 pF MIM until it reaches the anchor's voltage, tripping the anchor's own diode device. Until armed a unit more current charges the anchor, so VREF settles early and high. At every slope of the slopes bench the macro arms with VREF above its settled value. |
| After the 500 pF store emptied into the electrode the macro woke again at 0.43 to 0.64 V, or stalled (coldstart bench, restart). | Every state node kept its charge through the nanosecond collapse, and thick-oxide devices could not restore it below about 0.5 V. | The arming latch is held by thick-oxide devices that let go below about 0.45 V, and until armed thin-oxide devices hold SLEEP, SNAP, HOLD and AWAKE at their sleeping values; RESET, from a bias-running detector, clears the timer. Every restart in the coldstart rows now comes back to the first start's wake level. |
| The first bias-running detector never released at ff, 70 C. | Its off thin-oxide leak, a narrow 0.15 um device, leaked 1.1 nA at ff, 70 C against 0.6 pA at ss, 0 C, more than one mirror unit. | A 1 um x 16 um leak against two mirror units. |
| After a collapse the detector read the bias as running at 0.2 V of storage. | PBIAS is tied to storage by its gate capacitance, so the collapse left it about 0.26 V below storage and every PMOS mirror kept conducting. | The detector's mirror is fed through a thick-oxide PMOS with its gate on ground, which passes nothing below about 0.45 V. A PMOS from okq to ground with its gate on storage drains okq when a collapse leaves it above storage. |
| At 10000 V/s, ss, 0 C BIAS_OK rose at 0.4 V with VREF at 0.02 V and the latch armed for 30 us. | RESET's thin-oxide pull-up could not follow the rise, so RESET lagged low and BIAS_OK followed storage up. | RESET carries 40 fF to storage, so a fast rise asserts it, and BIAS_OK 25 fF to ground. |
| The latch's detector node DET sagged 0.3 V before its trip, and the ARM inverter passed up to 6.7 uA (driver_slow bench). | Gate tunnelling into the thin-oxide gates on DET was comparable with its quarter-unit pull-up. | The ARM inverter has a thick-oxide pull-up and a 0.15/1 um thin-oxide pull-down, and the SNAP and AWAKE holds are gated by ARMB. |
| The latch approached its trip over 20 us, and the ARM inverter conducted throughout. | The regeneration through ARM needed ARM to move first. | A thin-oxide PMOS from storage to TIMER with its gate on DET fills the timer capacitor once DET starts to fall, so the latch snaps in about 5 us. driver_slow reads 1.77, 1.00 and 0.27 nA at tt, ss and ff. |
| A thin-oxide feedback device in the latch kept DET 0.07 V under storage at ff, 70 C. | Its off leak exceeded the quarter unit. | Removed; the timer path above regenerates alone. |
| On the first rise at 500 nA, ss, 0 C the switch gate was 75% of storage at 0.2 V. | Below 0.3 V the gate's thin-oxide pull-up carries picoamps against 1.1 pF. | A 1 pF MIM from GATE to storage, so the gate follows a fast rise; 93.3% at 0.2 V. The fall into 1.1 pF plus 1 pF stays 8 ns at ss, 0 C, 1.0 V (driver_edge). |
| The restart could not be judged from 0.2 V: the store stops falling at 0.16 to 0.27 V, where the half-on switch carries the stack's current. | Physics of the collapse: the switch lets go only once its gate rises from there. | The coldstart bench judges the second start from 0.2 V above the lowest storage after the collapse, as the first is judged from 0.2 V above 0 V. The gate returns within 50 mV of the lowest storage. |
| The sign-off tool rejected the kit's ddnwpsub in the divider's netlist, and the isolbox route it accepts stopped the ff cold start at 200 nA. | The tool knows isolbox but not ddnwpsub as a kit device; with its isolated p-well shorted to the well, the isolbox stopped ngspice at the first wake. | The lower well's ddnwpsub is placed in the top level beside the divider. |
| With the upper well's junction in, the 0.1 V/s slope run stopped at the arming (tt, 0.573 V). | Bisected: the run completes without that diode, which lies across the store itself. | Left out; the store and the stack's wells swamp its 100 fF and picoamps. |
| Slow rises stopped at the arming snap, at 0.49 to 0.65 V, naming the divider's well diode. | Bisected on the slopes deck: with a second step guard on TIMER less DET at 10 mV a step the stop moved; at 1 mV a step the runs at ss, 0 C and ff, 70 C complete. A MIM on okq (1 pF), on ARMB and on the reference's boost node give those edges microseconds. | The slopes bench and the product cold start carry the arming guard, the benches that rise slowly through the arming. The slopes rows at ss, 0 C and ff, 70 C complete; the whole slope matrix has not been run (signoff/pending). |
| Two macros in one iq deck stopped at 4.9 ms at ff, 70 C, though each alone ran. | The deck had no step guard and two arming edges. | One macro: EN low at 1.2 V, then storage at 1.05 V and EN high for the waiting draw. |
| Slow EN edges draw 3.3 to 30.7 nA above the steady level before the gate moves (en_slow bench, tt, ss and ff). | The NAND, SNAP and HOLD stages follow EN through mid-rail at its own pace. A regenerated edge into the NAND is not enough. Driven by an ideal source that draws nothing, the driver still drew 55 nA on the rise and 42 nA on the fall (driver and current reference alone, tt), because SLEEP's 220 fF charges through M2 and the stack's gate capacitors move 3 to 7.5 us before GATE leaves its rail, beyond the bench's 2 us lead. | Open after three attempts. A six-device thick-oxide Schmitt trigger on EN (0.3/40 um throughout) made it 138 nA, because its feedback devices pass tens of nanoamps when on. The third took EN out of the NAND and let it gate HOLD through a bias-starved input. ENSENSE is pulled up by one bias unit, plus a second until ENBUF rises, and down by a thick-oxide NMOS on EN, and a kick armed by the lagging ENB finishes each edge. With a thin-oxide kick (0.15/2 um) it read 4.16 nA at tt and 3.22 nA at ss, but at ff, 70 C the kick's off leak of about 2.3 nA outweighs the two units, so ENSENSE sank to 0.5 V with EN low and the run stopped there in the pre-charge. A thick-oxide kick (0.3/1 um) reads 7.15 nA at tt, and two stacked thin ones 5.34 nA before the 100 ms rise stopped at tt. In each the peak, 2 us before GATE moves, is the crossover of ENBUF's inverter while ENSENSE creeps through its trip at one unit's pace, with the units' own 2 nA on a rise. The draw with EN low and storage above the threshold also rose, by 0.2 nA at tt and about 4 nA at ff, 70 C besides the kick's leak, since SLEEP, SNAP and HOLD then rest in their waking states. The 100 ms rise ran to its end only with a step guard of 1 mV on ENSENSE less ENB; a short copy of the deck without the kick completes (en_slow with `--schematic`, 2026-12-25). |
| The ramp at ff, mismatch sample 8, stopped at 7.23 ms (0.65 V of storage) with 'Timestep too small', naming the comparator's well diode (clean-clone CI of commit 41f9d96). | The arming latch snaps as TIMER passes DET on the 90 V/s pre-charge, and the ramp bench had no guard on that edge. A copy of the run's deck with every node saved showed TIMER and DET crossing at the stop. | The ramp and trim benches carry the arming guard (1 mV a step on TIMER less DET). The same deck then completes in 50 s, waking at 1.0998 V with 200.5 mV of hysteresis. |
| Six of the twelve clamp loop operating points did not converge (clampstab at ss, all four, and at ff with 50 nA, same CI run); ngspice fell back to its transient operating point and read -0.37 V. | At ss, 0 C the NAND's stack nodes in the driver are held by femtoamps and sit 0.36 V away from their DC level at the end of the settling run, so Newton needs more than its default 100 iterations from the nodesets. Replacing every MIM by a plain capacitor, or gmin of 1e-13 in place of 2e-14, made it converge, while most single MIM changes did not, which marks an iteration count at its edge rather than a singular matrix. | The loop deck allows 500 iterations (itl1). The ss operating point then converges to the point of the plain-capacitor deck (60.49 against 60.42 deg), and clampstab gives 60.5 to 90.1 deg at ss and 72.0 to 90.7 at ff (`signoff sim ... clampstab`, 2026-12-25, and the clean-clone CI run of commit bc38510). |
| The clamp at ff with trim code 15 (`make clamp-codes`, 2026-12-25) stopped at 55.1 ms, 0.55 V of storage, on its 10 V/s pre-charge. | The same arming snap, which the clamp bench had no guard on; code 8 at every corner and code 0 at ff had passed it. | The clamp bench carries the arming guard; the run then holds storage at 1.2608 V. |
| With the driver simulated from its extracted netlist, the 0.1 V/s rise at ss, 0 C stopped at 6.55 s (0.655 V of storage), naming the divider's well diode (`signoff sim ... slopes`, 2026-12-25). | A copy of the deck with the driver's nodes saved showed TIMER already at storage and DET sliding down, with ARM rising over about a millisecond until ARMB, the inverter after it, fell; the stop came at ARMB's fall, which the guard on TIMER less DET does not see. | A third guard at 1 mV a step on ARM less ARMB in every bench that carries the arming guard. The same deck then completes (gate at least 99.93% of storage, wake at 1.1157 V), and so do the 0.1 V/s rises at ss, 70 C. |
| Open: with the comparator and the driver extracted, the clean-clone CI run of commit f15795e read -128 deg for the clamp loop at ff, 500 pF, 50 nA, and stopped the step to 1.26 V at ff (22 us) and the tt run of en_slow (224 ms) with 'Timestep too small'. | The loop's operating point converged at 0.53 V of storage, another solution than the settled state. The two stops have not been bisected. | Listed in signoff/pending with what was seen; all three passed on the schematic cells. |
