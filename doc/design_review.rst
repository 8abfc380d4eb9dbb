Design review
=============

The plan was reviewed against the specification before any circuit was drawn up. The reviewers had no part in the plan and worked concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the sequencer's mode changes, and the run time of the longest bench. Each finding below names its failing case, its severity, the fix now in the design and the run that covers it. Where that run does not exist yet, the table says so, and the part is listed in ``signoff/pending``.

Figures quoted here come from ``signoff sim signoff/wadtia.toml BENCH --corner CORNER`` runs on the schematic (no layout exists yet).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The self-test compares each pulse with 1 pF x ``vtest`` x 5 kOhm. At slow (-20 C, wcs) Rf is 9 % high and the cap 10 % high, so the comparison misses by about 20 %; at fast by about -18 %.
     - high
     - The reference charge is the integrated injector current, not 1 pF x ``vtest``. Rf has a 3-bit trim (parallel rppd branches, about 3.4 % a step, -9 % to +16 %), set by the tester at 27 C. The trim search itself is not built yet.
     - ``selftest`` command bench. At mid-scale trim it gives 2.75 % at tt and 10.09 % at slow, which shows the miss that the trim must remove. The trim search is pending.
   * - R2
     - The sg13_lv PMOS body effect makes gmb a fraction of gm, so at 100 uA a side the pair misses the 0.6 mV noise row; the worst corner is fast and hot.
     - high
     - The pair runs 300 uA a side (W/L 300u/0.2u). The kit gives gm/gmb of 5.2 to 5.9 here, not the 8 estimated, and gmb of 0.78 to 1.22 mS over the corners.
     - ``noise`` row at every corner, -20 and 85 C (0.45 mV worst, fast at 85 C). The ``ac`` bench prints gm, gmb and the drain current of the pair.
   * - R3
     - The second pole was estimated as gm6/CL and left out C1 CL, so the phase margin misses at slow.
     - medium
     - The second stage is sized from the whole Miller expression: M6 at the mirror's current density with 36 pbias units, gm6 of 3.3 mS at slow and -20 C.
     - ``phase_margin`` row at every corner, -20 and 85 C (71.6 degrees worst, slow at -20 C).
   * - R4
     - Slow transistors with best-case passives move the feedback zero up and cost about 10 degrees; the locked slow corner pairs ss with wcs passives and hides it.
     - medium
     - The R3 sizing leaves over 20 degrees above the row at the locked corners. The crossing runs (ss with bcs, ff with wcs) are not built yet.
     - Not covered yet: the make target for the crossings is pending.
   * - R5
     - With a synchronised ``test`` as the only select, a tester that stops the clock and then lowers ``test`` leaves ``pd`` low and the channel running.
     - high
     - The select is ``test`` and its synchronised copy together, and the sequencer's state is cleared asynchronously while ``test`` is low.
     - Not covered by a committed test yet: the sequencer's self-checking bench and reset test are pending.
   * - R6
     - Parking VG at vdd turns the PMOS follower back on, about 40 uA at fast, against 2 uA.
     - high
     - The follower's gate, the reference and every node that could turn the follower on are parked at vdd, and the reference resistor has a series switch.
     - ``pd_current`` row at 85 C at every corner, from a transient (1.46 uA worst, fast).
   * - R7
     - VG settling through its filter from the parked level left no wake-up margin at slow.
     - medium
     - The VG reference filters are bypassed after release and opened by a timer of their own, and VG has a 20 pF cap_cmim.
     - ``wake_pd``, ``wake_ramp`` and ``bias_startup`` rows at every corner, -20 and 85 C (0.78 us, 2.12 us and 1.35 us worst, all slow).
   * - R8
     - The expected injector pulse was misstated as 40 mV.
     - low
     - No design change. The ``selftest`` bench prints each peak and charge. With this loop a 0.6 pC injection gives -37 mV at tt and -31 mV at slow.
     - ``selftest`` bench output.
