# sourcewake at the crossed corners

## 1 Runs

Each block's shortest bench was run once at the crossings of corner, temperature and storage that
the specification's ranges allow, on the schematic netlists of this revision. The corners are
defined in signoff/records/crossings.toml and the runs are made by `make crossings` (2026-12-25,
output in build/records/crossings.txt). The ramp's wake and release at the two crossings that the
hysteresis aim names come from `make release-crossings`, and the trim step at every corner and
temperature from `signoff sim signoff/sourcewake.toml vref_code --corner tt,ss,ff --at
temp=0,27,70` (2026-12-25, build/records/vref-trim-step.txt).

| Corner | Transistors | Temperature | Storage | Resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 70 C | 1.2 V | wcs |
| ff_cold | ff | 0 C | 1.2 V | bcs |
| ff_hot_low | ff | 70 C | 0.85 V, under the lowest release | bcs |
| ss_capbcs | ss | 0 C | 1.2 V | bcs |
| ff_capwcs | ff | 70 C | 1.2 V | wcs |

## 2 Results

Every block kept working at every crossing, and no row was missed. The figures are listed in the
following table, with the typical corner's value in the first column for comparison.

| Block | Figure | tt, 27 C | ss_hot | ff_cold | ff_hot_low | ss_capbcs | ff_capwcs |
|---|---|---|---|---|---|---|---|
| ibias | unit current (nA) | 1.05 | 1.14 | 0.89 | 1.15 | 1.05 | 1.22 |
| ibias | draw (nA) | 1.27 | 1.48 | 1.23 | 5.48 | 1.08 | 6.07 |
| vref | VREF0 (mV) | 552.4 | 553.5 | 544.3 | 549.6 | 552.7 | 552.3 |
| vref | mean trim step (mV) | 7.40 | 8.33 | 6.45 | 6.92 | 7.61 | 7.19 |
| comparator | trip above VREF, HALF rising (mV) | 5.8 | 7.3 | 4.3 | 3.8 | 5.2 | 4.2 |
| comparator | trip below VREF, falling awake (mV) | -96.0 | -98.8 | -93.8 | -95.6 | -104.3 | -94.1 |
| comparator | delay for 10 mV at HALF (us) | 27.2 | 33.3 | 21.6 | 12.0 | 29.2 | 14.0 |
| comparator | draw (nA) | 3.94 | 4.14 | 4.06 | 7.21 | 3.75 | 7.62 |
| clamp | onset (V) | 1.2215 | 1.2390 | 1.2103 | 1.2414 | 1.2109 | 1.2414 |
| clamp | level at 500 nA (V) | 1.2339 | 1.2569 | 1.2196 | 1.2555 | 1.2234 | 1.2555 |
| driver | GATE fall 90% to 10% (ns) | | 10 | 6 | 16 | 8 | 8 |
| driver | draw awake (nA) | | 1.0 | 2.5 | 26.9 | 0.3 | 33.9 |
| switch | leakage, open (nA) | 1.19 | 2.72 | 1.54 | 40.0 | 0.06 | 41.7 |
| divider | HALF's step for 40 mV of storage (mV) | 20.01 | 20.29 | 19.81 | | 19.77 | 20.22 |
| divider | HALF error at 0.5 V of storage (mV) | 0.03 | -47.5 | 0.12 | | -4.6 | -1.5 |

The driver's typical figures come from its bench at ss, 0 C, 1.0 V, where the plan judges it, so
that column is empty for it.

## 3 Findings

The fast corner at 70 C is where the draw grows. The switch leaks 40 to 42 nA there, the driver's
thin-oxide pull-ups about 30 nA while awake, and the current reference's start-up path about 4 nA
more (listed in signoff/pending as start-up-injector). This is the stretch row quiescent_hot, which
is missed (signoff/pending).

At ss, 70 C HALF sits 47.5 mV low at 0.5 V of storage, where the divider carries tens of
picoamps and the lower well's junction leaks as much. The error is toward asleep and falls to 0.43
mV at 1.1 V, so it cannot wake the macro early. It is listed with the divider's low-storage error
in signoff/pending.

The trim step on the threshold is twice the step at VREF. Over tt, ss and ff at 0, 27 and 70 C it
is 12.9 mV (ff, 0 C) to 16.7 mV (ss, 70 C) a code, against the 15 mV of the specification, and the
largest error of one code from the straight line is 10.1 mV at VREF (ff, 0 C). The trimmed rows
are met with it at every corner, but the step is not within the plan's 1.5 mV (signoff/pending,
vref-trim-step).
