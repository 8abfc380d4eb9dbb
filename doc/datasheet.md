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
| `hold` | output | high from 0 V until a timer on the bias current has run, while `pd` is high, and again after a supply dip that drops the bias |

### Connecting `in` to a pad

`in` is the n-well of the input device, so it has no gate oxide to protect. It must join the pad node (`pad`) of the kit's analog pad cell `sg13g2_IOPadAnalog`, and the cell's protected node `padres` is left open. The cell's secondary-protection rppd (about 600 Ohm) would otherwise sit in series with the detector's 50 pF and put a pole near 5 MHz outside the loop, which took the bandwidth at slow down to 2.4 MHz. The benches that judge the pad (`ac_pad`, `loop_pad`, `pad_series`) tie the cell's `iovdd` to a 3.3 V IO ring and `iovss`, `vss` and `vdd` to the core's ground and supply.

| What `in` tolerates | Figure | Run |
|---|---|---|
| Shunt capacitance of the pad cell at `in` | 0.25 to 0.27 pF over the three corners | pad |
| Series resistance between detector and `in` that keeps 3 MHz | at most 290 Ohm at slow (483 Ohm at tt, 613 Ohm at fast) | pad |
| Leakage of the pad cell into `in`, 85 C | at most 1 nA (1.4 nA with the IO ring at 3.6 V), a baseline shift under 10 uV | pad |

The pad run is a set of `signoff sim signoff/targets.toml` runs of the `ac_pad` and `pad_series` benches on the first revision's bias and VG reference (extracted core, other blocks schematic, 2026-12-22); the pad cell sits on `in` alone, so the second revision's bias does not bear on these figures. The capacitance comes from the kit's schematic netlist of the cell, whose clamp transistors carry the kit's default diffusion sizes, so a drawn cell can add more. A board or package that puts more than about 290 Ohm between the SiPM and the pin costs the bandwidth row at slow.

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

In test mode the sequencer releases `pd`, waits for `ready`, counts 25 clock cycles (2.5 us) and fires eight injections 1 us apart, each holding `inj` high for 500 ns. With `vtest` at 0.6 V each injection gives a pulse of about -37 mV at tt (sign-off run below, extracted core). Leaving test mode takes effect at once, so a tester that stops the clock first still gets power-down back. The count starts only once `ready` has passed its synchroniser, and a low `ready` sends the sequence back to its start. A tester can therefore raise `test` before the supply is up, and the first injection still waits for a settled baseline.

The trim code is found once by the production tester at 27 C, with a calibrated current into `in`. It is the code whose DC transimpedance is closest to 5.0 kOhm, and it holds at every temperature.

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

Every figure is marked by where it comes from. "Extracted core" means that `wadtia_core` is simulated as extracted from its layout (capacitance only) and the other blocks as their schematics. The runs are:

| Run | Command | Source | Made |
|---|---|---|---|
| sign-off | `signoff run signoff/wadtia.toml`, inside `.ci/run` on a clean clone | extracted core; the model fitted to it | main at 3aa4294, 2026-12-21 |
| core | `signoff run signoff/wadtia_core.toml`, in the same CI run | extracted core alone, after DRC and LVS | main at 3aa4294, 2026-12-21 |
| curves | `make curves` (`signoff sim`, each corner at its own temperature) | extracted core | 24b5b19 with the `psrr` bench, 2026-12-21 |

For a row run at -20 and 85 C, a cell gives the value nearer the limit, or the span of both where the row has two limits. A row that the specification sets at one corner leaves the others blank. Every bench except `selftest` runs with the trim at 1000.

