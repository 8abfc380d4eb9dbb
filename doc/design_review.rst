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

Review of the signed-off channel
--------------------------------

The channel as signed off at 0020f57 (core extracted, the other blocks schematic) was read as a designer would and run by hand at the corners. Every row of the specification held there. These findings are what the rows did not see, and they set the second revision. The failing cases give the figures of those hand runs. The fixes and the runs that cover them are those of this revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R19
     - The baseline follows the supply. VG is the reference current times an rppd resistor, and the beta multiplier's current rose by about 48 %/V with vdd because two loop devices saw vdd on their drains. The baseline moved by 0.24 V/V (12 dB) below 10 kHz at every corner and by 0.16 V/V (15.9 dB) at 10 MHz at slow, where the sequencer's clock sits. A 50 mV supply step moved it 6 mV at tt. This replaces finding D1.
     - high
     - The beta multiplier is regulated. An NMOS-input amplifier holds the drain of the 8-times branch at the drain of the diode branch, so both loop PMOS units see the same Vsd, and the current in VG's resistor is copied from the loop's PMOS gate (``ploop``, filtered to vdd near 150 kHz) by two loop units, whose drains a cascode holds at the loop units' own drain level. ``pbias`` carries 10 pF to vdd and ``nbias`` is filtered to vss, so the second stage and the tail keep their gates on their own rails at high frequency. A DC sweep of vdd from 1.08 to 1.32 V moves the current in VG's resistor by 0.18 %/V at tt, 0.19 %/V at slow and 0.25 %/V at fast (``supply`` bench, 27, -20 and 85 C, extracted core, other blocks schematic). The ``psrr`` bench gives 62.8 to 64.1 dB at 1 kHz and at least 29.7 dB from 100 Hz to 20 MHz (slow, near 3 MHz).
     - Rows ``iref_supply``, ``psrr_1k`` and ``psrr_band`` of ``signoff/targets.toml`` at tt, slow and fast, -20 and 85 C.
   * - R20
     - The ``offset`` bench printed ``out`` less VG, so ``offset_sigma`` read 3.5 mV while VG itself spread by 18.5 mV sigma over the same 20 samples at tt (650 to 727 mV). The pin's baseline spread by 18.7 mV.
     - high
     - The ``offset`` bench prints the baseline on the pin as ``vos_mv``, with VG (``vg_mv``) and the OTA's share (``ota_mv``) beside it, so ``offset_sigma`` judges the baseline. The devices that set the current in VG's resistor are sized for matching (R29).
     - ``offset_sigma`` (stretch, 20 samples at tt) and ``bulk_forward_mismatch``.
   * - R21
     - Only ``pd`` reset the ``hold`` timer. A dip of the running supply to 0.9 V (tt) or 0.6 V (slow, fast) for 0.7 us left ``hold`` low and VG's filter closed, so the baseline came back 19 to 57 mV off and took 5 to 12 us to settle within 5 mV while the sequencer could already count.
     - medium
     - Mended in the third revision by the two-sided detector of R36, which restarts the start sequence and so the ``hold`` timer and VG's filter bypass. The baseline comes back within 1.42 to 1.91 us of a 1 us dip to 0.6, 0.8 or 0.9 V at tt, slow and fast (CI run). Three earlier detectors failed (Design failures, "Dip detector" entries and "Supply-dip detector, third attempt"); the first of them, a one-sided copy held on 5 pF through 400 kOhm, worked on the first revision's loop but broke the operating point of the ``loop`` bench at slow once merged on the regulated loop.
     - Rows ``dip_settle_deep``, ``dip_settle``, ``dip_settle_typ``, ``dip_restart``, ``dip_bulk_forward`` and ``dip_step_hold`` on the ``dip`` bench in ``signoff/targets.toml``; the planted fault ``dip_reset_open``.
   * - R22
     - With the kit's analog pad cell (``sg13g2_IOPadAnalog``) between the detector and ``in``, and ``in`` on its protected node behind the secondary-protection resistor, the bandwidth fell to 2.4 MHz at slow and 3.2 MHz at fast.
     - high
     - ``in`` joins the pad node of the pad cell and its protected node stays open (R28). The datasheet's pin table gives what ``in`` tolerates: 0.25 to 0.27 pF from the cell, at most about 290 Ohm of series resistance at slow, and about 1 nA of leakage at 85 C.
     - Rows ``pad_bandwidth`` and ``pad_phase_margin`` (``ac_pad`` and ``loop_pad`` benches with the kit's cell) at slow and fast in ``signoff/targets.toml``, and at the three crossings in ``signoff/crossings.toml``.
   * - R23
     - The ``pulse`` bench fires enough cells for a 0.4 V pulse, but no row held its size. It reached 0.40 V at slow, so a change that shrank the gain would have weakened the forward-bias row without a sign.
     - low
     - The ``pulse`` bench prints ``depth_v``, the pulse's depth below its baseline, and fires 165 cells. With 150 and 155 cells one mismatch sample at slow and -20 C stayed above 0.40 V by too little or fell below it (0.397 V with 155 cells and the second revision's bias).
     - Rows ``pulse_depth`` at every corner, -20 and 85 C, and ``pulse_depth_mismatch`` and ``bulk_forward_pulse_mismatch`` under 10 samples at slow.
   * - R24
     - The noise row held with 25 % margin, but no run split it by device.
     - low
     - ``make noise-split`` runs ``.noise`` with a summary by device at fast and 85 C, integrates each device from 1 kHz to 20 MHz, groups them by block, and fails if the blocks do not add up to the noise row within 1 %.
     - The noise table of the datasheet, made by ``make noise-split`` (not a row).

