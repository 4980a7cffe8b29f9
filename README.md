# sourcewake

sourcewake is a hard power-gating macro in IHP SG13G2 for a light-harvesting chip. It runs from the
storage node that four series on-chip photodiodes charge, holds an electrode load off while the store
charges, connects it through an LV PMOS switch when the storage reaches 1.10 V, and opens it again
200 mV lower. Every block runs on nanoamps, and the storage node is its only supply.

The wake threshold is a ratio. A divider of four identical diode-connected PMOS, each in its own well
tied to its source, gives HALF = VSTORE/2 by symmetry, and a hysteretic comparator holds HALF against one
trimmed MOS reference. A shunt clamp keyed to the untrimmed reference core caps the storage above
1.22 V. The wake path is interlocked: the driver pulls the switch gate low only for TRIP, EN and
BIAS_OK together, and with nothing biased the gate follows storage by leakage ratio.

```
 VSTORE ─┬───────────┬───────────┬───────────┬──────────────┐
         │           │           │           │              │
     ┌───┴───┐   ┌───┴───┐   ┌───┴─────┐ ┌───┴──────────┐ ┌─┴──────┐
     │ ibias ├──►│ vref  │   │ divider │ │ clamp        │ │ switch ├── VLOAD
     └─┬───┬─┘   └─┬─▲───┘   └───┬─────┘ │ senses HALF  │ └─▲──────┘
       │   │   VREF│ └ TRIM[3:0] │ HALF  │ against VREF0│   │ GATE
       │   │ bias ┌▼─────────────▼┐      └──────────────┘   │
       │   └─────►│  comparator   │                         │
       │          └─┬─────────▲───┘                         │
       │        TRIP│         │AWAKE                        │
       │          ┌─▼─────────┴───┐                         │
       └─BIAS_OK─►│    driver     ├─────────────────────────┘
                  └───────▲───────┘
                          EN
```

This is the second transistor cut. It is not signed off, and several rows are still open (section 2).

## 1 Commands

The two commands below are the entry points. Both build the seven xschem cells into netlists first.

| Command | What it does |
|---|---|
| `make run` | The whole circuit's product cycle at the typical corner: the 10 uF store carried by the stack at 50 nA through wake, discharge into the electrode, release and re-arm; it prints the wake level, release level and cycle count. At 50 nA it does not yet finish within 25 minutes (signoff/pending, function_typical); the bench's bound in the configuration is 5 minutes. |
| `make test` | The Tcl tests of the measurement code, then `signoff run signoff/sourcewake.toml`. |

`make bench-NAME` runs one bench at the typical corner, `make benches` runs every bench, and
`make records` runs the longer sweeps (kpar, the product ramp at 70 C, the clamp at trim codes 0 and 15,
the quiescent draw at 70 C) into build/records/. CI calls `.ci/run`, which installs what it needs and
runs `make test`.

The project needs `signoff` 1.6 on the PATH, ngspice 45, xschem 3.4, tclsh 8.6 with tcltest, Python 3
for the schematic generators, and the IHP SG13G2 kit under $PDK_ROOT. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending, which CI prints.

## 2 Results

The table below holds every locked row of the specification with its limit and its worst figure. All
figures are from the transistor schematics in ngspice (no layout is drawn yet, and the model is not
written yet). Unless a row says otherwise they come from `signoff run signoff/sourcewake.toml` on the
working tree of commit 87d460b on 2026-12-24 (stopped before the cycle runs ended, section 3) and from the clean-clone `.ci/run` of commit 594dc12, whose spec items match it; the
quiescent figure is from `signoff sim ... iq --corner tt` after the comparator's last change. A row
without a pass stands in signoff/pending with its reason.

