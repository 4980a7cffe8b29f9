# sourcewake

sourcewake is a hard power-gating macro in IHP SG13G2 for a light-harvesting chip. It runs from the
storage node that four series on-chip photodiodes charge, holds an electrode load off while the store
charges, connects it through an LV PMOS switch when the storage reaches 1.10 V, and opens it again
200 mV lower. Every block runs on nanoamps, and the storage node is its only supply.

The wake threshold is a ratio. A divider of two like arms of diode-connected PMOS, each arm in its
own well tied to its source, gives HALF = VSTORE/2 by symmetry, and a regenerating comparator holds
HALF against one trimmed MOS reference. While the macro is awake the comparator's reference side
moves to a tap at 5/6 of VREF, so the release comes at a fixed ratio below the wake. A shunt clamp
keyed to the untrimmed reference core caps the storage above 1.22 V.

The wake path is interlocked. The driver pulls the switch gate low only for TRIP, EN and ARM
together. ARM rises once an arming timer, charged by one bias unit from the moment the current
reference runs (BIAS_OK high, RESET low), reaches the voltage of the reference's anchor diode;
until then a unit more current charges that anchor, so VREF has settled from above before TRIP may
act. A store that rises in microseconds therefore wakes at the threshold, not on the way up. Below
about 0.45 V of storage thin-oxide holds keep every state node at its sleeping value and the
thick-oxide holds of the arming latch let go, so a store that empties into the electrode starts
again as from a cold start. With nothing biased the gate follows storage by leakage ratio and by a
1 pF capacitor to storage.

```
 VSTORE ─┬────────────┬─────────────────┬───────────────┬───────────────┐
         │            │                 │               │               │
     ┌───┴───┐    ┌───┴────┐      ┌─────┴─────┐  ┌──────┴───────┐   ┌───┴────┐
     │ ibias ├───►│  vref  │      │  divider  │  │    clamp     │   │ switch ├── VLOAD
     └┬─┬─┬──┘    └▲─┬───▲─┘      └─────┬─────┘  │ senses HALF  │   └───▲────┘
      │ │ │        │ │   └ TRIM[3:0]    │ HALF   │ against VREF0│       │
      │ │ │     ARM│ │VREF              │        └──────────────┘       │
      │ │ │  bias  │┌▼──────────────────▼┐                              │
      │ │ └────────┼►    comparator      │                              │
      │ │          │└──┬─────────────▲───┘                              │
      │ │          │   │TRIP         │AWAKE                             │
      │ │          │┌──▼─────────────┴───┐                              │
      │ └─BIAS_OK──┼►                    │             GATE             │
      └───RESET────┼►       driver       ├──────────────────────────────┘
                   └┤                    │
                    └─────────▲──────────┘
                              EN
```

ARM runs from the driver back to the reference, where it ends the anchor's boost current.

This is the fourth cut. It is not signed off. The comparator, the driver and the switch are drawn,
matched and simulated from their extracted netlists; the driver and the comparator were drawn again
for this cut's arming timer and latch, unarmed holds, GATE capacitor, faster comparator and
buffered release tap. The Verilog-A model (model/sourcewake.va) and the bench that checks it
against the transistors stand; its cycle record on the 10 uF store and the datasheet of the
model's view are still open. The open items are listed in signoff/pending (section 2).

## 1 Commands

The two commands below are the entry points. Both build the seven xschem cells into netlists and
the drawn layouts first.

| Command | What it does |
|---|---|
| `make run` | The whole circuit's product cycle at the typical corner: the 10 uF store charged to 1.0 V by a 1 mA bench source, then carried by the stack at 50 nA through wake, discharge into the electrode, release and re-arm; it prints the wake level, release level and cycle count. |
| `make test` | The Tcl tests of the measurement code, the rule script's tests, the layouts, the project's layout rules on them (section 5.1) and `signoff run` on every configuration in signoff/. |

`make bench-NAME` runs one bench at the typical corner and `make benches` runs every bench. The
recorded runs below lie outside CI and write their output to build/records/; `make records` runs
the first eight.

