Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and once more by reading the plan against the
specification. Each finding below names its failing case, its severity, the fix
that the design carries and the run that covers it. Rows whose run is not
finished yet are on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Threshold sigma over 300 e at fast, because the offset was budgeted as
       one device and Rb loaded the folded-cascode output (loop gain near 1.5
       in band, 2.5 to 3.5 uV/e at inp).
     - blocking
     - Source follower between the preamplifier and Cc, input pair of 100 um2
       or more, mirror of 40 um2 or more with long L, Cf of 10 to 15 fF,
       Cc and Cc' of 2 pF.
     - ``threshold_sigma`` (``offset`` bench, 30 samples at each corner) and
       ``signal_per_electron`` (``uv_per_e`` of the ``noise`` bench at inp -
       inn, at each corner).
   * - R2
     - 6000 e hits lost at slow, because a current-fed DAC followed the rhigh
       sheet and the undershoot of earlier hits ate the overdrive.
     - blocking
     - Ratiometric divider from vref, Rb on the base tap and Rb' on the
       selected tap.
     - ``hit_overdrive`` (``core_hits`` bench at every corner, the smallest
       peak of inp - inn over the 8 hits). The whole-channel ``hits`` bench
       prints the same figure.
   * - R3
     - Discharge bound and time constant contradicted each other, so the
       output either piled up or lost the pulse.
     - blocking
     - Mf with a replica-set bound chosen together with its time constant.
     - ``preamp_headroom`` (``csa_train`` at every corner, 8 hits 25.125 us
       apart). The leakage tolerance (about 170 pA at fast) was measured by
       hand on the first preamplifier cut, before the bias line filter, and
       is not a bench yet.
   * - R4
     - The bench current kept flowing in power-down.
     - serious
     - The ibias pin is cut from its diode and pulled to vdda in power-down,
       and the bench current is a PMOS mirror from vdda counted in both modes.
     - ``powerdown_current`` (``supply`` bench at fast, the bench mirror
       counted, printing ``ibias_v``).
   * - R5
     - The preamplifier reset opened before ``in`` had settled after sleep.
     - serious
     - R = 12, P = 16, B = 30, counted after the release synchroniser.
     - ``reset_settling`` (``wake`` bench at every corner with ``in`` at 0 V
       and the release 20 ns before a clock edge, ``in_error_mv`` when rst
       falls).
   * - R6
     - The capture flop could be set during reset and blanking.
     - serious
     - Capture flop held clear until blanking ends and armed only after two
       low samples of comp, clear from a flop output, comp low in power-down.
     - ``logic_bench`` and ``logic_reset`` (``logic`` bench with comp pulses
       at release, R, P, B - 1, B, B + 1 and one spanning B), and the
       ``wake`` bench.
   * - R7
     - The model threshold was 10 to 15 % low without the discharge time
       constant.
     - serious
     - The model carries tau_f and the follower gain fitted at each corner.
     - ``model`` bench (open, on ``signoff/pending``).
   * - R8
     - Sign-off time over the CI aim.
     - serious as raised, not upheld in size
     - Gear integration with reltol 1e-4, offset as a trip point, faults on
       short benches, CPU time of each first typical run recorded.
     - CPU times in the README, and the CI log.
   * - R9
     - 1/f noise of a small input device was left out.
     - minor
     - Input PMOS of 30 to 40 um2.
     - ``noise`` bench at every corner. The 1/f share is not listed yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A PMOS follower after the PMOS-input preamplifier has no headroom.
       The output sits at vdda minus the Vsg of the input device, and the follower
       needs its own Vsg above that, which leaves its current source about
       0 V in weak inversion.
     - blocking
     - NMOS follower with an NMOS sink. The follower is driven from ``fb``,
       one NMOS Vgs above the cascode output, which also gives the output
       node room for the hit train at fast.
     - ``signal_per_electron`` (``uv_per_e`` of the ``noise`` bench at inp -
       inn, 6 uV/e or more at every corner) and ``preamp_headroom``.
   * - S2
     - The wake bench could pass with a false flag after real sleep, because
       only the first release started from sleep and an early flag was taken
       as the flag of the hit.
     - serious
     - Both releases start from the same sleep state, with ``in`` pulled to
       0 V by a bench switch while pd is high. flag_us is taken from the
       first flag after the injected hit, and every earlier flag counts in
       false_flags.
     - ``wake`` bench, and the wake cases of ``tests/test_flags.py`` (an
       early flag is false and not the flag).

