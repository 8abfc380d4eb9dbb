# wadtia datasheet

wadtia is a 5 kOhm transimpedance front end for a silicon photomultiplier (SiPM), delivered as hard IP on IHP SG13G2 for a battery-powered gamma-spectroscopy sensor. It runs from the 1.2 V core supply and is powered only while the chip counts, so it has a power-down pin, a fast wake-up and a test mode that a production tester drives through a small sequencer.

The amplifier is a two-stage Miller OTA whose input pair is sg13_lv PMOS driven at their n-well bulks. The pair's gates sit at the gate voltage of a replica PMOS whose source and bulk are on the virtual ground VG, so the pair's common source lands on VG at every corner and the bulk-source junctions stay near zero bias. Feedback is a 5 kOhm rppd resistor with a 4-bit trim, in parallel with a 7 pF cap_cmim. SiPM current flows into `in`, so pulses go negative from a baseline at VG (0.69 V at tt). A 100-cell burst (5 pC) gives a pulse of about -0.3 V.

```
 pd --[ wadtia_bias ]--nbias, pbias, hold--+-----------------------+
                                           |                       |
                              [ wadtia_vgref ]--vg--+  trim[3:0] --+
                                                    |              |
 SiPM, 2500 cells                      bulk M2, replica            |
 50 pF --LLLL 10 nH-- in --+--------- bulk M1 [ wadtia_core ]------+-- out (2 pF)
                           +---- Rf 5k || Cf 7p ---- fb -----------+
 vtest --[ wadtia_inject: TG + 1 pF ]--+
            inj |
 clk rst_n test pd_in ready --[ wadtia_seq ]-- pd, inj, done
```

The channel contains four analog blocks and the sequencer:

| Block | Function |
|---|---|
| `wadtia_bias` | regulated beta-multiplier reference with start-up and power-down, 10 uA units on `nbias` and `pbias`, the loop gate `ploop`, and `hold` |
| `wadtia_vgref` | VG from a copy of the loop current in rppd and a PMOS follower |
| `wadtia_core` | bulk-driven OTA, replica gate bias, Miller compensation, trimmed Rf and Cf (the drawn block) |
| `wadtia_inject` | 1 pF cap_cmim stepped from `vtest` by `inj` through a transmission gate |
| `wadtia_seq` | test-mode sequencer at 10 MHz, SystemVerilog on sg13g2_stdcell |

## Pins

The channel (`wadtia_top`) has these pins. Logic inputs switch between vss and vdd.

| Pin | Direction | Function |
|---|---|---|
| `vdd` | supply | 1.2 V core supply |
| `vss` | supply | ground |
| `in` | analog input | SiPM anode, held at VG by the loop |
| `out` | analog output | pulse output, baseline at VG, loaded with 2 pF in every bench |
| `fb` | analog | far end of the feedback network, joined to `out` at the top level |
| `pd` | input | power-down, active high, which turns every current off and parks `out`, `in` and VG at vdd |
| `trim[3:0]` | input | Rf trim with 1000 as nominal, in steps of about 3.4 % of conductance (a higher code lowers Rf) |
| `inj` | input | injection strobe, whose rising edge steps the injector from vss to `vtest` |
| `vtest` | analog input | tester level that sets the test charge (1 pF x `vtest`) |
| `hold` | output | high while `pd` is high, from 0 V during a supply ramp, and after each release until the bias block's start sequence has run |

### Connecting `in` to a pad

`in` is the n-well of the input device, so it has no gate oxide to protect. It must join the pad node (`pad`) of the kit's analog pad cell `sg13g2_IOPadAnalog`, and the cell's protected node `padres` is left open. The cell's secondary-protection rppd (about 600 Ohm) would otherwise sit in series with the detector's 50 pF and put a pole near 5 MHz outside the loop, which took the bandwidth at slow down to 2.4 MHz in the runs of the design review (finding R22, extracted core, other blocks schematic). The benches that judge the pad (`ac_pad`, `loop_pad`, `pad_series`) tie the cell's `iovdd` to a 3.3 V IO ring and `iovss`, `vss` and `vdd` to the core's ground and supply.