| Target | What it runs |
|---|---|
| `make sweep-kpar` | the photodiode stack over kpar 0 to 0.3 at 27 and 70 C |
| `make product-ramp-hot` | the product cycle at 70 C, 50 nA |
| `make clamp-codes` | the clamp at trim codes 0 and 15, tt and ff |
| `make iq-hot` | the quiescent draw at tt, 70 C |
| `make product-coldstart` | the 10 uF store from 0 V on the stack alone at 50 nA, tt at 0, 27 and 70 C |
| `make release-crossings` | the untrimmed ramp at ss, 70 C and ff, 0 C, 30 samples each |
| `make divider-corners` | the divider's step at tt, ss, ff and the capacitor corners crossed |
| `make slopes-matrix` | every storage slope of the slopes bench at tt, ss and ff, 0 and 70 C |
| `make en-toggle` | EN taken low and high again at 0.5, 0.95 and 1.2 V of storage |
| `make mismatch` | 100 fixed seeds of the untrimmed ramp at tt |
| `make photocurrent` | the cold start and the cycle at 50, 100, 200 and 500 nA, tt, ss and ff, 0 and 70 C |

`make layout` draws the comparator, driver and switch with Magic into build/layout/ and `make
rules` measures the project's own layout rules on them. CI calls `.ci/run`, which installs what it
needs, runs `make test`, prints signoff/pending, and fails unless every configuration ends in
SIGNOFF PASS or SIGNOFF OPEN.

The project needs `signoff` 1.6 on the PATH, ngspice 45, xschem 3.4, Magic 8.3, Netgen, KLayout with
its Python module, tclsh 8.6 with tcltest, Python 3 for the rule script, and the IHP SG13G2 kit under $PDK_ROOT. `signoff` is the project's
sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the list in signoff/pending, which CI prints.

## 2 Results

The table below holds every locked row of the specification with its limit and its worst figure.
The figures come from the clean-clone `.ci/run` of commit bc38510 on 2026-12-25 (empty HOME,
CI=true, about 29 minutes of wall time on 8 cores, with other work sharing the cores), whose `make
test` passed 30 of 30 Tcl tests and 36 of 36 tests of the rule script, found no rule violation, and
ended SIGNOFF OPEN for sourcewake (37 of 39 rows met, both planted circuit faults caught), driver
and comparator, and SIGNOFF PASS for the switch. The View column says which netlists a row
simulated. The switch is extracted (capacitance, with its strap resistance in series) and every
other block is schematic, with estimated wire loads. A row without a pass stands in signoff/pending
with its reason.

| Row | Limit | Worst figure | Range over the runs | Where the worst is | View |
|---|---|---|---|---|---|
| quiescent | at most 20 nA | 8.39 nA | | tt, 27 C | schematic, switch extracted |
| quiescent_hot (stretch) | at most 60 nA | 67.8 nA (missed) | | ff, 70 C | schematic, switch extracted |
| wake_untrimmed | 0.99 to 1.21 V | 1.131 V | 1.094 to 1.131 V, 36 runs | ss sample 11 | schematic, switch extracted |
| release_untrimmed | 150 to 250 mV | 229.6 mV | 193.0 to 229.6 mV | ss sample 11 | schematic, switch extracted |
| wake_trimmed (code chosen at 27 C by the search of the datasheet, section 2) | 1.07 to 1.13 V | 1.118 V | 1.088 to 1.118 V, 48 runs | ff, 70 C, sample 1 | schematic, switch extracted |
| release_trimmed | 150 to 250 mV | 220.5 mV | 190.7 to 220.5 mV | ss, 70 C, sample 2 | schematic, switch extracted |
| cold_start_wake | 0.99 to 1.21 V | 1.127 V | 1.110 to 1.127 V | ss, 70 C, 50 nA | schematic, switch extracted |
| cold_start_off | at least 90% | 99.30% | 99.30 to 99.98% | ss, 0 C, 50 nA | schematic, switch extracted |
| cold_start_wake_fast | 0.99 to 1.21 V | 1.106 V | 1.100 to 1.106 V | ff, 70 C, 200 nA | schematic, switch extracted |
| cold_start_off_fast | at least 90% | 99.98% | 99.98 to 99.99% | ff, 0 C, 200 nA | schematic, switch extracted |
| function_typical | at least 1 cycle | 1 cycle | | tt, 50 nA | schematic, switch extracted |
| function | at least 1 cycle | 1 cycle | tt, ss, ff | 500 nA | schematic, switch extracted |
| clamp | at most 1.32 V | 1.261 V | 1.229 to 1.261 V | ff | schematic, switch extracted |
| clamp_stability | at least 45 deg | 58.0 deg | 58.0 to 90.7 deg, 12 runs | tt, 500 pF, 500 nA | schematic, switch extracted |
| startup | at most 0.74 V | 0.681 V | 0.479 to 0.681 V | ff, 0.2 V/s | schematic (current reference) |
| wake_delay | at most 100 us | 39.2 us | 18.6 to 39.2 us | ss | switch extracted, comparator and driver schematic (an extracted row) |
| switch_ron | at most 50 Ohm | 41.6 Ohm | | ss, 0 C | extracted |
| model_agreement | at most 10 mV | not built | | tt, ss | model |

