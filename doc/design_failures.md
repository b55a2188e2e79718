# Design failures

Each note gives what failed on the way to the first working channel, its cause and the fix that the design now carries. Figures come from schematic runs at the corner named.

## PMOS follower with no headroom

A PMOS-input folded cascode holds its output at the DC level of `in`, which is vdda minus the input device's |Vgs| (0.60 V at slow, 0.99 V at fast). A PMOS source follower on that node needs another |Vgs| above it, which leaves its current source about 0 V at typical.

- Fix: an NMOS source follower with an NMOS sink (gain 0.85 with body effect).

## Preamplifier output too close to its load at fast

With the output node at `in`'s level, the cascoded PMOS load left only 35 mV of headroom at fast, and one 6000 e hit is 87 mV there.

- Fix: Cf, the discharge path and the reset switch hang from `fb`, one NMOS diode Vgs (0.15 to 0.24 V) above the cascode output. The follower is driven from `fb`. Headroom over an 8-hit train is now 103 mV at fast.

## Plain cascode gain too low

The lv NMOS has an Early voltage near 1 V at these currents. A plain cascode on `ncasc` gave an amplifier gain of 577 and 75 % charge transfer into Cf.

- Fix: a local common-source stage drives the cascode gate (loop gain 76 dB).

## Preamplifier latched high after power-up

With only the 30 nA level-shifter source as pull-up, `in` charged at that current after power-up and the preamplifier latched high.

- Fix: a start-up NMOS from vdda pulls `fb` up while the output node is high, and is off in operation.

## Discharge time constant against current bound

A single weak-inversion device bounded at 250 pA has g0 = Isat / Ut, so Cf saw a 1.3 us time constant and lost 9 % of a hit during the rise.

- Fix: a PMOS knee biased near 35 pA in series with a chain of 8 NMOS units capped near 250 pA, both set from replicas of `in`'s DC level. Small signals see 5 to 14 us and the hit loses 4 to 5 %.

## Reset switch charge injection

A 0.5 um reset switch injected about 1600 e when rst fell.

- Fix: minimum-size transmission gate.

## Current sources that follow their drain

A single 4u/2u lv NMOS on nbias carried 0.55 to 0.9 uA as its drain moved from 0.3 to 1.3 V, so the comparator drew 1.5 uA instead of 0.8 uA. A single 26 um finger in place of 13 fingers of 2 um carried 2.2 times its share.

- Fix: stacked devices in the comparator's tail and sink, and sinks drawn as repeated 2 um fingers.

## Comparator stuck low at fast

With a large gain-stage device and a long mirror, the first-stage output sat 0.3 V below balance while the input waited 18 mV under threshold, and it had about 27 nA to swing back with. comp never rose at fast.

- Fix: a small gain-stage gate and a mirror of W/L one.

## String bottom switch

An NMOS switch at the bottom of the string let the string float up to vref in power-down, which forward-biased the drain junctions of the multiplexer and precharge PMOS devices into the collapsed rail. vref then supplied 107 nA at fast.

- Fix: a PMOS switch at the top of the string, its well on vref. vref draws under 1 pA in power-down.

## Comparator kick on the shared bias line

With one nbias line for every block, the comparator's switching stage kicked the line through its sink's gate-drain capacitance. A 6000 e hit then gave 232 mV at `fb` in place of about 80 mV, and the measured noise charge was meaningless.

- Fix: the comparator runs from the reference diode's own line (`ncomp`, with a 1 pF MIM capacitor), and the preamplifier's line is filtered from it.

## Mirrored reference noise

The shot noise of the 200 nA reference diode, mirrored 13 times into the fold sink, was larger than the input device's own noise.

- Fix: the preamplifier's nbias line is filtered by a subthreshold NMOS into 2 pF, bypassed while rst is high so that it settles during the reset.

## Gate capacitors leak

A 150 um2 lv NMOS gate capacitor at 0.21 V leaks 4.1 nA through its oxide. As the filter capacitor it pulled the filtered line to 30 mV and the preamplifier stopped.

- Fix: MIM capacitors on every bias line.

## Power-down leakage

An lv NMOS of 2u/2u with Vgs = 0 leaks about 10 nA at fast and 70 C, so every branch with its drain on vdda would break the 100 nA power-down budget.

