# Legwake

Legwake is a 1.2 V, 20 mA low-dropout regulator IP on IHP SG13G2, built from sg13_hv devices
only. It runs from a 2.7 to 3.6 V rail over -40 to 125 C and wakes from shutdown to within 2%
in under 150 us, so that a sensor node can power its logic domain only while it samples. It
regulates to the 1.2 V VREF that the chip supplies, with an off-chip 1 uF capacitor (ESR 10 mohm
to 0.5 ohm) that sets the dominant pole. No Miller capacitor is needed, because the error
amplifier's gain is held near 34 dB and every other pole sits above the loop's crossing. This
follows the output-pole compensation of Guruprasad and Shama, "Area Efficient, Low Quiescent
Current and Low Dropout Voltage Regulator Using 180nm CMOS Technology", section 2.

This is release 0.1: every block is a first-cut schematic and every figure below comes from the
schematic with estimated wire loads. Layouts come in release 0.2, the timed model and the wake-up
sequencer in release 0.3.

```
 EN (VDDL) --> legwake_switch --> en_hv, en_hv_b to every block; pull-ups on ea_out and gate
                                                                                VDD
 VREF --> legwake_ea ---------> ea_out --> legwake_buffer --> gate --> legwake_pass --> VOUT --> 1 uF + ESR
          (soft start, vref_ss)                                       (PMOS, rhigh bleed)
 SENSE -> legwake_ea (non-inverting input) <-------------------------------------------+ (tied at the capacitor)
 SENSE, VREF, vref_ss --> legwake_pg --> PG (VDDL)
 legwake_bias --> ib_ea, ib_pg (sourced), ib_buf (sunk)
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | input rail |
| VSS | ground | 0 V | |
| VDDL | supply | 1.08 to 1.32 V | always-on logic supply of EN and PG |
| VREF | input | 1.2 V | reference, fed through 1 kohm on the benches |
| EN | input | 0 or VDDL | high to run; a floating EN or a lost VDDL reads as shutdown |
| VOUT | output | 1.2 V | pass-device drain |
| SENSE | input | VOUT | feedback, tied to VOUT at the capacitor |
| PG | output | 0 or VDDL | high while SENSE is in regulation (rises at 1.104 V, falls at 1.02 V) |

## Results

Every row of the specification, with its limit and its figure at the typical corner. A row
that the specification holds at one other corner shows the figure there. All figures come from
the schematic, in the sign-off run of the CI job described below the table; the other corners'
figures are in that run's `build/signoff/legwake/spec/table.md` and in the datasheet.

| Row | Limit | Typical | Source | CI run |
|---|---|---|---|---|
| output_low (30 samples, mean less 3 sigma) | at least 1.164 V | 1.177 V | schematic | CI of 2026-12-25 |
| output_high (30 samples, mean plus 3 sigma) | at most 1.236 V | 1.212 V | schematic | CI of 2026-12-25 |
| drive_margin (slow, 125 C, 2.7 V only) | at least 300 mV | 318 mV at slow, 125 C, 2.7 V | schematic | CI of 2026-12-25 |
| phase_margin (0 to 20 mA, 10 mohm and 0.5 ohm) | at least 45 deg | 62.1 deg (20 mA, 0.5 ohm) | schematic | CI of 2026-12-25 |
| undershoot (1 to 20 mA, 1 us edge) | at most 100 mV | 7.3 mV | schematic | CI of 2026-12-25 |
| wake_time (1 mA) | at most 150 us | 67.5 us | schematic | CI of 2026-12-25 |
| wake_overshoot (1 mA) | at most 5 % | 0.00 % | schematic | CI of 2026-12-25 |
| quiescent (no load) | at most 100 uA | 60.9 uA | schematic | CI of 2026-12-25 |
| shutdown_current (fast_hot only) | at most 2 uA | 0.38 uA at fast_hot | schematic | CI of 2026-12-25 |
| psrr (stretch, 100 kHz, 20 mA) | at least 30 dB | 58.0 dB | schematic | CI of 2026-12-25 |
| quiescent_stretch (stretch) | at most 50 uA | 60.9 uA, missed | schematic | CI of 2026-12-25 |
| function_typical | 0 failed checks | 0 | schematic | CI of 2026-12-25 |
| function (every corner) | 0 failed checks | 0 | schematic | CI of 2026-12-25 |
| bias_startup | at least 1 uA | 2.97 uA | schematic | CI of 2026-12-25 |
| model_agreement | at most 10 % | not built (release 0.3) | | none |
| sequencer_bench, sequencer_reset | 0 | not built (release 0.3) | | none |
| flow_setup, flow_hold, flow_routing | slack 0 ns or more, 0 violations | not built (release 0.3) | | none |

The project adds three rows of its own, from the design review:

| Row | Limit | Figure | Source | CI run |
|---|---|---|---|---|
| switch_crossing (slow_cold, VDD 3.6 V) | at most 100 ns | 20.6 ns | schematic | CI of 2026-12-25 |
| pg_fall_offset (30 samples, mean and 3 sigma) | 1.005 to 1.035 V | 1.011 to 1.027 V | schematic | CI of 2026-12-25 |
| pg_rise_offset (30 samples, mean and 3 sigma) | 1.089 to 1.119 V | 1.095 to 1.112 V | schematic | CI of 2026-12-25 |

CI run: `.ci/run` on a clean clone of this tree, 2026-12-25, verdict SIGNOFF OPEN (everything
that fails is on the pending list). The worst corners of the binding rows in that run were
output_low 1.173 V (slow_cold), output_high 1.224 V (fast_hot), phase margin 62.1 deg (typical,
20 mA, 0.5 ohm), wake-up 107.4 us (slow_cold) and PSRR 48.5 dB (slow_cold).

Open items are listed in `signoff/pending`, which CI prints. The quiescent stretch row is missed
by design: the 30 uA follower and 12 uA tail that hold the phase margin at 0.5 ohm cost about
9 uA over its 50 uA.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every
row above over the three corners of the specification and prints a verdict on its last line.
Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending
list, and this release stands there.

The main job is

    make signoff

and the tests (the measurement library's own tests, then `signoff run` whole on every
configuration in `signoff/`) are

    make test

Other targets: `make netlist` (xschem netlists of the six cells), `make schematic` (types the
schematics out from `cells/src`), `make benches` (types out the stress bench), `make characterise`
(pass device per um), `make datasheet` (figures of the benches that no row uses) and `make plots`
(the datasheet's plots, from the last sign-off run). They need ngspice, xschem, the IHP SG13G2
kit under `PDK_ROOT`, tclsh, and gnuplot for the plots. `.ci/run` installs what a clean machine
lacks and ends with a line `N passed, N failed`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | the six leaf cells as xschem schematics and symbols, typed out by `scripts/schematic.tcl` from the device tables in `cells/src/` |
| top/ | `legwake.spice`, the hand-written top level with the estimated wire loads |
| benches/ | the plain ngspice benches, one a file; `blocks/` holds the block benches |
| scripts/ | netlisting, characterisation, the measurement library `measure.tcl`, plots |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the pending list |
| tests/ | tests of the measurement library, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, datasheet, design review, design failures and plots |