Review of the first circuit
---------------------------

The first circuit was read and run at typical and fast, and the plan's
departures listed at its time were given to one more reviewer with the
specification. The fixes below are in the circuit now. Figures are from
``signoff sim`` on the schematic preamplifier with the extracted core unless
the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The subthreshold filter of the preamplifier's bias line was the largest
       noise source (31 % at typ, 55 % at fast, where its pole rose into the
       band), so the noise was 598 e at typ and 1023 e at fast. The earlier
       contributor list came from ngspice's noise2 totals, which are wrong
       for OSDI devices.
     - blocking
     - No subthreshold filter. The fold source is degenerated by rhigh and
       mirrored 1:7 from a degenerated diode, and its gate line is filtered
       by 4 Mohm of rhigh into 1.5 pF (a pole near 27 kHz that moves only
       with the passives). Input NMOS of 48 um2 near weak inversion, rise
       near 1.5 us against the coupling.
     - ``noise`` at every corner, and the contributor tables from the noise1
       densities in ``doc/noise_contributors.md``.
   * - N2
     - The input PMOS sat on the analog rail with the detector on vss, so a
       1 mV step of vdda gave about 15,000 e at the comparator.
     - blocking
     - Input NMOS with its source on vss, the detector's return, and a
       cascode that holds its drain while the fold follows vdda.
     - ``supply_step`` (10 mV up and down with 1 us edges, no comp pulse at
       code 7, every corner). It prints ``charge_e_per_mv``, 128 e per mV
       at typ.
   * - N3
     - The whole-channel trains with the sequencer as kit cells set the CI
       time (25 to 27 min each).
     - serious
     - The whole-channel decks keep gear of order 1 with the clock marks,
       take chgtol 1e-13 and sense comp through tanh-shaped charges that
       keep the step short while it crosses the cells' thresholds. A 242 us
       train takes 17 to 23 minutes with eight at once, and the whole CI run
       29 minutes. The attempts are in ``doc/design_failures.md``.
     - The CI log.
   * - N4
     - 5.82 uV/e at fast against the project's 6 uV/e.
     - serious
     - Part of the rework (Cf of 8.5 fF, PMOS follower).
     - ``signal_per_electron``.
   * - N5
     - The bias-line bypass dumped its charge on the filtered line when rst
       fell, leaving inp - inn 5.5 mV off at the end of blanking at typ.
     - serious
     - The only switched line left is the fold line, bypassed by a
       transmission gate with half-size dummies, and it settles while rst is
       high.
     - ``blank_settling`` on the ``wake`` bench, within 1 mV at every corner.
   * - N6
     - With rst high the loop closed through the level shifter, whose pole
       sat at the crossover (29.6 degrees at slow).
     - serious
     - No shifter. Cf and the reset switch hang on the amplifier's own
       output node, so the reset loop has one dominant pole.
     - ``reset_phase_margin`` (``loop_reset``, 55 degrees or more at every
       corner).
   * - N7
     - The comparator's own current step moved the rail, which the supply
       path of N2 turned into about 15 mV at inp, and ``hit_overdrive`` read
       that inflated peak.
     - minor (serious with N2)
     - Removed with the fix of N2. ``hit_overdrive`` is taken from the peak
       of inp - inn before comp rises.
     - ``supply_step`` and ``hit_overdrive``, and ``tests/test_flags.py``
       (a kick after the decision is not counted).
   * - N8
     - The comparator decides on a rising pulse, so the real threshold lies
       above the DC trip (within about 7 % in single-hit runs).
     - minor, not upheld in size
     - None to the circuit. The model will be compared with a transient
       threshold of the transistors.
     - ``model`` bench, not built yet (on ``signoff/pending``).

