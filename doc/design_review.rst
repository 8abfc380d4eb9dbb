Design review
=============

The plan was reviewed against the specification before any circuit was drawn up. The reviewers had no part in the plan and worked concrete cases through it by hand: headroom, range, stability and start-up at the worst corner, the sequencer's mode changes, and the run time of the longest bench. Each finding below names its failing case, its severity, the fix now in the design and the run that covers it. Where that run does not exist yet, the table says so, and the part is listed in ``signoff/pending``.

Figures in the first table come from ``signoff sim signoff/wadtia.toml BENCH --corner CORNER`` runs on the schematic of the first circuit, before the core was drawn. The later tables name their own runs.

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
     - The reference charge is the integrated injector current, not 1 pF x ``vtest``. Rf has a trim of parallel rppd branches, about 3.4 % of conductance a step, set by the tester at 27 C (now four bits, see R18).
     - ``selftest`` command bench, which runs the trim search first (R13).
   * - R2
     - The sg13_lv PMOS body effect makes gmb a fraction of gm, so at 100 uA a side the pair misses the 0.6 mV noise row; the worst corner is fast and hot.
     - high
     - The pair runs 300 uA a side (W/L 300u/0.2u). The kit gives gm/gmb of 5.2 to 5.9 here, not the 8 estimated, and gmb of 0.78 to 1.22 mS over the corners.
     - ``noise`` row at every corner, -20 and 85 C (0.45 mV worst, fast at 85 C). The ``ac`` bench printed gm, gmb and the drain current of the pair on the schematic. It no longer does, because the extracted core has no device names.
   * - R3
     - The second pole was estimated as gm6/CL and left out C1 CL, so the phase margin misses at slow.
     - medium
     - The second stage is sized from the whole Miller expression: M6 at the mirror's current density with 36 pbias units, gm6 of 3.3 mS at slow and -20 C.
     - ``phase_margin`` row at every corner, -20 and 85 C (71.6 degrees worst, slow at -20 C).
   * - R4
     - Slow transistors with best-case passives move the feedback zero up and cost about 10 degrees; the locked slow corner pairs ss with wcs passives and hides it.
     - medium
     - The R3 sizing leaves over 20 degrees above the row at the locked corners. The crossings are kept as rows (R11).
     - ``signoff/crossings.toml`` in CI.
   * - R5
     - With a synchronised ``test`` as the only select, a tester that stops the clock and then lowers ``test`` leaves ``pd`` low and the channel running.
     - high
     - The select is ``test`` and its synchronised copy together, and the sequencer's state is cleared asynchronously while ``test`` is low.
     - ``logic_bench`` (``rtl/wadtia_seq_tb.sv``): the cases "stopped clock after done" and "stopped clock with inj high" stop the clock in test mode, lower ``test`` and check that ``pd`` follows ``pd_in``. ``logic_reset`` (``rtl/wadtia_seq_reset_tb.sv``) counts unknown outputs from power-up with and without a reset, and with ``test`` high at power-up. The case "select flop set with test low" forces the synchroniser flop high with ``test`` low, as at a power-up with a set flop, and fails without the raw ``test`` term of the select.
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

Review of the first circuit
---------------------------

The first whole circuit was run as it landed, on the schematic, at the named corners. These findings changed the plan and the circuit. Figures in this table and the next come from schematic runs, by ``signoff sim`` or by hand runs of the decks it writes.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R9
     - A 1 us supply ramp from 0 V with ``pd`` low left every park switch off, so ``in`` and VG started at 0 V while the tail lifted ``cs`` as soon as the bias ran. The pair's bulk-source junctions were forward-biased by 0.61 V at tt, 0.77 V at slow and 0.45 V at fast. The ``pulse`` bench looked only at idle and the pulse and read 0.03 V.
     - high
     - The bias block brings out ``hold``, high from 0 V until a timer on the bias current has run (about 0.45 us after a power-down release at tt and -20 C, schematic). The VG reference and the core park on it: ``out``, ``in`` and VG at vdd, the pair's gates at vss, the tail's gate at vdd. The ``pulse`` bench runs the ramp, a power-down and release and the 0.4 V pulse in one transient.
     - ``bulk_forward`` at every corner, -20 and 85 C, and at the three crossings in ``signoff/crossings.toml``.
   * - R10
     - At power-down release VG fell from vdd in about 0.1 us while the tail, already on, held ``cs`` up behind the pair's gates, still parked high. ``cs`` led VG by 0.23 V at tt, 0.28 V at slow and 0.29 V at fast.
     - high
     - The pair's gates are parked low, so the pair stays on and ``cs`` follows its gates below the wells, and the replica has a series switch so the parked state draws no current. The tail's gate comes from a ``pbias`` copy that is parked at vdd during ``hold`` and slews down in about 0.1 us, so the tail starts after VG has begun to fall. With the gates parked high instead, a hand run gave 0.58 V at ``pd`` entry and 0.48 V during the ramp at slow, so that way was dropped.
     - ``bulk_forward`` (the ``pulse`` bench includes the release).
   * - R11
     - The crossings that the locked corners hide: ss with bcs passives at 1.08 V and -20 C, ff at 1.08 V and 85 C, ff with wcs passives at 1.32 V and 85 C. The first circuit kept 71 degrees or more there.
     - medium
     - No circuit change. The crossings are rows of the project's own configuration, with the specification's limits, and the loop is held to at least 60 degrees at the locked slow corner.
     - ``signoff/crossings.toml`` in CI (``ac``, ``loop``, ``pulse`` and ``wake``).
   * - R12
     - Transimpedance, bandwidth and noise are bound to the extracted core, but no run simulated it, and a core with an LVS error would have passed every row.
     - high
     - The core is drawn (``layout/wadtia_core.tcl``). Its ``layout`` key with ``parasitics = "c"`` in ``signoff/wadtia.toml`` makes every row there simulate the extracted core. ``signoff/wadtia_core.toml`` runs DRC, LVS and the transimpedance row on the extracted core alone.
     - Both configurations in CI.
   * - R13
     - The trim had about one step to spare at slow, so layout resistance or a colder trim temperature could leave no code within a step.
     - medium
     - The ``selftest`` command bench finds the code as a tester would, from the DC transimpedance at 27 C with a calibrated current through 100 kOhm, and prints it. It fails when no code reaches 5.0 kOhm.
     - ``selftest`` at every corner (code printed as ``selftest.trim_code``).
   * - R14
     - At slow the pulse integral over charge moved with pulse size. Schematic runs gave 5.67, 6.08, 5.65 and 5.50 kOhm for 10, 50, 100 and 150 cells, against under 1 % spread at tt.
     - medium
     - The cause was the circuit. The trim switches sat at the ``fb`` end, so their on-resistance followed the output swing, and at 1.08 V and -20 C both devices of each gate are weak near 0.5 V. With code 0000 (no switch in the path) the gain was flat within 0.15 %, and the integration window was not the cause (4 us and 10 us agreed within 0.03 %). The switches moved to the ``in`` end, which the loop holds at VG, and are four times wider. Hand runs of the same burst decks with that change (before Rf was re-centred) gave 5.41 to 5.42 kOhm at slow.
     - ``function`` at every corner on the 100-cell burst, and the model's large-signal transfer once the model is built (listed in ``signoff/pending``).