- Fix: one PMOS header gates the whole analog rail (`vdda_gated`), with the ibias pin cut from its diode and pulled to vdda.

## Newton divergence at logic edges

Whole-channel transients stopped with 'timestep too small' at a clock or pd edge, anywhere from 0.5 us to 93 us into the run, and any small change of the deck moved the stop. The sequencer alone stopped the same way (at 70 us in a 242 us run), while the analog blocks alone ran through. With ngspice's debug output on, every node of the circuit is NaN at the stop.

A diagnostic build of the kit's PSP source with value checks added (kept outside the project) showed the cause. When a time step starts too long for an edge, the first Newton iterate inside a kit flop overshoots to about 3 V, and the next ones grow to 10^7 V within a few iterations. The junction currents then overflow to NaN. The kit's MOS model has no voltage limiting, so nothing bounds the overshoot, and ngspice starts each shorter retry from the last iterate, so the NaN is never cleared. Tolerances, integration methods, solvers and model switches only changed which edge failed first.

- Fix: the benches place breakpoint sources (`benches/marks.inc`) with corners every 0.25 ns through each clock and pd edge, so the first step into an edge is short. The clock itself keeps its 5 ns linear edges. On a 10 us sequencer run, no iterate exceeds 3 V after the operating point, against 14 overshoots without the marks.
- Comparator edges come at no known time and get no marks. With gear of order 2 a 40 us sequencer run with 34 comparator-like edges gave 78 overshoots, and one of them reached NaN. Gear of order 1, whose error estimate shrinks the step earlier, gave none, so the whole-channel decks keep order 1 (and KLU).

## Comparator chatter at fast

At fast the comparator gave 104 pulses for the 8 hits of the core_hits bench, about 13 for each hit while the input stayed over the threshold. The output inverter was the cause. `second` takes about 20 ns to slew through the inverter, and at fast the inverter drew up to 38 uA of through current from `vdda_gated` on every edge. The rail dipped 11 mV through the header, and the preamplifier turned each dip into a step of about 40 mV down at `out`, which pulled inp back under inn and flipped the comparator again. With the gain stage and inverter on a separate supply, the same hit gave one pulse.

- Fix: a unit NMOS sink (2u/2u on `ncomp`) in the inverter's NMOS leg caps the through current at 0.43 uA at fast and draws nothing at rest. The rising edge of comp now costs only its load charge (a 1.2 mV rail dip at fast), and the falling edge takes 93 ns from 90 to 10 %. The core_hits bench gives 8 pulses at every corner. No hysteresis is added, and the DC trip points for a rising and a falling input agree within 0.01 mV at every corner.

## Floating string dummy that LVS did not see

One end dummy of the DAC's long resistor array lost its strap to the substrate tap row when a via was removed to clear a Via1 overlap. LVS drops a dummy that is shorted only to itself, so it still matched. In the extraction the dummy's node floated, the operating point failed at code 0 with a singular matrix and fell back to a transient one, and code 0 read 1.24 mV in place of 2.29 mV (DNL 0.545 LSB).

- Fix: every dummy strap lands on the tap row. An extracted netlist is checked for resistors whose ends sit on one net other than a supply.

## First DRC passes of the core

The first drawn cells failed on minimum area of small Metal1, Metal2 and Metal3 pads (M1, M2.d, M3.d), 0.2 um Metal3 notches between short gate straps and their pads, overlapping Via1 where a rail via row met a dummy's via, pSD of neighbouring PMOS units 0.24 um apart (pSD.b, 0.31 um), and a rail tie via too close to the vdda column (M2.b, M3.b, V2.b).

- Fix: pads of 0.3 to 0.4 um, 0.4 um wide short straps, one pSD box over the whole PMOS row, every Metal3 track at least 0.5 um long, and the rail end 1.5 um past the last column.

## Wiring on the comparator's first-stage output

The first extraction of the comparator put 46 fF on `first`, 4.7 fF of it to `second` (Miller charge across the gain stage) and 24 fF to `mirror`. The first stage slowed, so the decision came later on every hit (core_hits overdrive read at the decision 17.9 mV against 14.0 mV on the schematic at typ).

