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

This is the third cut. It is not signed off: the switch and the driver are drawn, matched and simulated from their extracted netlists, the comparator is drawn and matched but still too slow for its share of the wake delay, the model is not made yet, and a few items are still open (section 2).

## 1 Commands

The two commands below are the entry points. Both build the seven xschem cells into netlists first.

| Command | What it does |
|---|---|
| `make run` | The whole circuit's product cycle at the typical corner: the 10 uF store charged to 1.0 V by a 1 mA bench source, then carried by the stack at 50 nA through wake, discharge into the electrode, release and re-arm; it prints the wake level, release level and cycle count (252 s of wall time in a clean clone of commit 5cadd64). |
| `make test` | The Tcl tests of the measurement code, then `signoff run signoff/sourcewake.toml`. |

`make bench-NAME` runs one bench at the typical corner, `make benches` runs every bench, and
`make records` runs the longer sweeps (kpar, the product ramp at 70 C, the clamp at trim codes 0 and 15,
the quiescent draw at 70 C) into build/records/. `make en-toggle`, `make mismatch` (100 seeds of the
ramp at tt) and `make photocurrent` (cold start and cycle at 50, 100, 200 and 500 nA) are recorded runs
too. `make layout` draws the comparator, driver and switch with Magic into build/layout/, `make rules`
measures the project's own layout rules on them (section 5), and `make test` runs the Tcl tests, the
rule script's tests, the layouts, the rules and `signoff run` on every configuration in signoff/.
CI calls `.ci/run`, which installs what it needs, runs `make test`, and fails unless every
configuration ends in SIGNOFF PASS or SIGNOFF OPEN.

The project needs `signoff` 1.6 on the PATH, ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout with
its Python module, tclsh 8.6 with tcltest, Python 3 for the rule script and the two remaining
schematic generators, and the IHP SG13G2 kit under $PDK_ROOT. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending, which CI prints.

## 2 Results