| Row | Limit | tt | slow | fast | Source | Run |
|---|---|---|---|---|---|---|
| Transimpedance at 100 kHz, detector on `in` | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.47 to 5.52 | 4.47 to 4.54 | extracted core | sign-off |
| Closed-loop -3 dB bandwidth with the detector | at least 3 MHz | 4.41 | 3.65 | 5.33 | extracted core | sign-off |
| Output noise, 1 kHz to 20 MHz, by .noise | at most 0.6 mV rms | 0.439 | 0.424 | 0.453 | extracted core | sign-off |
| Loop phase margin, detector and 10 nH included | at least 50 deg | 74.5 | 70.3 | 78.5 | extracted core | sign-off |
| Bulk-source forward bias of the pair, ramp, release and 0.4 V pulse | at most 0.25 V | 0.123 | 0.142 | 0.103 | extracted core | sign-off |
| Bulk-source forward bias under mismatch, worst of 10 samples | at most 0.25 V | 0.0189 | | | extracted core | sign-off |
| Baseline within 5 mV of final after `pd` release | at most 2.0 us | 1.04 | 1.25 | 0.756 | extracted core | sign-off |
| Baseline within 5 mV from the start of a 1 us supply ramp | at most 4.0 us | 1.76 | 2.04 | 1.40 | extracted core | sign-off |
| Bias current within 10 % of final from the start of the ramp | at most 2.0 us | 0.791 | 0.901 | 0.764 | extracted core | sign-off |
| Supply current in power-down at 85 C | at most 2 uA | 0.462 | 0.133 | 1.46 | extracted core | sign-off |
| Active power | at most 1.5 mW | 1.34 | | | extracted core | sign-off |
| 100-cell burst, pulse integral over charge, 27 C | 4.0 to 6.0 kOhm | 4.99 | | | extracted core | sign-off |
| 100-cell burst, pulse integral over charge | 4.0 to 6.0 kOhm | 4.96 to 5.04 | 5.48 to 5.53 | 4.47 to 4.54 | extracted core | sign-off |
| Self-test in d_cosim, worst of eight pulses in either deck, trimmed | at most 10 % | 2.02 | 1.39 | 4.49 | extracted core, RTL in Verilator under d_cosim | sign-off |
| Model peak for a 100-cell burst against the transistors | at most 5 % | 0.249 | 0.375 | 0.229 | model against extracted core | sign-off |
| Untrimmed offset sigma, 20 fixed-seed samples (stretch) | at most 5 mV | 3.48 | | | extracted core | sign-off |
| Pulse-integral nonlinearity up to 0.4 V peak (stretch) | at most 1 % | 0.025 | 0.037 | 0.023 | model, fitted to the extracted core | sign-off |
| Sequencer self-checking bench, failures | 0 | 0 | | | RTL in Icarus | sign-off |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL in Icarus | sign-off |
| Worst setup slack, slow and fast Liberty with 5 % derate | at least 0 ns | 58.2 | | | routed sequencer | sign-off |
| Worst hold slack, slow and fast Liberty with 5 % derate | at least 0 ns | 0.117 | | | routed sequencer | sign-off |
| Routing and DRC violations after the stock flow | 0 | 0 | | | routed sequencer | sign-off |
| Transimpedance at 100 kHz, drawn core alone | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.47 to 5.52 | 4.47 to 4.54 | extracted core alone | core |

The self-test row first searches the trim code as the tester would, at 27 C. It chose 1000 at tt, 1011 at slow and 0101 at fast, so every corner keeps spare steps at both ends. It then runs test mode twice at the corner's own temperature, once entered with the supply up and once with `test` high through a 1 us supply ramp from 0 V, and the row takes the worst pulse of both. The model rows compare the model, fitted at each corner to that corner's own block simulations, with a 100-cell burst on the transistors of the same run. The sequencer's rows have no analog corner. Its testbenches run once in Icarus (43,646 checks), and the flow times the routed sequencer at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners in one run. The drawn core is 181 x 178 um, passes DRC with no error and matches its schematic in LVS (47 devices, 13 ports), with 1.08 pF of extracted wiring capacitance (core run).

Each corner at its own temperature gave these further figures (curves run, extracted core, trim 1000):