The table above is from the run before the comparator and the driver were simulated from their
extracted netlists. The clean-clone `.ci/run` of commit f15795e (2026-12-25, 34.6 minutes of wall
time, over the 30 minutes that CI aims at) simulated the comparator, driver and switch extracted and
added the model. It met 35 of its 40 items there and ended SIGNOFF FAIL for sourcewake, and SIGNOFF
PASS for the comparator, driver and switch. The following figures changed: wake_delay 51.3 us at ss
(extracted), model_agreement 0.89 mV at tt and 1.54 mV at ss, model_wake 1.110 to 1.114 V,
wake_untrimmed 1.093 to 1.128 V, release_untrimmed 199.1 to 237.1 mV, wake_trimmed 1.091 to 1.118 V
and release_trimmed 196.8 to 234.5 mV. Four items failed and now stand in signoff/pending with what
was seen: clamp_stability at ff, 500 pF, 50 nA, whose operating point converged at 0.53 V of storage
and read -128 degrees (the other 11 runs 58.1 to 90.1 degrees), and three runs that stopped with
'Timestep too small', the step to 1.26 V at ff (slopes_step_wake and slopes_step_on) and the tt run
of en_slow (en_slow_dwell). The clean-clone `.ci/run` of commit 8e93db6 (2026-12-25, empty HOME,
CI=true, 40.3 minutes of wall time, again over the aim) gave the same figures. It met the same 35 of
40 items, and the other five are the four above and en_slow_through, whose tt run is the en_slow run
that stopped; all five stand in signoff/pending. It caught the macro's three planted faults and
ended SIGNOFF OPEN for sourcewake and SIGNOFF PASS for the comparator, driver and switch, so CI
passed.

The macro's configuration also holds rows of the project, which judge the fast rises, the restart
after a collapse and slow EN edges against the specification's own bands. Their figures come from
the same run.

| Rows | Limit | Worst figure | Range | Where the worst is |
|---|---|---|---|---|
| slopes_off_fast, slopes_wake_fast (1000 and 10000 V/s to 0.95 V, hold, then 20 V/s) | gate at least 90%, wake 0.99 to 1.21 V | 93.9%, 1.127 V | 93.9 to 99.97%, 1.108 to 1.127 V | ss, 10000 V/s, 0 C and 70 C |
| slopes_off_slow, slopes_wake_slow (0.1 V/s) | as above | 99.93%, 1.115 V | 1.102 to 1.115 V | ss |
| slopes_off_typical, slopes_wake_typical (20 V/s) | as above | 99.98%, 1.111 V | | tt |
| slopes_step_wake (a step to 1.26 V) | at most 20 ms | 0.225 ms | 0.165 to 0.225 ms | ss |
| slopes_step_on | gate at most 10% after the wake | 0.002% | | ff |
| coldstart_restart_off, coldstart_restart_wake (50 nA) | gate at least 90%, wake 0.99 to 1.21 V | 99.999%, 1.127 V | 1.110 to 1.127 V | ss, 70 C |
| coldstart_restart_off_fast, coldstart_restart_wake_fast (200 nA) | as above | 99.999%, 1.106 V | 1.099 to 1.106 V | ff, 70 C |
| coldstart_first_off_500n, coldstart_first_wake_500n | as above | 94.6%, 1.167 V | 94.6 to 99.97%, 1.148 to 1.167 V | ss, 0 C |
| coldstart_first_off_500n_hot, coldstart_first_wake_500n_hot | as above | 99.98%, 1.122 V | | ff, 70 C |
| coldstart_restart_off_500n, coldstart_restart_wake_500n | as above | 99.999%, 1.187 V | 1.156 to 1.187 V | ss, 0 C |
| coldstart_restart_off_500n_hot, coldstart_restart_wake_500n_hot | as above | 99.999%, 1.124 V | | ff, 70 C |
| en_slow_through | at most 5 nA | 30.4 nA (missed) | 3.2 to 30.4 nA | ff |
| en_slow_dwell | at most 1 us | 0.05 us | 0.01 to 0.05 us | ss |