| What `in` tolerates | Figure | Run |
|---|---|---|
| Shunt capacitance of the pad cell at `in` | 0.25 to 0.27 pF at slow and fast | CI |
| Series resistance between detector and `in` that keeps 3 MHz | at most 315 Ohm at slow (480 Ohm at tt, 603 Ohm at fast) | pad |
| Leakage of the pad cell into `in`, 85 C | at most 1.1 nA, a baseline shift under 5 uV | CI |

The capacitance and leakage come from the `ac_pad` bench of the CI run (slow and fast at -20 and 85 C), and the series resistance from `signoff sim signoff/targets.toml pad_series` on 9f781ee (the pad run), with the core extracted and the other blocks as schematics. The capacitance comes from the kit's schematic netlist of the cell, whose clamp transistors carry the kit's default diffusion sizes, so a drawn cell can add more. A board or package that puts more than about 315 Ohm between the SiPM and the pin costs the bandwidth row at slow.

The sequencer (`wadtia_seq`) sits between the tester pins and the channel:

| Pin | Direction | Function |
|---|---|---|
| `clk` | input | 10 MHz clock |
| `rst_n` | input | asynchronous reset, active low |
| `pd_in` | input | power-down from the chip, passed to `pd` while `test` is low, with no clock needed |
| `test` | input | test mode, from the tester |
| `ready` | input | inverse of `hold`, taken through a two-flop synchroniser, which starts the wake-up count |
| `pd` | output | power-down to the channel |
| `inj` | output | injection strobe to the channel |
| `done` | output | high after the eighth injection |

In test mode the sequencer releases `pd`, waits for `ready`, counts 25 clock cycles (2.5 us) and fires eight injections 1 us apart, each holding `inj` high for 500 ns. With `vtest` at 0.6 V each injection gives a pulse of about -37 mV at tt (CI run below, extracted core). Leaving test mode takes effect at once, so a tester that stops the clock first still gets power-down back. The count starts only once `ready` has passed its synchroniser, and a low `ready` sends the sequence back to its start. A tester can therefore raise `test` before the supply is up, and the first injection still waits for a settled baseline.

The trim code is found once by the production tester at 27 C, with a calibrated current into `in`. It is the code whose DC transimpedance is closest to 5.0 kOhm, and it holds at every temperature.

## Start-up and power-down

While `pd` is high every current is off and `hold` is high. `out`, `in` and VG are then parked at vdd and the pair's gates at vss, so the input wells stay above the pair's common source. The output NMOS stands on a foot switch of its own width, open while `hold` is high, so the parked `out` does not leak through it (2.7 mV of drop while running). The same park holds from 0 V while the supply ramps with `pd` low.

When `pd` falls, or once the supply is up, the bias block starts in a fixed order:

1. A kick injects current into the beta multiplier's core until its nbias diode carries current.
2. The loop runs as a plain beta multiplier for a short start phase, with one loop unit as its diode and the amplifier off.
3. The amplifier takes over and holds the two loop drains equal. Its own loop keeps 72.5 degrees or more of phase margin (CI run), so it does not ring. The hand-over still moves the loop current, because one loop drain must move from the diode's level to the other's. At slow and -20 C the bump reached +92 % and decayed with a time constant of about 0.15 us (hand run of the wake deck on the merged revision, extracted core, other blocks schematic).
4. `settle` rises a little after the hand-over and starts the `hold` timer.
5. `hold` falls, 0.59 to 1.07 us after the release over the corners (start bench of the CI run). The VG reference and the core leave their parks, and the loop pulls `out` and `in` down to VG.
6. The VG reference keeps its filters bypassed on a timer of its own, which starts once its parked mirror gate has come down and ends 1.34 to 2.10 us after `hold` falls (wake runs of the CI run of 467b5c5). By then the bias is within 0.03 % of its final value (CI run), so closing the filters moves the baseline by much less than 1 mV.