Changes to the plan
-------------------

These departures were reviewed with the first circuit:

- The whole analog rail sits behind one PMOS header (``vdda_gated``), because
  lv NMOS off-leakage at fast and 70 C would break the power-down budget
  branch by branch.
- The string switch sits at the top of the string, with its well on vref.
- The comparator has a bias line of its own (``ncomp``).

The preamplifier rework departs from the plan in these places, reviewed
below:

- The follower is a PMOS in its own well, because the amplifier's output
  node rests at the input level of 0.16 to 0.29 V.
- Cf, the discharge path and the reset switch hang on the amplifier's output
  node, and the reset switch is an NMOS with a dummy.
- The fold current comes from a degenerated PMOS whose gate line is
  filtered by rhigh into a capacitor on vdda.
- Cf is 8.5 fF, so one DAC step is about 290 to 330 e, and the benches run
  at code 9, the code nearest 3000 e (2750 to 3060 e at typ over 30
  mismatch samples).
- Rb is eight units of 44 um (1.05 Mohm), because the string's source
  resistance at the base tap (about 0.6 Mohm) adds to it. The time constant
  is 4.07 us at typ.

The repairs of the corners and core depart from the plan in these places,
reviewed at the end of this file:

- The sequencer's flops run through two kit clock gates (``sg13g2_lgcp_1``),
  one for the release and wake-up count and one for the capture side, so
  no flop is clocked in power-down or once the count is done.
- The hit-free wake run is a second transient from the operating point in
  power-down.
- The model takes its taps from the DAC schematic simulated in the run,
  because a planted fault in ``spice/dac.sp`` cannot reach the extraction of
  the drawn DAC.

Review of the rework
--------------------

The departures above were given to a reviewer with the specification and
the plan, together with a proposal to space the hits 12.125 us apart to cut
the CI time. The reviewer ran the preamplifier-and-core benches at code 9
and an operating-point probe, and no whole-channel bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With hits 12.125 us apart at code 9, ``core_hits`` at slow flags 8 of
       8 but leaves 4.71 mV of overdrive before comp rises, against 5 mV
       (7.59 mV at 25.125 us and 6.24 mV at 16.125 us).
     - blocking for the proposal
     - The trains keep the plan's 25.125 us spacing. The whole-channel run
       time is cut by the integration settings instead (``doc/design_failures.md``).
     - ``hit_overdrive`` at every corner at code 9.
   * - D2
     - The threshold depends on the hit rate. A hit 12.125 us after earlier
       ones sits on an inp - inn baseline 10.9 mV (4000 e, typ) to 14.7 mV
       (6000 e, slow) low, so about 1400 to 2000 e are added to the
       threshold. Eight 4000 e hits 12.125 us apart at typ gave 2 flags,
       and 8 at 25.125 us. The preamplifier pulse falls fast through the
       bounded discharge and then holds a slow tail, so the coupled pulse is
       bipolar.
     - serious
     - Not fixed. The trains stay at 25.125 us, and the shortest spacing
       the channel supports goes in the datasheet.
     - ``hit_spacing`` on ``signoff/pending``.
   * - D3
     - The fold PMOS was in triode at every corner (Vsd 86, 112 and 166 mV
       against vdss 137, 152 and 170 mV at slow, typ and fast, 52 against
       192 mV at fast with wcs passives), because the degeneration dropped
       up to 0.42 V while the fold sits one cascode Vsg above pcasc. This
       is also why fast process with wcs passives gave 5.19 uV/e.
     - serious
     - The degeneration units are 19 um (about 55 kohm) in place of 31 um,
       the reference units follow, and the reference sink is a self-cascode
       at about 0.5 uA so that the fold current stays at 3.5 uA. The fold
       PMOS now has 104, 132 and 157 mV over vdss at slow, typ and fast,
       the gain is 7.9, 7.9 and 7.0 uV/e, and fast process with wcs
       passives gives 7.45 uV/e. A third pcasc diode instead pinned pcasc on
       vss and left 12 mV of cascode headroom at slow.
     - ``signal_per_electron``, ``preamp_headroom`` and ``noise`` at every
       corner, and the crossings in ``doc/crossings.md``.
   * - D4
     - The 12.125 us spacing alone would not bring CI to 30 minutes (twelve
       whole-channel runs of 161 to 261 CPU minutes on 8 cores).
     - minor
     - Shorter wake runs (156 us) and the integration settings of the
       whole-channel decks.
     - The CI log.