In the 50 nA product cycle at tt of that run (cycle bench) the store woke at 1.1077 V, 42.1 s after
the stack took over from the bench source at 1.0 V, released at 0.8895 V and re-armed with the
switch gate held at storage. The clamp loop's phase margin was 58.0 to 62.9 degrees at tt, 60.5 to
61.6 at ss and 72.0 to 79.3 at ff with 500 pF on storage, and 90 degrees with 10 uF, where the
store's pole dominates. The clamp loop is judged on the whole macro (clampstab bench): the macro is
settled in a transient, the last point becomes nodesets, the operating point is solved from them
with the stack on storage and a bench current beside it, set from the draw of a copy of the macro
held at 1.2 V so that the shunt sinks exactly {iph}, and the loop is broken at the storage pin.

### 2.1 Recorded runs

The runs below lie outside CI. They were made on 2026-12-25 on this revision's cells, with the
make target named, and their output is in build/records/.

The untrimmed ramp at the crossings of corner and temperature that the ranges allow (`make
release-crossings`, 30 samples each, before the ramp bench gained its arming guard) woke at 1.113
to 1.148 V with 200.2 to 229.8 mV of hysteresis at ss, 70 C, and at 1.067 to 1.104 V with 181.9 to
211.6 mV at ff, 0 C, all within the untrimmed bands. The divider (`make divider-corners`) steps HALF
by 19.67 to 20.43 mV for 40 mV of storage at tt, ss, ff and with the capacitor corner crossed
(ss_capbcs, ff_capwcs). At 0.5 V of storage HALF sits 1.9 mV low at ss, 4.6 mV at ss_capbcs and 1.5
mV at ff, against the 1 mV of the plan (signoff/pending), and from 1.0 V up within 0.15 mV.

EN was taken low and high again at 0.5, 0.95 and 1.2 V of storage (`make en-toggle`, tt). While EN
was low the switch gate stayed at 100% of storage at every level, including 1.2 V, where the macro
had been awake. After EN rose the macro woke at 1.1107 V on the ramp from 0.5 and 0.95 V, and at 1.2
V it woke 3.7 us after EN. The draw at tt, 70 C (`make iq-hot`) is 21.3 nA, under the 25 nA of the
plan. The clamp at trim codes 0 and 15 (`make clamp-codes`) held storage at 1.2396 V at tt and
1.2606 to 1.2608 V at ff, so the trim code does not move the clamp, which is keyed to the untrimmed
reference core. The product cycle at 70 C and 50 nA (`make product-ramp-hot`) woke at 1.1173 V
after 110.9 s, released at 0.8951 V and re-armed with the switch gate at storage.

The 12 mismatch samples of the ramp at tt in CI are representative of a larger draw. `make mismatch`
ran 100 fixed seeds of the same ramp: the untrimmed wake was 1.0935 to 1.1321 V, mean 1.1119 V and
standard deviation 7.7 mV, against 1.101 to 1.128 V, mean 1.1134 V and 8.6 mV for the 12 samples in
CI, and the hysteresis 189.9 to 223.8 mV, mean 207.3 mV and 6.4 mV, against 198.0 to 220.0 mV, mean
208.2 mV and 6.4 mV. With the 100 seeds' spread the untrimmed wake lies at least 12.7 standard
deviations inside its band of plus or minus 110 mV.

Each block's shortest bench was run at the crossings of corner, temperature and storage
(`make crossings`), and the record 'sourcewake at the crossed corners', section 2, holds the figures.
Every block kept working and no row was missed. The fast corner at 70 C draws the most, and the
divider's HALF sits 47.5 mV low at 0.5 V of storage at ss, 70 C, toward asleep. The trim step on
the threshold is 12.9 to 16.7 mV a code over every corner and temperature, against the 15 mV of the
specification.