| Row | Limit | Worst figure | Where | View |
|---|---|---|---|---|
| quiescent | at most 20 nA | 7.33 nA | tt, 27 C | schematic |
| quiescent_hot (stretch) | at most 60 nA | 58.0 nA | ff, 70 C | schematic |
| wake_untrimmed | 0.99 to 1.21 V | 1.076 to 1.125 V in 35 of 36 runs; ss sample 9 stops near its release | tt, ss, ff, 12 samples each | schematic |
| release_untrimmed | 150 to 250 mV | 183 to 216 mV in 35 of 36 runs | tt, ss, ff, 12 samples each | schematic |
| wake_trimmed | 1.07 to 1.13 V | 1.089 to 1.113 V in 46 of 48 runs; two runs stop | tt, ss, ff at 0 and 70 C, 8 samples | schematic |
| release_trimmed | 150 to 250 mV | 163 to 247 mV in 46 of 48 runs | tt, ss, ff at 0 and 70 C, 8 samples | schematic |
| cold_start_wake | 0.99 to 1.21 V | 1.095 to 1.124 V where runs finish; tt at 0 and 27 C crawl | tt, ss at 0, 27, 70 C, 50 nA | schematic |
| cold_start_off | at least 90% | 59.7% at ss, 0 C; 98.3% and more elsewhere | tt, ss at 0, 27, 70 C, 50 nA | schematic |
| cold_start_wake_fast | 0.99 to 1.21 V | 1.097 to 1.111 V; the 27 C run stops after its wake | ff at 0, 27, 70 C, 200 nA | schematic |
| cold_start_off_fast | at least 90% | 97.0% | ff at 0, 27, 70 C, 200 nA | schematic |
| function_typical | at least 1 cycle | no figure (time-out) | tt, 50 nA | schematic |
| function | at least 1 cycle | 1 cycle at tt; ss and ff run into their time-out | all corners, 500 nA | schematic |
| clamp | at most 1.32 V | 1.240 V at tt; ss and ff stop | all corners | schematic |
| clamp_stability | at least 45 deg | no figure | all corners, 500 pF and 10 uF, 50 and 500 nA | schematic |
| startup | at most 0.74 V | 0.552 V | ss | schematic |
| wake_delay | at most 100 us | 38.5 us at ff; see signoff/pending for tt and ss | all corners | schematic (extracted row) |
| switch_ron | at most 50 Ohm | 39.8 Ohm | ss, 0 C | schematic (extracted row) |
| model_agreement | at most 10 mV | not built | tt, ss | model |

The whole-circuit transients no longer stop at the wake. The cause and the repair are in
doc/failures.md (section 5): ngspice restarts a failed Newton solve of the kit's MOS models from the
failed iterate, so the loops that regenerated on femtofarads were removed or rebuilt, every switching
node carries a MIM capacitor, and benches that cross the wake or the release keep their step at 5 us or
less. That step is also why the 10 uF cycle and clamp runs are costly: the cycle bench finds the wake
level on a 2 V/s ramp, pre-charges the store to 0.3 mV below it, and lets the stack carry it through
the wake, the release and the first 0.3 mV of the re-arm.

The block benches, which set no row, give the following figures at the typical corner and 27 C. They come
from `signoff sim` runs of these benches (`--corner tt`) made while each cell was designed. The
comparator and the driver were rebuilt afterwards, and their block benches (comparator_trip,
driver_slow, driver_edge) have not been rerun on the new cells.

| Block | Figure | Value | Bench |
|---|---|---|---|
| pvcell | open-circuit voltage at 500 nA | 0.500 V | pvcell |
| pvcell | stack current at 1.10 V and 1.21 V, 50 nA, 70 C | 31.7 nA and 19.3 nA | pvcell |
| ibias | unit current, draw | 1.05 nA, 1.19 nA | ibias_current |
| vref | VREF0, VREF at code 8, mean trim step | 552.5 mV, 550.3 mV, 7.40 mV | vref_code |
| divider | HALF error at 1.1 V, draw, 40 mV step on HALF | -0.001 mV, 0.25 nA, 20.00 mV | divider_step |
| clamp | onset, level at 500 nA, draw | 1.2215 V, 1.2339 V, 1.29 nA | clamp_dc |
| clamp | phase margin, 500 pF at 500 nA | 62.6 deg | clamp_loop |

## 3 Bench times

The working-tree `signoff run` named above was stopped after about 50 minutes of wall time on 8
cores, with the cycle runs at ss and ff (500 nA) and at tt (50 nA) still going; every other bench had
finished. The bench times of the final clean-clone run are in its CI log. Every bench has a `minutes` bound in the
configuration. The cycle bench is the longest: one cycle at 500 nA takes about 75 s of CPU at the
typical corner, and the 50 nA run needs about 75,000 steps of 5 us.

## 4 Notes

sourcewake has no synthesised logic. The enable gate, the bias interlock and the trim switches are
transistor parts of the driver and the reference, so the specification's logic items (a self-checking
bench around the model, a reset test in Icarus, the OpenROAD flow and its slack, and a planted logic
fault) have nothing to judge.

The kit's MOS wrappers compute junction areas and perimeters from w, l and ng when none are given, so
the schematics leave them to the kit. The schematics of all cells but the divider are written by the
Python generators in cells/generate/ (`python3 cells/generate/NAME.py` from the project root), and
each says so in its title text.

## 5 Project layout

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and symbols, their generators, and the top level sourcewake.spice |
| benches/ | ngspice decks, the trim search (trim.tcl) and the bench fixtures (fixtures.spice) |
| scripts/ | Tcl measurement code (wake and release edges, trim code choice) |
| tests/ | Tcl tests, cases/ (the project's own inputs), faults/ (deliberate test bugs as patches) |
| signoff/ | sourcewake.toml, the locked limits copy, pending |
| doc/ | datasheet, design review table, design failure notes |