- Fix: tracks and columns reordered so that `first` runs only beside quiet nets (31 fF, none to `second`, overdrive at the decision 16.9 mV).

## Comparator units in the schematic

Splitting the comparator's devices in the schematic into the drawn units left the offset unchanged within noise (threshold sigma 79.4 e against 80.6 e at typ) but moved the core_hits overdrive from 13.96 to 15.00 mV, because separate units carry more junction area.

- Fix: the schematic keeps the single devices. LVS merges the parallel units and drops the shorted dummies, and the benches simulate the extraction, which has the drawn units.

## Reworked preamplifier: no room above the input level

The NMOS input on vss rests at only 0.16 to 0.29 V, so neither an NMOS follower nor a level shifter outside the loop has room.

- Fix: Cf, the discharge path and the reset switch hang on `amp`, the amplifier's own high-impedance node, and a PMOS follower in its own well drives the coupling. With rst high the loop has one dominant pole on the detector and no shifter inside it.

## Reworked preamplifier: low gain from one sink

A single NMOS sink under `amp` gave a DC gain of 245 (47.8 dB), because the lv NMOS output resistance is about 5 Mohm at 0.2 uA.

- Fix: a self-cascode sink at about 100 nA (loop gain 59 to 63 dB).

## Fold source in triode

With the fold node too high and too large a drop on the degeneration resistor, about 50 mV was left across the fold PMOS. The gain fell to 59 dB and the noise of the fold cascode gate came through (20 to 29 % of the total). Resistors of different strip widths also gave a 1.3 times current error.

- First fix: the fold was lowered, and the fold and reference resistors were built from matched rhigh units.

The fold PMOS was still in triode at every corner, with Vsd of 86, 112 and 166 mV against a vdss of 137, 152 and 170 mV at slow, typ and fast (52 against 192 mV at fast with wcs passives). The 31 um degeneration unit dropped up to 0.42 V, and pcasc cannot go lower at slow, where its own sink is already in triode. The gain then varied with mismatch (0.29 uV/e sigma over 30 samples at typ) and fell to 5.19 uV/e at fast with wcs passives.

- A third pcasc diode pinned pcasc on vss at slow and typ and left 12 to 15 mV of cascode headroom over the hit train, against 50 mV.
- The degeneration and reference units were shortened to 19 um (about 55 kohm). The fold PMOS then had 66, 81 and 102 mV over vdss at slow, typ and fast, the gain rose to 8.2, 8.2 and 7.5 uV/e, and its sample spread fell to 0.06 uV/e. The noise rose by about 10 %, to 425 e at fast, because the weaker degeneration passes more of the bench and reference noise through the fold line.
- The higher drain voltage of the reference sink raised its current by drain-voltage gain, so the fold carried 4.2 uA and the active current rose to 7.32 uA at typ, against 7 uA.
- Fix: 19 um units, and the reference sink is a self-cascode (4.5u/2u over 9u/2u) at about 0.5 uA. The fold carries 3.5 uA at typ, the vdda current at the operating point is 6.50 uA at typ, and the fold PMOS has 104, 132 and 157 mV over vdss at slow, typ and fast. The gain is 7.9, 7.9 and 7.0 uV/e at typ, slow and fast, and the noise 293, 234 and 429 e.

## Filters made of long MOS devices

Long triode MOS filters with the gate on a rail leaked gate current into tens of megohms and shifted the bias lines by 50 to 600 mV. A 1 Mohm rhigh filter on nbias then became the largest noise source (45 %) through the fold reference.

- Fix: the fold line is filtered by a 4 Mohm rhigh into 1.5 pF returned to vdda, and nbias runs through a short resistor only.

## Cascode gate noise

A narrow diode for `ncasc` put its noise on the input through the input device's output conductance (about 35 % of the total).

- Fix: two weak-inversion diodes at 200 nA.

## Fold line start-up after power-down

An NMOS-only bypass could not pull the fold line down from vdda after power-up, and the degenerated diode needed about 8 us at 200 nA, so `amp` ran away after rst fell.

- Fix: a transmission-gate bypass with half-size dummies, a pd clamp on the line, and the reference at 0.4 uA with a 1:7 ratio.

## Knee too strong and threshold too low