The cold start of the 500 pF store was run at 50, 100, 200 and 500 nA at tt, ss and ff, at 0 and
70 C (the cold-start half of `make photocurrent`, run as `signoff sim signoff/sourcewake.toml
coldstart --corner tt,ss,ff --at temp=0,70 --at iph=50n,100n,200n,500n`, output in
build/records/photocurrent-coldstart.txt). In 22 of the 24 cases the switch gate stayed at 94.5% of
storage or more until 0.99 V and the macro woke at 1.087 to 1.174 V, and the restart after the
collapse held the gate at 99.998% or more and woke at 1.087 to 1.176 V; the lowest gate share and
the highest wake are at ss, 0 C, 500 nA. At ff, 70 C with 50 and 100 nA the store never reached the
threshold. There the open switch leaks about 40 nA and the macro draws 68 nA in all, while the
stack gives about 32 nA at 1.1 V from 50 nA of light, so storage settles below the wake; the
specification asks the fast corner's cold start at 200 nA, where it wakes at 1.107 V. The cycle
half of `make photocurrent` has not been run.

The release chatter that the design review of the first cut saw at ss, 0 C was looked for again on
this cut. Copies of the ramp decks of the CI run above (ss, 0 C, samples 1 to 12) were run with the
switch gate measured from 20 us after the wake until 10 us before the release. Storage dipped 48.9 to
52.2 mV through the 5 Ohm source as the electrode connected, and the gate stayed at or below 6.7 uV
throughout, so no chatter remains.

The arming time was measured in copies of the slopes decks of the same CI run with ARM and BIAS_OK
saved, from BIAS_OK rising through half of storage to ARM doing the same (ngspice runs of
2026-12-25). At a fixed storage level it is at most 219 us, 1/90 of the slopes bench's 20 ms hold.
On slow rises the latch arms at a storage level rather than after a time, at 0.58 V (tt, 20 V/s)
to 0.655 V (ss, 0 C, 0.1 V/s), which lies below the 0.9 V plateau of the ramp and trim benches'
pre-charge and 0.33 V below the lowest edge of the wake bands. The figures are in the table below.

| Case | Corner | Arming time | Storage at ARM |
|---|---|---|---|
| step to 1.26 V | ss, 0 C | 74 us | 1.26 V |
| 10000 V/s to 0.95 V, held | ss, 0 C | 169 us | 0.95 V |
| 10000 V/s to 0.95 V, held | ss, 70 C | 102 us | 0.95 V |
| 1000 V/s to 0.95 V, held | ss, 0 C | 219 us | 0.95 V |
| 20 V/s | tt, 27 C | 0.98 ms | 0.581 V |
| 0.1 V/s | ss, 0 C | 1.50 s | 0.655 V |

The comparator regenerates within about 4 mV of the crossing at the product's slope. The
comparator_slow bench drives it with the driver, switch and electrode as its load, HALF (from the
divider) rising through VREF at 1.4 mV/s with storage at 2.8 mV/s, and prints the following
(`signoff sim signoff/sourcewake.toml comparator_slow --corner C`, schematic). TRIP crosses from
10% to 90% of storage within one time step of the step guard, 10 us or less. The driver draws no
through-current while TRIP creeps below 10%, and over the edge it draws a peak of about 0.1 mA for
nanoseconds as it snaps and pulls the switch gate down, 2 to 4 pC in all, which is 0.4 uV on the
10 uF store.

| Corner | Overdrive where TRIP starts its edge | Overdrive where TRIP completes it | TRIP between 10% and 90% | Driver draw below 10% (steady, creep) | Driver peak and charge over the edge |
|---|---|---|---|---|---|
| tt, 27 C | +3.81 mV | +3.75 mV | 10 us or less | 0.76 nA, 0.002 nA | 129 uA, 1.9 pC |
| ss, 0 C | +3.40 mV | +3.40 mV | under one time step | 0.36 nA, 0.001 nA | 117 uA, 1.7 pC |
| ff, 70 C | +2.91 mV | +2.91 mV | under one time step | 8.36 nA, 0.012 nA | 135 uA, 3.5 pC |