Checked and found sound at this review: the input NMOS, both cascodes, the
sink and the follower are saturated at every corner, the loop has 102.6
degrees at slow, code 9 is the code nearest 3000 e at every corner, and the
fold line's leakage moves the fold current by about 4 nA. Not examined: the
whole-channel benches, the comparator's kick on ``nbias`` through 14 kohm,
and the layout and logic.

Review of the corners and core
------------------------------

The channel with its drawn core was read and run on a clean clone, and the
findings below were checked by probes on the preamplifier and core at code
9. Each row gives the repair or the record that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Detector leakage above about half a nanoampere silences the channel.
       Four 6000 e hits were caught at 500 pA and lost at 600 to 700 pA,
       with ``amp`` at the rail and no sign at any output.
     - serious
     - None to the circuit, because the specification's detector is a plain
       2 pF model. The tolerance is measured and stated. A leakage-tolerant
       discharge waits until the specification is built.
     - ``make leakage`` (``doc/leakage.md``): 8 of 8 hits of 6000 e and none
       of 1500 e up to 508, 461, 641 and 477 pA at typ, slow, fast and ss
       70 C, and the code-9 threshold from 0 to 400 pA.
   * - V2
     - With the bench current through a 1:4 PMOS mirror the noise bench gave
       542 e at fast, because the fold line's 27 kHz pole passed the bench
       diode's noise 17.5 times over.
     - serious
     - The fold line is 6 Mohm into 1.5 pF (18 kHz), with its pd clamp as
       two devices in series. The noise is 307, 247 and 448 e with the 1:4
       mirror at typ, slow and fast. The supply-step charge at fast rose
       from 160 to 210 e per mV.
     - ``noise_mirror`` row (500 e) at every corner, ``noise``,
       ``supply_step`` and ``blank_settling``; ``doc/noise_contributors.md``.
   * - V3
     - A linear model cannot hold 10 %. The discharge is exponential up to
       the chain's cap and the string's source resistance moves base and
       tap with the signal.
     - serious
     - The model carries the discharge law fitted from a DC sweep, the
       string as a ladder fitted to its source resistances, the 16 taps of
       the DAC at the corner, and the comparator's offset and delays.
     - ``model_threshold`` and ``model_monotonic`` at every corner,
       ``make model-compare`` at codes 3, 9 and 15 (``doc/model.md``), and the
       planted tap swap ``tests/faults/dac_tap_swap.patch``.
   * - V4
     - Active current counted vdda alone. With vddd and the string's current
       from vref the channel drew 7.26 uA at typ, because every sequencer
       flop toggled its clock stages at 1 MHz.
     - serious
     - ``supply.active_ua`` counts vdda, vddd, vref and the charge of the
       clock pin. The wake-up flops run through a kit clock gate that shuts
       once the count is done, and the capture side through one that opens
       when the channel is ready. The total is 6.90 uA at typ.
     - ``active_current`` row.
   * - V5
     - The hit-free wake run followed only 5 us of power-down, with inn still
       at 0.41 V at typ.
     - minor
     - The hit-free run is a second transient from the operating point in
       power-down, the same settled sleep as the first release. A longer
       sleep does not settle within a bench, because tap and inn discharge
       through leakage alone.
     - ``wake`` bench, ``wake_quiet`` and ``blank_settling``.
   * - V6
     - Hits closer than a few microseconds merge, and the shortest spacing
       was not stated. The sequencer adds its own dead time after each
       capture.
     - minor
     - None to the circuit. Two 6000 e hits give two comp pulses from 3.74,
       4.52 and 2.97 us apart at typ, slow and fast, and the capture is
       re-armed 4.0 us after comp falls, so both are flagged from the comp
       pulse plus 4.0 us (7.2, 8.1 and 6.3 us).
     - ``hit_spacing`` bench with the ``double_hit`` row (6 us), the re-arm
       testbench in ``make logic`` with the ``logic_rearm`` row, and
       ``doc/hit_spacing.md``.
   * - V7
     - Two syntheses of the sequencer, and the capture flop's clock
       unconstrained in the flow.
     - minor
     - The flow's SDC defines comp as a clock asynchronous to clk, and the
       self-checking testbench also runs on the routed netlist with the
       kit's cell models. Worst slack 49.45 ns for setup and 0.123 ns for
       hold over slow and fast with a 5 % derate, no violation.
     - ``flow`` bench with ``flow_setup``, ``flow_hold``, ``flow_route``,
       ``routed_bench`` and ``routed_reset`` (``doc/flow.md``), and the
       planted fault ``tests/faults/wake_seq_single_low_arm.patch``.
   * - V9
     - With vdda at 1.08 V and vddd at 1.32 V (slow), the wake bench stopped
       at 72.5 us with a time step too small at ``vdda_gated``.
     - minor
     - Reproduced on the tree of that review (85ecdc6, slow with vddd at
       1.32 V): the stop is 29 ns after clock edge 17 of the second
       release, where pre falls, one of the overshoot stops at logic edges
       in ``doc/design_failures.md``. The same stimulus on the current tree
       (``crossings/wake_short_sleep.sp``) runs to its end, with rst from
       the pin and with rst restored on the analog rail, so the stop went
       with the changes since then. Which change removed it was not
       isolated. Its second release, from a warm channel, gave 1.00 mV of
       blank settling until pre was restored on vdda at the top level; see
       ``doc/crossings.md``. The supply relation is stated in
       ``doc/crossings.md``.
     - ``hits``, ``quiet``, ``wake``, ``wake_transistor`` and
       ``wake_short_sleep`` at slow_logic_high and fast_analog_high
       (``doc/crossings.md``, section Supplies apart).
   * - V8
     - ``csa_filter_return.patch`` applied only with fuzz.
     - minor
     - Refreshed against ``spice/csa.sp``. Every patch in ``tests/faults``
       applies with ``patch -F0``.
     - The faults check of ``signoff run``.

