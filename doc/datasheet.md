# sourcewake datasheet

## 1 Description

sourcewake connects an electrode load to a photodiode-charged store once the store reaches 1.10 V and
disconnects it 200 mV lower. It has no supply other than the store. A halving divider of identical
diode-connected PMOS is compared with a trimmed MOS reference, so the threshold is a ratio of like
devices and one reference. A shunt clamp on the untrimmed reference core caps the store above 1.22 V.
This revision is the third cut: the switch and driver are drawn and simulated from their extracted
netlists, the other blocks from their schematics. Its results and open items are in the README,
sections 2 and 5, and in signoff/pending.

## 2 Pins

The macro has the following pins. EN and TRIM are static CMOS inputs referred to VSTORE with no
internal pull, so a product ties them.

| Pin | Type | Direction | Range | Function |
|---|---|---|---|---|
| VSTORE | supply | inout | 0 to 1.32 V | storage node, the only supply |
| VSS | ground | inout | 0 V | ground and substrate |
| VLOAD | power | output | 0 to VSTORE | switched electrode, 300 nF in parallel with 1 kOhm |
| EN | digital | input | VSS or VSTORE | high allows wake; low holds the switch off and clears the wake state |
| TRIM3 to TRIM0 | digital | input | VSS or VSTORE | offset binary, code 8 centres, +15 mV on the threshold per code |

## 3 Default conditions

Figures are given at the conditions below unless a table says otherwise.

| Condition | Value |
|---|---|
| Corner | typical (tt), kit models of IHP SG13G2 |
| Temperature | 27 C |
| Storage | 1.2 V for static figures |
| Photocurrent | 50 nA per cell, kpar = 0.1 (clamp: 500 nA, kpar = 0) |
| Trim code | 8 |
| View | schematic with estimated wire loads; switch and driver extracted (capacitance, with the switch's strap resistance in series) where a row says so |

## 4 Blocks

The macro contains seven leaf cells, wired by cells/sourcewake.spice.

| Block | Function | Draw at 1.2 V, tt, 27 C |
|---|---|---|
| ibias | Oguey-type self-biased reference, about 1 nA a unit, DC start-up, BIAS_OK | 1.19 nA |
| vref | HV minus LV threshold reference at 0.55 V with a 16-step follower trim | 0.93 nA |
| divider | four diode-connected PMOS in their own wells, balanced by MIM capacitors | 0.25 nA |
| comparator | NMOS pair into a cross-coupled load that regenerates 5.7 mV above VREF at HALF (5.5 mV below on the way down while asleep), a 42-unit hold that moves the falling trip to 99 mV below VREF while AWAKE, ratioed output stage | 4.52 nA |
| clamp | 1:7 pair onset at VREF0 + 60 mV, linearised HV shunt | 1.29 nA |
| driver | HV NAND and inverter stages at nanoamps with MIM-loaded nodes and thick-oxide gate capacitors on the NAND's stack nodes, LV last stage; until BIAS_OK rises a 2/0.13 um PMOS holds HOLD and an 8/0.13 um pull-up holds GATE at storage from 0.2 V of storage | 0.60 nA at 1.32 V (driver_slow, before BIAS_OK) |
| switch | LV PMOS, 190 um / 0.3 um in 40 fingers | 1.09 nA leakage |

The block draws are from the block benches at the typical corner (ibias_current, vref_code,
divider_step, clamp_dc), run with `signoff sim` while each cell was designed; the comparator's and
the driver's are from `signoff sim signoff/sourcewake.toml comparator_trip --corner tt` and the same
for driver_slow, run on 2026-12-24 on the netlists of this revision. The comparator's trip points are on a
20 V/s ramp at HALF; its wake delay for a 10 mV step at HALF is 71.6 us. The whole macro draws
7.43 nA at 1.2 V with EN low (iq bench at tt, row quiescent, clean-clone CI run of commit 5cadd64).

## 5 Operation

From 0 V the stack charges the store with the switch off. Once the bias runs, BIAS_OK rises and TRIP
decides. At 1.10 V TRIP snaps high, GATE falls and AWAKE lowers the comparator's trip point by 100 mV at
HALF. The store then discharges into the electrode until 0.90 V, where TRIP falls and GATE returns to
VSTORE. EN low at any time opens the switch. Above 1.22 V the clamp shunts the surplus photocurrent
whatever EN is.

## 6 Pictures

The comparator and the driver as drawn in xschem (doc/cells/comparator.png, doc/cells/driver.png)
and the drawn switch, driver and comparator (doc/layout/CELL.png) show the circuits behind the
figures above. The pictures are generated from the sources by `make cell-pictures` and
`make layout-png`.

![comparator](cells/comparator.png)

![driver](cells/driver.png)

![switch layout](layout/switch.png)