The block benches, which set no row, give the following figures at the typical corner and 27 C,
from `signoff sim` runs (`--corner tt`) on this revision's netlists on 2026-12-25. The pvcell and
well_junction benches hold no cell of the macro, and their figures are from runs of 2026-12-24. The
driver's fall is at ss, 0 C, 1.0 V, as the plan names it.

| Block | Figure | Value | Bench |
|---|---|---|---|
| pvcell | open-circuit voltage at 500 nA | 0.500 V | pvcell |
| ibias | draw | 1.27 nA | ibias_current |
| vref | draw with all five trim copies, armed | 0.92 nA | vref_code |
| divider | draw, HALF's step for 40 mV of storage | 0.98 nA, 20.01 mV | divider_step |
| clamp | draw at 1.2 V | 1.29 nA | clamp_dc |
| comparator | trip above VREF at HALF rising, below VREF falling awake | +5.8 mV, -96.0 mV | comparator_trip |
| comparator | draw, delay for a 10 mV step at HALF | 3.94 nA, 27.2 us | comparator_trip |
| driver | GATE fall 90% to 10% into 1.1 pF plus its 1 pF, ss, 0 C, 1.0 V | 8 ns | driver_edge |
| switch | leakage, open, with storage across it | 1.19 nA | switch_leak |
| well junction | charge step of the kit's well diode across 0.15 to 0.40 V forward | -39.9 fC | well_junction |

### 2.2 Behavioural model

model/sourcewake.va is the view a chip team simulates the macro with. It has the macro's ports and
is written without events: the wake state is a voltage on an internal node that relaxes towards a
tanh decision at the threshold, which falls by the hysteresis while the state is high, so the state
snaps. Its parameters are the wake threshold at code 8 with 15 mV a code, the hysteresis, the
quiescent draw as a power of storage and an exponential in temperature, the switch's on-resistance
and its off leakage against temperature. EN low forces the state to zero. `make` compiles it with
OpenVAF.