Review of the second revision's plan
------------------------------------

The plan of the second revision was reviewed once more by reading the circuits and the kit's files and by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R25
     - A regulated beta multiplier has a second stable state: with no current the amplifier's inputs sit at vss, its tail is off and ``ploop`` stays at vdd where power-down parked it. The first revision's kick only joined two floating nodes.
     - high
     - The start-up kicks the loop out of the zero-current state with the amplifier's tail off and the 8-times branch's PMOS joined to its gate as a diode, so the loop first runs as a plain beta multiplier. A timer on the loop current then turns the amplifier's tail on, holds its two inputs together for a moment and hands the loop to the amplifier. In power-down ``ploop`` is parked at vdd and the diode switch is held open, because a ``branch`` node at vdd put the 8-times device's leakage (several uA at fast and 85 C) across the supply.
     - ``wake_ramp``, ``bias_startup`` and ``wake_pd`` at every corner, -20 and 85 C, from ``ploop`` parked at vdd, and ``pd_current``.
   * - R26
     - Mirrors sized for matching slow the wake-up. After release only the small nbias copy pulls a large PMOS mirror gate down from vdd, and 500 um^2 or more of gate there would add about 1 us at slow against the 2 us row.
     - high
     - VG's resistor takes its current from two 100 um^2 PMOS copies on ``ploop``, which the loop's amplifier drives, so no small nbias copy has to slew a large mirror gate at release. The bias block's ``pbias`` now runs while ``hold`` is high and is parked only in power-down, so its 10 pF to vdd is settled before release, and the core's own tail switch still keeps the tail off while ``hold`` is high.
     - ``wake_pd`` (1.81 us worst, slow at -20 C) and ``wake_ramp``.
   * - R27
     - A detector on a fixed bias threshold must sit below the slow corner's bias, so at fast, where the bias runs about 1.7 times higher, it would ignore a loss of up to 40 %, which still moves VG's filtered gate by about 66 mV and takes about 10 us to settle.
     - medium
     - The detector of R36 compares the bias with a copy of itself filtered over about 2 us, not with a fixed threshold.
     - As R21.
   * - R28
     - The pad's secondary resistor (a 2 um x 1 um rppd, about 590 Ohm at typical and 640 Ohm at wcs) and the detector's 50 pF make a pole near 5 MHz outside the loop.
     - high
     - As R22.
     - As R22.
   * - R29
     - Sizing only the VG reference's mirrors would leave the baseline near 15 to 20 mV sigma. The beta multiplier's 1:8 pair (10 and 80 um^2) alone gives 1.3 mV of threshold difference against about 75 mV across its resistor, 1.7 % of current and about 12 mV of VG.
     - high
     - The 1:8 pair is 360 and 2880 um^2 (120u/3u and 960u/3u), the loop's PMOS units and the two copies into VG's resistor are 100 um^2 each (25u/4u), and each unit is its own instance, so every one gets its own mismatch draw.
     - ``offset_sigma`` on the baseline, and ``pulse_depth_mismatch`` and ``bulk_forward_pulse_mismatch`` at slow.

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
     - None in the first revision. The second revision mends it with a regulated loop (R19).
     - As R19.

Review of the second revision
-----------------------------

