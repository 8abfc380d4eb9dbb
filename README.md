# wadtia

wadtia is a 5 kOhm transimpedance front end for a silicon photomultiplier (SiPM), delivered as hard IP on IHP SG13G2. It runs from the 1.2 V core supply (1.08 to 1.32 V, -20 to 85 C) of a battery-powered gamma-spectroscopy sensor, which powers the channel only while it counts, so it has a power-down pin and a test mode that the production tester drives.

The amplifier is a two-stage Miller OTA whose input pair is sg13_lv PMOS driven at their n-well bulks. The pair's gates sit at the gate voltage of a replica PMOS whose source and bulk are on the virtual ground VG, so the pair's common source lands on VG at every corner and the bulk-source junctions stay within a few tens of mV of zero bias. Feedback is a 5 kOhm rppd resistor with a 3-bit trim in parallel with a 7 pF cap_cmim. SiPM current flows into the input, so pulses go negative from a baseline at VG (about 0.70 V).

```
 pd --[ wadtia_bias ]--nbias, pbias--+-----------------------------+
                                     |                             |
                          [ wadtia_vgref ]--vg--+     trim[2:0] ---+
                                                |                  |
 SiPM, 2500 cells                      bulk M2, replica            |
 50 pF --LLLL 10 nH-- in --+--------- bulk M1 [ wadtia_core ]------+-- out (2 pF)
                           +---- Rf 5k || Cf 7p ---- fb -----------+
 vtest --[ wadtia_inject: TG + 1 pF ]--+
            inj |
 clk rst_n test pd_in --[ wadtia_seq ]-- pd, inj, done
```

## Results

Every figure below is from the schematic (no layout has been drawn yet). They were made by one whole `signoff run signoff/wadtia.toml` on a clean clone on 2026-12-21, which writes them to `build/signoff/wadtia/spec/values.csv`, with the benches in `bench/`. Slow is ss, 1.08 V, wcs passives; fast is ff, 1.32 V, bcs passives. Rows judged at -20 and 85 C give the value nearer the limit. The burst's tt figure is at 27 C. The trim is at mid-scale (`trim[2:0]` = 100).

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Transimpedance at 100 kHz | 4.0 to 6.0 kOhm | 4.93 | 5.48 | 4.42 | `ac` |
| Closed-loop -3 dB bandwidth | at least 3 MHz | 4.43 | 3.68 | 5.33 | `ac` |
| Output noise, 1 kHz to 20 MHz | at most 0.6 mV rms | 0.435 | 0.415 | 0.452 | `noise` |
| Phase margin, detector and 10 nH | at least 50 deg | 74.0 | 71.6 | 76.3 | `loop` |
| Bulk-source forward bias, 0.4 V pulse | at most 0.25 V | 0.028 | 0.033 | 0.025 | `pulse` |
| Baseline within 5 mV after pd release | at most 2.0 us | 0.77 | 0.78 | 0.68 | `wake` |
| Baseline within 5 mV from a 1 us ramp | at most 4.0 us | 1.63 | 2.12 | 1.40 | `ramp` |
| Bias current within 10 % from the ramp | at most 2.0 us | 1.09 | 1.35 | 0.96 | `ramp` |
| Supply current in power-down, 85 C | at most 2 uA | 0.46 | 0.13 | 1.46 | `pd` |
| Active power | at most 1.5 mW | 1.27 | | | `power` |
| 100-cell burst, integral over charge | 4.0 to 6.0 kOhm | 4.94 | 5.53 | 4.42 | `burst` |
| Self-test, worst of eight pulses | at most 10 % | 2.75 | 10.09 (unmet) | 8.26 | `selftest` |
| Untrimmed offset sigma, 20 samples (stretch) | at most 5 mV | 3.52 | | | `offset` |
| Forward bias under mismatch, 10 samples | at most 0.25 V | 0.015 | | | `offset` |

A 100-cell burst (5 pC) gives a -0.293 V pulse at tt on the schematic (plot below, made by `make burst`, which runs `signoff sim signoff/wadtia.toml burst --corner tt`). The self-test misses at slow because Rf is 9 % high there and the trim search that sets `trim[2:0]` at 27 C is not built yet. The model rows, the sequencer's own bench and its OpenROAD flow, the layout, the planted faults and the datasheet are not built yet either. All of them are listed in `signoff/pending`, which CI prints.

![100-cell burst at the typical corner](doc/plots/burst_tt.png)

## Sign-off

The project needs the `signoff` command installed on the machine (`signoff help`). It runs every bench at the corners and holds each figure to the specification's limits in `signoff/wadtia.limits.toml`, a copy of the locked file. Only a run that ends in SIGNOFF PASS is signed off. Today `signoff run signoff/wadtia.toml` ends in SIGNOFF OPEN, because the rows and parts in `signoff/pending` are still open.

It also needs ngspice 45 with XSPICE, Icarus Verilog (for the sequencer under d_cosim) and the IHP SG13G2 PDK in `$PDK_ROOT`. Python packages (numpy, scipy, matplotlib, pytest) are installed into `build/venv` by the Makefile.

## Use

Two commands do all the set-up on a fresh machine:

```
make burst    # main job: a 100-cell burst at the typical corner, and doc/plots/burst_tt.png
make test     # the tests
```

`make signoff` runs the whole sign-off, as CI does (`.ci/run`). While working on one block, run one bench at one corner, for example `signoff sim signoff/wadtia.toml loop --corner slow`.

## Blocks

| Block | File | Function |
|---|---|---|
| `wadtia_bias` | `ip/wadtia_bias.spice` | beta multiplier with start-up and power-down; 10 uA units on `nbias` and `pbias` |
| `wadtia_vgref` | `ip/wadtia_vgref.spice` | VG from a reference current in rppd and a PMOS follower, with filters bypassed at wake-up |
| `wadtia_core` | `ip/wadtia_core.spice` | bulk-driven OTA, replica gate bias, Miller compensation, trimmed Rf, Cf, power-down parking |
| `wadtia_inject` | `ip/wadtia_inject.spice` | 1 pF cap_cmim stepped from `vtest` by `inj`, reset to vss |
| `wadtia_seq` | `rtl/wadtia_seq.sv` | test sequencer at 10 MHz |
| `wadtia_top` | `ip/wadtia_top.spice` | the whole channel for the benches (not a cell) |

| Core port | Direction | Function |
|---|---|---|
| `in` | input | SiPM anode, bulk of M1 |
| `out` | output | pulse output, baseline at VG |
| `fb` | input | feedback network, joined to `out` at the top level |
| `vg` | input | virtual ground, bulk of M2 and replica source |
| `nbias`, `pbias` | input | bias gate voltages |
| `trim[2:0]` | input | Rf trim, 100 is mid-scale; each bit adds about 3.4 % of conductance |
| `pd` | input | power-down, active high |

## Repository

| Folder | Holds |
|---|---|
| `ip/` | one SPICE subcircuit a block, and `wadtia_top` |
| `rtl/` | the sequencer |
| `bench/` | ngspice decks, one a bench, the `sipm` detector model and the d_cosim wrapper |
| `wadtia/` | Python: raw-file reader, measurements, bench post-processing, self-test command, plots |
| `signoff/` | the configuration, the limits copy and `pending` |
| `doc/` | design review, failures, plots |
| `tests/` | pytest tests and `cases/` |

The design review of the plan is in `doc/design_review.rst`, and the design failures met on the way, with their fixes, are in `doc/failures.md`.
