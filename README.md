# wadtia

wadtia is a 5 kOhm transimpedance front end for a silicon photomultiplier (SiPM), delivered as hard IP on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, -20 to 85 C) of a battery-powered gamma-spectroscopy sensor, which powers the channel only while it counts, so it has a power-down pin and a test mode that the production tester drives.

The amplifier is a two-stage Miller OTA whose input pair is sg13_lv PMOS driven at their n-well bulks. The pair's gates sit at the gate voltage of a replica PMOS whose source and bulk are on the virtual ground VG, so the pair's common source lands on VG at every corner and the bulk-source junctions stay within a few tens of mV of zero bias. Feedback is a 5 kOhm rppd resistor with a 4-bit trim in parallel with a 7 pF cap_cmim. SiPM current flows into the input, so pulses go negative from a baseline at VG (about 0.70 V).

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
 clk rst_n test pd_in --[ wadtia_seq ]-- pd, inj, done
```
## Results

The datasheet (`doc/datasheet.md`) gives the pins, the start-up order, operating conditions, every row with its source and run, and the curves.

The tables in this section come from one run, the CI run: `.ci/run` on a clean clone of main at 847ea59 with an empty HOME, alone on the machine, on 2026-12-23. It ended with 408 tests passed and took 21 min 54 s of wall time and 117 min 43 s of processor time (user 116 min 48 s, system 55 s) on 8 cores, within the 30 minutes that the project aims at (design review, R44). The last CI run, on 8422810 (the same circuits, benches and figures, with the netlist reader shared), ended with 414 tests passed and gave the same `values.csv` in every configuration; it took 24 min 47 s of wall time and 131 min 2 s of processor time (user 130 min 0 s, system 1 min 2 s). The targets' rows took longest (1109 s), since the dip bench now steps through the detector's trip with a tighter truncation-error tolerance (49 % more time points than at 98b8cfd). The same circuits, run by `signoff run` outside CI before the run, gave the same `values.csv` in every configuration. Its configurations write their figures to `build/signoff/NAME/spec/values.csv`. In every bench the core is simulated as drawn and extracted (capacitance only), and the bias block, the VG reference and the injector from their schematics. Slow is ss, 1.08 V, wcs passives; fast is ff, 1.32 V, bcs passives. Rows judged at -20 and 85 C give the value nearer the limit, or the span where the row has two limits. Every bench but `selftest` runs with the trim at its nominal code 1000.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Transimpedance at 100 kHz | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.45 to 5.50 | 4.45 to 4.53 | `ac` |
| Closed-loop -3 dB bandwidth | at least 3 MHz | 4.39 | 3.66 | 5.20 | `ac` |
| Output noise, 1 kHz to 20 MHz | at most 0.6 mV rms | 0.387 | 0.372 | 0.394 | `noise` |
| Phase margin, detector and 10 nH | at least 50 deg | 75.3 | 73.7 | 77.1 | `loop` |
| Bulk-source forward bias, ramp, release and 0.4 V pulse | at most 0.25 V | 0.122 | 0.141 | 0.103 | `pulse` |
| Forward bias under mismatch, 10 samples | at most 0.25 V | 0.0178 | | | `offset` |
| Baseline within 5 mV after pd release | at most 2.0 us | 1.31 | 1.89 | 1.24 | `wake` |
| Baseline within 5 mV from a 1 us ramp | at most 4.0 us | 2.31 | 2.72 | 2.58 | `ramp` |
| Bias current within 10 % from the ramp | at most 2.0 us | 1.50 | 1.89 | 1.80 | `ramp` |
| Supply current in power-down, 85 C | at most 2 uA | 0.180 | 0.053 | 0.604 | `pd` |
| Active power | at most 1.5 mW | 1.405 | | | `power` |
| 100-cell burst, integral over charge, 27 C | 4.0 to 6.0 kOhm | 4.99 | | | `burst` |
| 100-cell burst, integral over charge | 4.0 to 6.0 kOhm | 4.96 to 5.03 | 5.46 to 5.53 | 4.45 to 4.53 | `burst` |
| Self-test, worst of eight pulses in either deck (trimmed) | at most 10 % | 0.102 | 1.64 | 2.33 | `selftest` |
| Untrimmed offset sigma, 20 samples (stretch) | at most 5 mV | 4.13 | | | `offset` |
| Model peak against transistors, 100-cell burst | at most 5 % | 0.350 | 0.109 | 0.669 | `model` |
| Pulse-integral nonlinearity up to 0.4 V, model (stretch) | at most 1 % | 0.027 | 0.012 | 0.058 | `model` |
| Sequencer bench failures, Icarus | 0 | 0 | | | `logic` |
| Sequencer outputs unknown after reset, Icarus | 0 | 0 | | | `logic` |
| Worst setup slack, slow and fast Liberty, 5 % derate | at least 0 ns | 58.2 | | | `flow` |
| Worst hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.117 | | | `flow` |
| Routing and DRC violations after the flow | 0 | 0 | | | `flow` |

The untrimmed offset's sigma over 20 samples is 4.13 mV. A sigma from 20 samples has a standard error of about 16 %, so this run estimates a spread near the 5 mV stretch limit. The VG follower, its sink and its source, and the bias block's pbias diode and sink, are written as repeated instances, so each draws its own mismatch.

The self-test first searches the trim code as a production tester would, at 27 C with a calibrated current through 100 kOhm, and then runs test mode at the corner's own temperature twice, once entered with the supply up (`bench/selftest.sp`) and once with `test` high through a 1 us supply ramp from 0 V (`bench/selftest_ramp.sp`). The row takes the worst pulse of both. It chose code 1000 at tt, 1010 at slow and 0101 at fast, so every corner keeps spare steps at both ends. The prediction that each pulse is judged against averages the injected current over its own time grid; read at points, as before 467b5c5, it moved the row by up to 2 % with the simulator's step limit (design review, R41). With the trim held at 1000 the row reads 9.39 % at slow and 9.25 % at fast (`make selftest-nominal` on 467b5c5, before the output stage's foot switch, extracted core).

The crossings that the locked corners pair the other way are rows of `signoff/crossings.toml`, with the specification's limits, the drawn core and the project's own targets. In the same run they gave:

| Row | Limit | ss, bcs, 1.08 V, -20 C | ff, bcs, 1.08 V, 85 C | ff, wcs, 1.32 V, 85 C |
|---|---|---|---|---|
| Transimpedance at 100 kHz | 4.0 to 6.0 kOhm | 4.45 | 4.51 | 5.53 |
| Bandwidth | at least 3 MHz | 5.04 | 5.09 | 3.81 |
| Phase margin | at least 50 deg | 73.4 | 77.3 | 78.5 |
| Forward bias | at most 0.25 V | 0.141 | 0.026 | 0.032 |
| Wake-up from pd | at most 2.0 us | 1.39 | 1.06 | 1.60 |
| Baseline 2 us after a 30 ns pd pulse in the start phase | at most 2.0 us | 1.36 | 1.12 | 1.75 |
| Same after a 100 ns pd pulse while running | at most 2.0 us | 1.40 | 1.26 | 1.83 |
| `hold` high under 20 mV of 10 MHz ripple and a 0.4 V pulse | 0 us | 0 | 0 | 0 |
| Bias off its final value when the VG bypass ends | at most 0.3 % | 0.031 | 0.011 | 0.008 |
| Least supply rejection, 100 Hz to 20 MHz | at least 29 dB | 30.7 | 31.2 | 30.6 |
| Bias amplifier's phase margin | at least 60 deg | 74.4 | 76.9 | 87.4 |
| Power-down current at 85 C, target | at most 1.0 uA | 0.053 | 0.555 | 0.604 |
| `hold`'s fall after release, target | at most 1.0 us | 0.80 | 0.55 | 0.86 |
| Largest voltage on a bias-block gate oxide, held 10 ns, release and entry | at most 1.65 V | 1.35 | 1.23 | 1.48 |
| Bias start-up from a ramp, target | at most 1.6 us | 1.63 (missed) | 1.29 | 2.06 (missed) |
| Bias within 10 % of final after release, target | at most 0.8 us | 0.82 (missed) | 0.30 | 0.64 |
| Loop current's peak over final after release, target | at most 1.3 | 2.75 (missed) | 2.95 (missed) | 5.88 (missed) |
| Loop current's worst distance from final after `settle`, target | at most 5 % | 102 (missed) | 6.0 (missed) | 27.7 (missed) |

The loop keeps 73.7 degrees at the locked slow corner, against the design target of 60 that holds the slow-bcs crossing above 50. `signoff/wadtia_core.toml` holds the drawn core alone: zero DRC errors, an LVS match, and 4.45 to 5.50 kOhm of transimpedance at 100 kHz over the three corners at -20 and 85 C.

A 100-cell burst (5 pC) gives a pulse of -0.294 V at tt with the extracted core (plot below, made by `make burst` on 5700509, which runs `signoff sim signoff/wadtia.toml burst --corner tt`).

![100-cell burst at the typical corner](doc/plots/burst_tt.png)

The core as drawn by `layout/wadtia_core.tcl` covers 32,727 um^2 (about 181 x 181 um), with 1.12 pF of extracted wiring capacitance, the sum of the capacitors in the extracted netlist of the CI run (picture made by `make layout-plot`):

![Core layout](doc/plots/wadtia_core_layout.png)

## Sign-off

The project needs the `signoff` command installed on the machine (`signoff help`). Only a run that ends in SIGNOFF PASS is signed off. CI runs it on every configuration in `signoff/`, side by side. The channel's configuration holds the self-test, the longest bench, so it starts first with half of the cores, and the others share the rest. Each verdict and log is printed as soon as its run ends. Every run's ngspice log is then read for an operating point that fell back to a transient one (`python3 -m wadtia.oplog`), which fails CI, and the run ends by printing its wall time beside its processor time (user and system), since processor time compares across machines:

| Configuration | Kind | Judges | CI run of 847ea59 |
|---|---|---|---|
| `signoff/wadtia.toml` | models | every row of the specification at tt, slow and fast, with the locked limits in `signoff/wadtia.limits.toml`; the core is simulated as extracted from its layout | SIGNOFF PASS, 20 of 20 rows and 3 of 3 faults |
| `signoff/wadtia_core.toml` | analog | the drawn core alone: DRC, LVS and its transimpedance on the extracted netlist, with the locked limits in `signoff/wadtia_core.limits.toml` | SIGNOFF PASS |
| `signoff/crossings.toml` | models | the project's own rows at the crossings of transistor and passive corners, with the specification's limits and the project's targets | SIGNOFF OPEN, 19 of 25 rows, the six misses listed |
| `signoff/targets.toml` | models | the project's own targets: supply rejection, the start-up order, the loop current's excursion and the glitches, recovery from supply dips, the pad cell on `in`, the pulse's depth, the bias amplifier's margin, the voltage across the bias block's gate oxides and the margins kept for drawing the other blocks | SIGNOFF OPEN, 26 of 34 rows, the eight misses listed, and 3 of 3 faults |

`signoff/pending`, which CI prints, lists what is still open: the three blocks not yet drawn, and the start-up targets that the bias block still misses (the loop current's peak and band, the bias within 10 % and `hold`'s fall after release, the wake-up and the bias start-up). Note that signoff's own table marks every row "met on the schematic", although the core in every run is the netlist that Magic extracted from the layout (`build/signoff/wadtia/netlists/wadtia_core.spice`), and the run's notes name only the other three blocks as schematic.

Each configuration carries planted faults (`tests/faults/`), patches that signoff applies to a copy of the project and that a check must catch: a VG reference without its `vref` park (caught by the power-down current row), a hold timer capacitor typed 62 um square instead of 26 um (caught by the wake-up row, 4.08 us at slow and -20 C in a `signoff sim` run of the wake bench on a patched copy), a layout with one n-well over the whole input pair (caught by LVS), a sequencer whose `ready` passes only one flop (caught by the sequencer's bench), the supply-dip detector's slow copy without its bypass (caught by the `start_order` row of the short start bench: `hold` stays high for 2.47 to 2.50 us of the 2.5 us from release to the next entry, against 2.0 us, in `signoff sim` runs on a patched copy; aimed at the wake-up row, two of its six patched runs stopped with "timestep too small", which signoff counts as no catch) the detector's restart left off the start sequence (caught by the `dip_restart` row: `hold` stays low after a dip to 0.8 or 0.9 V at fast in `signoff sim` runs of the dip bench on a patched copy) and the restart pulse's lag resistor and capacitor swapped, which couples the node below vss again (caught by the `bias_gate_stress` row of the start bench, 2.08 to 2.52 V against 1.65 V in the fault run of the targets).

The third revision orders the start-up; the figures in this paragraph come from the CI run of 847ea59, extracted core and other blocks schematic. The bias block's amplifier is damped (72.5 degrees or more in its own loop), the `hold` timer starts only when the hand-over has ended, and the VG reference ends its filter bypass on a timer of its own, with the bias within 0.031 % of final at every corner and crossing. The wake, ramp, dip and glitch benches run 20 us past their event, and their posts refuse a final value that still moves by more than 0.5 mV over the last 5 us. A two-sided detector compares the loop current with a copy of itself filtered over about 2 us. When the live copy falls below 80 % or rises above 125 % of the slow one, it restarts the start sequence, so the `hold` timer and the VG reference's bypass run again. After a 1 us dip to 0.6, 0.8 or 0.9 V the baseline is within 5 mV 1.42 to 1.91 us after the supply returns, and neither a 50 mV supply step, 20 mV of 10 MHz ripple nor a 0.4 V pulse restarts it.

The start-up still has two weaknesses, and the rows that measure them are open in `signoff/pending`. The kick carries the loop current (`xmn1`) to 2.5 to 8.7 times its final value, against the project's 1.3, and the hand-over from the start phase to the amplifier bumps it again, so it is still 6 to 107 % off its final value when `settle` rises. The bump sets the wake-up at slow and -20 C at 1.89 us against the 1.6 us target, and at ff with wcs passives, 1.32 V and 85 C it dips the loop current to a third, so the bias start-up from a ramp takes 2.06 us there, beyond the 2.0 us that the specification sets at the locked corners, where it is met (1.89 us worst). A hand-over that moves no charge into `ploop` was built and met the wake-up and bias start-up targets everywhere, but with the kick unchanged it lost the recovery from deep dips and restarted normal wake-ups, so it was not landed, and no bounded kick kept the wake-up under 1.6 us. Both are described in the design failures (`doc/failures.md`). In power-down the output NMOS now stands on a foot switch as wide as itself, which cut the power-down current at fast and 85 C from 1.81 to 0.604 uA, against the project's 1.0 uA target, at a drop of 2.7 mV while running.

It also needs ngspice 45 with XSPICE, Icarus Verilog (for the sequencer's testbenches), Verilator (for the sequencer under d_cosim), Yosys, OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME` (for the sequencer's flow), Magic, Netgen and KLayout (for the layout and its checks) and the IHP SG13G2 PDK in `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are installed into `build/venv` by the Makefile.

## Use

Two commands do all the set-up on a fresh machine:

```
make burst    # main job: a 100-cell burst at the typical corner, and doc/plots/burst_tt.png
make test     # the tests
```

| Target | Does |
|---|---|
| `make layout` | the core's GDS from `layout/wadtia_core.tcl` into `build/layout/` (part of `make all`) |
| `make layout-plot` | `doc/plots/wadtia_core_layout.png` |
| `make signoff` | `signoff run` on every configuration, one after another, then every run's log for an operating point that fell back to a transient one (`.ci/run` runs them side by side) |
| `make crossings` | `signoff run signoff/crossings.toml` alone |
| `make flow` | the sequencer through the OpenROAD flow into `build/flow`, with its slack and violations |
| `make selftest-nominal` | the self-test at slow and fast with the trim held at 1000, to record the error that the trim search removes |
| `make curves` | the datasheet's curves at tt, slow and fast (extracted core) into `doc/plots/`, about 9 minutes on 2 cores |
| `make noise-split` | the output noise by block and by device at fast and 85 C, into `build/noise_split/table.md` |
| `make spectrum` | the model bench at tt, then a Cs-137 spectrum through the model into `doc/plots/spectrum.png` |

While working on one block, run one bench at one corner, for example `signoff sim signoff/wadtia.toml loop --corner slow`.

## Blocks

| Block | File | Function |
|---|---|---|
| `wadtia_bias` | `ip/wadtia_bias.spice` | regulated beta multiplier with a kick, a start phase, a damped hand-over to its amplifier and power-down; 10 uA units on `nbias` and `pbias`, the loop gate `ploop`; `hold` high from 0 V and after each release until a timer started at the end of the hand-over has run, and while `pd` is high; a supply-dip detector that restarts the start sequence when the loop current leaves 80 to 125 % of a slow copy of itself |
| `wadtia_vgref` | `ip/wadtia_vgref.spice` | VG from a cascoded copy of the loop current in rppd and a PMOS follower, with filters bypassed on a timer of its own after `hold` falls; parked at vdd while `hold` |
| `wadtia_core` | `ip/wadtia_core.spice` | bulk-driven OTA, replica gate bias, Miller compensation, trimmed Rf, Cf; parked while `hold`, with the output NMOS's foot switch open |
| `wadtia_inject` | `ip/wadtia_inject.spice` | 1 pF cap_cmim stepped from `vtest` by `inj`, reset to vss |
| `wadtia_seq` | `rtl/wadtia_seq.sv` | test sequencer at 10 MHz |
| `wadtia_top` | `ip/wadtia_top.spice` | the whole channel for the benches (not a cell); brings out `hold` |

While `hold` is high, `out`, `in` and VG are parked at vdd, the pair's gates at vss and the tail's gate at vdd, so the pair's n-wells stay above its common source through a supply ramp and a power-down release.

| Core port | Direction | Function |
|---|---|---|
| `in` | input | SiPM anode, bulk of M1 |
| `out` | output | pulse output, baseline at VG |
| `fb` | input | feedback network, joined to `out` at the top level |
| `vg` | input | virtual ground, bulk of M2 and replica source |
| `nbias`, `pbias` | input | bias gate voltages |
| `trim[3:0]` | input | Rf trim, 1000 is nominal; each step is about 3.4 % of conductance, and a higher code lowers Rf |
| `hold` | input | park, active high |

## Model

`wadtia/model.py` is a pulse model of the channel, for records too long for CI such as spectra. It takes its parameters from block simulations at one corner, which the `model` bench (`python3 -m wadtia.modelbench`) runs and fits every time:

| Parameter | Taken from |
|---|---|
| gain and closed-loop poles | five poles fitted to the transimpedance of `bench/ac.sp` (detector on the input) up to 50 MHz |
| large-signal transfer | `bench/model_dc.sp`, output against a DC input current from -30 to 120 uA |
| output noise density | `bench/noise.sp`, 500 Hz to 40 MHz |
| wake-up time | `bench/wake.sp`, baseline within 5 mV after power-down release |

A fired cell's 50 fC reaches the input in two parts. The share Cq / (Cd + Cq) (10 %) arrives at once, and the rest follows with the micro-cell recovery tau_slow = Rq (Cd + Cq) = 12 ns, with the detector values of `bench/sipm.spice`. The model passes this current through the fitted poles in closed form, maps the result through the DC transfer and adds Gaussian noise shaped by the output density, with fixed seeds. The bench then simulates the same 100-cell burst on the transistors (`bench/model_burst.sp`) and prints the model's peak error against it, which is the `model_agreement` row. The `inl` stretch row is the worst deviation of the model's pulse integrals (16 bursts up to a 0.4 V peak) from their least-squares line through zero, over the integral at full scale. Note that the large-signal transfer is static, so the nonlinearity leaves out anything that only a fast pulse shows. The integral of the 100-cell burst, model against transistors, bounds that at one size.

The figures below come from the `model` bench of the CI run of 847ea59, with the core extracted. Each corner runs at its own temperature (27, -20 and 85 C).

| Figure | Limit | tt | slow | fast |
|---|---|---|---|---|
| Model peak against transistors, 100-cell burst | at most 5 % | 0.35 % | 0.11 % | 0.67 % |
| Pulse-integral nonlinearity up to 0.4 V (stretch) | at most 1 % | 0.027 % | 0.012 % | 0.058 % |
| Model peak, 100-cell burst | | -0.2945 V | -0.2761 V | -0.3124 V |
| Transistor peak, same burst | | -0.2934 V | -0.2758 V | -0.3104 V |
| Model integral against transistors, same burst | | 0.010 % | 0.041 % | 0.013 % |
| Cells for a 0.4 V peak | | 135.9 | 144.9 | 128.2 |
| DC gain | | 4.984 kOhm | 5.446 kOhm | 4.525 kOhm |
| Dominant pole pair | | 4.02 MHz, Q 0.74 | 3.42 MHz, Q 0.75 | 4.75 MHz, Q 0.73 |
| Output noise, 1 kHz to 20 MHz | | 0.367 mV | 0.334 mV | 0.394 mV |
| Wake-up time | | 1.29 us | 1.89 us | 1.24 us |

`make spectrum` runs the bench at tt and sends a Cs-137 line through the model. The scintillator is CHC (Cs2HfCl6), with 3600 photons for a 662 keV gamma as given in "A Bulk Driven Transimpedance CMOS Amplifier for SiPM Based Detection", section 4.3, and a photon detection efficiency of 0.6 as in "Multimodal simulation of large area silicon photomultipliers for time resolution optimization", section 1. No cited reference gives the decay time of CHC, so 4.4 us is assumed, as are full light collection and the counting pattern (1000 events a second, 100 intervals of 100 ms after power-up). Each event's photoelectrons are drawn from a Poisson distribution, and the pulse integral is taken over 35 us from a baseline before the light. The line's FWHM comes out at 5.17 % of its position (`make spectrum` on 9f781ee, extracted core at tt): 5.07 % from the statistics of 2160 photoelectrons and about 1.0 % from the output noise in the long integral. The model leaves out the Compton continuum, cross-talk, after-pulses and gain spread of the SiPM, saturation of its 2500 cells and pile-up.

![Cs-137 line through the model at tt](doc/plots/spectrum.png)

## Sequencer

`wadtia_seq` runs test mode from the tester's 10 MHz clock. With `test` low, `pd` follows `pd_in` without the clock and every register is held clear. Once `test` has passed its two-flop synchroniser, the sequencer releases `pd` and waits for `ready`, which is `hold` inverted by a kit inverter and passed through a second two-flop synchroniser. It then counts 25 cycles and fires eight injections 1 us apart, each 500 ns high, and sets `done` with the last falling edge. The first injection comes 26 to 27 clock periods after `ready` rises. Whenever the synchronised `ready` is low the sequence goes back to its start, so a `test` asserted before the supply is up still waits for a settled baseline, and a drop of `ready` repeats the whole run.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | tester clock, 10 MHz |
| `rst_n` | input | reset, active low, asynchronous |
| `pd_in` | input | power-down request outside test mode |
| `test` | input | test mode, asynchronous |
| `ready` | input | analog side ready (`hold` inverted), asynchronous |
| `pd` | output | power-down of the channel |
| `inj` | output | injection pulse |
| `done` | output | set after the eighth pulse, cleared when `test` falls |

The `logic` bench (`python3 -m wadtia.logic`) runs two Icarus testbenches. `rtl/wadtia_seq_tb.sv` compares the sequencer every half cycle with the behavioural model in `rtl/wadtia_seq_model.sv` through a normal run, the clock stopped in test mode before `test` falls, a synchroniser flop set with `test` low, `test` asserted with `ready` low (a supply that is not up), `test` during reset, `test` dropped during the injections, drops and glitches of `ready`, and 20,000 cycles of seeded random inputs and clock stops. `rtl/wadtia_seq_reset_tb.sv` counts unknown outputs from power-up through a test run for three parts: one reset, one with `test` low and no reset, and one with `test` high and no reset while `ready` is low. In the CI run of 9f781ee it gave 0 failures in 43,646 checks and 0 unknown outputs.

In ngspice the self-test runs the sequencer through Verilator in d_cosim. `rtl/wadtia_seq_cosim.sv` gives it one input vector and one output vector, because `vlnggen` orders the ports its own way, and `make all` builds `build/rtl/wadtia_seq_cosim.so`.

The `flow` bench (`python3 -m wadtia.flow`, or `make flow`) takes the sequencer through the stock OpenROAD flow on sg13g2_stdcell with `flow/run.sh` and `flow/config.mk`, repairing at the slow and fast Liberty corners together, and then times the routed result in OpenROAD with parasitics extracted again and a 5 % derate (`flow/report.tcl`). In the CI run of 9f781ee it gave a worst setup slack of 58.2 ns (slow), a worst hold slack of 0.117 ns (fast), and no routing DRC or antenna violations.

## Repository

| Folder | Holds |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `wadtia_top` |
| `rtl/` | the sequencer, its d_cosim wrapper, its model and its testbenches |
| `bench/` | ngspice decks, one a bench, the `sipm` detector model and the d_cosim wrapper |
| `layout/` | the Magic Tcl script that draws the core |
| `flow/` | the OpenROAD flow configuration, constraints and report script of the sequencer |
| `wadtia/` | Python: raw-file reader, measurements, bench post-processing, the model and its bench, the self-test, logic and flow commands, plots |
| `signoff/` | the configurations, the limits copies and `pending` |
| `doc/` | datasheet, design review, failures, plots |
| `tests/` | pytest tests, `cases/` and `faults/` |

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way, with their fixes, are in `doc/failures.md`.