A knee of W/L one decayed the output in 2.8 us and lost signal. Once the gain rose to about 9 uV/e, code 7 fell to about 2000 e.

- Fix: a knee of W/L 1/20, and Cf raised to 8.5 fF. Code 7 is now 2200 to 2550 e, so about 3000 e is code 9.

## Supply-step bench and the bench current

With the bench mirror diode on a supply of its own, a 10 mV step of vdda raised the bench current by about 30 % and upset the channel. An oversized reference sink also pinned the fold reference near vss at slow, where the line stopped following vdda and a step gave 15 mV (about 1950 e) at the comparator.

- Fix: in the supply-step bench the diode sits on vdda, as an on-chip reference would, and the reference sink is a plain two-unit device.

## Pulse count in a control block

The supply-step bench counted 4060 pulses, because `>` inside an ngspice `.control` block is taken as output redirection.

- Fix: the comparisons use `gt` and `lt`.

## Comparator edges and gear of order 2

Whole-channel hit trains at gear's default order ran about twice as fast as at order 1, but stopped with 'timestep too small' at comparator edges: at 65.8 us at fast and 216.7 us at slow with the clock marks, and at a clock edge at slow without them. Switches that sense comp and limit the step near their thresholds did not prevent it (65.8 us at slow, 141.1 us at typ). A 0.2 ns clock edge with two marks at order 1 was no faster over a whole run.

- Kept: gear of order 1 with the clock marks in the whole-channel decks, so the CI time stays set by these runs.

## Hit spacing against the coupled undershoot

To cut the whole-channel run time the hits were moved from 25.125 to 12.125 us apart. At code 9 and slow every 6000 e hit was still flagged, but the overdrive before comp rose fell to 4.71 mV against 5 mV, and inp - inn sat 10.9 to 14.7 mV below its rest before the later hits. The preamplifier pulse falls fast through the bounded discharge and then holds a slow tail, so the coupled pulse is bipolar and its undershoot adds to the threshold of the next hit.

- Kept: 25.125 us spacing. The shortest spacing the channel supports is not benched yet (`hit_spacing` on `signoff/pending`).

## Integration settings of the whole-channel decks

At gear of order 1 with reltol 1e-4, a 242 us train took 26 to 42 minutes. Nearly all its time points lie in the few nanoseconds where the kit flops switch at each clock edge, and a quarter of them were rejected.

- reltol 1e-3 ran twice as fast but stopped with 'timestep too small' at 43 to 98 us, in the quiet train too, where comp never moves.
- trtol 20 ran 1.4 times as fast and stopped at a comparator edge at 108 us at slow.
- chgtol 1e-13 (from 1e-14) ran 2.2 times as fast on a 12 us piece and ran the quiet trains and the wake bench through at every corner. At typ its wake figures (0.060 and 0.545 mV) lay within 0.02 mV of a run at the default chgtol, which was made at code 7 (0.061 and 0.528 mV). The hit trains still stopped at the comparator's slow falling edge (45.3 us at slow, 66.1 us at typ), where the switches that sensed comp let the step grow while a flop inside flipped.
- Fix: chgtol 1e-13 in the whole-channel decks, and the switches on comp replaced by sources that follow comp into capacitors along a tanh centred where the cells switch, so the truncation error keeps the step short only while comp crosses there. With 17 such centres the hit trains ran through at slow and typ, and 23 % of their time points fell on the comp edges. The decks use 5 centres from 0.4 to 0.6 of vddd.

## Active current without the logic rail

The supply bench counted vdda alone (6.50 uA at typ). Counted with the logic rail and the string's current from vref, the channel drew 7.26 uA at typ (`signoff sim signoff/dipper_wake.toml supply --corner typ`, schematic preamplifier and bias), over the 7 uA limit. The sequencer alone drew 0.66 uA from vddd, because all 17 of its clk flops toggle their clock stages at 1 MHz whether or not their data moves.