Review of the changed plan
--------------------------

The ``hold``, the release order, the parallel trim and the new configurations were reviewed once more by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R15
     - ``in`` follows the parked ``out`` only through Rf and trails a 1.2 V/us ramp by about 0.3 V, so a ``hold`` that fell during the ramp would leave M1 forward-biased.
     - high
     - ``in`` has its own park switch (8 um PMOS), and the VG park switch is 4 um wide. At fast, where ``hold`` falls during the ramp (vdd near 0.82 V), both were within 14 mV of ``out`` when it fell. The core keeps its tail off while ``hold`` is high.
     - ``bulk_forward`` at every corner and crossing.
   * - R16
     - Parking the top of the VG reference resistor at vdd would put vdd across it, and parking the follower's gate low would turn the follower on.
     - high
     - The reference resistor stays open at its vss end during ``hold``, and the pair's gate node is the core's own, not the follower's gate.
     - ``pd_current`` at 85 C at every corner. A planted fault that leaves out the park of the follower's gate reference makes this row fail.
   * - R17
     - The sequencer counts its 25 cycles from its own release of ``pd``, so a ``test`` asserted through a slow supply ramp fires while ``hold`` still parks the output.
     - medium
     - ``hold`` is a port of ``wadtia_top``. It reaches the sequencer through a kit inverter as ``ready``, which passes a two-flop synchroniser, and the 25-cycle count starts once the synchronised ``ready`` is high. A low ``ready`` sends the sequence back to its start.
     - ``logic_bench``: the case "test before the supply" holds ``ready`` low for 60 cycles in test mode and checks that no injection comes and that the first follows ``ready`` by 26 to 27 cycles. The ``selftest`` row also judges ``bench/selftest_ramp.sp``, with ``test`` high through a 1 us supply ramp.
   * - R18
     - With three bits, mid-scale left about +10 % of conductance for a slow corner that needs about +10 % at 27 C, so the spare step was at the wrong end.
     - low
     - The trim has a fourth bit, with 1000 as the nominal code, so it spans about -27 % to +24 % of conductance in steps of about 3.4 %.
     - ``selftest`` at every corner, which prints its code.

Second review of the plan
-------------------------

A second review read the plan and the specification without simulating. Its three cases held for the plan and are answered by the rows above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A supply ramp from 0 V with ``pd`` low starts with ``in`` and VG at 0 V, and the tail lifts ``cs`` by 0.3 V or more before ``in`` has charged, while no row looked.
     - high
     - As R9 and R10.
     - ``bulk_forward``.
   * - S2
     - A 55 degree target at the locked corners leaves about 45 degrees for slow transistors with bcs passives, a crossing that CI did not run.
     - medium
     - As R11: at least 60 degrees at the locked slow corner, and the slow-bcs crossing kept as a row of at least 50 degrees.
     - ``signoff/crossings.toml``.
   * - S3
     - No planned run judged transimpedance, bandwidth and noise on the extracted core, and its limits file was of the kind that stays schematic.
     - high
     - As R12.
     - ``signoff/wadtia.toml`` and ``signoff/wadtia_core.toml``.

Findings of the datasheet runs
------------------------------

The curves of the datasheet were run on the extracted core at the three corners. One of them shows a weakness that no row of the specification reads.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The baseline follows the supply by about 0.24 V/V below 10 kHz (12.2 dB of rejection at tt, 12.5 dB at slow, 12.2 dB at fast), so a slow 10 mV step of vdd moves it by about 2.4 mV. Hand DC sweeps of the ``wadtia_bias`` schematic alone at tt (ngspice, 2026-12-21) put the cause in the beta multiplier. Its current rises by about 48 %/V with vdd, because the drain of the 8-times device and the mirror output that feeds the diode both follow vdd. With every loop device at L = 8 um the rise was still 19 %/V.
     - low
     - None in this revision. No row binds supply rejection, and the baseline's slow drift is removed by the pulse integral's own baseline. The fix is a cascoded loop, whose headroom at 1.08 V and start-up need their own review.
     - The ``psrr`` bench (figures, no row) and its curve in the datasheet.
