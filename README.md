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

This is the second transistor cut. It is not signed off: it runs on schematics, the layout and the model are not made yet, and a few rows are still open (section 2).

## 1 Commands

The two commands below are the entry points. Both build the seven xschem cells into netlists first.

| Command | What it does |
|---|---|
| `make run` | The whole circuit's product cycle at the typical corner: the 10 uF store charged to 1.0 V by a 1 mA bench source, then carried by the stack at 50 nA through wake, discharge into the electrode, release and re-arm; it prints the wake level, release level and cycle count (252 s of wall time in a clean clone of commit 5cadd64). |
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
written yet). They come from the clean-clone `.ci/run` of commit 5cadd64 on 2026-12-24 (empty HOME,
CI=true; 1390 s of wall time on 8 cores, SIGNOFF OPEN, the start-up fault caught, 21 of 21 Tcl
tests passed), whose `signoff run` judged every row; this revision changes only the text of the
README and the datasheet. A row without a pass stands in signoff/pending with its reason.

| Row | Limit | Worst figure | Range over the runs | Where the worst is | View |
|---|---|---|---|---|---|
| quiescent | at most 20 nA | 7.43 nA | | tt, 27 C | schematic |
| quiescent_hot (stretch) | at most 60 nA | 58.3 nA | | ff, 70 C | schematic |
| wake_untrimmed | 0.99 to 1.21 V | 1.066 V | 1.066 to 1.116 V, 36 runs | ff sample 10 | schematic |
| release_untrimmed | 150 to 250 mV | 180.8 mV | 180.8 to 209.9 mV | ss sample 7 | schematic |
| wake_trimmed | 1.07 to 1.13 V | 1.113 V | 1.090 to 1.113 V, 48 runs | tt, 70 C, sample 3 | schematic |
| release_trimmed | 150 to 250 mV | 247.0 mV | 163.3 to 247.0 mV | ss, 70 C, sample 6 | schematic |
| cold_start_wake | 0.99 to 1.21 V | 1.124 V | 1.095 to 1.124 V | ss, 70 C, 50 nA | schematic |
| cold_start_off | at least 90% | 99.03% | 99.03 to 99.98% | ss, 0 C, 50 nA | schematic |
| cold_start_wake_fast | 0.99 to 1.21 V | 1.111 V | 1.096 to 1.111 V | ff, 0 C, 200 nA | schematic |
| cold_start_off_fast | at least 90% | 99.97% | 99.97 to 99.98% | ff, 0 C, 200 nA | schematic |
| function_typical | at least 1 cycle | 1 cycle | | tt, 50 nA | schematic |
| function | at least 1 cycle | 1 cycle | tt, ss, ff | 500 nA | schematic |
| clamp | at most 1.32 V | 1.256 V | 1.229 to 1.256 V | ff | schematic |
| clamp_stability | at least 45 deg | no figure | | all corners | schematic |
| startup | at most 0.74 V | 0.552 V | 0.478 to 0.552 V | ss, 20 V/s | schematic |
| wake_delay | at most 100 us | 95.8 us | 38.6 to 95.8 us | ss | schematic (extracted row) |
| switch_ron | at most 50 Ohm | 39.8 Ohm | | ss, 0 C | schematic (extracted row) |
| model_agreement | at most 10 mV | not built | | tt, ss | model |

In the 50 nA product cycle at tt (`signoff sim signoff/sourcewake.toml cycle --corner tt`,
2026-12-24) the store woke at 1.1045 V after 40.5 s of stack charging from 1.0 V, released at
0.8969 V and re-armed with the switch gate held at storage.

The whole-circuit transients no longer stop. The causes and the repairs are in the design failure
record (doc/failures.md, section 5). ngspice restarts a failed Newton solve of the kit's MOS models
from the failed iterate, so no step may reach across a regenerative edge: the loops that regenerated
on femtofarads were removed or rebuilt, every switching node carries a MIM capacitor, and a step
guard in the bench fixtures (an XSPICE source that only sets breakpoints) holds each step to 0.5 mV
of storage and to 20 uV on the comparator's pair at their present slopes. The slow phases of the
product cycle therefore run at up to 50 ms a step and the 40 s charge at 50 nA costs about three
minutes. The cold start crawled because this ngspice puts a step in the charge of the kit's well
sidewall capacitors at fcs x php in forward bias (well_junction bench); the stack benches move that
point out of the range they reach. A cold start at 0 C also showed a real fault: the switch gate
fell to 55% of storage near 0.2 V because the driver's hold and gate pull-ups were too weak in
subthreshold; they were widened.

