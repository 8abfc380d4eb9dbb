# Design failures

Each failure met while building wadtia, with its cause and its fix. Figures come from schematic runs (`signoff sim --schematic`, or hand runs of the decks it writes) unless a note says they are from the drawn core.

## Feedback resistor 2 % low at mid-scale

The first core gave 4.84 kOhm at 100 kHz at tt, with a loop gain of 39 dB that accounts for only 1 % of it. The rppd lengths had been set from an assumed sheet resistance and ignored the contact resistance of the narrow trim branches. We measured rppd in ngspice (1 um wide, 20 um long: 5.21 kOhm) and lengthened the main resistor and the three branches by 2.15 %, which brings mid-scale to 4.94 kOhm at 100 kHz and 4.94 kOhm of charge gain in the burst bench.

## Series trim switches at mid-rail

The plan trimmed Rf with three series segments, each bypassed by a transmission gate. Both ends of such a gate sit near VG (0.65 to 0.75 V), where neither device has more than about 0.4 V of overdrive at 1.08 V, so its on-resistance (several kOhm at slow) would be larger than the 150 Ohm segment it shorts. The trim was changed to conductance: three binary-weighted rppd branches in parallel with the main resistor, each switched at its `fb` end. A switch's resistance then adds a few percent to a 37 to 147 kOhm branch, a fraction of a step.

## Sequencer did not run inside ngspice

