# sourcewake datasheet

## 1 Description

sourcewake connects an electrode load to a photodiode-charged store once the store reaches 1.10 V and
disconnects it 200 mV lower. It has no supply other than the store. A halving divider of identical
diode-connected PMOS is compared with a trimmed MOS reference, so the threshold is a ratio of like
devices and one reference. A shunt clamp on the untrimmed reference core caps the store above 1.22 V.
The driver arms only after a timer that counts from the reference's own current, so a store that
rises at any pace wakes at the threshold, and every state node returns to its sleeping value when
the store collapses. This revision is the fourth cut: the comparator, the driver and the switch are
drawn and simulated from their extracted netlists, the other blocks from their schematics. Its results and open items are in the README,
section 2, and in signoff/pending.

## 2 Pins

The macro has the following pins. EN and TRIM are static CMOS inputs referred to VSTORE with no
internal pull, so a product ties them.

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VSTORE | supply | inout | 0 to 1.32 V | storage node, the only supply |
| VSS | ground | inout | 0 V | ground and substrate |
| VLOAD | power | output | 0 to VSTORE | switched electrode, 300 nF in parallel with 1 kOhm |
| EN | digital | input | VSS or VSTORE | high allows wake; low holds the switch off and clears the wake state |
| TRIM3 to TRIM0 | digital | input | VSS or VSTORE | offset binary, code 8 centres, nominally +15 mV on the threshold per code |

Averaged over codes 0 to 4, 4 to 8, 8 to 12 and 12 to 15, one trim code moves the threshold by 10.9
to 18.0 mV, and over all 15 codes by 12.9 to 16.7 mV, at tt, ss and ff from 0 to 70 C without
mismatch (vref_code bench on the schematic, `--corner tt,ss,ff --at temp=0,27,70`, 2026-12-25,
build/records/vref-trim-step.txt). With mismatch one step can be larger still. The code is therefore
chosen at 27 C by ramping the storage through the threshold. The wake is measured at code 8, the
code that 15 mV a code predicts from it is ramped, and where that wake lies more than 7.5 mV from
1.10 V the next code towards 1.10 V is ramped as well. Of the codes ramped, the one whose wake lies
nearest 1.10 V is kept. The trimmed rows in the README, section 2, are for codes chosen this way.

A code computed from 15 mV a code alone misses the trimmed band on some dies at the fast corner and
70 C. In the trim bench at ff, 70 C with 8 mismatch samples (the comparator, driver and switch
extracted, `--samples 8`, 2026-12-25, build/records/trim-ff70.txt), sample 7 woke at 1.0771, 1.0964
and 1.1130 V at 27 C with codes 8, 9 and 10, so its steps were 19.3 and 16.6 mV. The computed code
is 10, and the bench's ramp of that sample at 70 C, rerun with code 10, woke at 1.1313 V, over the
1.13 V limit. The search keeps code 9, which woke at 1.1136 V at 70 C.

## 3 Default conditions

Figures are given at the conditions below unless a table says otherwise.