- Fix: the release and wake-up flops (9 of 17) are clocked through the kit's clock gate `sg13g2_lgcp_1`, which stops once the count is done. vddd fell to 0.34 uA and the total to 6.94 uA (6.50 uA from vdda, 0.10 uA from vref).
- The gate first stayed open in power-down, and the capture side was not gated, so vddd drew 547 nA at typ and 1698 nA at fast while the channel slept. Both gates now shut in power-down and the capture side runs only once ready. Counted with the charge of the clock pin (38 nA), the CI run of f8268a2 gives 6.90 uA at typ (0.26 uA from vddd), and vddd in power-down is 69 nA at typ and 513 nA at fast. The margin to the limit is about 1.4 %, so any added bias current must be paid for elsewhere.

## Hit-free wake run from a warm channel

The wake bench used to sleep again for 5 us after its hit and release a second time for the hit-free run. At that release inn was still at 0.41 V at typ and 0.45 V at slow, against 0.03 and 0.08 V at the first release, which follows the operating point in power-down. In power-down the string's top switch is open and the multiplexer's select lines fall with the rail, so tap and inn discharge only through subthreshold and junction leakage, and `vdda_gated`, `fold` and `ncasc` decay the same way. A probe with an 85 us second sleep (the wake deck with the second release moved to 135.48 us and these nodes saved, `signoff sim signoff/dipper_wake.toml` at typ and slow, schematic preamplifier and bias with the extracted leaves) left them far from their first-release values at the end of the sleep. out is pulled below vss through Cc as inp falls, and comes back only through junction leakage.

| node at the end of 85 us of sleep, above its first-release value | typ | slow |
|---|---|---|
| inn, tap | 159 mV | 223 mV |
| vdda_gated | 84 mV | 173 mV |
| fold | 10 mV | 206 mV |
| ncasc | 32 mV | 172 mV |
| inp, base | 12 mV | 12 mV |
| out | -201 mV | -134 mV |

inn fell by about 30 mV for each doubling of the sleep, so a settled second sleep would take milliseconds of whole-channel simulation, at about 4 s of run time for each microsecond.

- Fix: the hit-free run is a second transient of the same deck (`alterparam charge=0`, then `reset`), which starts again from the operating point in power-down and releases at 2.48 us, exactly as the first run does. At both releases in, inp and inn are the same to the last digit written (inn 26.6, 80.8 and 11.4 mV at typ, slow and fast). `benches/flags.py` reads the hit-free run from its own file (`--quiet-file`) and counts every flag in it up to the end of its 100 us window as false.
- With the extracted leaves (`signoff sim signoff/dipper_wake.toml wake` at typ, slow and fast) the flag comes 43.0 us after the release and the hit-free run flags nothing at every corner. in_error_mv is 0.058, 0.063 and 0.196 mV and blank_error_mv 0.488, 0.287 and 0.598 mV at typ, slow and fast. The second wake-up is the worse at every corner, because it is held to the end of its 100 us run while inp - inn still drifts by a few tenths of a millivolt after 40 us. The two runs take 153.5 us of simulated time against 156 us before, and 10.5 to 11.2 min a corner with three or four runs on the machine.
- The 5 us warm restart is no longer benched. In the CI run of 9a80193 it flagged nothing at typ, slow and fast.


## Model block decks in one circuit

With the three DAC copies of the string sweep and the preamplifier loop in one deck, every operating point took 20 to 30 s and the deck ran 4 minutes at typ, against 0.3 and 0.5 s for each part alone.

- Fix: the string, the preamplifier loop and the coupling with the comparator run as three decks, 2 to 6 s each.

## Bisection state lost in the control loop

The model bench's bisection kept raising its lower bound on caught hits. `destroy all` after each transient removed the vectors made in the transient's plot, among them the caught flag, so the test read a missing vector as false.

- Fix: the plot is destroyed at the end of each pass, after the bounds are moved.

## Discharge law with no offset

A fit of the exponential knee with its zero at amp = in missed the discharge sweep by 35 to 64 % in log current. At rest the path carries the input gate's 4 pA (typ) and carries no current at amp - in of -2.9 mV, and above about 520 pA the chain caps and amp runs off toward the rail.

- Fix: the law has an offset V0, the gate current is a constant of the model, and the sweep is cut where the incremental resistance past its lowest rises above 4 Gohm.

## Planted DAC fault against the extracted DAC

The DAC is simulated from its extraction, which `spice/dac.sp` does not reach, so a tap swap in the schematic left the model's taps unchanged.

