# Design failures

Each failure met while building wadtia, with its cause and its fix.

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