| Figure | tt, 27 C | slow, -20 C | fast, 85 C | Unit |
|---|---|---|---|---|
| Baseline (`out` at rest) | 0.692 | 0.642 | 0.749 | V |
| Transimpedance at 100 kHz | 4.99 | 5.47 | 4.54 | kOhm |
| Closed-loop -3 dB bandwidth | 4.42 | 3.65 | 5.33 | MHz |
| Output noise, 1 kHz to 20 MHz | 0.411 | 0.373 | 0.453 | mV rms |
| 100-cell burst peak | -0.295 | -0.267 | -0.320 | V |
| Supply rejection at 1 kHz | 63.9 | 62.8 | 64.1 | dB |
| Supply rejection at 100 kHz | 34.2 | 34.8 | 34.8 | dB |
| Supply rejection at 1 MHz | 35.7 | 41.2 | 34.5 | dB |
| Supply rejection at 10 MHz | 41.0 | 40.1 | 35.7 | dB |
| Least supply rejection, 100 Hz to 20 MHz | 32.3 | 29.3 | 32.2 | dB |

The baseline, transimpedance, bandwidth, noise and burst figures of this table are those of the first revision's curves run. The supply-rejection figures come from the second revision's curves run (`make curves` on cecf840, extracted core, 2026-12-22), whose bias block still held the supply-dip detector that this revision leaves out. The detector sits on the loop's nbias diode and not in the path from vdd to VG. The supply-rejection rows of `signoff/targets.toml` hold at least 40 dB at 1 kHz and 26 dB from 100 Hz to 20 MHz.

### Second revision targets

These rows are the project's own, in `signoff/targets.toml`, at the specification's corners with -20 and 85 C where temperature bears on them. Figures are from hand runs of `signoff sim` on the merged second revision (extracted core, other blocks schematic, 2026-12-22), each naming its state.

| Row | Target | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Current in VG's resistor per volt of supply, DC sweep 1.08 to 1.32 V | at most 1 %/V | 0.18 | 0.19 | 0.25 | `supply`, 4f99ad9 |
| Supply rejection at 1 kHz | at least 40 dB | 63.9 | 62.8 | 64.1 | `psrr`, cecf840 |
| Least supply rejection, 100 Hz to 20 MHz | at least 26 dB | 32.3 | 29.3 | 32.2 | `psrr`, cecf840 |
| Same, worst of -20 and 85 C | at least 26 dB | | 26.4 | | `signoff run signoff/targets.toml`, b6a0520 |
| Bandwidth with the kit's pad cell on `in` | at least 3 MHz | | 3.65 | 5.33 | `ac_pad`, pad run |
| Phase margin with the kit's pad cell on `in` | at least 50 deg | | 70.2 | 78.3 | `loop_pad`, pad run |
| Depth of the forward-bias bench's pulse, 165 cells | at least 0.40 V | | 0.433 | | `pulse`, b8458a0 |
| Same, worst of 10 mismatch samples at slow | at least 0.40 V | | 0.425 | | `pulse`, b8458a0 |
| Forward bias, worst of the same 10 samples | at most 0.25 V | | 0.141 | | `pulse`, b8458a0 |
| Baseline within 5 mV after a 1 us dip to 0.6 V | at most 4 us | | 8.0 | 6.0 | `dip`, open (see below) |

The supply-dip rows are open. A dip of the running supply leaves `hold` low and VG's filter closed, so the baseline takes several microseconds to come back, and the detector that mends this is not in this revision (design review, finding R21). The dip figures above are from hand runs with the detector's reset left off the timer, which is the state without a working detector.

### Baseline under mismatch

The offset bench prints the baseline on `out` itself. Over 20 fixed-seed samples at tt its sigma is 2.94 mV, of which VG gives 1.63 mV and the OTA (`out` less VG) 2.49 mV (`make curves` on cecf840, extracted core). In the first revision VG alone spread by 18.5 mV, because the small devices that carried the reference current into VG's resistor set it. The second revision sizes the beta multiplier's 1:8 pair at 360 and 2880 um^2 and the loop's PMOS units and the two copies into VG's resistor at 100 um^2 each.

### Noise by block

`make noise-split` integrates each device's output noise density from 1 kHz to 20 MHz at the worst corner (fast, 85 C), on cecf840 with the extracted core. The blocks add up to the noise row's 0.396 mV.