- Fix: the model bench takes the taps from the DAC schematic, renamed in the run. The extraction is capacitance only, so the taps are the same at DC, and the code-9 threshold at typ came out the same both ways.


## Fold line against a 1:4 bench mirror

With the bench current delivered through a 1:4 PMOS mirror (50 nA into one diode, four like it at the output), the `noise_mirror` bench read 542 e at fast against 500 e. The bench diode alone carried 46 % of the noise power, because the fold line's pole near 27 kHz (4 Mohm into 1.5 pF) lies close to the shaped band and the fold carries 17.5 times the bench current.

The line is bypassed while rst is high, and the degenerated reference diode then drives it through about 0.6 Mohm. At each wake-up the line rides up to nearly vdda with the gated rail and has to come down by 0.6 to 0.8 V within the 13 us of reset. After rst falls, whatever error is left relaxes through the filter's own time constant. The attempts were judged on the noise benches, on the supply-step bench and on a short probe of the preamplifier and core with the sequencer's release, reset and precharge times as sources, and the last one also on the `wake` bench.

- 3 pF at 4 Mohm gave 395 e at fast and cut the supply-step charge to 79 e per mV, but the line did not settle within the reset. In the probe it was still 0.77 mV (typ) and 5.0 mV (slow) off when rst fell, and inp - inn was 1.75 mV off its settled value at the end of blanking at slow.
- 8 Mohm at 1.5 pF gave 398 e at fast and settled within the reset, but a supply step at fast put 265 e per mV on the input against 160, and the code-7 supply-step bench came within 0.85 mV of a comp pulse (peak 17.7 mV). The `wake` bench at fast gave 0.69 mV of blanking error.
- The single minimum-length pd clamp on the line leaked about 175 pA at fast and 70 C, so the gate sat 1.1 mV below the diode across 8 Mohm and drifted by that much after each reset. A longer clamp (0.3u/1u) leaked more, about 2.2 nA.
- 6 Mohm into 2 pF gave 399 e at fast, kept the supply-step charge at 160 e per mV and passed every preamplifier bench, and the probe showed at most 0.15 mV at the end of blanking. The `wake` bench at slow still missed blank_settling with 1.32 mV (0.88 mV after the first release, 1.32 mV after the second), because the line was 0.4 mV or more off when rst fell and then relaxed with about 16 us at slow. The probe had missed this, so it is no stand-in for the `wake` bench.
- Fix: 6 Mohm into 1.5 pF (18 kHz), and the clamp as two minimum devices in series (the drop across the filter is now about 0.1 mV at fast). The line settles within the reset as it did before (blank_settling 0.26 mV at slow). The noise is 448 e at fast with the 1:4 mirror and 372 e with the bench mirror.
- Kept as a cost: the longer filter time constant raises the charge of a supply step from 160 to 210 e per mV at fast (105 to 130 at typ, 91 at slow either way), and the code-7 supply-step bench now peaks 4.4 mV under the trip at fast in place of 7.6 mV. It gives no comp pulse at any corner.

## CI time after the clock gates

The CI run of f8268a2 took 47 minutes on 8 cores against 26 minutes before, and every row it judges was met. The whole-channel hit trains took 25 to 34 minutes each (15 to 19 before), the quiet trains 25 to 28 and the wake bench 19 minutes at typ and slow. A 60 us piece of the hit train at typ, run twice at once with the sequencer before and after the clock gates, took 343 s (17694 time points) and 403 s (18814), so the gates cost about 17 %. The first wake transient at typ used 677 s of run time in CI against 389 s in a run with three or four others on the machine, for 6 % more time points, so most of the rise came from the load of the run itself. The model bench runs two ngspice processes where signoff counts one job.

- Not fixed in that change. `ci_time` went on `signoff/pending` with these figures and left it with the KLU solver (section Solver of the transient decks).

## Mixed sequencer against transistors

With the sequencer mixed, the hit trains at typ flag on the same clock cycles as with the sequencer as transistors, but inp - inn is up to 1.21 mV apart during precharge and up to 0.140 mV apart in the 2 us after each comparator decision (`make mixed-compare`, `doc/mixed_sequencer.md`). comp's high level after the release of pd is 5.5 mV lower and its slow falling edge 4 to 6 ns earlier with the transistor sequencer. A 2 us probe of the release, both ways, found comp 5.5 mV apart and no bias, rail or control node apart by more than 0.2 mV, so the difference enters through comp.