The repairs above were then given to one more reviewer with the
specification and the plan. The reviewer ran the supply, wake, noise and
model benches on probes of its own and the logic bench on the gated
sequencer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - The first clock gate stayed open through power-down and the capture
       flops were not gated, so vddd drew 547 nA at typ and 1698 nA at fast
       in power-down, clocking flops held in reset.
     - serious
     - The wake-up gate is also shut by pd, and the capture side has a gate
       of its own that opens on ready. vddd in power-down is 69 nA at typ
       and 513 nA at fast.
     - ``powerdown_logic_current`` row (1000 nA), and the netlist test that
       every clk flop sits behind a gate.
   * - W2
     - The charge of the clock pin was not counted in the active current,
       because it flows back into the bench source.
     - minor
     - The supply bench counts the charge delivered on rising edges, 38 nA
       at typ.
     - ``active_current`` row.
   * - W3
     - The crossing and model records were taken before the 6 Mohm fold
       line. At the fast_low crossing ``supply_step`` gave 219 e per mV
       against 170 on record, with no pulse.
     - minor
     - The crossings were rerun on the 6 Mohm line and every row holds at
       every crossing. The model's figures are retaken from the CI run, and
       its comparison at three codes was rerun (5.6 % at most).
     - ``make crossings``.

Checked and found sound at this review: the Yosys netlist of the gated
sequencer against its RTL and the kit's pin order, the Icarus bench with pd
raised during the count and after the gate has shut, the hold and setup
margins between the gated and ungated domains, the model's equations
against the circuit and its lack of events, the bisection's guards, and an
empty XOR of the klayout.db layout against the earlier build. Not examined:
the mixed-supply wake run, DRC and LVS reruns, and the whole-channel hit
trains on the gated sequencer before CI.

Review of the model and repairs
-------------------------------