The second revision (regulated beta multiplier, VG reference rebuilt for matching and supply rejection, the input on the pad node) was read as a designer would and run at the corners and crossings with decks written for the review, which are not part of the project. The figures in the failing cases come from those runs on commit 5bf3409, core extracted and the other blocks schematic, each corner at its own temperature. Every locked row held in CI; these findings are what the rows did not see, and they set the third revision.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R30
     - The ``hold`` timer was emptied by an eighth of ``nbias`` from the kick on, so it counted time rather than settling. At fast ``hold`` fell about 0.4 us after release while the regulated loop still rang from the start phase's hand-over (about 0.6 us period, to about 2.5 us) and VG undershot to 0.57 V. The VG reference's filters then closed on a moving bias and drifted for microseconds. The ``wake`` bench ended at 7 us and took its final value from inside that drift, so it read 1.96 us at ff with wcs passives, 1.32 V and 85 C, where a 25 us run gives 2.86 us against 2.0.
     - high
     - The bias amplifier is compensated for 75 degrees or more (a 6.25u/2u mirror, 4 pF and 50 kOhm Miller network), and the ``hold`` timer is reset until ``settle``, so it starts when the hand-over ends. The VG reference's bypass now ends on its own RC timer (1 MOhm, 2.1 pF) that starts once its parked mirror gate has come down, 1.3 to 2.1 us after ``hold`` falls, and the copies that feed VG's resistor are kept in saturation while parked, so ``hold``'s fall no longer kicks the loop. The ``wake``, ``ramp``, ``dip`` and ``glitch`` benches run 20 us past their event and refuse a final value that still moves by more than 0.5 mV over the last 5 us. The hand-over still bumps the loop current at slow (Design failures, "Hand-over from the plain beta multiplier bumps the loop current"), so the wake-up at slow and -20 C is about 1.9 us.
     - ``wake_pd`` and ``wake_ramp`` with the long window; ``bypass_bias`` (bias within 0.3 % of final when the bypass ends) and ``wake_target`` in ``signoff/targets.toml`` and ``signoff/crossings.toml``.
   * - R31
     - A 100 ns ``pd`` pulse while running, and a 30 ns one during the start phase, left the baseline 7.5 and 8.0 mV off 2 us after they ended at that crossing (4.3 and 3.0 mV at fast), because each restarted the channel into R30's late filters.
     - medium
     - As R30. A glitch is a release like any other, and its recovery now meets the calm bias of R30.
     - ``glitch`` bench: a 30 ns ``pd`` pulse in the start phase and a 100 ns one while running, baseline within 5 mV 2 us after each and the forward bias, at every corner and crossing.
   * - R32
     - The binding rows had lost their margin: bias start-up 1.80 us against 2.0, power-down current 1.77 uA at fast against 2.0, active power 1.39 mW against 1.5, supply rejection 26.4 dB at slow against 26 and wake-up 1.79 us as benched. The bias block, which holds the largest capacitors, is still simulated from its schematic, and drawing it adds capacitance and junction leakage.
     - medium
     - The project's own targets at every corner, temperature and crossing: wake-up and bias start-up at most 1.6 us, power-down current at most 1.6 uA at 85 C, supply rejection at least 29 dB from 100 Hz to 20 MHz. Supply rejection is met (xmp1 and xmp9 at L = 2 um, 4 pF on the source gate). The wake-up, bias start-up and power-down current targets are missed and listed in ``signoff/pending`` with their attempts: the first two by the hand-over's bump at slow, the last by the drawn core's output stage, which leaks about 1.1 uA through ``out``'s park at fast and 85 C.
     - ``wake_target``, ``bias_startup_target``, ``pd_current_target`` and ``psrr_band_target``.
   * - R33
     - The README and the datasheet quoted the first revision, a build with a dip detector that was later taken out, and the second revision side by side.
     - low
     - The README and the datasheet quote one CI run of the landed design, named beside each table. Earlier figures stay in the design failures.
     - Reading the documents against that run's ``values.csv``.
   * - R34
     - ``.ci/run`` took 29 min 42 s on a clean clone with 8 cores. The self-test bench took 857 s, ``dip`` 362 s and ``offset`` 214 s, and the longer settle windows of R30 add to that.
     - low
     - The sign-off configurations run side by side in ``.ci/run``, the self-test runs its three decks side by side, and the long transient benches take a 10 ns step limit, which moved the wake-up's settling time by 3 ns against a 1 ns limit in a run at tt and 85 C. The CI run of 1bceb9f took 20 min 14 s. With the supply-dip detector, its rows and its two faults, ``.ci/run`` alone on a clean clone of main at 5255f76 took 30 min 56 s, against the 25 minutes aimed at, and used 197 minutes of processor time, which 8 cores cannot finish in less than about 25 minutes. The self-test bench, which signoff starts only after the benches of the rows listed before it, ended last (16 min at slow). Mended by less simulation. The trim search sweeps the tester from each code's first point, which halves it, and the self-test, pulse and burst benches take a 1 ns step limit in place of 0.2 or 0.5 ns, which the error control still shortens at each edge. Against the old limits the pulse's depth moves by at most 0.4 mV, its forward bias by 0.015 mV and the burst's charge gain by 0.09 % (CI runs of d1e8747 and 467b5c5), and the self-test row by 0.02 % once R41 was mended. ``.ci/run`` alone on a clean clone of 467b5c5 took 17 min 40 s.
     - The time of ``.ci/run`` on a clean clone, given in the README.