- The capture flop kept as a transistor, with the comp step marks, gave 0.157 mV from the fall of pre and 1.21 mV in all, and the trains ran 3.7 minutes instead of 1.5.
- Both flops on comp (the capture flop and the first synchroniser stage, clocked through a bridge) kept as transistors gave 0.144 and 1.21 mV.
- The clock step marks kept in the mixed run, with both flops on comp as transistors, gave 0.137 and 1.21 mV, so the time steps at the clock edges are not the cause.
- Not found yet. The first split (only the four cells on analog nets as transistors) is kept because it is the fastest, and `mixed_agreement` stays on `signoff/pending`.

## Blank settling with vddd below vdda

With vdda at 1.32 V and vddd at 1.08 V (ff, 70 C) the `wake` bench gave 1.19 mV of blank settling against 1 mV. rst high was 1.08 V at the gates of the reset switch and the fold-line bypass, while their dummies on rstb swung the full 1.32 V of the analog rail, so the channel charges no longer cancelled. The fold line took the residue and settled through its 18 kHz pole after pre fell.

- Fix: rst is restored on the analog rail by a second inverter in the preamplifier, and every switch and dummy is driven from it. Blank settling is 0.61 mV at that mix and the reset error fell from 0.052 to 0.005 mV.
- Then at vdda 1.08 V and vddd 1.32 V a second release after only 5 us of power-down gave 1.00 mV (0.30 mV before the restore), because pre still reached the coupling switches from the logic rail: their NMOS gates swung 1.32 V and their PMOS partners 1.08 V.
- A first restore of pre, two inverters in the core on the gated rail, gave 0.26 mV there, but the `wake` bench at slow with both supplies at 1.08 V went from 0.34 to 1.07 mV. In power-down the gated rail collapses, so the restored pre fell to about 35 mV and opened the coupling switches, where pre from the logic rail had held them on. The settled sleep changed (inn 18 mV against 81 mV, the gated rail 38 mV against 45 mV), and the preamplifier's amp node then drifted 8 mV in the 24 us after rst fell against 3 mV before, which reached inp through Cc. A 40 us probe of the release with the sequencer mixed showed the same, and a probe of the preamplifier and core with ideal controls did not (0.28 mV both ways), so the memory is in the sleep state, not in the switch charges.
- Fix: the two inverters sit at the top level on vdda, not on the gated rail, so pre holds the switches on through power-down as before. The first inverter's PMOS sees vddd at its gate, 0.24 V under its source with vdda at 1.32 V and vddd at 1.08 V (ff, 70 C). There it raised the power-down current from 56.5 nA to 76.4 nA as one 0.5/2 um device and to 66.8 nA as two in series; as two 0.3/5 um devices in series it gives 60.3 nA. At slow with both supplies at 1.08 V the mixed probe, run with the single 0.5/2 um PMOS, gave the same inp - inn as before the restore within 0.001 mV from the release to 40 us, and the CI run of f2f5399 gives 0.336 mV of blank settling there, as the CI run of 616a8ba did.
- The planted fold-filter fault carried the old rst line as context and stopped applying, so the faults check failed in CI until the patch was refreshed.

## Bisection passes stopped at the decision

A caught bisection pass simulates 20 us after comp has crossed, which decides nothing. ngspice's `stop when v(comp) gt ...` ends the pass at the crossing and keeps the threshold on a toy comparator, but on the transistor deck every stopped pass logs "Too many iterations without convergence" and starts gmin stepping, which the bench must read as a failure. The stop was not kept.

## CI time with the hit-spacing bench

The CI run of d041cc2 took 32 min 36 s and 169.4 CPU-minutes on 8 cores. The `hit_spacing` bench started last among the spec benches and its typ corner ran 10.4 minutes, and the faults stage then took 9.4 minutes, because the model bench of the planted DAC fault took 7.5 minutes at fast against 2 minutes in the spec stage. The fault's DAC no longer matches its layout, so its extraction comes with generic net names, and the same circuit in another node order ran four times slower in ngspice (reproduced outside CI).

