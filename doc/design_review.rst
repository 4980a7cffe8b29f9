.. ------------------------------------------------------------------------------
.. design_review.rst  findings of the plan reviews and their coverage
.. ------------------------------------------------------------------------------

======================
sourcewake plan review
======================

1 First review
==============

The plan was reviewed before any circuit was designed, by working concrete
cases through it by hand and by arithmetic on the kit's model figures. No
simulation was run for the review. The table below gives each finding with
the fix that the plan now carries and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A 500 pF store empties into the 300 nF electrode while GATE is still
       falling, so a wake taken at GATE below 10% of storage reads about
       0.5 V or nothing.
     - high
     - Wake taken where GATE first falls below 90% of storage, release where
       it first rises above 10%. The last driver stage takes GATE from 90% to
       10% within 50 ns at ss, 0 C, 1.0 V.
     - cold_start_wake, cold_start_off; tfall_ns of the delay bench
   * - DR2
     - On the 10 uF store at 50 nA the storage rises at about 2.3 mV/s, so a
       slow TRIP edge passes microamps in the first driver stage and the
       store stalls.
     - high
     - The comparator regenerates on its own, and every stage that can see a
       slow edge passes at most 5 nA of through-current.
     - function_typical; ``make product-ramp-hot``
   * - DR3
     - With VREF at +3% and an nkT/q offset at 70 C the clamp reached
       1.339 V, and a trimmed part moved it to 1.325 V.
     - high
     - The clamp takes the untrimmed VREF0, starts at 1.22 V and sinks the
       whole photocurrent within 20 mV.
     - clamp row; ``make clamp-codes`` (codes 0 and 15)
   * - DR4
     - Under 50 nA at ff, 70 C the store never reaches the clamp, so the clamp
       loop has no operating point to judge.
     - high
     - The clampstab bench feeds the store so that the shunt itself sinks
       {iph}, after measuring the macro's own draw in the same deck.
     - clamp_stability
   * - DR5
     - A nanoamp divider settles in 40 to 80 us, and a storage step reaches
       HALF only in part.
     - medium
     - A capacitor from HALF to VSTORE matches HALF's capacitance to VSS, so
       a step divides by two at once. The delay bench steps from the asleep
       state.
     - wake_delay; divider_step bench
   * - DR6
     - A voltage window for BIAS_OK cannot hold from ss, 0 C to ff, 70 C.
     - medium
     - No voltage figure for BIAS_OK. It rises only after VREF and the
       comparator hold TRIP low, and the startup bench prints its level.
     - cold_start_off at every corner; startup row
   * - DR7
     - The first rows implied about 400 whole-macro ramps in CI.
     - medium
     - One predicted and confirmed trim code per sample, search ramps that
       pre-charge quickly, 12 and 8 samples, a CPU budget for each bench.
     - bench times in the README
   * - DR8
     - The 70 C draw was budgeted from bias instead of off-current, and the
       stack gives only 19 nA at 1.21 V at 70 C.
     - medium
     - Draw budget rebuilt with the kit's off-current ratios; the draw at
       tt, 70 C must stay at 25 nA or less at the wake level.
     - cold_start_wake at 70 C; ``make iq-hot``
   * - DR9
     - A bench source of more than about 5 Ohm lets the electrode's inrush
       pull storage below the release level, and the macro chatters.
     - medium
     - Every storage voltage source in a bench has at most 5 Ohm.
     - ramp, trim and delay benches

2 Second review
===============

A second reading of the plan and the specification, again without
simulation, gave three more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The photodiodes share the die, so light reaches the macro's own wells.
       At 2 pA/um2 on the well junction, 100 um2 of the divider's lower well
       (tied to HALF) takes 0.2 nA from a 1 nA divider and raises the wake by
       about 7 mV, which follows the light and cannot be trimmed.
     - medium
     - The layout must carry a closed metal light shield over the whole
       macro and keep it apart from the photodiodes. A wake run at 500 nA
       with the estimated residual photocurrent on the macro's wells is
       still to be added.
     - open; listed in signoff/pending
   * - R2.2
     - Only a configuration of kind models exists, so a drawn block with a
       spacing error or a miswired EN device passes every row.
     - high
     - Configurations of kind analog for the comparator, driver and switch,
       whose extracted netlists then feed the delay and ron benches.
     - not built yet (no layout); listed in signoff/pending
   * - R2.3
     - With kpar = 0.1 in every bench the stack at 500 nA delivers at most
       350 nA, so a shunt that saturates at 400 nA passes the clamp row.
     - medium
     - The clamp bench runs with kpar = 0, so nearly all 500 nA reaches the
       store; wake and cold-start benches keep kpar = 0.1.
     - clamp row

3 Review of the first transistor cut
====================================