The model bench (benches/model.tcl, with its parameter fitting and edge finding in
scripts/model.tcl and their tests in tests/model.test) builds the parameters at its corner from
block runs only: VREF at code 8 at the wake and release levels, the divider's ratio, the
comparator's trip points with AWAKE low and high, the draw with EN low at 1.2 and 0.9 V and the
open switch at 0 and 70 C, and an on-resistance run. It then runs the 20 V/s ramp on the model and
on the whole transistor macro and prints their difference, which the locked row model_agreement
judges. The bench's own runs on this revision (`signoff sim signoff/sourcewake.toml model --corner
tt,ss`, 2026-12-25) gave 0.89 mV at tt and 1.54 mV at ss, and the parameters that they printed are
listed in the datasheet, section 7. What the model misses is what the blocks alone miss: the
driver's delay, the switch's load on storage and the bias interplay. The model's own wake level is a project row,
model_wake, held to the untrimmed band, and the planted fault vref_follower_width (the code-8
follower of the reference drawn 62.00 um wide instead of 6.200 um) moves it to 1.242 V at tt, where
the row catches it.

`make model-cycle` records the full cycle on the model, not on the transistors: the 10 uF store,
pre-charged to 1.0 V by a bench source, then charged by the stack at 50 nA at tt, 27 C, with the
parameters of the model bench's tt run. In the run of 2026-12-25 it woke at 1.1104 V and released
at 0.9088 V in each of three cycles, with a period of 78.6 s and 1.80 uJ delivered to the electrode
in each (build/records/model-cycle.txt, picture doc/model/model-cycle.png, drawn by
scripts/plot_model_cycle.py from that run).

## 3 Simulating the transistor macro

A chip team that simulates the macro on transistors in its own decks must control the time step,
because ngspice restarts a failed Newton solve of the kit's MOS models from the failed iterate, and
a step that reaches across one of the macro's regenerative edges on femtofarads then ends the run
with 'Timestep too small' (design failure record, section 5). A deck without the measures below
stops at the start-up or at the wake.

| Measure | Where it matters | Setting in the benches |
|---|---|---|
| Maximum step tied to the storage slope | every transient | a few millivolts of storage a step, 5 us or less where a run crosses the wake or the release |
| Step guard on storage and on the comparator's pair | every whole-macro transient | `stepguard` in benches/fixtures.spice on VSTORE and on xcomp.left less xcomp.right, 0.5 mV and 20 uV a step |
| Arming guards | rises through the arming, about 0.5 to 0.7 V of storage | two more `stepguard` instances, on xdriver.timer less xdriver.det and on xdriver.arm less xdriver.armb, 1 mV a step each |
| Current reference start-up | start-up ramps | at most min(2 mV of storage, 0.1 ms) a step (startup bench) |
| Well diode sidewall charge | decks with the photodiode stack | the stack's two well capacitor models take fcs = 0.95 by altermod (well_junction bench) |
| gmin | every deck | 2e-14 S, since the default 1e-12 S across each well junction moves the comparator's release tap |

The guards connect to nothing. Each is an XSPICE triangle source whose breakpoints hold the step to
the given change of the nodes it reads at their present slopes, so slow phases still run at up to
50 ms a step. benches/product_coldstart.sp is an example of a whole-macro deck with every guard and
the stack's change: the 10 uF store charged from 0 V by the stack at 50 nA through the arming and
the wake.

## 4 Bench times

The wall time of each bench in the clean-clone `.ci/run` of commit bc38510 (2026-12-25) is given
below, from the first file of its first run to the last file of its last. The runs of a bench go in
parallel on the 8 cores, and the benches overlap, so the spans add up to more than the whole run.
The sourcewake spec check took 1659 s and the whole CI run about 29 minutes.

| Bench | Runs | Span (s) | Longest run (s) |
|---|---|---|---|
| iq | 2 | 40 | 40 |
| ramp | 36 | 328 | 82 |
| trim | 48 | 1022 | 244 |
| coldstart | 14 | 485 | 175 |
| cycle | 4 | 232 | 232 |
| slopes | 13 | 142 | 94 |
| en_slow | 3 | 83 | 63 |
| clamp | 3 | 76 | 76 |
| clampstab | 12 | 162 | 56 |
| startup | 6 | 35 | 25 |
| delay | 3 | 76 | 68 |
| ron | 1 | 1 | 1 |

The trim search is the longest part. Each of its runs ramps the macro at 27 C once for each code it
tries and then once more with the chosen code at the row's temperature, at steps of 5 us or less,
and since this revision each ramp's pre-charge crosses the arming snap at 1 mV a step of TIMER less
DET (section 3).

## 5 Notes

sourcewake has no synthesised logic. The enable gate, the bias interlock, the arming latch and the
trim switches are transistor parts of the driver and the reference, so the specification's logic
items (a self-checking bench around the model, a reset test in Icarus, the OpenROAD flow and its
slack, and a planted logic fault) have nothing to judge.

The kit's MOS wrappers compute junction areas and perimeters from w, l and ng when none are given, so
the schematics leave them to the kit. All seven cells are drawn by hand in xschem. The cell pictures in doc/cells/ are
generated by scripts/render_cells.sh (`make cell-pictures`, which needs Xvfb), and the layout
pictures in doc/layout/ by layout/pictures.py (`make layout-png`).

The drawn cells are matched against their netlists without the estimated wire loads (cparasitic),
which the extraction replaces with the drawn wiring; `make netlist` writes those netlists as
build/xschem/CELL.lvs.spice. The lower well junction of the divider and the six well junctions of
the comparator's release ladder (the kit's ddnwpsub) are placed in the top level,
cells/sourcewake.spice, because the sign-off checks take no well junction inside a cell's netlist.

Three planted faults are patches in tests/faults/, each listed as a [[fault]] in its configuration,
as the following table shows.

| Fault | Slip | Caught by |
|---|---|---|
| startup_open | the current reference's start-up path left open | the startup row (1.2 V at ss, 20 V/s) |
| arming_thin_oxide | the arming latch's hold and ARM pull-up drawn thin-oxide, so the latch stays armed through a collapse | coldstart_restart_off_500n, which finds no second start at tt and ss, 0 and 70 C |
| quad_gate_swap | the gate of one HALF half of the comparator's input row on VREF | the comparator's LVS |

## 6 Layout

The comparator, driver and switch are drawn by one Magic Tcl script each in layout/, which paints the
devices, contacts and wiring directly and prints Magic's own DRC count. The switch is 40 fingers of
4.75 um in a ring of well and substrate ties, and its script writes the resistance of its Metal2
straps (source 10.61 squares, 1.093 Ohm; drain 6.13 squares, 0.631 Ohm, at the 103 mOhm per square
of the kit's Magic technology) to build/layout/switch_straps.spice, which the ron benches put in
series, because the extraction holds capacitance only.

Each drawn cell has a configuration of kind analog in signoff/, with DRC in the kit's KLayout deck,
LVS by Magic and Netgen, and one row on that cell alone, simulated on its extracted netlist. The
switch's figures below are from the clean-clone `.ci/run` of commit bc38510 (2026-12-25), and the
driver's and comparator's from `signoff run` of their configurations on the branches where they were
drawn (2026-12-25), which the clean-clone `.ci/run` of commit f15795e passed again (SIGNOFF PASS).

| Cell | Area (um2) | Row | Limit | Figure (extracted) |
|---|---|---|---|---|
| switch | 349.6 | switch_ron_block, ss, 0 C, 0.9 V | at most 50 Ohm | 41.6 Ohm |
| driver | 5554.1 | driver_fall_block, GATE 90% to 10%, ss, 0 C, 1.0 V | at most 50 ns | 24 ns (19 ns on the schematic) |
| comparator | 3742.7 | comparator_delay_block, 10 mV overdrive at HALF | at most 50 us (wake delay share) | 36.3, 39.8 and 18.6 us at tt, ss and ff (22.0, 23.6 and 11.9 us on the schematic) |

The driver is drawn in a PMOS row and an NMOS row with a channel of Metal2 tracks between them,
thick-oxide devices first in each row, and its MIM capacitors over the rows. The comparator is
drawn in two rows with a wiring channel. Its three like input devices (HALF, VREF and the release
tap TAP) are each split in two and placed HALF VREF TAP TAP VREF HALF between dummies, so that they
share one centroid, and the buffer's pair is placed A B B A. Each of the six elements of the
release ladder sits in its own well tied to its source; the wells' junctions to the substrate are
placed in the top level beside the comparator, as the divider's lower well is, because neither the
LVS nor the extraction check takes a well junction inside a drawn cell. The extracted comparator is
1.6 to 1.7 times slower than its schematic, from about 8 to 12 fF of wiring on LEFT, RIGHT and
ASLEEP against the schematic's 2 to 3 fF estimates; its rows were ordered to keep those nets short.

The planted layout fault (tests/faults/quad_gate_swap.patch, the gate of one HALF half of the
input row on VREF) is caught by the comparator's LVS. The layout pictures are doc/layout/CELL.png.

### 6.1 Layout rules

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

On 2026-12-24 `make ruletest` reported 36 passed, 0 failed, in about 6 s. Each of 23 changes planted in a scratch copy of the script (the 20 um limit halved and doubled, a square instead of a round reach, each LU.b layer dropped or swapped, a wrong space, run or layer for one rule, a run or width compared with "at least", the worst taken as the largest space, the run judged on the whole side, a space equal to the minimum counted, a cell accepted that is not the top cell, a wrong exit status) made at least one test fail. In the clean-clone `.ci/run` of commit bc38510 (2026-12-25) `make ruletest` again passed 36 of 36, and `make rules` on the layouts found no violation: the worst LU.b distance is 11.82 um in the comparator and 4.16 um in the driver, the switch has no N+ outside its well, and the closest qualifying Metal1 spaces are 0.220 um (comparator, exactly the rule), 0.250 um (driver) and 0.300 um (switch).

## 7 Project layout

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells and symbols and the top level sourcewake.spice |
| layout/ | Magic Tcl scripts of the comparator, driver and switch, the layout rule script, the layout pictures |
| benches/ | ngspice decks, the trim search (trim.tcl) and the bench fixtures (fixtures.spice) |
| scripts/ | Tcl measurement code (wake and release edges, trim code choice, settled-state nodesets), the cell renderer |
| tests/ | Tcl tests, the rule script's tests, cases/ (the project's own inputs), faults/ (deliberate test bugs as patches) |
| signoff/ | sourcewake.toml, the analog configurations of the drawn cells, the locked limits copy, pending |
| doc/ | datasheet, design review table, design failure notes, cell and layout pictures |