With no `timescale` in `rtl/wadtia_seq.sv`, Icarus under d_cosim used its 1 s default unit and the logic never advanced (pd stayed at 0). The module now carries `` `timescale 1ns / 1ps ``, and its comment says why.

## d_cosim design runs once a deck

The first self-test deck ran an ac analysis for the closed-loop shaping and then the transient. The Icarus design is started by the first analysis and cannot be started again, so the transient ran with no logic ("This VVP simulation has already run and can not be reused") and no injection came. The self-test became a command bench (`python3 -m wadtia.selftest`) that runs `bench/ac.sp` and `bench/selftest.sp` as two ngspice runs in one folder, and the command treats that message as a failed run.

## Self-test edge search found the sequencer's start

The d_cosim outputs start at 0 and reach their levels a few ns into the transient, so the first rising-edge search on `inj` stopped at the start-up glitch of `pd` and the windows fell before the record. The search now starts at the falling edge of `pd` that marks test-mode entry.

## 0.4 V pulse too small at slow

The pulse bench fired 140 cells, which gives 0.41 V at tt but only 0.376 V at slow, so the bulk-forward row was not judged at a full 0.4 V pulse there. It now fires 150 cells (0.40 V at slow, 0.47 V at fast).

## VG follower too soft for the replica's load

The plain PMOS source follower of the VG reference has an output resistance of about 1/gm, near 2 kOhm at 20 uA, so the 10 uA that the core's replica draws from `vg` would move VG by about 20 mV. The follower became a flipped follower: its drain is sunk by an nbias mirror and an NMOS shunt closes a local loop (24 to 26 dB of loop gain, about 88 degrees of margin in the block's own runs), and the load now moves VG by 1.2 to 1.7 mV. Its own channel noise still sets the VG noise at 12.5 to 15 nV/rtHz at 1 MHz (schematic runs of the block alone at the three corners). The channel's noise row is met with it (0.45 mV worst, fast at 85 C).

## Input bulks forward-biased during a supply ramp

From a 1 us supply ramp with `pd` low the parking switches were off, so `in` and VG started at 0 V while the tail lifted `cs` as soon as the bias ran. The pair's bulk-source junctions were forward-biased by 0.61 V at tt and 0.77 V at slow, and the `pulse` bench missed it because it looked only at idle and the pulse. The bias block now brings out `hold`, high from 0 V until a timer on the bias current has run, and the VG reference and the core park on it. The `pulse` bench runs the ramp, a power-down and release, and the pulse in one transient and takes the worst forward bias of both devices over all of it.

## Tail switch on a live pbias stalled the bias

The first `hold` switched the tail's gate between vdd and the bias block's `pbias`. At release the tail's gate (about 3 pF, parked at vdd) shared its charge with `pbias`, the beta multiplier's loop current fell from 6.8 to 0.9 uA at slow and -20 C, and the bias came back only at 1.6 us. `pbias` is now a copy from its own diode in the bias block, parked at vdd during `hold` and slewed down by its own sink, so the multiplier's loop never sees the gate charge.

## Pair gates parked at vdd kicked cs above the wells

With the pair's gates parked at vdd the pair is off, so during a ramp `cs` floated and coupled up with vdd (0.48 V above `in` at slow), and at power-down entry the gates' step kicked `cs` up through the gate-source capacitance (0.56 V). The gates are now parked low, so the pair stays on and holds `cs` below its wells, and the replica gets a series switch so the parked state draws no current.

## Park switches too small for a fast ramp

At fast the bias is up early and `hold` fell at vdd = 0.82 V, with `in` 174 mV and VG 0.2 V below the parked `out`. The `in` park switch is 8 um and the VG park switch 4 um wide, which keeps both within 14 mV of `out` when `hold` falls.

## Pulse bench peak read the wake-up dip

Once the ramp and the power-down were in the same transient as the pulse, a peak search over the whole record found the output's undershoot during wake-up and read -0.75 V at fast. The peak is now searched only after the fire time, with the baseline taken just before it, and a test covers the case.

## Layout: guard ring implant too close to the gates

With the bottom poly contact off, the kit's Magic MOS generator places the guard ring's implant 0.22 um from the gates, and the kit's DRC flagged every device (pSD.i, pSD.j). The script passes `set_y_to_guard 0.5`, which moves the ring out by 0.28 um.

## Layout: Metal2 stripes too close to the gate strap

The generator's full-length Metal2 source and drain stripes end 0.15 um below its Metal2 gate strap, against 0.21 um (M2.b), and on single-finger 0.13 um devices the gate pad corners were 0.12 um away. Multi-finger devices use `viasrc/viadrn 90`, and small devices drop the stripe Metal2 and get their own via at the lower end of each stripe.

## Layout: rppd without EXTBlock

Magic writes rppd without the EXTBlock layer (111/0), so LVS found no resistors. A first fix copied the resistor's pSD, which also covers the guard ring and gave 1,924 Rppd.c errors on the ring contacts. EXTBlock is now drawn over the resistor poly and heads only, grown by 0.18 um.

## Layout: abutted rppd pieces of different lengths

Abutting rppd pieces of 33.45 and 33.4 um offset their shared guard rings by 0.05 um, which made odd contact bars (CntB.a1, CntB.b, CntB.h1). The pieces are grouped by length, with a gap between groups.

## Layout: dummy fingers inside the pair halves

Dummy fingers inside each half of the pair had their drain on their source but their gate on `vgate`, so LVS did not drop them and counted 22 PMOS against 18. LVS drops only devices with every terminal on one net, so the dummies are now separate devices at the row ends, tied wholly to their well. One end's well was left floating at first and got its own bulk pin.

## Charge gain bent with pulse size at slow

At slow the burst's pulse integral over charge was 5.67, 6.08, 5.65 and 5.50 kOhm for 10, 50, 100 and 150 fired cells (schematic), against under 1 % spread at tt. The measurement was ruled out first (4 us and 10 us windows agreed within 0.03 %), and so were headroom and slewing, because with trim code 0000, which takes every switch out of the feedback path, the gain stayed flat within 0.15 % up to a 0.45 V peak. The trim switches sat at the `fb` end, so their on-resistance followed `out`, and at 1.08 V and -20 C both devices of each gate are weak near 0.5 V. The switches now sit at the `in` end, which the loop holds at VG, and are four times wider, and the main Rf is 0.45 um longer to keep code 1000 at 5.0 kOhm. With the drawn core at slow and -20 C the same four bursts gave 5.474, 5.475, 5.477 and 5.478 kOhm.

## hold timer stalled the DC operating point

The first `hold` timer charged a 1 pF cap_cmim from vss with a mirrored current. Its DC solution has the timer at vdd and `hold` low, but gmin stepping starts with every high-impedance node near vss, where `hold` is high and every park is on, so the homotopy had to flip the whole channel midway. At slow and -20 C the operating point of the `ac`, `noise` and `loop` benches converged only through ngspice's transient fallback, and on the schematic the trim search stopped with "timestep too small". The timer now starts at vdd through a cap to vdd and is emptied by an nbias sink, so its DC state (at vss, `hold` low) is also where gmin stepping starts. The same decks then converge with no stepping at all, and the pulse, ramp, wake and pd rows stay met.

## Model: DC transfer swept from zero only

The model maps its small-signal pulse through the DC sweep of input current, which first ran from 0 to 120 uA. The 100-cell burst rings a few percent above the baseline after its peak (the dominant pair has a Q near 0.75), so the model asked for negative input currents and stopped with an out-of-range error. `bench/model_dc.sp` now sweeps from -30 uA.

## Model: fitted real poles carried rounding in their imaginary part

The pole fit takes the eigenvalues of a complex matrix, so real poles came back with imaginary parts of about 1e-7 of their size. The pole list kept only poles with a non-negative imaginary part, which dropped some real poles at random (fast corner, extracted core). The fit now snaps poles below 1e-6 of their size to the real axis and rebuilds exact conjugate pairs, and it fails if a complex pole has no partner.

## Model fault: bias slips hardly moved bandwidth or noise

The first planted fault for the model was to be a slip in the bias block that fails the bandwidth row. With the pbias sink at one nbias unit instead of two (xmo3 m=1) the bandwidth at slow fell only from 3.65 to 3.30 MHz, and with the pbias diode ten times wider (xmo1 w=40u) to 3.53 MHz, with noise at fast and 85 C at 0.457 mV, all met (extracted core, hand runs of `signoff sim` on patched copies). The closed loop's -3 dB point sits near the 4.5 MHz of Rf Cf and depends little on the OTA's current. The fault was moved to the hold timer's capacitor, which sets the wake-up time that the model takes from the wake bench.

## Sequencer unknown after a power-up in test mode

The reset testbench powers up one sequencer with `test` high, no reset and `ready` low, as a tester that holds `test` through a supply ramp would. With the sequence registers cleared only by `rst_n` and `test`, their clock enable read the unknown `done`, so Icarus kept `inj` and `done` unknown for the whole run and the part never reached done. The sequence registers are now also cleared at every clock edge while the synchronised `ready` is low, which a supply ramp always gives because `hold` is high until the bias is up.

## Raw test term of the select not seen in logic simulation

A trial that dropped the raw `test` from the select (R5) passed the first self-checking bench. In zero-delay simulation the asynchronous clear of the synchroniser takes `test_sync` low in the same instant as `test`, so `pd` follows `pd_in` either way. The bench now forces `test_sync` high with `test` low and the clock stopped, which stands for the power-up with a set flop of R5, and the same trial then fails there.

## Verilator library written as a hidden file

ngspice's `vlnggen` names the shared library after the first `.v` source on its command line. Our sources are `.sv`, so it wrote `.so` with no name, and it exits 0 even when Verilator fails. The Makefile now builds in a folder of its own, checks that the library is there and not empty, and renames it to `build/rtl/wadtia_seq_cosim.so`.

## Pad cell: its rppd bodies floated

The kit's `sg13g2_IOPadAnalog` ties the bodies of its rppd to `sub!`, which ngspice keeps local to each subcircuit instance. Left floating, the operating point of the first pad bench found a singular matrix and quietly fell back to a transient one. `bench/pad.inc` now makes `sub!` global and holds it at 0 V.

## Pad leakage: a shift below the solver's precision

The baseline shift from the pad's leakage was first taken as the difference of two operating points, with and without the cell's leakage. It came out at 26 uV where about 3 uV was expected, because `reltol=1e-4` leaves tens of uV of error in an operating point, and a run at `reltol=1e-7` did not converge. The shift is now the leakage times the measured transimpedance.

## Noise split: per-device vectors that the raw reader refused

ngspice names a device's noise sources with spaces and writes the PSP flicker source twice, so the project's raw reader rejected the per-device noise file. `wadtia/noisesplit.py` renames the variable list before reading it. ngspice's own integrated noise plot appeared to give some devices' figures under other labels, so the split integrates each device's density itself, and checks that the blocks add up to the noise row's total within 1 %.

## Pulse bench: 150 cells fell short under mismatch

With 150 cells the `pulse` bench reached only 0.395 V in one of ten mismatch samples at slow and 0.399 V at slow and -20 C, so the forward-bias row was not judged at a full 0.4 V pulse there. It now fires 155 cells.

## Dip detector: a node name shared with the loop

The first supply-dip detector named one of its nodes `mirror`, which is already the drain of a loop unit in the beta multiplier. ngspice joined the two without a word, the hold timer stayed at vdd, and the channel stayed parked from power-up at tt and slow. Every node of the detector now begins with `dip`.

## Dip detector: a one-stage comparator tripped with no dip

The first comparator's diode and output sat at different drain voltages, so its trip point moved with vdd, from 0.8 mV below the held level at tt and 1.2 V to 1.4 mV above it at fast and 1.32 V, which is a trip with no dip at all. A second stage now switches where the output meets the diode's voltage, and a wide PMOS keeps the first stage working down to 0.6 V. The trip point then stayed 6 to 8 mV below the held level from 0.9 V up (first-revision bias block, hand runs).

## Dip detector: too slow at low supply

With branches of about 0.8 uA and 80 um^2 PMOS devices, the detector tripped only 0.9 us into a dip to 0.6 V at slow and never tripped on a dip to 0.9 V at tt, although nbias fell 14 mV below its held copy. Branches of about 2.5 uA and 40 um^2 PMOS devices trip in 0.17 to 0.46 us.

## Dip detector: a held copy that loaded nbias

A held copy filtered straight off nbias drew about 1 uA from the nbias diode while its capacitor charged after each release, so VG crept for 3.6 to 4.7 us and the wake-up at slow and -20 C reached 1.72 us. The copy is now held on the detector's own PMOS mirror gate, with its capacitor to vdd, and draws nothing from the bias.

## Dip bench: the supply step came too early

The dip bench first stepped vdd by 50 mV at 10 us, when the detector's held copy was still 5.6 mV below its final level at tt, which would have hidden a false trip. The step now comes at 16 us.

## Regulated loop: the diode switch leaked across the supply in power-down

An early regulated loop joined `ploop` to the 8-times branch while `hold` was high, to start the loop as a plain beta multiplier. In power-down `ploop` is parked at vdd, so the branch sat at vdd and the 960 um NMOS leaked 7.5 uA at fast and 85 C, against 2 uA (`pd` bench, hand run on that version). The switch is now held open while `pd` is high, and the row gives 1.77 uA there.

## Dip detector: the slow operating point failed on the regulated loop

The supply-dip detector worked on the first revision's loop, and on the regulated loop in dip runs at slow and fast. In the first whole run of `signoff/crossings.toml` with both, the `loop` bench at slow found its first operating point only through the transient fallback, and the second one, which the ac analysis computes again, failed with "timestep too small". The same bench without the detector converged by gmin stepping alone (hand runs of `signoff sim signoff/crossings.toml loop --corner slow` with and without it). There was no time left to find which of the detector's nodes held the solver up, so the detector is out of this revision and the dip rows are open.

## Regulated loop: latch at power-up, oscillation and level shifts

The first regulated beta multiplier, with its amplifier's tail on `nbias` and a weak load, latched at power-up with `ploop` at 0.23 V, both amplifier devices in triode and 2.3 times the loop current. A mirror load stronger than any tail current and, later, the start phase mended it. A 35 kOhm level shift in series with the loop diode then made a positive path from `ploop` to the amplifier's inverting input and oscillated with a period near 1 us, so the level shift became a PMOS diode. An NMOS diode level shift put the loop drains 0.35 to 0.6 V from the copies' drains over the corners and left the copy current moving 1.6 %/V at slow, so the copies got a cascode that holds their drains one level shift above a replica of the loop's core node. Source degeneration of the amplifier pair made the slow operating point fall back to a transient one and was dropped. Handing the loop from the start phase to the amplifier at `ready` bumped the loop current by up to 80 % as VG woke (bias start-up 1.99 us at slow), so the hand-over has its own short timer and briefly shorts the amplifier's inputs. (Hand runs of the bias helper's decks, extracted core.)

## Supply rejection near 3 MHz

The Miller capacitor from `ploop` to `branch` carried supply ripple into the loop's high-impedance node (out at -14 dB near 2 MHz), and near 3 MHz `out` follows VG times the noise gain of about 8, so the 0.6 pF on the VG source's gate set the rejection there near 22 dB. A smaller Miller capacitor, filters on `nbias` and on the copies' gates, and 3 pF on the VG source's gate bring the band's worst to 26.4 dB (slow, 85 C).

## Wake-up bench read its final value from inside a drift

The `wake` bench ended at 7 us and took its final value from its last 0.5 us, while the VG reference's filters were still closing on a bias that had rung after the hand-over. It read 1.79 us where a 25 us run gave 2.86 us at ff with wcs passives, 1.32 V and 85 C. The `wake`, `ramp`, `dip` and `glitch` benches now run 20 us past their event, and their posts refuse a final value that still moves by more than 0.5 mV over the last 5 us.

## Bias amplifier with 38 degrees during the hand-over

The bias block's amplifier loop had 50 degrees at fast and 85 C while running, and 38 degrees with the VG reference's copy-gate filter bypassed, which is its state during `hold`. The amplifier's mirror pole (12.5u/4u devices) sat near crossover with the Miller zero below it. A 6.25u/2u mirror, a 4 pF Miller capacitor and a 50 kOhm zero resistor give 75 to 90 degrees running (`bias_loop` bench) and 63 degrees or more with the bypass closed (scratch run at fast, 85 C). A capacitor from `ploop` to vdd was tried first and cost margin (50 to 37 degrees), because `ploop` is the input of the Miller stage.

## Hand-over from the plain beta multiplier bumps the loop current

In the start phase `branch` sits at the diode level of `ploop`. Regulated, it must sit at `mirror`, which is 0.16 V higher at slow and 0.27 V lower at fast, so at the hand-over `branch` and the Miller capacitor move and the loop current carries that charge. The amplifier saturates, and the current peaks at +92 % at slow and -20 C before it settles with about 0.15 us time constant. None of these removed it (scratch runs of the wake deck at slow, -20 C): dropping the short of `branch` to `mirror` (+123 %), keeping it with the new compensation (+114 %), switching the Miller resistor's far end to `mirror` during the start phase (the plain loop collapsed to 0.1 uA), a start-up without a plain phase that sinks `ploop` (+216 %, or with the Miller capacitor parked a ±9 % tail from the core node's 0.2 us mode, and a 0.6 us collapse to -75 % at fast). The `hold` timer now starts at `settle`, so `hold` falls after most of the bump, and the bias is within 0.03 % of final when the VG bypass ends. The bump still sets the wake-up at slow and -20 C (1.9 us against the 1.6 us target).

## VG copies kicked the loop when hold fell

While `hold` parks Vref at vdd, the two copies that feed VG's resistor sat in triode with their drains at vdd. When `hold` fell they dropped into saturation, and their channel charge pulled `ploop` by 18 mV through the copies' gate filter. The bias moved by 6 to 15 % and took up to 1.1 us to come back, which put the wake-up at 2.0 us at slow and 85 C. Parking the copies into a diode cured it, but left the cascode's drain (Vref, parked at vdd) above its own n-well (the copies' drain) and drew 55 uA in power-down at fast and 85 C. A switch between the cascode and Vref, open while `hold` is high, keeps the parked Vref off that well. The wake-up at slow and 85 C is back to 1.62 us (scratch runs of the wake bench) and the power-down current rose by 12 nA.

## Copy park switch as an NMOS: transient operating point at tt and -20 C

With the copies' park switch as an NMOS on `hold`, the `ac` bench at tt and -20 C found its second operating point only through the transient fallback. The same switch as a PMOS on the inverse of `hold` converges by gmin stepping at every corner of `ac`, `noise`, `loop`, `power`, `psrr` and `bias_loop` (hand runs on the merged revision). The cause was not found.

## Baseline drift at slow from the nbias filter

At slow and 85 C the baseline still moved by 2 mV from 3.5 to 22 us after release. `nbias` held the hand-over's bump through its 100 kOhm and 5 pF filter and the VG reference's 400 kOhm sink filter, and that chain settled with a time constant of several microseconds. A 50 kOhm filter resistor leaves 0.15 mV of drift after 6 us, and the least supply rejection at slow stays at 29.4 dB (25 kOhm gave 28.7 dB).

## Supply-dip detector, third attempt: the running operating point

A two-sided detector of the loop current against a slow copy of itself was built: 20 um^2 PMOS copies on `ploop` and on a gate filtered by 1 MOhm and 2 pF, two 4:5 NMOS ratio mirrors of 20 um^2 units that trip below 80 % and above 125 %, weak pull-ups of 40 to 70 nA towards the safe state, and a NOR with `pd`. It adds 44 nA in power-down at fast and 85 C. With a reset of the start phase held by its level, the running operating point failed gmin and source stepping and the transient fallback at tt, slow and fast, because the reset closes a loop through the slow copy's tracking window at DC. Nine changes to the reset and the filter did not help. A reset coupled from the trip's edge (0.5 pF and 200 kOhm) made the `ac` bench converge at every corner. The hand-over's bump then tripped the detector while the slow copy tracked, because the long-channel ratio mirrors lag a fast edge; the trips were masked during the tracking window, which now lasts until the hold timer has run. With that, the dip rows held at tt and slow, but after a dip at fast and -20 C `hold` stayed high to the end of the run, and the `ac` bench at tt and -20 C again fell back to a transient operating point. The detector is left out of this revision, and its rows and faults stay open.

## Supply-dip detector, fourth attempt: the restart rested where gmin pulls

The third attempt's detector was taken up again, with a scratch harness (not part of the project) that reruns the operating point of each of the 195 decks of one `signoff run` of the three model configurations with the bias block swapped. It found three decks falling back to a transient operating point and 35 needing source stepping, against none and 9 without the detector. Removing parts of the detector one by one moved the failures from corner to corner, and the solver's debug output for the `ac` deck at tt and -20 C showed dynamic gmin stepping stalling at a gmin of about 1.2 uS, at the same gmin whether the slow copy's filter resistor was the kit's, an ideal one, or matched by a second resistor in the live copy's gate. The cause was the restart pulse: its node rested at vdd through 200 kOhm, and the solver's gmin, which pulls every node towards vss, held it low while gmin was large. The restart switch was then on and the start sequence in reset, and as gmin fell through about 1/200 kOhm the whole loop had to jump from its start phase to its running point in one step. The pulse now comes from `moved`'s rising edge into a node that rests at vss through 200 kOhm, behind an inverter, so gmin pulls it to the side where it rests. With that, the harness gave no transient fallback in any deck, and 9 decks by source stepping, as without the detector. The body of the 1 MOhm filter resistor, moved from vss to vdd in an earlier try, made no difference once the restart was mended.

The slow copy's 2 pF, which the bypass hangs on `ploop` while the copy tracks, then slowed the bias start-up at slow and -20 C from 1.87 to 1.94 us (a `signoff run` of the targets configuration on 7fe87bf, extracted core, other blocks schematic), and 2.16 us at ff with wcs passives, 1.32 V and 85 C. The slow copy now sits on 2.2 MOhm of high-resistance poly and 0.6 pF, which keep the 2 us filter with the copies' gates, and the start-up at slow is 1.89 us (CI run of 9f781ee). After a dip at fast and -20 C, `hold` now falls in every run of the dip bench. The planted fault with the reset left off broke only the `dip_settle` row, and there by a run whose final value still moved (0.508 mV over the last 5 us at slow and -20 C), which signoff counts as no value rather than a failure, so the fault went uncaught. A `dip_restart` row, `hold` high after a dip to 0.8 or 0.9 V at fast, where such a dip leaves the bias near 70 %, now catches it.

## Power-down current target

The project's target of 1.6 uA at fast and 85 C (pd bench, extracted core) is missed at 1.76 uA. An operating point in power-down shows about 1.1 uA leaking through the drawn core's output NMOS (72u/1u with its gate parked at vss and `out` parked at vdd), 284 nA through the VG reference's two stacked switches under its reference resistor, and tens of nA elsewhere. Three attempts on the VG reference: the stacked switches at L = 2 um gave 1.71 uA, a third 40u/2u switch gave 1.61 uA, and a longer shunt switch on top of that gave 1.63 uA. The first two were not kept, because the stack's drop (13 to 20 mV at 20 uA against 3 mV) follows the switches' gate drive and so the supply, which would cost the supply rejection at low frequency (analysis, not run). Only a longer cascode switch was kept. The rest of the current sits in the drawn core, whose output stage would need a switch in its source and a new layout.

## Offset stretch row missed once every copy draws its own mismatch

Copies written with `m` share one mismatch draw, so the VG follower (eight units), its sink (two), its source (four) and the bias block's pbias diode and sink (two each) were varied as single devices, and the untrimmed baseline's sigma read 2.94 mV over 20 samples at tt. Written as repeated instances, in the CI run of 1bceb9f, it reads 5.11 mV, of which VG gives 2.67 mV and the OTA 3.41 mV, against the stretch limit of 5 mV. No fix was tried in this revision.

## Wider VG bypass switches cost supply rejection

The VG reference's bypass switches were widened to 4 um so that its filter nodes keep up with Vref at slow, and the least supply rejection at slow and 85 C fell from 26.4 to 25.9 dB, through the switches' junctions and overlaps on the filtered gates. The PMOS switch on the Vref filter went back to 1 um, because its n-well couples vdd into the follower's gate, and the mirror diode and the VG source went to L = 2 um with 4 pF on the source gate. The least rejection is now 29.5 dB (CI run of 1bceb9f).

## Glitch bench read a baseline that had not settled

The first `glitch` bench gave its running `pd` pulse at 9 us, while the baseline at fast was still settling from the release, so most runs were refused for a final value that still moved. The running pulse now comes at 11 us and the run ends at 21 us.

## Detector's weak defaults and their leakage

The detector's weak pull-ups were first single minimum-width PMOS devices of 10 um length with their gates at vss, which gave 0.3 to 0.7 uA each, against the 2 uA power-down row. At 0.15 um by 100 um they give 40 to 70 nA. With its comparison nodes pulled up in power-down, the detector's 5-unit ratio mirrors of 2 um by 10 um then leaked about 5 nA a unit at fast and 85 C, and units of 1 um by 20 um with the same area brought the detector's share of the power-down current to 42 nA.

## Pulse bench read its baseline before the wake-up had settled

The pulse bench fired its 0.4 V pulse 2 us after the release from power-down and took its baseline from the 0.5 us before the pulse. With the third revision's start-up the baseline at slow settles only about 1.9 us after the release, so that window still held the end of the wake-up's undershoot, and the pulse depth under mismatch read 0.392 V at slow against 0.40 V (a `signoff run` of the targets configuration on the merged revision). The pulse now fires 3 us after the release, and the same 10 samples give 0.454 V or more.

## Self-test prediction read the injected current at points

The self-test row compares each measured peak with a prediction: the injected current convolved with the closed-loop shaping. The current was read at the points of a 0.25 ns grid, and it comes in an edge about 1 ns wide with structure of a few picoseconds, so the charge on that grid was 2.6 % low to 2.3 % high depending on where the simulator's own time points fell. The row's figure moved with the step limit and not with the circuit: at tt it read 2.07 % with steps of at most 0.2 ns, 2.26 % with 0.5 or 1 ns and 2.90 % with 0.1 ns (`signoff sim signoff/wadtia.toml selftest --corner tt` runs on d1e8747 with the deck's step limit changed, extracted core), while the measured peaks and charges agreed to 0.01 %. The prediction now averages the current over each step of its grid from the current's exact integral, and the same four runs give 0.16 to 0.19 %. On the raw files of the CI run of d1e8747 the row reads 0.16, 1.91 and 2.41 % at tt, slow and fast, where it had read 2.07, 1.36 and 4.24 %. With the trim held at 1000 (`make selftest-nominal` on the same commit with the new averaging, extracted core) it reads 9.39 % at slow and 9.25 % at fast, under the row's 10 %, where the old reading had put slow above it.

## Kick without overshoot

The kick injects tens of uA from `branch` into the core until the nbias diode carries current, so the loop current peaks at 3.4 times its final value at slow and -20 C and 5.9 times at ff with wcs passives, 1.32 V and 85 C. Bounded kicks that end on the loop's own current were tried in six forms, in scratch runs of the wake deck (extracted core, other blocks schematic), and none was kept:
- A kick device of 0.15 um by 5 um, about 1.2 uA at slow. `ploop` carries about 13 pF while the loop is off, so the loop took about 0.75 us to reach half its current, and the wake-up was 2.70 us.
- A replica of `xmn2` with its own rppd against a copy of `xmn1`, to end the kick at the loop's equilibrium. The replicas sat 20 to 60 % off until their finger widths matched the loop's. An analog kick then hovered at 76 % for 0.6 us, and a switched one overshot to 1.25 to 1.35 times and dipped to 62 % (2 to 3.6 times at ff with wcs passives).
- The real loop copies compared (a PMOS copy of `xmp2` against an NMOS copy of `xmn1`). The kick from `branch` into the core inflates `xmn1` itself and ended the kick early, and a kick from vdd into the core ended it at 25 %, because `ploop` lags.
- A regulated sink on `ploop`. It is positive feedback, and the peak rose to 4.4 times.
- A kick pair, `branch` into the core and `ploop` to vss. The loop came up in 0.12 us but peaked at 1.6 to 2.1 times at slow and 2.7 to 3.6 times at ff with wcs passives.
- A comparator on a copy of the core current, with hysteresis. The peak came down to 1.04 to 1.56 times, but the plain loop converges from below with a time constant of 0.3 to 0.5 us, so the wake-up at slow was 1.77 to 2.6 us against 1.6 us.

The kick stays as it was, and the rows on the loop current's peak and its band from `settle` onward stay open in `signoff/pending`.

## Hand-over that moves no charge into `ploop`

A hand-over that keeps the 4 pF Miller capacitor across `xmp2` and holds its far end on a copy of the loop's mirror leg until `settle` was built and run, with the start and `hold` timers cut to 0.22 and 0.34 pF and the tracking window ending at `settle`. The copy is a loop unit, `xml` and `xmn1` repeated in the loop's own finger widths, because a copy with single wide fingers sat 0.12 V off `mirror` (the kit's model depends strongly on finger width). Between `run` and `settle` a second switch also brought `branch` to the copy, so the amplifier started with its inputs balanced. In `signoff run`s of the channel, targets and crossings on that bias block (extracted core, other blocks schematic) the wake-up was at most 1.58 us, the bias start-up from a ramp at most 1.56 us, and the bias amplifier kept 68.9 to 83.0 degrees at every corner and crossing. Three things failed on the way to it. The far end held through a single PMOS switch was driven to -0.4 V by the kick and the plain loop stuck at 69 %. A `settle` made by a weak pull-up inverter let gmin stepping flip every new switch, so the `bias_loop`, `loop`, `loop_pad` and `ac_pad` benches fell back to a transient operating point or failed, until `settle` came from a stiff inverter on a timer that rests at vss. Pre-biasing the amplifier's mirror during the start phase raised the hand-over's peak from 1.18 to 1.24 times.

It was not landed, for three reasons found in those runs and in scratch runs after them:
- With the loop back within about 0.4 us of a 1 us dip to 0.6 V at slow, the detector no longer tripped, the VG reference's filters closed without their bypass, and the baseline still moved by 2 mV over the last 5 us of the dip bench, so that row gave no value. During the dip the second stage (a quarter of a unit's W/L against its PMOS load) could not pull its output down at a 0.6 V supply. With five units' W/L it tripped, but `moved` then rose too slowly at 0.6 V to fire the restart (0.19 V on the restart node), so a second restart from the detector's clearing, which comes with the returning supply, was added. That mended every dip (baseline within 5 mV 0.98 to 1.43 us after the supply returned, `signoff sim` of the dip bench on the scratch copy).
- With the kick unchanged the loop current was still falling from its overshoot, or coming back from its undershoot, when a tracking window ending at `settle` or at the shortened `hold` timer closed, and the detector restarted the whole order. At tt and 85 C a window ending at `settle` restarted it once, and at tt and -20 C a window ending at the `hold` timer did, which put the wake-up at 1.79 us. With the third revision's timers (0.6 and 1 pF) and its window, the wake-up at slow and -20 C was 2.02 us, beyond the 2.0 us row, and at fast `hold` fell only 1.23 to 1.25 us after release.
- Runs of the dip and wake benches stopped now and then with "timestep too small" at the detector model's node `xdet.nf`, at one corner or another depending on the solver's options, which none of the third revision's runs did.

## Output stage foot switch

An operating point at ff with wcs passives, 1.32 V and 85 C in power-down split the output NMOS's leakage into 105 nA of channel current in each of its 12 extracted fingers, 0.2 pA of gate-induced drain leakage, 41 pA of gate current and 0.4 pA of junction current. A foot switch under `xm6`, open while `hold` is high, stacks the two devices. The foot node then rises to 0.10 V, so `xm6` sits at -0.10 V of gate-source voltage and leaks 4.6 nA a finger. A first switch of 24 um at 0.13 um dropped 12 mV at 360 uA, a drop that follows the supply, and the least supply rejection fell to 28.1 dB at slow and -20 C and 27.5 dB with slow transistors and bcs passives, against 29 dB. A sweep of its width at that crossing gave 27.5 dB at 24 um, 30.5 at 48 um, 30.8 at 72 um and 30.4 at 144 um, against 29.9 dB without the switch, so the switch is 72 um wide, as `xm6`, and drops 2.7 mV. A short NMOS in this kit has a higher threshold than a long one, so a 72 um by 1 um switch would leak more (387 nA for the stack against 55 nA). The power-down current at fast and 85 C fell from 1.81 to 0.60 uA (scratch `pd` runs on the drawn core).

## Foot node and the solver

At zero supply the 0.13 um switch conducts about 1e-12 S a finger, so the foot node is almost floating while the supply ramps from 0 V. Two runs fell back to a transient operating point (the `loop` bench with slow transistors and bcs passives, and one mismatch sample of the `pulse` bench at slow), and one `dip` run stopped with "timestep too small"; which decks failed depended on the netlist's order. A keeper from the foot node to vss broke the core's own operating point at slow, and a switch 0.5 um long cleared every deck but would cost about 0.3 uA and 14 mV. Shunts of 100 pS from every node to ground (`rshunt=1e10`) cleared those decks but moved a figure: in the CI run of 16f11b9 the current in VG's resistor changed by 1.015 %/V of supply at fast and 85 C, against 0.908 %/V without them and the 1 %/V row, because the loop's high-impedance nodes feel a current that follows the supply. Every configuration now sets `rshunt=1e12` (1 pS) beside `method=gear reltol=1e-4`. With it the `loop` bench with slow transistors and bcs passives and every mismatch sample of the `pulse` bench at slow find their operating points without the transient fallback, and the supply bench at fast and 85 C reads 0.909 %/V (`signoff sim` runs on 5f56f43 with the option changed).

## Model fit refused a slow real pole at fast

In the CI run of 16f11b9 the model bench at fast stopped with "the fitted poles do not come in conjugate pairs". The fit had found a real pole near 7.6 kHz carrying 0.015 of imaginary rounding, 2e-6 of its own size, which the pairing took for half of a complex pair, because it judged the rounding against each pole's own size. The eigenvalue solver's rounding scales with the largest pole (about 4e8 here), so the pairing now also treats as real any pole whose imaginary part is under 1e-9 of the largest, and a test holds that case and an unpaired complex pole.

## Slow copy's bypass fault gave no catch on the wake bench

With the foot switch and the 1 pS shunts, two of the six patched runs of the wake bench (the bypass of the detector's slow copy left off) stopped with "timestep too small" at the detector model's node `xdet.nf`, while the start sequence restarted over and over, and signoff counts a run without a value as no catch (CI run of a7de615). The cause in the solver was not found. The fault is now aimed at the `start_order` row of the 2.7 us start bench, where all six patched runs give 2.47 to 2.50 us of `hold` high against 2.0 us.

## Restart pulse coupled below vss

The detector's restart pulse was coupled from `moved` through 0.5 pF onto a node held at vss by 200 kOhm, whose only loads were the gates of the inverter `xmc18` and `xmc19`. Nothing with a junction clamped it. `moved` falls within a few ns at every power-down release, so the node went about vdd below vss and the inverter's gates saw 1.99 to 2.49 V for longer than 10 ns, against the kit's 1.65 V (SG13G2 Process Specification, sections 2.1 and 2.2), at every corner and crossing of the start bench (`signoff sim` runs of the new `bias_gate_stress` row on the bias block of 98b8cfd). No row read a voltage across a device, and the pulse's wrong edge did nothing to the logic.

The pulse is now the NAND of `moved` and an inverted copy that lags it through 200 kOhm and a capacitor to vss, so it fires on `moved`'s rise alone and every node stays between the rails. The first version used a balanced inverter and 0.5 pF. Its DC transfer let the NAND's output fall to 0.31 to 0.49 V with `moved` near mid-rail (scratch DC sweeps at ss with wcs resistors, 1.08 V and -20 C, tt, and ff with bcs resistors, 1.32 V and 85 C), so the reset closed a loop through the tracking window at DC, and the `ac`, `loop`, `ac_pad`, `loop_pad`, `psrr` and `bias_loop` benches fell back to a transient operating point at -20 C in the targets and at slow transistors with bcs passives (`signoff run` of the targets and crossings). The inverter is now skewed (0.15/2 um PMOS, 2/0.13 um NMOS), so it switches at 0.29 to 0.44 V, below the point where the NAND's NMOS on `moved` could pull its output down, and the NAND's output stays within 5 mV of vdd for every static `moved` at seven corners from ss to ff and 1.08 to 1.32 V. The lag capacitor is 1 pF, so the lag to that lower threshold stays near the old pulse's 70 ns.

## Dip runs that end in NaN

With the new restart pulse one dip run of the targets (tt, -20 C, 0.9 V) stopped with "timestep too small" at the detector model's node `xdet.nf`, 0.11 us after the supply returned, as the detector tripped. Under ngspice's debug output the node is NaN: some evaluation in the step across the trip gives NaN, which then survives every cut of the step down to 1e-20 s, and `xdet.nf` is only the first node that the convergence test reads. The failure comes and goes with any small change, so it was counted over runs of the dip deck at tt and -20 C with dips from 0.80 to 0.96 V, up to 8.5 us: with the third revision's coupled pulse 3 of 108 runs failed, with the new pulse 6 of 108, with the new pulse on 0.5 pF 2 of 96, and with 24 fF more on the second stages' outputs 1 of 64. Without the 1 pS shunts 1 of 64 failed. All stop at the same trip, where the solver had reached a second stage falling by 0.24 V in 6.6 ns in steps of several ns. With a truncation-error tolerance of 1 in place of 7, none of 64 runs failed, at about twice the time points. The dip bench now sets it for itself. The device whose evaluation gives NaN was not found.