The first transistor cut was read and run by a review that had no part in
it. Its first three findings concern why the whole-circuit transients
stopped, and they were taken before any other work. The table below gives
each with its repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1.1
     - The whole-circuit transient stops with 'Timestep too small' at the
       wake decision, with every option set tried, and the comparator
       decides at the pace of the input, so TRIP dwells mid-rail.
     - critical
     - Traced to the regenerative loops on femtofarad nodes (arming latch,
       the TRIP-to-DECIDE feedback, the driver's Schmitt stage). ngspice
       restarts a failed Newton solve of the kit's PSP models from the failed
       iterate, so one failed solve across a fast edge ends the run. The
       comparator is now a cross-coupled (Allstot) stage that regenerates
       within about 2 mV of HALF and holds the awake state by a 42-unit
       load; the arming latch and the driver's Schmitt feedback are gone;
       every switching node carries a MIM capacitor and no stacked node hangs
       between two switching devices. Benches that cross an edge keep their
       step at 5 us or less, and a step guard in the bench fixtures (XSPICE
       breakpoints) holds each step to 0.5 mV of storage and to 20 uV on the
       comparator's pair (LEFT less RIGHT) at their present slopes, so the product's
       40 s charge runs at up to 50 ms a step and the wake still resolves.
     - comparator_slow bench at tt, ss and ff (HALF at 1.4 mV/s through
       VREF with the driver, switch and electrode as load); ramp bench at
       tt, ss and ff with 12 mismatch samples; cycle bench at 50 and 500 nA;
       the design failure record, section 5 (Whole circuit)
   * - R1.2
     - The fast pre-charge stops at the bias start-up when steps are long.
     - critical
     - The bias start-up and BIAS_OK were given 1 pF edges and no
       hysteresis; every transient has an explicit maximum step tied to its
       storage slope (2 mV a step or less).
     - startup bench at tt, ss and ff; a scan of the current reference over
       four ramp rates and four maximum steps at three corners (40 runs, no
       stop), recorded in the design failure record, section 5
   * - R1.3
     - abstol = 1e-14 makes the photodiode stack crawl.
     - major
     - Removed from the configuration and every deck. The stack-only
       pre-charges now take under 0.1 s of CPU.
     - every bench runs at the default abstol
   * - R1.4
     - The leaf cells were device sheets written by Python generators, with
       every pin joined by a label and no topology a reader can follow.
     - major
     - Redrawn by hand in xschem: supply on top, signal flow left to right,
       stacks as columns, mirrors side by side, each size with its reason.
       All seven cells are redrawn and cells/generate/ is removed.
     - netlists compared device by device with those of the generated
       sheets (identical for every cell); comparator_trip, driver_edge, iq,
       ibias_current and vref_code benches give the same figures
   * - R1.5
     - clamp_stability had no figure because the whole macro's operating
       point did not converge.
     - major
     - The cause was the kit's MIM series resistor on the driver's NAND
       stack nodes, which float in DC (design failure record, section 5);
       those two capacitors are now thick-oxide gate capacitors. The
       clampstab bench settles the macro in a transient, writes its last
       point as nodesets, sets the bench current beside the stack from the
       draw of a copy held at 1.2 V so that the shunt sinks exactly {iph},
       and breaks the loop at the storage pin.
     - clamp_stability at tt, ss and ff, 500 pF and 10 uF, 50 and 500 nA
   * - R1.6
     - GATE rose 2.4 mV after the wake at ss, 0 C, where the 5 Ohm ramp
       source dips storage by up to 0.1 V as the electrode connects.
     - minor
     - Traced on this cut: storage dips 48 to 62 mV and GATE stays below
       6 uV until the release in all 12 samples; no chatter remains.
     - ramp deck at ss, 0 C, samples 1 to 12, with GATE, TRIP, HALF and
       VREF saved (design failure record, section 5)

4 Second round: corners, layout and model
=========================================

The plan for the corners, the drawn core and the model was reviewed in the
same way after the first transistor cut. The table below gives each finding
with its fix and the test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - A model whose threshold is taken from the whole-macro ramp that it is
       then compared with agrees by construction, and no circuit fault moves
       the error.
     - high
     - The model's threshold and hysteresis come from the block benches
       (VREF at the chosen code, the divider's ratio, the comparator's trip
       points with AWAKE low and high) and are compared with the ramp.
     - model_agreement at tt and ss; the model fault (not built yet, listed
       in signoff/pending)
   * - DR11
     - The models configuration has no DRC or LVS, so a miswired drawn block
       simulates quietly.
     - high
     - `make test` runs `signoff run` on every configuration in signoff/,
       and CI fails unless each verdict is PASS or OPEN.
     - the CI log, one verdict for each configuration; the layout fault
   * - DR12
     - A capacitance-only extraction leaves the switch's straps out of its
       on-resistance.
     - high
     - The switch's layout script prints the strap resistance from squares
       and the kit's sheet resistance, and the ron benches put it in series.
     - switch_ron on the extracted switch, ss, 0 C
   * - DR13
     - At ff, 70 C and 50 nA the stack alone gives less than the macro draws,
       so the clamp loop has nothing to regulate.
     - medium
     - The stack stays on storage as source impedance and a bench current
       beside it, set from the draw measured in the same deck, makes the
       shunt sink exactly {iph}.
     - clamp_stability at every corner (shunt_na printed beside pm_deg)
   * - DR14
     - The 100 nA photocurrent and the well fraction were never run.
     - medium
     - Recorded make runs of the cold start and the cycle at 50, 100, 200
       and 500 nA, and of the stack over kpar 0 to 0.3.
     - `make sweep-kpar` (recorded); `make photocurrent` (not run yet,
       listed in signoff/pending)

5 Review of the drawn core
==========================

The third cut, with its switch, driver and comparator drawn, was read and run
by a review that had no part in it, with decks of its own for fast rises, the
restart after a collapse, slow crossings and slow EN edges. Its first two
findings were taken before any other work. The table below gives each with
its repair and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Storage from 0 to 1.0 V in 1 ms: BIAS_OK rose while VREF was 0.43 V
       and HALF 0.46 V, the switch gate fell at 0.89 V and stayed down.
     - critical
     - An arming timer in the driver counts from the reference's own unit
       current on a capacitor and trips on the reference's own diode device;
       until armed the reference's anchor gets a unit more current, so VREF
       settles early and high. A store already above the threshold wakes as
       soon as the driver arms.
     - slopes rows (1000 and 10000 V/s, step to 1.26 V); coldstart first-start
       rows at 500 nA
   * - R2.2
     - After the 500 pF store emptied into the electrode, BIAS_OK and TRIP
       kept their charge and the gate fell again at 0.51 V (tt), or storage
       stalled (ss, 0 C).
     - critical
     - The arming latch is held by thick-oxide devices that let go below about
       0.45 V of storage; until armed, thin-oxide devices hold SLEEP, SNAP,
       HOLD and AWAKE asleep; a bias-running detector behind a thick-oxide
       level gate gives BIAS_OK and RESET, which clears the timer.
     - coldstart restart rows at 50, 200 and 500 nA; the planted fault
       arming_thin_oxide on coldstart_restart_off_500n
   * - R2.3
     - The divider's wells were not in the schematic; with them HALF took
       16 mV of a 40 mV step, settled in 2.3 ms at ss and sat 12.9 mV low.
     - high
     - Two diode arms of 0.15/640 um, each in one well tied to its source,
       near strong inversion; the lower well's ddnwpsub on HALF, the balancing
       capacitor sized with it.
     - divider_step bench at tt, ss, ff and the crossed capacitor corners
       (`make divider-corners`)
   * - R2.4
     - The comparator missed its 50 us share of the wake delay on its
       schematic (86.1 us at ss) and wake_delay read 115.5 us extracted.
     - high
     - Resized for speed, the step guard now holding the steps.
     - comparator_delay_block; wake_delay
   * - R2.5
     - The release grew with absolute temperature to 253.2 mV at ss, 70 C.
     - high
     - The awake trip point is a ratio of like devices on the reference side.
     - release rows; `make release-crossings` (30 samples at ss, 70 C and
       ff, 0 C)
   * - R2.6
     - A slowly rising BIAS_OK held HOLD between M21 and M14 (12.4 uA peak);
       EN's peak was 7.6 nA.
     - medium
     - The arming takes BIAS_OK's place in the NAND and on HOLD's pull-up;
       BIAS_OK now only releases the latch's detector node, and the latch
       snaps through its timer capacitor.
     - driver_slow (1.77, 1.00, 0.27 nA at tt, ss, ff); en_slow rows (open,
       listed in signoff/pending)
   * - R2.7
     - Decks without the step guard stop at the start-up and at the wake, and
       nothing told a user so.
     - medium
     - The README's section on simulating the transistor macro names the
       guards, the nodes they read and the steps they set.
     - README, section 3
   * - R2.8
     - Generators of drawn cells remained; the failure record disagreed with
       the netlists; the start-up injector left on at ff, 70 C was not
       listed; the waiting draw and the product's own cold start were not
       run.
     - low
     - Generators of the drawn cells removed; record corrected; injector
       listed; iq prints the waiting draw; `make product-coldstart`.
     - iq bench; `make product-coldstart` (written, its run still open in
       signoff/pending)

6 Reading of the datasheet
==========================

The datasheet was read against the locked rows as a user applies it. The
table below gives the finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A trim code computed from 15 mV a code, and the model file's
       defaults, each miss a locked row.
     - medium
     - The datasheet gives the code search and the fitted model parameters.
     - datasheet, sections 2 and 7