The repaired channel with its model was read and run on a clean clone
(green in 64 minutes and 448 CPU-minutes on 8 cores), and the plan for the
mixed hit trains and the rest of the specification was given to one more
reviewer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The sequencer as transistors sets the CI time. The same 242 us train
       takes about 2 minutes on the preamplifier and core and 40 to 45
       minutes with the 47 kit cells of the sequencer as transistors.
     - serious
     - ``hits`` and ``quiet`` run the sequencer mixed. The four cells on
       ``rst``, ``pre`` and ``pd`` stay transistors and the rest run in
       Icarus from the same Yosys netlist, with bridges only inside the
       sequencer. ``supply`` and the flag from sleep in ``wake`` keep the
       whole sequencer as transistors.
     - ``make mixed-compare`` (both ways at typ, ``doc/mixed_sequencer.md``):
       the same flags on the same clock cycles, but inp - inn up to 0.14 mV
       apart after a decision, on ``signoff/pending``. The netlist writer's
       tests.
   * - X2
     - Every hit after the first in a train sees a higher threshold, because
       the discharge's slow tail is differentiated by the coupling into an
       undershoot (3.0, 4.7 and 1.0 mV 25.125 us after a 6000 e hit at typ,
       slow and fast).
     - serious
     - The threshold against hit spacing is benched and stated. A hit 12 us
       after a 6000 e hit needs 1002, 791 and 844 e more than a single hit
       at typ, slow and fast, 25 us after it 334, 545 and 88 e more (CI run
       of 616a8ba). The model follows within 5.9 %. A discharge with a
       defined return is the next change to the preamplifier.
     - ``hit_spacing`` bench with the ``spacing_model`` row (10 %), and
       ``doc/hit_spacing.md``.
   * - X3
     - The mixed trains alone do not bring CI to 30 minutes. Everything but
       the six trains was about 213 CPU-minutes.
     - serious
     - The hit-free run of ``wake`` uses the mixed sequencer, the offset
       bench's transient ends 5 us after its charge, and each bench has its
       CPU-minutes in ``doc/mixed_sequencer.md``.
     - The CI time printed by ``.ci/run`` and stated in the README: 20 min
       13 s and 110.6 CPU-minutes on 8 cores for cc9a30b.
   * - X4
     - A mixed sequencer that keeps every cell on ``clk``, ``pd`` and
       ``comp`` as transistors keeps the clock edges that set the step, so
       a train would still take 13 to 14 minutes.
     - serious
     - ``clk`` and ``comp`` enter the event side through bridges loaded by
       the kit pins that they reach, at half of vddd. The clock and comp
       step marks go where no transistor cell is clocked.
     - The 60 us timing in ``doc/mixed_sequencer.md`` (20 s mixed against
       296 s as transistors).
   * - X5
     - ``pd`` and ``thr`` drive PMOS gates on the analog rail from the logic
       domain with no level shift, so vdda above vddd raises the analog
       power-down current.
     - minor
     - A stated supply relation and no level shifter. At ff, 70 C with vdda
       at 1.32 V and vddd at 1.08 V the analog power-down current is
       60.3 nA (6.6 nA with both at 1.32 V) and vdda draws 0.42 uA more at
       code 9, and every row holds at both mixes. The channel supports any
       vdda and vddd in range, and vddd at or above vdda keeps the
       power-down current near 6 nA. rst is now restored on the analog rail
       in the preamplifier, because its switches and dummies stopped
       cancelling when the supplies differed (blank settling 1.19 mV), and
       pre on vdda at the top level, for the coupling switches (1.00 mV
       after a release from a warm channel).
     - ``supply``, ``hits``, ``quiet`` and ``wake`` at the supply crossings
       (``doc/crossings.md``, section Supplies apart).
   * - X6
     - The core cell placed its leaves unwired and unlabelled, so rows 3
       and 4 ran on ``spice/core.sp`` with estimated wire loads.
     - serious
     - The core is wired and passes DRC and LVS in ``signoff/core.toml``.
     - ``threshold_sigma`` and ``noise`` on the core's extraction.