Once the order has run, a detector compares the loop current with a copy of itself filtered over about 2 us (2.2 MOhm and 0.6 pF on a second mirror gate). The copy follows the live current from power-down until the `hold` timer has run, and the detector's trips are masked in that window. After it, a live current below 80 % or above 125 % of the slow copy restarts the start sequence by a pulse, so the `hold` timer and the VG reference's bypass run again, as after a release. The pulse is the NAND of the detector's output and a lagging copy of it, so it fires on the trip alone and every node of the bias block stays between the rails: through a release and an entry of power-down, no MOS device of the block holds more than 1.56 V across its gate oxide for 10 ns (fast, -20 C, start bench of the CI run, extracted core, bias block schematic), against the kit's 1.65 V. In power-down the detector's output sits at its tripped state. A `pd` pulse of any length, even 30 ns in the start phase, runs the whole order again, and so does a dip of the running supply (table below).

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.08 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 85 | C |
| Sequencer clock | | 10 | | MHz |
| Detector at `in` (2500 micro-cells, 50 pF, 10 nH in series) | | 50 | | pF |
| Load on `out` | | 2 | | pF |
| Charge per fired micro-cell | | 50 | | fC |
| `vtest` for the self-test | | 0.6 | | V |

Every figure below comes from one of three corners. Rows that depend on temperature are run at each corner at both -20 and 85 C.

| Corner | MOS | Passives (res, cap, hbt) | `vdd` | Own temperature |
|---|---|---|---|---|
| tt | tt | typical | 1.2 V | 27 C |
| slow | ss | wcs | 1.08 V | -20 C |
| fast | ff | bcs | 1.32 V | 85 C |

## Results

Every figure is marked by where it comes from. "Extracted core" means that `wadtia_core` is simulated as extracted from its layout (capacitance only) and the bias block, the VG reference and the injector as their schematics. The runs are:

| Run | Command | Source | Made |
|---|---|---|---|
| CI | `.ci/run` on a clean clone of main with an empty HOME: `signoff run` on `signoff/wadtia.toml`, `signoff/wadtia_core.toml`, `signoff/targets.toml` and `signoff/crossings.toml` | extracted core; the model fitted to it | main at 847ea59, 2026-12-23 |
| curves | `make curves` (`signoff sim`, each corner at its own temperature) | extracted core | 7552e00, 2026-12-23 |
| noise split | `make noise-split` | extracted core | 9f781ee, 2026-12-22 |

For a row run at -20 and 85 C, a cell gives the value nearer the limit, or the span of both where the row has two limits. A row that the specification sets at one corner leaves the others blank. Every bench except `selftest` runs with the trim at 1000.

| Row | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Transimpedance at 100 kHz, detector on `in` | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.45 to 5.50 | 4.45 to 4.53 | extracted core | CI |
| Closed-loop -3 dB bandwidth with the detector | at least 3 MHz | 4.39 | 3.66 | 5.20 | extracted core | CI |
| Output noise, 1 kHz to 20 MHz, by .noise | at most 0.6 mV rms | 0.387 | 0.372 | 0.394 | extracted core | CI |
| Loop phase margin, detector and 10 nH included | at least 50 deg | 75.3 | 73.7 | 77.1 | extracted core | CI |
| Bulk-source forward bias of the pair, ramp, release and 0.4 V pulse | at most 0.25 V | 0.122 | 0.141 | 0.103 | extracted core | CI |
| Bulk-source forward bias under mismatch, worst of 10 samples | at most 0.25 V | 0.0178 | | | extracted core | CI |
| Baseline within 5 mV of final after `pd` release | at most 2.0 us | 1.31 | 1.89 | 1.24 | extracted core | CI |
| Baseline within 5 mV from the start of a 1 us supply ramp | at most 4.0 us | 2.31 | 2.72 | 2.58 | extracted core | CI |
| Bias current within 10 % of final from the start of the ramp | at most 2.0 us | 1.50 | 1.89 | 1.80 | extracted core | CI |
| Supply current in power-down at 85 C | at most 2 uA | 0.180 | 0.053 | 0.604 | extracted core | CI |
| Active power | at most 1.5 mW | 1.405 | | | extracted core | CI |
| 100-cell burst, pulse integral over charge, 27 C | 4.0 to 6.0 kOhm | 4.99 | | | extracted core | CI |
| 100-cell burst, pulse integral over charge | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.46 to 5.53 | 4.45 to 4.53 | extracted core | CI |
| Self-test in d_cosim, worst of eight pulses in either deck, trimmed | at most 10 % | 0.102 | 1.64 | 2.33 | extracted core, RTL in Verilator under d_cosim | CI |
| Model peak for a 100-cell burst against the transistors | at most 5 % | 0.350 | 0.109 | 0.669 | model against extracted core | CI |
| Untrimmed offset sigma, 20 fixed-seed samples (stretch) | at most 5 mV | 4.13 | | | extracted core | CI |
| Pulse-integral nonlinearity up to 0.4 V peak (stretch) | at most 1 % | 0.027 | 0.012 | 0.058 | model, fitted to the extracted core | CI |
| Sequencer self-checking bench, failures | 0 | 0 | | | RTL in Icarus | CI |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL in Icarus | CI |
| Worst setup slack, slow and fast Liberty with 5 % derate | at least 0 ns | 58.2 | | | routed sequencer | CI |
| Worst hold slack, slow and fast Liberty with 5 % derate | at least 0 ns | 0.117 | | | routed sequencer | CI |
| Routing and DRC violations after the stock flow | 0 | 0 | | | routed sequencer | CI |
| Transimpedance at 100 kHz, drawn core alone | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.45 to 5.50 | 4.45 to 4.53 | extracted core alone | CI |

