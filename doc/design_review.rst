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
       The output sits at vdda - |Vgs| of the input device, and the follower
       needs its own |Vgs| above that, which leaves its current source about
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

Changes to the plan
-------------------

The first circuit departs from the plan in these places. They have not had a
review of their own yet.

- The whole analog rail sits behind one PMOS header (``vdda_gated``), because
  lv NMOS off-leakage at fast and 70 C would break the power-down budget
  branch by branch.
- Cf, the discharge path and the reset switch hang from ``fb``, one NMOS Vgs
  above the cascode output, and an NMOS follower replaces the PMOS follower.
- The cascode gate of the preamplifier is driven by a local boost stage.
- The discharge path is a PMOS knee in series with a bounded NMOS chain.
- The preamplifier's nbias line is filtered and bypassed while rst is high,
  and the comparator has a line of its own (``ncomp``).
- The string switch sits at the top of the string, with its well on vref.