Review of the third revision's plan
-----------------------------------

The start-up order and the detector of the third revision were reviewed once more, by reading the circuits and by hand calculation, before they were built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R35
     - Power-down parks ``nbias`` at vss, so a detector's slow copy starts at 0 V. Waiting for it to come within 10 % takes 4 to 5 of its time constants, 7.5 to 9.5 us with the 2 us that a dip needs, against the 2.0 us wake-up row.
     - high
     - The slow copy's filter (2.2 MOhm and 0.6 pF) is bypassed from power-down until the ``hold`` timer has run, a window driven by the start sequence and never by ``hold``'s output or by the detector, so the copy starts each run at the live value and follows the hand-over's bump.
     - ``slow_copy_bypass_open`` (planted fault, caught by ``wake_pd``: 6.1 to 9.6 us in ``signoff sim`` runs of the wake bench on a patched copy).
   * - R36
     - A one-sided or wide "settled" window lets ``hold`` fall on a ringing bias. A window from 85 to 111 % of the slow copy is about -105 to +78 mV of VG, and the second trough of the hand-over's ring passes it. A dip at fast that leaves the bias at 70 % can let the start sequence finish inside the dip, so the return of the supply is a rise.
     - high
     - The hand-over is damped (R30) and the ``hold`` timer starts at its end. A two-sided detector trips below 80 % and above 125 % of the slow copy, and its trip restarts the start sequence, and so the ``hold`` timer, by a pulse from its rising edge. The pulse rests at vss, where the solver's gmin also pulls it; resting at vdd it had stalled the running operating point (Design failures, "Supply-dip detector, fourth attempt"). Trips are masked while the slow copy tracks.
     - ``bypass_bias``; ``dip_settle_deep``, ``dip_settle`` and ``dip_settle_typ`` (baseline within 5 mV 4 us after a 1 us dip to 0.6, 0.8 or 0.9 V), ``dip_restart`` (the order runs again after a dip to 0.8 or 0.9 V at fast), ``dip_step_hold`` and ``ripple_hold`` (no restart on a 50 mV step, 20 mV of 10 MHz ripple or a 0.4 V pulse); ``dip_reset_open`` (planted fault, caught by ``dip_restart``).
   * - R37
     - Comparison devices of 1 um^2 have about 5.5 mV of threshold sigma a pair, 5.5 to 6.6 % of current, so a 10 % threshold is under 2 sigma and 4 to 7 % of parts would keep ``hold`` high for ever.
     - high
     - The detector uses 20 um^2 units in its ratio mirrors and copies, each a repeated instance, about 0.65 % of current sigma, so each threshold sits more than 13 % beyond 6 sigma plus its systematic terms.
     - ``wake_mismatch`` and ``hold_fall_mismatch`` (10 samples at tt, the detector's devices varied with the rest): ``hold`` falls in every sample.
   * - R38
     - With both compared currents at zero in power-down, each comparator node sits between two off devices at whatever their leakages balance, and a minimum inverter on it draws 1 to 50 uA at ff, 1.32 V and 85 C, against 2 uA. A long dip that collapses both currents can leave it reading "settled".
     - high
     - The detector parks its output in power-down and has 40 to 70 nA pull-ups towards the safe state on both comparison nodes. With it, the power-down current at fast and 85 C is 1.81 uA (CI run), against 1.76 uA without it.
     - ``pd_current`` with the detector; ``pd_current_target`` (missed, in ``signoff/pending``).
   * - R39
     - Vref and the PMOS mirror gate of the VG reference are parked at vdd by ``hold`` and start to move only when it falls, about 0.54 us to 1 mV at fast and 0.6 to 0.7 us at slow. A bypass that ends 0.2 us after ``hold`` falls leaves the Vref filter about 69 mV high.
     - high
     - The bypass ends on the VG reference's own timer, which starts only once the parked PMOS mirror gate has come down, and runs 1.3 to 2.1 us after ``hold`` falls.
     - ``bypass_bias`` and ``wake_pd`` at slow.
   * - R40
     - Copies made with ``m`` share one mismatch draw, so the devices that set VG and were written with it (the VG follower ``xmp8``, its sink ``xmn8`` and source ``xmp9`` in the VG reference, ``xmo1`` and ``xmo3`` in the bias block) were not varied as silicon varies, and the 3.2 mV baseline sigma was not the circuit's.
     - medium
     - The follower, its sink and its source in the VG reference and the pbias diode and sink in the bias block are repeated instances. The offset row was run again on them.
     - ``offset_sigma`` on the baseline (20 samples at tt).

Found while shortening the CI run
---------------------------------

Runs of the self-test bench with its step limit changed, made to find how far the step could grow, showed that the row's figure followed the step and not the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R41
     - The self-test row's prediction read the injected current at the points of a 0.25 ns grid. The current comes in an edge about 1 ns wide with structure of a few picoseconds, so the predicted charge was 2.6 % low to 2.3 % high, depending on where the simulator's time points fell. At tt the row read 2.07 % with steps of at most 0.2 ns, 2.26 % with 0.5 or 1 ns and 2.90 % with 0.1 ns, while the measured peaks and charges agreed to 0.01 % (``signoff sim`` runs of the selftest bench on d1e8747, extracted core). The CI figures of 2.07, 1.36 and 4.24 % at tt, slow and fast were 0.16, 1.91 and 2.41 % when the same raw files were read again with the fix. A real error of 2 % could have hidden in it, or a good part been refused.
     - medium
     - The prediction averages the current over each step of its grid, from the current's exact integral between the simulator's points, so the charge is kept wherever they fall. The same runs then give 0.16 to 0.19 % at tt for step limits from 0.1 to 1 ns. With the trim held at 1000 the row reads 9.39 % at slow and 9.25 % at fast, under its 10 %, where the point reading had put slow above it.
     - ``selftest``; the tests of the linear response, with a 20 ps edge at four offsets from the grid, which the point reading fails.

Review of the third revision
----------------------------

The third revision was run and read as a designer would at 8cb9461, with ``.ci/run`` on a clean clone and decks written for the review at slow, fast and three crossings (core extracted, other blocks schematic). The start-up order held, and these findings are what its rows did not see.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R42
     - After release the loop current peaks at 3.4 times its final value at slow and 5.9 times at ff with wcs passives, 1.32 V and 85 C, because the kick injects tens of uA. At the hand-over ``branch`` moves from the diode level of ``ploop`` to ``mirror`` and the 4 pF Miller capacitor carries that step into ``ploop``, so the current bumps to about 2 times final at slow and dips to 0.73 times at that crossing, and to a third after a 1 us ramp. The bias is within 10 % of final only 1.12 us after release at slow, the bias start-up from a ramp is 2.06 us at that crossing and the wake-up 1.89 us at slow.
     - high
     - Not mended in this revision. A hand-over that held the Miller capacitor's far end on a copy of ``mirror`` until ``settle`` met the wake-up and bias start-up targets at every corner and crossing, but with the kick unchanged the shortened timers let the detector restart a normal wake-up, and a deep dip no longer restarted the order, so it was not landed. Seven bounded kicks were tried and none kept the wake-up under 1.6 us (Design failures, "Kick without overshoot" and "Hand-over that moves no charge into ploop").
     - ``loop_peak``, ``loop_peak_ramp``, ``loop_band``, ``loop_band_ramp``, ``bias_within``, ``start_hold``, ``wake_target`` and ``bias_startup_target`` in the targets and crossings, all open in ``signoff/pending``.
   * - R43
     - ``out`` is parked at vdd across the 72 um output NMOS, whose gate is at vss. At fast and 85 C it leaks 1.1 uA of the 1.81 uA power-down current, against 2 uA, before the other blocks are drawn.
     - medium
     - A foot switch as wide as ``xm6`` (72 um at 0.13 um), open while ``hold`` is high, stacks the two devices. The core is drawn again with it. The power-down current at fast and 85 C is 0.602 uA in the CI run of 5700509.
     - ``pd_current`` and ``pd_current_target`` (1.0 uA at 85 C at every corner and crossing).
   * - R44
     - A clean clone took 39.5 minutes on a slower machine, against 18.9 where it was built. The four configurations ran side by side with eight workers each, so the self-test, which starts late, ran on about half a core. The fault on the slow copy's bypass reran the 22 us wake bench at every corner, and nothing was printed until every run had ended.
     - medium
     - ``.ci/run`` starts the channel's configuration first with half of the cores and shares the rest out, prints each configuration's verdict and log as it ends, and prints the processor time of the whole run beside its wall time. Every run's log is read for an operating point that fell back to a transient one (``wadtia.oplog``). The slow copy's fault is aimed at the short ``start`` bench, whose ``start_order`` row holds ``hold``'s fall after release to the wake-up row's 2.0 us; on the wake bench two of its six patched runs had stopped with "timestep too small", which signoff counts as no catch. The same circuits and benches alone on the machine took 20 min 6 s of wall time and 120 min 10 s of processor time at a7de615.
     - The wall and processor time of ``.ci/run`` on a clean clone, given in the README.

Review of the fourth revision's plan
------------------------------------

The fourth revision's plan was read against the circuits and the figures above by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R45
     - With the slow copy's tracking window ending at ``settle``, a loop current 1.3 times final when tracking ends falls to 0.80 of the slow copy 0.45 us later, trips the low side and restarts a normal wake-up, which lands near 2.5 us.
     - high
     - The window still ends when the ``hold`` timer has run. A trial with the window at ``settle`` restarted the wake-up at tt and 85 C in exactly this way, because the kick's overshoot was still decaying (Design failures, "Hand-over that moves no charge into ploop").
     - ``loop_band`` (the loop current within 5 % of final from ``settle`` onward, open) and ``wake_pd``.
   * - R46
     - Removing the hand-over's bump alone leaves the wake-up at slow at about 1.65 us, because the start and ``hold`` timers were sized to outlast the bump and Vref needs about 0.5 us after ``hold`` falls.
     - high
     - Not mended, since the bump stays. In the trial of the new hand-over the timers were cut to 0.22 and 0.34 pF, and ``hold`` fell 0.70 us after release at slow with the wake-up at 1.58 us. With the kick unchanged, though, the loop current was still coming back from its undershoot when the tracking window ended, and at tt and -20 C the detector restarted the order (wake-up 1.79 us in a scratch run).
     - ``start_hold`` and ``wake_target`` (open).
   * - R47
     - Without the Miller capacitor across ``xmp2``, ``branch`` is a second pole near 76 kHz behind a gain of about 300, which no on-chip capacitor on ``ploop`` compensates.
     - medium
     - The Miller capacitor stays across ``xmp2``. In the trial of the new hand-over its far end sat on a copy of the loop's mirror leg until ``settle``, and the amplifier kept 68.9 to 83.0 degrees.
     - ``bias_phase_margin`` at every corner and crossing.
   * - R48
     - A source switch for the output NMOS sized for a few mV leaks almost as much as ``xm6`` through barrier lowering, so the stack would still leak 0.2 to 0.7 of today's current.
     - medium
     - An operating point at ff with wcs passives, 1.32 V and 85 C split ``xm6``'s leakage into 105 nA of channel current a finger, 0.2 pA of gate-induced drain leakage, 41 pA of gate current and 0.4 pA of junction current. The switch is as wide as ``xm6`` at 0.13 um, whose threshold in this kit is higher than a long device's. It drops 2.7 mV at 360 uA at slow, and the foot node sits at 0.10 V in power-down, so ``xm6`` leaks 4.6 nA a finger. A 24 um switch cost the supply rejection (Design failures, "Output stage foot switch").
     - ``pd_current_target``, ``psrr_band_target`` and ``pulse_depth`` at slow.

Review of the restart pulse
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R49
     - Release's falling ``moved`` coupled the restart node about vdd below vss: 1.99 to 2.49 V on ``xmc18``/``xmc19`` gates, against the kit's 1.65 V.
     - high
     - NAND of ``moved`` and its lagged inverse, within the rails.
     - ``bias_gate_stress``