The recorded runs of the design review (`make records`, 2026-12-24, into build/records/) gave the
following. The product cycle at 70 C and 50 nA (DR2, `make product-ramp-hot`) woke at 1.1098 V
after 89.5 s, released at 0.8799 V and re-armed. The clamp at trim codes 0 and 15 (DR3,
`make clamp-codes`) held 1.2400 V at tt and 1.2559 V at ff for both codes. The draw at tt, 70 C
(DR8, `make iq-hot`) is 19.2 nA, under the 25 nA of the plan. The kpar sweep (`make sweep-kpar`)
gives the stack's current at 1.10 V and 50 nA as 49.9, 35.0, 20.1 and 5.1 nA at 27 C for kpar 0,
0.1, 0.2 and 0.3, and 41.0, 31.7, 19.0 and 4.5 nA at 70 C.

The block benches, which set no row, give the following figures at the typical corner and 27 C. They come
from `signoff sim` runs of these benches (`--corner tt`) made while each cell was designed; the
comparator's and the driver's were run on 2026-12-24 on this revision's cells (driver_edge at ss, as
the plan names it).

| Block | Figure | Value | Bench |
|---|---|---|---|
| pvcell | open-circuit voltage at 500 nA | 0.500 V | pvcell |
| pvcell | stack current at 1.10 V and 1.21 V, 50 nA, 70 C | 31.7 nA and 19.3 nA | pvcell |
| ibias | unit current, draw | 1.05 nA, 1.19 nA | ibias_current |
| vref | VREF0, VREF at code 8, mean trim step | 552.5 mV, 550.3 mV, 7.40 mV | vref_code |
| divider | HALF error at 1.1 V, draw, 40 mV step on HALF | -0.001 mV, 0.25 nA, 20.00 mV | divider_step |
| clamp | onset, level at 500 nA, draw | 1.2215 V, 1.2339 V, 1.29 nA | clamp_dc |
| clamp | phase margin, 500 pF at 500 nA | 62.6 deg | clamp_loop |
| comparator | trip at HALF rising, falling asleep, falling awake (from VREF) | +5.7 mV, -5.5 mV, -99.1 mV | comparator_trip |
| comparator | draw, through-current at its edge, delay for 10 mV at HALF | 4.52 nA, 5.15 nA, 71.6 us | comparator_trip |
| driver | GATE fall 90% to 10%, ss, 0 C, 1.0 V | 7 ns | driver_edge |
| well junction | charge step of the kit's well diode across 0.15 to 0.40 V forward | -39.9 fC | well_junction |

## 3 Bench times

Wall times of `signoff sim signoff/sourcewake.toml BENCH --corner C` on 2026-12-24, on this
machine's 8 cores with other runs sharing them; each corner's runs go in parallel, so a time covers
all of a corner's runs.

| Bench | Corner | Runs | Wall time (s) | Budget of the plan (CPU s a run) |
|---|---|---|---|---|
| ramp | tt, ss | 12 each | 214, 185 | 30 |
| trim | ff (0 and 70 C) | 16 | 347 | 90 |
| coldstart | tt, ss, ff | 6 each | 96, 84, 102 | 30 |
| cycle | tt (50 and 500 nA) | 2 | 218 | 300 |
| cycle | ss, ff (50 and 500 nA) | 2 each | 252, 63 (at ff the 50 nA run does not wake within its 48 s; no row asks it) | 300 |
| clamp | ss, ff | 1 each | 151, 125 | 30 |
| delay | tt, ss, ff | 1 each | 115, 93 (alone), 92 | 30 |
| cycle_hot (record) | tt, 70 C, 50 nA | 1 | not timed (bound 30 minutes) | not budgeted |

A working-tree `signoff run` before the last guard change took 1839 s of wall time, with records
and other runs sharing the cores; its clampstab runs each ran to their bound of 3 minutes (now 1
minute), and the delay bench's bound is now 6 minutes, since its ss run took over 3 minutes while 28
other runs shared the cores. The clamp, delay, ramp and trim benches are over their budgets: their
runs resolve the wake and the release at steps of microseconds, the price of the restart behaviour in
section 2. The clean-clone `.ci/run` of commit 5cadd64 took 1390 s of wall time.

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