- The follow-up bisections now run from 2000 to 6500 e to 20 e.
- A run with five hit-spacing decks at a time and the hit-spacing rows first among the project rows (dda463a) took longer, 26.6 minutes in the spec stage. The fifteen decks competed with `supply` and the core trains, and `supply` at slow, which only the project row `powerdown_logic_current` asks for, started 20 minutes into the stage. That row now comes first among the project rows, then the hit-spacing rows, with three decks at a time.

## Solver of the transient decks

In the CI run of 616a8ba the planted DAC fault's model bench took 7.6 minutes at fast, against 3.5 minutes for the same bench in the spec stage. The fault's DAC no longer matches its layout, so its extraction comes with generic net names and another node order. One pass of that bisection took 55.9 s with ngspice's default solver (Sparse 1.3) against 9.7 s on the extraction with the usual names, and 5.9 and 4.3 s with KLU, which orders the matrix itself.

- Fix: the transient decks on the preamplifier and core use KLU: the model bench's hit deck (model, hit_spacing and the DAC fault), the core trains, `supply_step` and `csa_train`. Every figure stayed the same to five digits (core trains and `supply_step` at typ, slow and fast, `csa_train` at slow and fast), the model bench's bisections took the same decisions at every corner, and `hit_spacing` printed the same figures but `pulse_us`, 0.2 ns apart. Run times fell to a quarter (core trains, `supply_step`) and about half (hit deck); `hit_spacing` ran its three corners in 3 min 10 s on the machine against 11 to 15 minutes each in the CI run of 616a8ba.
- The offset bench keeps the default solver: with KLU, four of the 30 samples at slow broke (three DC sweeps, rise up to 106 mV, and one transient with a negative gain), as in an earlier attempt. `.noise` keeps it too, because KLU breaks `.noise` in this ngspice.
- `option klu` with `reset` inside the control block, to run only the offset transient with KLU, left the solver at Sparse.
- The CI run of f2f5399 on a clean clone took 18 min 22 s and 119.1 CPU-minutes on 8 cores, against 36 min 10 s and 192.9 CPU-minutes for 616a8ba. The channel's spec stage took 933 s and its faults stage 79 s (584 s before).

## Core drawn without its wiring

The core cell placed its three leaves 10 um apart and nothing else. No shape joined inp, inn, base, tap or comp between the leaves, and none of the core's ports had a label in the top cell, so the core could not be extracted. Each leaf passed DRC and LVS in its own configuration, and the channel simulated `spice/core.sp` around the leaves' extractions with estimated wire loads (15 fF on inp and inn, 30 fF on base and tap, 20 fF on comp). No configuration named the core's layout, so every configuration ended SIGNOFF PASS although the drawn core could not work.

- Fix: the core has its own configuration of kind analog (`signoff/core.toml`). On the unwired drawing its DRC passed and its LVS, extraction and row failed, and they stood on the pending list. `layout/core.py` now wires the core, with the comparator moved beside the coupling network and the DAC mirrored, and the core passes DRC and LVS against `spice/core.sp`.
- The wire loads left `spice/core.sp`. comp's 20 fF is the line to the sequencer, outside the core, and now sits in `spice/dipper_wake.sp` and in the preamplifier-and-core benches. The extraction gives 5.1, 5.8, 23.2 and 12.7 fF of wiring between the leaves on inp, inn, base and tap at typ.
- The model's coupling deck first took the core's extraction too. Under the planted DAC fault the core no longer matches its schematic, its extraction comes with generic net names, and the deck's currents into inp and inn then reached no node, so the model bench failed with a capacitance that was not positive and the fault was a crash, not a catch. The deck keeps the leaves, with 5 and 6 fF on inp and inn for the core's wiring.
- In the CI run of 4736f6e on the core's extraction, threshold_sigma is 62.6, 59.8 and 72.5 e at typ, slow and fast (57.4, 54.2 and 70.0 e with the leaves extracted and the wire loads estimated, CI run of f2f5399) and noise is 264, 218 and 372 e (263, 218 and 372 e). The core's own threshold sigma at code 9 is 0.556 mV at each corner against the comparator's 0.528 mV offset.