The self-test row first searches the trim code as the tester would, at 27 C. It chose 1000 at tt, 1010 at slow and 0101 at fast, so every corner keeps spare steps at both ends. It then runs test mode twice at the corner's own temperature, once entered with the supply up and once with `test` high through a 1 us supply ramp from 0 V, and the row takes the worst pulse of both. Each pulse is judged against the injected current, averaged over the prediction's time grid, through the closed-loop shaping and 5 kOhm; with the trim held at 1000 the row reads 9.39 % at slow and 9.25 % at fast (`make selftest-nominal` on 467b5c5, before the output stage's foot switch, extracted core). The model rows compare the model, fitted at each corner to that corner's own block simulations, with a 100-cell burst on the transistors of the same run. The sequencer's rows have no analog corner. Its testbenches run once in Icarus (43,646 checks), and the flow times the routed sequencer at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run. In the CI run the drawn core covers 32,727 um^2 (about 181 x 181 um), passes DRC with no error and matches its schematic in LVS.

### Project targets

These rows are the project's own, in `signoff/targets.toml` at the specification's corners (with -20 and 85 C where temperature bears on them) and in `signoff/crossings.toml` at the crossings. They hold margin for drawing the other blocks and cover what the specification's rows do not see. All figures are from the CI run, extracted core.

| Row | Target | tt | slow | fast | Crossings (ss bcs cold, ff bcs low, ff wcs hot) |
|---|---|---|---|---|---|
| Bias off its final value when the VG bypass ends | at most 0.3 % | 0.026 | 0.025 | 0.030 | 0.031, 0.011, 0.008 |
| Wake-up after `pd` release | at most 1.6 us | 1.31 | 1.89 (missed) | 1.24 | 1.39, 1.06, 1.598 |
| Bias start-up from a 1 us ramp | at most 1.6 us | 1.50 | 1.89 (missed) | 1.80 (missed) | 1.63 (missed), 1.29, 2.06 (missed) |
| `hold` high after release, start bench | at most 1.0 us | 0.72 | 1.07 (missed) | 0.63 | 0.80, 0.55, 0.86 |
| Same, against the wake-up row's 2.0 us | at most 2.0 us | 0.72 | 1.07 | 0.63 | |
| Largest gate-source, gate-drain or gate-body voltage of a bias-block MOS device held 10 ns, release and entry | at most 1.65 V | 1.46 | 1.35 | 1.56 | 1.35, 1.23, 1.48 |
| Bias within 10 % of final after release | at most 0.8 us | 0.69 | 1.12 (missed) | 0.58 | 0.82 (missed), 0.30, 0.64 |
| Loop current's peak over its final value after release | at most 1.3 | 6.02 (missed) | 3.37 (missed) | 8.68 (missed) | 2.75, 2.95, 5.88 (all missed) |
| Same after the start of a 1 us ramp | at most 1.3 | 2.40 (missed) | 2.84 (missed) | 1.91 (missed) | 1.95 (missed), 1.03, 1.15 |
| Loop current's worst distance from final from `settle` on, after release | at most 5 % | 56.5 (missed) | 107 (missed) | 27.1 (missed) | 102, 6.0, 27.7 (all missed) |
| Same after a ramp | at most 5 % | 38.8 (missed) | 74.7 (missed) | 55.4 (missed) | 74.8, 24.1, 67.3 (all missed) |
| Power-down current at 85 C | at most 1.0 uA | 0.180 | 0.053 | 0.604 | 0.053, 0.555, 0.604 |
| Baseline within 5 mV after a 30 ns `pd` pulse in the start phase | at most 2.0 us | 1.38 | 1.86 | 1.40 | 1.36, 1.12, 1.75 |
| Same after a 100 ns `pd` pulse while running | at most 2.0 us | 1.53 | 1.90 | 1.75 | 1.40, 1.26, 1.83 |
| Forward bias through both pulses | at most 0.25 V | 0.037 | 0.055 | 0.027 | 0.055, 0.029, 0.020 |
| Bias amplifier's phase margin, its loop broken at its output | at least 60 deg | 78.7 | 84.1 | 72.5 | 74.4, 76.9, 87.4 |
| Wake-up after release, worst of 10 mismatch samples | at most 2.0 us | 1.32 | | | |
| `hold`'s fall after release, worst of the same 10 samples | at most 2.0 us | 0.733 | | | |
| Supply rejection at 1 kHz | at least 40 dB | 58.8 | 55.0 | 59.8 | |
| Least supply rejection, 100 Hz to 20 MHz | at least 29 dB | 30.3 | 30.4 | 30.3 | 30.7, 31.2, 30.6 |
| Current in VG's resistor per volt of supply, 1.08 to 1.32 V | at most 1 %/V | 0.83 | 0.78 | 0.91 | |
| Bandwidth with the kit's pad cell on `in` | at least 3 MHz | | 3.66 | 5.20 | 5.04, 5.08, 3.81 |
| Phase margin with the kit's pad cell on `in` | at least 50 deg | | 73.5 | 77.0 | 73.3, 77.1, 78.3 |
| Depth of the forward-bias bench's pulse, 165 cells | at least 0.40 V | 0.476 | 0.454 | 0.488 | |
| Same, worst of 10 mismatch samples at slow | at least 0.40 V | | 0.450 | | |
| Forward bias, worst of the same 10 samples | at most 0.25 V | | 0.144 | | |
| Baseline within 5 mV after a 1 us dip to 0.6 V | at most 4 us | | 1.83 | 1.83 | |
| Same after a dip to 0.8 or 0.9 V (tt: 0.9 V) | at most 4 us | 1.52 | 1.81 | 1.91 | |
| `hold` high after a dip to 0.8 or 0.9 V, the order run again | at least 0.3 us | | | 0.65 | |
| Forward bias through the dips | at most 0.25 V | | 0.018 | 0.028 | |
| `hold` high during a 50 mV supply step | 0 us | 0 | 0 | 0 | |
| `hold` high under 20 mV of 10 MHz ripple and a 0.4 V pulse | 0 us | 0 | 0 | 0 | 0, 0, 0 |

The targets that are missed stand in `signoff/pending`. The kick overshoots, and the bias block's hand-over bumps the loop current up at slow and dips it to a third at ff with wcs passives, 1.32 V and 85 C, so the loop current's peak and band, the bias within 10 % and `hold`'s fall at slow, the wake-up and the bias start-up miss. At that crossing the bias start-up from a ramp takes 2.06 us, beyond the 2.0 us that the specification sets at the locked corners, where it holds (1.89 us worst). The attempts on the kick and the hand-over are described in the design failures. The power-down current target is met since the output NMOS stands on a foot switch in power-down; the rest of the 0.604 uA at fast and 85 C is mostly the VG reference's stacked switches (about 0.38 uA) and the bias block (about 0.1 uA), as an operating point in power-down at ff with wcs passives, 1.32 V and 85 C splits it.

After a 1 us dip of the running supply the detector restarts the start-up order, and the baseline is back within 5 mV 1.42 to 1.91 us after the supply returns (CI run, extracted core). `hold` rises after every dip of the bench at fast, for 0.65 to 1.58 us, so the whole order runs again. With the restart left off (the planted fault `dip_reset_open`), a dip to 0.8 or 0.9 V at fast leaves `hold` low and the baseline takes 3.9 to 6.2 us (`signoff sim` runs of the dip bench on a patched copy). Neither the 50 mV step, nor 20 mV of 10 MHz ripple with a 0.4 V pulse on top, raises `hold` at any corner or crossing.

### Baseline under mismatch

The offset bench prints the baseline on `out` itself. Over 20 fixed-seed samples at tt its sigma is 4.13 mV (CI run, extracted core), of which VG gives 2.74 mV and the OTA (`out` less VG) 2.91 mV (curves run), against the stretch limit of 5 mV. A sigma from 20 samples has a standard error of about 16 %. Every device that sets VG draws its own mismatch, because the VG follower, its sink and its source and the bias block's pbias diode and sink are repeated instances. The beta multiplier's 1:8 pair is 360 and 2880 um^2, and the loop's PMOS units and the two copies into VG's resistor are 100 um^2 each.

### Noise by block

`make noise-split` integrates each device's output noise density from 1 kHz to 20 MHz at the worst corner (fast, 85 C), on 9f781ee with the extracted core. The blocks add up to the noise row's 0.396 mV.

| Block | Noise (mV rms) | Share of power |
|---|---|---|
| core pair | 0.314 | 63.0 % |
| VG reference | 0.170 | 18.3 % |
| core mirror | 0.157 | 15.6 % |
| bias | 0.045 | 1.3 % |
| core tail, replica and park switches | 0.032 | 0.7 % |
| SiPM model | 0.028 | 0.5 % |
| Rf and trim | 0.023 | 0.3 % |
| second stage | 0.021 | 0.3 % |

The VG follower's eight units (`xmp8a` to `xmp8h` of `wadtia_vgref`) give 1.5 % of the power each, 12 % together, and the pair's fingers share 63 % between them. The rppd resistors of every block together give 3.2 % of the power.

## Curves

Every curve is made by `make curves` (extracted core) on 7552e00, each corner at its own temperature. The figures beside the curves come from the same run.

| Figure | tt, 27 C | slow, -20 C | fast, 85 C | Unit |
|---|---|---|---|---|
| Baseline (`out` at rest) | 0.694 | 0.711 | 0.684 | V |
| Transimpedance at 100 kHz | 4.98 | 5.45 | 4.53 | kOhm |
| Closed-loop -3 dB bandwidth | 4.40 | 3.73 | 5.21 | MHz |
| Output noise, 1 kHz to 20 MHz | 0.367 | 0.334 | 0.394 | mV rms |
| 100-cell burst peak | -0.294 | -0.276 | -0.311 | V |
| Wake-up after `pd` release | 1.29 | 1.89 | 1.24 | us |
| `hold`'s fall after release | 0.71 | 1.07 | 0.63 | us |
| Supply rejection at 1 kHz | 59.1 | 55.0 | 59.8 | dB |
| Supply rejection at 100 kHz | 30.2 | 30.5 | 30.8 | dB |
| Supply rejection at 1 MHz | 35.6 | 43.4 | 33.4 | dB |
| Supply rejection at 10 MHz | 51.4 | 34.9 | 41.6 | dB |
| Least supply rejection, 100 Hz to 20 MHz | 30.2 | 30.4 | 30.7 | dB |

![Transimpedance against frequency](plots/transimpedance.png)

The transimpedance is flat at its low-frequency value up to about 1.5 MHz, where it peaks by a few percent, and falls through -3 dB between 3.73 and 5.21 MHz. The notch near 500 MHz and the peak near 1 GHz lie far above the signal band, and no row reads them.

![Output noise density](plots/noise.png)

Flicker noise dominates below about 100 kHz. The bump near 3 to 4 MHz is where the noise gain (1 + Cin/Cf, about 8) still holds just below the closed-loop corner. The shaded band is the one the noise row integrates, and the table above splits it by block.

![100-cell burst at the three corners](plots/burst_corners.png)

A burst of 100 fired cells at 2 us gives the same pulse integral over charge as the transimpedance at 100 kHz, within 0.1 %. The slow corner has the largest Rf but the lowest bandwidth, so its pulse is the widest and the least deep.

![Wake-up from power-down](plots/wake_pd.png)

While `pd` is high, `out` and VG (dashed) are parked at vdd. After the release at 1 us the bias block runs its start-up order, and `hold` falls 0.63 us (fast) to 1.07 us (slow) later. VG then falls to its final value, and the loop pulls `out` down, dips towards vss and settles within 5 mV 1.24 us (fast) to 1.89 us (slow) after the release. The run lasts 22 us, so the settled value is the true final one.

![Start-up from a supply ramp](plots/wake_ramp.png)

The supply ramps from 0 V to its corner value over 1 us. The bias current (lower plot, the beta multiplier's diode) shows the kick, the start phase and the bump at the hand-over, and is within 10 % of final by 1.48 us at tt and 1.89 us at slow. `out` follows vdd while parked and settles within 5 mV by 2.72 us at slow.

![Supply rejection](plots/psrr.png)

The ac source is on `vdd`, with the detector and the 2 pF load in place and the trim and logic pins on quiet sources. At 100 Hz the baseline follows VG, and VG is the loop current times an rppd resistor, which the regulated beta multiplier holds within 1 %/V of supply. Above about 1 kHz the supply reaches VG through the capacitance of the VG reference's filters, and the rejection falls to its least near 100 kHz (30.2 dB at tt). It rises again above 1 MHz, where the 4 pF on the VG source's gate holds that gate to vdd.

![Untrimmed offset histogram](plots/offset_histogram.png)

The histogram shows the untrimmed baseline of the 20 fixed-seed mismatch samples of the `offset` bench at tt, less its mean, with the sigma of VG and of the OTA's share. The trim does not correct it, because it sets Rf, not the offset.

## Layout

The core is drawn by `layout/wadtia_core.tcl` with the kit's generators. The PMOS row holds the pair halves in ABBA order in two n-wells, with the replica between the B halves and a dummy at each end. The NMOS row holds the second stage and the mirror, interdigitated in ABBA order. The output stage's foot switch sits beside `xm6` in the NMOS row. The trim branches, Rf, the Miller network and Cf form a row of their own. The core covers 32,727 um^2 (about 181 x 181 um), and its extracted wiring capacitance, the sum of the capacitors in the extracted netlist of the CI run, is 1.12 pF. The picture is made by `make layout-plot`.

![Core layout](plots/wadtia_core_layout.png)

## Energy spectrum

The energy spectrum comes from the Python model (`wadtia/model.py`), which draws Poisson photoelectron counts, builds each pulse from the micro-cell recovery (tau_slow = Rq (Cd + Cq) = 12 ns) through the closed-loop poles, maps it through the channel's DC transfer and adds the output noise. Its gain, poles, transfer, noise density and wake-up time are fitted by the `model` bench at the same corner. `make spectrum` runs that bench at tt (extracted core) and sends a Cs-137 line at 662 keV through the model.

| Assumption | Value | Source |
|---|---|---|
| Scintillator | CHC (Cs2HfCl6) | "A Bulk Driven Transimpedance CMOS Amplifier for SiPM Based Detection", section 4.3 |
| Photons for a 662 keV gamma | 3600 | same, section 4.3 |
| Photon detection efficiency | 0.6 | "Multimodal simulation of large area silicon photomultipliers for time resolution optimization", section 1 |
| Decay time of the light | 4.4 us | assumed, since no cited reference gives it |
| Light collection, counting pattern | full; 1000 events a second in 100 intervals of 100 ms | assumed |

The line comes out with a FWHM of 5.17 % of its position (`make spectrum` on 9f781ee). Of that, 5.07 % is the statistics of about 2160 photoelectrons and about 1.0 % is the output noise over the 35 us integral. The model leaves out the Compton continuum, cross-talk, after-pulses and gain spread of the SiPM, saturation of its 2500 cells and pile-up.

![Energy spectrum from the model](plots/spectrum.png)