The table below holds every locked row of the specification with its limit and its worst figure.
The figures come from the clean-clone `.ci/run` of commit ca586c9 on 2026-12-24 (empty HOME,
CI=true; 1962 s of wall time on 8 cores, with other runs sharing the cores for part of it), whose
`make test` passed 30 of 30 Tcl tests and 36 of 36 tests of the rule script, found no rule
violation, and ended SIGNOFF OPEN for sourcewake (the start-up fault caught) and comparator, and
SIGNOFF PASS for driver and switch. This revision changes only the text of the README, the
datasheet and the design records. The View column says which netlists each row simulated: the
switch and driver are extracted (capacitance, with the switch's strap resistance in series), the
other blocks schematic. A row without a pass stands in signoff/pending with its reason.

| Row | Limit | Worst figure | Range over the runs | Where the worst is | View |
|---|---|---|---|---|---|
| quiescent | at most 20 nA | 7.34 nA | | tt, 27 C | schematic, switch and driver extracted |
| quiescent_hot (stretch) | at most 60 nA | 57.9 nA | | ff, 70 C | schematic, switch and driver extracted |
| wake_untrimmed | 0.99 to 1.21 V | 1.074 V | 1.074 to 1.117 V, 36 runs | ff sample 7 | schematic, switch and driver extracted |
| release_untrimmed | 150 to 250 mV | 181.9 mV | 181.9 to 210.1 mV | ss sample 7 | schematic, switch and driver extracted |
| wake_trimmed | 1.07 to 1.13 V | 1.113 V | 1.090 to 1.113 V, 48 runs | tt, 70 C, sample 3 | schematic, switch and driver extracted |
| release_trimmed | 150 to 250 mV | 247.1 mV | 163.3 to 247.1 mV | ss, 70 C, sample 6 | schematic, switch and driver extracted |
| cold_start_wake | 0.99 to 1.21 V | 1.124 V | 1.095 to 1.124 V | ss, 70 C, 50 nA | schematic, switch and driver extracted |
| cold_start_off | at least 90% | 98.97% | 98.97 to 99.98% | ss, 0 C, 50 nA | schematic, switch and driver extracted |
| cold_start_wake_fast | 0.99 to 1.21 V | 1.110 V | 1.096 to 1.110 V | ff, 0 C, 200 nA | schematic, switch and driver extracted |
| cold_start_off_fast | at least 90% | 99.98% | 99.98 to 99.99% | ff, 0 C, 200 nA | schematic, switch and driver extracted |
| function_typical | at least 1 cycle | 1 cycle | | tt, 50 nA | schematic, switch and driver extracted |
| function | at least 1 cycle | 1 cycle | tt, ss, ff | 500 nA | schematic, switch and driver extracted |
| clamp | at most 1.32 V | 1.256 V | 1.229 to 1.256 V | ff | schematic, switch and driver extracted |
| clamp_stability | at least 45 deg | 59.0 deg | 59.0 to 90.7 deg, 12 runs | tt, 500 pF, 500 nA | schematic, switch and driver extracted |
| startup | at most 0.74 V | 0.552 V | 0.478 to 0.552 V | ss, 20 V/s | schematic (current reference) |
| wake_delay | at most 100 us | 96.6 us | 39.1 to 96.6 us | ss | driver and switch extracted, comparator schematic (extracted row) |
| switch_ron | at most 50 Ohm | 41.6 Ohm | | ss, 0 C | extracted |
| model_agreement | at most 10 mV | not built | | tt, ss | model |

In the 50 nA product cycle at tt (`signoff sim signoff/sourcewake.toml cycle --corner tt`,
2026-12-24) the store woke at 1.1045 V after 40.5 s of stack charging from 1.0 V, released at
0.8969 V and re-armed with the switch gate held at storage.

The comparator regenerates within about 2 mV of the crossing at the product's slope. The
comparator_slow bench drives it with the driver, switch and electrode as its load, HALF (from the
divider) rising through VREF at 1.4 mV/s with storage at 2.8 mV/s, and prints the following
(`signoff sim signoff/sourcewake.toml comparator_slow --corner C`, 2026-12-24, schematic). The
dwell is the time TRIP spends between 10% and 90% of storage; the edge falls within one or two
time steps of the step guard, so it reads 10 us or less. The driver draws no through-current while
TRIP creeps below 10%; over the edge itself it draws a peak of microamps for nanoseconds as it snaps
and pulls the switch gate down, about 1 pC in all, which is 0.1 uV on the 10 uF store.

| Corner | Overdrive where TRIP starts its edge | Overdrive where TRIP completes it | TRIP between 10% and 90% | Driver creep below 10% | Driver peak and charge over the edge |
|---|---|---|---|---|---|
| tt, 27 C | +1.76 mV | +1.75 mV | 10 us or less | 0.001 nA | 22.6 uA, 0.98 pC |
| ss, 0 C | +2.22 mV | +2.22 mV | 10 us or less | 0.0004 nA | 7.4 uA, 0.50 pC |
| ff, 70 C | -0.77 mV | -0.77 mV | under one time step | 0.007 nA | 51.2 uA, 2.96 pC |

The clamp loop is judged on the whole macro (clampstab bench, a Tcl command bench). The macro is
settled in a transient, the last point is written as nodesets, the operating point is solved from
them with the stack on storage and a bench current beside it set from the draw of a copy of the
macro held at 1.2 V, so that the shunt sinks exactly {iph}, and the loop is broken at the storage
pin. The macro's operating point had not converged before because the driver's NAND stack nodes,
which float in DC, carried MIM capacitors whose series resistor leaves that node pair singular to
the solver; they are now thick-oxide gate capacitors (design failure record, section 5). The
working-tree runs of 2026-12-24 (`signoff sim ... clampstab --corner C`) gave a phase margin of 59.0
to 90 degrees at tt, 60.7 to 90.1 at ss and 73.0 to 90.1 at ff, the least with 500 pF at 500 nA
(tt) and the most with 10 uF, where the store's pole dominates.

EN was taken low and high again at 0.5, 0.95 and 1.2 V of storage (en_toggle bench, `make
en-toggle`, tt, 2026-12-24, before the driver's stack capacitors changed). While EN was low the switch gate stayed at 100% of storage at every
level, including 1.2 V, where the macro had been awake; after EN rose the macro woke at 1.1098 V
on the ramp from 0.5 and 0.95 V, and at 1.2 V it woke 3.9 us after EN.

The release chatter that the design review saw at ss, 0 C on the ramp bench is gone: with GATE,
TRIP, HALF and VREF saved on all 12 samples (ramp deck at ss, 0 C, 2026-12-24, before the driver's
stack capacitors changed), storage dips 48 to 62 mV through the 5 Ohm source as the electrode
connects, and GATE stays below 6 uV from 20 us after the wake until the release.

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
section 2. The clean-clone `.ci/run` of commit 5cadd64 took 1390 s of wall time. That of commit ca586c9, which
adds the three analog configurations, the layouts, the rule script and twelve whole-macro clampstab
runs, took 1962 s, two minutes over the 30 minutes that CI aims at, while other runs shared the
cores for its first minutes; the analog configurations take under a minute each.

## 4 Notes

sourcewake has no synthesised logic. The enable gate, the bias interlock and the trim switches are
transistor parts of the driver and the reference, so the specification's logic items (a self-checking
bench around the model, a reset test in Icarus, the OpenROAD flow and its slack, and a planted logic
fault) have nothing to judge.

The kit's MOS wrappers compute junction areas and perimeters from w, l and ng when none are given, so
the schematics leave them to the kit. The switch, divider, clamp, comparator and driver are drawn by
hand in xschem. The ibias and vref sheets are still written by the Python generators in
cells/generate/ (`python3 cells/generate/NAME.py` from the project root), and each says so in its
title text; their redrawing is listed in signoff/pending. The cell pictures in doc/cells/ are
generated by scripts/render_cells.sh (`make cell-pictures`, which needs Xvfb), and the layout
pictures in doc/layout/ by layout/pictures.py (`make layout-png`).

The drawn cells are matched against their netlists without the estimated wire loads (cparasitic),
which the extraction replaces with the drawn wiring; `make netlist` writes those netlists as
build/xschem/CELL.lvs.spice.

## 5 Layout

The comparator, driver and switch are drawn by one Magic Tcl script each in layout/, which paints the
devices, contacts and wiring directly and prints Magic's own DRC count (0 for all three). The switch
is 40 fingers of 4.75 um in a ring of well and substrate ties, and its script writes the resistance
of its Metal2 straps (source 10.61 squares, 1.093 Ohm; drain 6.13 squares, 0.631 Ohm, at the 103 mOhm
per square of the kit's Magic technology) to build/layout/switch_straps.spice, which the ron benches
put in series, because the extraction holds capacitance only. The driver is drawn in two rows with
a wiring channel between them and its MIM capacitors below. The comparator's input pair is placed
A B B A with dummies tied to VSS.

Each drawn cell has a configuration of kind analog in signoff/, with DRC in the kit's KLayout deck,
LVS by Magic and Netgen, and one row on that cell alone, simulated on its extracted netlist. The
figures below are from the clean-clone `.ci/run` of commit ca586c9 (2026-12-24).

| Cell | Area (um2) | Row | Limit | Figure (extracted) |
|---|---|---|---|---|
| switch | 349.6 | switch_ron_block, ss, 0 C, 0.9 V | at most 50 Ohm | 41.6 Ohm |
| driver | 4079.4 | driver_fall_block, GATE 90% to 10%, ss, 0 C, 1.0 V | at most 50 ns | 20 ns |
| comparator | 1513.8 | comparator_delay_block, 10 mV overdrive | at most 50 us (wake delay share) | 39.4 to 107.0 us, 107.0 us at ss (open) |

The comparator misses its share of the wake delay on its schematic too (71.9, 86.1 and 31.4 us), so
it stays a schematic block in the models configuration, where wake_delay with the extracted
comparator read 115.5 us at ss (a run of a copy of the configuration, 2026-12-24). The planted
layout fault (tests/faults/quad_gate_swap.patch, one HALF device of the quad with its gate on VREF)
is caught by the comparator's LVS. The pictures are doc/layout/CELL.png.

### 5.1 Layout rules

Two rules of the kit that the design needs are measured on each drawn block by layout/rules.py, which is run by `make rules` on build/layout/comparator.gds, driver.gds and switch.gds. The script reads the block's top cell, which must carry the name of the file, flattens it and judges the rules below. It takes the GDS layer numbers from the layer properties of the kit's KLayout technology at run time.

The rules and their values are listed in the following table.

| Rule | Layer | Line wider than | Run longer than | Minimum |
|---|---|---|---|---|
| LU.b | N+ Activ outside NWell | | | within 20 um of a substrate tie |
| M1.e | Metal1 | 0.30 um | 1 um | 0.22 um space |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um space |
| M1.f to M5.f | Metal1 to Metal5 | 10 um | 10 um | 0.60 um space |
| TM2.bR | TopMetal2 | 5 um | 50 um | 5 um space |

N+ and P+ are told apart as in the kit's DRC deck. N+ is Activ covered by neither pSD nor nSD:block, P+ is Activ under pSD, and a substrate tie is P+ outside NWell. Every part of every N+ area is judged, not only its nearest edge. The area beyond 20 um is found by growing the ties with a 256-sided disk, and the worst distance is found by bisection to 1 nm, so a distance in a diagonal direction is Euclidean to within 2 nm. A block with no N+ outside NWell passes and says so on its line.

For the spacing rules the wide part of a line is what remains after the line is shrunk by half the width and grown back. Every space on the layer up to twice the rule's value is measured, and a space counts when the side that lies on the wide part faces the neighbour for more than the run. Only that wide part of the side counts towards the run, so a wide stub on a narrow line does not lend it its run. Notches within one polygon are judged like spaces.

The script prints one line per rule and block with the number of violations and the worst case, for example `driver LU.b violations = 0 worst_um = 3.320`. For LU.b the worst case is the largest distance from any N+ point to a tie, and for a spacing rule it is the smallest space that qualifies. `none` is printed with a reason where nothing qualifies. The exit status is 0 when every rule passes, 1 when a rule is violated and 2 when the script cannot judge a block (a missing, empty or unreadable GDS, a missing top cell, a missing or unreadable layer map, a layer map without a needed entry, PDK_ROOT unset or any other error).

The tests in tests/rules_test.py are run by `make ruletest`. They draw small layouts with the klayout module into a temporary folder and need no drawn block. Their GDS layer numbers are written into the test by hand, so a wrong number in the script is caught. They cover the following cases:

| Group | Cases |
|---|---|
| LU.b | a known distance of 12 um, 19.9 um and 20.1 um along an axis, 19.94 um and 20.65 um along a diagonal, the far part of one long N+ area, two violations of 25 um and 30 um in both drawing orders, N+ inside NWell, no N+ outside NWell, Activ without pSD, P+ inside NWell, Activ under nSD:block, a tie in a child cell |
| Spacing | for each of the eleven rules a space just under and just over the minimum, a line of exactly the width and 0.01 um wider, a run of exactly the threshold and 0.01 um longer, with every other rule checked for zero |
| Spacing | violations of 0.20 um and 0.15 um in both drawing orders, a run that counts only the wide part of a side, a notch, two wide lines counted once, no wide line |
| Input | a missing, garbled, truncated and empty GDS, a missing top cell, a cell of that name that is not the top cell, one missing file among several, a layer map that is read, lacks pSD.drawing, is garbled or is missing, PDK_ROOT unset, and the exit status of the script |

On 2026-12-24 `make ruletest` reported 36 passed, 0 failed, in about 6 s. Each of 23 changes planted in a scratch copy of the script (the 20 um limit halved and doubled, a square instead of a round reach, each LU.b layer dropped or swapped, a wrong space, run or layer for one rule, a run or width compared with "at least", the worst taken as the largest space, the run judged on the whole side, a space equal to the minimum counted, a cell accepted that is not the top cell, a wrong exit status) made at least one test fail. `make rules` on the layouts of this revision (2026-12-24) found no violation: the worst LU.b distance is 11.82 um in the comparator and 4.16 um in the driver, the switch has no N+ outside its well, and the closest qualifying Metal1 spaces are 0.220 um (comparator, exactly the rule), 0.250 um (driver) and 0.300 um (switch).

## 6 Project layout

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and symbols, the two remaining generators, and the top level sourcewake.spice |
| layout/ | Magic Tcl scripts of the comparator, driver and switch, the layout rule script, the layout pictures |
| benches/ | ngspice decks, the trim search (trim.tcl) and the bench fixtures (fixtures.spice) |
| scripts/ | Tcl measurement code (wake and release edges, trim code choice, settled-state nodesets), the cell renderer |
| tests/ | Tcl tests, the rule script's tests, cases/ (the project's own inputs), faults/ (deliberate test bugs as patches) |
| signoff/ | sourcewake.toml, the analog configurations of the drawn cells, the locked limits copy, pending |
| doc/ | datasheet, design review table, design failure notes, cell and layout pictures |