| Condition | Value |
|---|---|
| Corner | typical (tt), kit models of IHP SG13G2 |
| Temperature | 27 C |
| Storage | 1.2 V for static figures |
| Photocurrent | 50 nA per cell, kpar = 0.1 (clamp: 500 nA, kpar = 0) |
| Trim code | 8 |
| View | schematic with estimated wire loads; the comparator, driver and switch extracted (capacitance, with the switch's strap resistance in series) |

## 4 Blocks

The macro contains seven leaf cells, wired by cells/sourcewake.spice.

| Block | Function | Draw at 1.2 V, tt, 27 C |
|---|---|---|
| ibias | Oguey-type self-biased reference, about 1 nA a unit, DC start-up; a bias-running detector behind a thick-oxide level gate gives BIAS_OK and RESET | 1.27 nA |
| vref | HV minus LV threshold reference at 0.55 V with a 16-step follower trim; a unit of boost current on its anchor until the driver arms | 0.92 nA, armed |
| divider | two diode arms of 0.15/640 um PMOS, each in one well tied to its source, the lower well's junction in the top level, balanced by a MIM capacitor | 0.98 nA |
| comparator | NMOS pair into diodes and a 1.2x cross-coupled pair; while AWAKE the reference side moves from VREF to a tap at 5/6 of VREF on six like diodes, copied from VREF by a two-stage buffer | 3.94 nA |
| clamp | 1:7 pair onset at VREF0 + 60 mV, linearised HV shunt | 1.29 nA |
| driver | arming timer and latch, thin-oxide holds until armed, HV NAND of TRIP, EN and ARM, HV inverter stages, LV last stage with 1 pF from GATE to storage | no bench of its own; inside the whole macro's draw |
| switch | LV PMOS, 190 um / 0.3 um in 40 fingers | 1.19 nA leakage, open with storage across it |

The block draws are from the block benches at the typical corner, run with `signoff sim` on the
netlists of this revision on 2026-12-25: ibias_current, vref_code (all five trim copies armed),
divider_step (`make divider-corners`), comparator_trip, clamp_dc and switch_leak (on the extracted
switch). Each bench holds its block at its own
bias and loads, so the draws do not add up to the whole macro's. The comparator trips 5.8 mV above VREF at HALF rising asleep and 96.0 mV below it falling
awake, and its delay for a 10 mV step at HALF is 27.2 us with its wire estimates (comparator_trip,
tt). The whole macro draws 8.39 nA at 1.2 V with EN low and 8.95 nA at 1.05 V with EN high while it
waits (iq bench at tt).

## 5 Operation

From 0 V the stack charges the store with the switch off. Below about 0.45 V every state node is held
asleep by thin-oxide devices that conduct there. Once the current reference runs, BIAS_OK rises and
RESET falls, and the arming timer starts: one bias unit charges a 0.5 pF capacitor until it reaches the
voltage of the reference's anchor diode, which a copy of that diode detects. Meanwhile the anchor gets
a unit more current, so VREF settles within a fraction of the timer's run and from above. When the
timer trips, the latch snaps, ARM rises and TRIP decides from then on; a store already above the
threshold wakes at once.

At 1.10 V TRIP snaps high, GATE falls and AWAKE moves the comparator's reference to the tap at 5/6 of
VREF. The store then discharges into the electrode until 0.90 V, where TRIP falls and GATE returns to
VSTORE. A store too small to hold the electrode collapses to 0.15 to 0.3 V, where the half-on switch
carries the stack's current. The arming latch's thick-oxide holds let go there, the driver falls
asleep, and the store rises again as from a cold start. EN low at any time opens the switch. Above
1.22 V the clamp shunts the surplus photocurrent whatever EN is.

## 6 Pictures

The comparator and the driver as drawn in xschem (doc/cells/comparator.png, doc/cells/driver.png)
show the circuits behind the figures above, and the layouts of the comparator, the driver and the
switch (doc/layout/CELL.png) the blocks as extracted. The pictures are generated from the sources by `make cell-pictures` and
`make layout-png`.

![comparator](cells/comparator.png)

![driver](cells/driver.png)

![comparator layout](layout/comparator.png)

![driver layout](layout/driver.png)

![switch layout](layout/switch.png)

## 7 Behavioural model

The Verilog-A model (model/sourcewake.va) takes its threshold, hysteresis, draw, on-resistance and
leakage from the block benches at its corner. The defaults in the file are round targets, not any
corner's fit, and must be replaced by the values of the corner simulated. On the same 20 V/s ramp as
the model bench's, the file as shipped woke at 1.0996 V at tt and at ss, 11.7 and 15.5 mV below the
transistors' 1.1113 and 1.1151 V (the bench's model ramp rerun with no parameters on the card,
2026-12-25, build/records/model-defaults/), against the 10 mV of the specification. The model bench
printed the values in the following table, given here in the file's units (`signoff sim
signoff/sourcewake.toml model --corner tt,ss`, 2026-12-25, build/records/model-params.txt), from
block runs with the comparator, driver and switch extracted and the other blocks schematic. It fits
the draw and the leakage at 0 and 70 C and the draw's exponent between 0.9 and 1.2 V of storage, so
tnom is 0 C and viq is 1.2 V. trim_step, sharpness and tau keep their defaults.

| Parameter | Unit | Default | tt, 27 C | ss, 0 C |
|---|---|---|---|---|
| vwake | V | 1.10 | 1.1109 | 1.1140 |
| hyst | V | 0.200 | 0.20255 | 0.22027 |
| iq | A | 5e-9 | 6.5352e-9 | 5.9854e-9 |
| viq | V | 1.2 | 1.2 | 1.2 |
| iq_power | | 1.0 | 0.25826 | -0.082532 |
| iq_tc | 1/K | 0.03 | 0.0072435 | 0.0031402 |
| leak | A | 1e-9 | 2.9922e-10 | 6.2386e-11 |
| leak_tc | 1/K | 0.05 | 0.050777 | 0.053948 |
| ron | Ohm | 40 | 38.647 | 41.614 |
| tnom | C | 27 | 0 | 0 |

With these values the model's wake on the 20 V/s ramp at code 8 lies within 0.89 mV of the
transistors' at tt and 1.54 mV at ss (the comparator, driver and switch extracted). The record below is the model's, not the transistors': the 10 uF store
charged by the stack at 50 nA at tt, 27 C, with the tt values above (`make model-cycle`,
2026-12-25). It shows three cycles with the figures in the following table.

| Figure | Value |
|---|---|
| wake | 1.1104 V |
| release | 0.9088 V |
| cycle period | 78.6 s |
| energy into the electrode per cycle | 1.80 uJ |

![model cycle](model/model-cycle.png)