| Block | Noise (mV rms) | Share of power |
|---|---|---|
| core pair | 0.314 | 63.0 % |
| VG reference | 0.170 | 18.4 % |
| core mirror | 0.157 | 15.6 % |
| bias | 0.045 | 1.3 % |
| core tail, replica and park switches | 0.032 | 0.7 % |
| SiPM model | 0.028 | 0.5 % |
| Rf and trim | 0.023 | 0.3 % |
| second stage | 0.021 | 0.3 % |

The largest single device is the VG follower (`xmp8` of `wadtia_vgref`, 12.3 % of the power), and the pair's 60 fingers share 63 % between them. The rppd resistors of every block together give 3.2 % of the power.

## Curves

Every curve is made by `make curves` (extracted core) and was last run on the second revision (cecf840, 2026-12-22). Each corner is at its own temperature. The figures quoted beside the transimpedance, noise, burst and wake-up curves are those of the first revision's curves run, and the second revision's own figures for the rows are in the tables above and in the README.

![Transimpedance against frequency](plots/transimpedance.png)

The transimpedance is flat at its low-frequency value up to about 1.5 MHz, where it peaks by up to 2 % (slow), and falls through -3 dB between 3.65 and 5.33 MHz. The notch near 500 MHz and the peak near 1 GHz lie far above the signal band, and no row reads them.

![Output noise density](plots/noise.png)

Flicker noise dominates below about 100 kHz. The bump near 3 to 4 MHz is where the noise gain (1 + Cin/Cf, about 8) still holds just below the closed-loop corner. The shaded band is the one the noise row integrates. The runs did not split the noise by device.

![100-cell burst at the three corners](plots/burst_corners.png)

A burst of 100 fired cells at 2 us gives the same pulse integral over charge as the transimpedance at 100 kHz, within 0.1 %. The slow corner has the largest Rf but the lowest bandwidth, so its pulse is the widest and the least deep.

![Wake-up from power-down](plots/wake_pd.png)

While `pd` is high, `out` and VG (dashed) are parked at vdd. After the release at 1 us, `hold` stays high until the bias timer has run, then VG falls to its final value. The loop pulls `out` down, dips close to vss and settles within 5 mV 0.76 us (fast) to 1.20 us (slow) after the release.

![Start-up from a supply ramp](plots/wake_ramp.png)

The supply ramps from 0 V to its corner value over 1 us. The bias current (lower plot, the beta multiplier's diode) is within 10 % of final by 0.90 us at every corner. `out` follows vdd while parked and settles within 5 mV by 2.04 us at slow.

![Supply rejection](plots/psrr.png)

The ac source is on `vdd`, with the detector and the 2 pF load in place and the trim and logic pins on quiet sources. Below about 10 kHz the baseline follows VG, and VG is the loop current times an rppd resistor. The regulated beta multiplier holds that current within 0.25 %/V of supply, so the rejection there is above 62 dB. It is least near 2 to 4 MHz (29.3 dB at slow), where the loop gain of the OTA has fallen and `pbias` is held to vdd by its 10 pF. The curve is from the second revision's curves run (cecf840).

![Untrimmed offset histogram](plots/offset_histogram.png)

The histogram shows the untrimmed baseline of the 20 fixed-seed mismatch samples of the `offset` bench at tt, less its mean, with the sigma of VG and of the OTA's share. The trim does not correct it, because it sets Rf, not the offset.

## Layout

The core is drawn by `layout/wadtia_core.tcl` with the kit's generators. The PMOS row holds the pair halves in ABBA order in two n-wells, with the replica between the B halves and a dummy at each end. The NMOS row holds the second stage and the mirror, interdigitated in ABBA order. The trim branches, Rf, the Miller network and Cf form a row of their own. The picture is made by `make layout-plot`.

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

The line comes out with a FWHM of 5.33 % of its position. Of that, 5.07 % is the statistics of about 2160 photoelectrons and about 1.7 % is the output noise over the 35 us integral. The model leaves out the Compton continuum, cross-talk, after-pulses and gain spread of the SiPM, saturation of its 2500 cells and pile-up.

![Energy spectrum from the model](plots/spectrum.png)
