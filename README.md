# Legwake

Legwake is a 1.2 V, 20 mA low-dropout regulator IP on IHP SG13G2, built from sg13_hv devices
only. It runs from a 2.7 to 3.6 V rail over -40 to 125 C and wakes from shutdown to within 2%
in under 150 us, so that a sensor node can power its logic domain only while it samples. It
regulates to the 1.2 V VREF that the chip supplies, with an off-chip 1 uF capacitor (ESR 10 mohm
to 0.5 ohm) that sets the dominant pole. No Miller capacitor is needed, because the error
amplifier's gain is held near 34 dB and every other pole sits above the loop's crossing. This
follows the output-pole compensation of Guruprasad and Shama, "Area Efficient, Low Quiescent
Current and Low Dropout Voltage Regulator Using 180nm CMOS Technology", section 2.

This is release 0.4, the first that is signed off: `signoff run` ends SIGNOFF PASS on the
regulator's configuration and on each of the four drawn cells'. The error amplifier, buffer, bias
and enable switch are drawn in Magic and simulated from their extracted layouts, and the pass
device and the power-good comparator stay schematics with estimated wire loads. A current limit
from a sense finger of the pass device holds a short on VOUT, a cold start and a restart to about
60 to 75 mA, through one path that its own dominant pole sets. The follower that drives the pass
gate takes a current that rises with load, so the regulator draws 49 uA at no load. A timed
SystemVerilog model of wake-up and load response takes its parameters from block simulations at
each corner, and the wake-up sequencer `legwake_seq` (SystemVerilog on sg13g2_stdcell) drives EN
in the whole-circuit bench, where its synthesised gate-level netlist runs in Icarus beside the
transistors through ngspice's d_cosim. The datasheet carries the untrimmed error budget of output
accuracy and the ground current over load.

```
 EN (VDDL) --> legwake_switch --> en_hv, en_hv_b to every block; pull-ups on ea_out and gate
                                                                                VDD
 VREF --> legwake_ea ---------> ea_out --> legwake_buffer --> gate --> legwake_pass --> VOUT --> 1 uF + ESR
          (soft start, vref_ss)     ^       (follower, limit) <-- isense (sense finger, rhigh bleed)
 SENSE -> legwake_ea (non-inverting input) <-------------------------------------------+ (tied at the capacitor)
 SENSE, VREF, vref_ss --> legwake_pg --> PG (VDDL)
 legwake_bias --> ib_ea, ib_pg (sourced), ib_buf (sunk); ib_lim from VREF over rppd (sourced)
```

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 2.7 to 3.6 V | input rail, rising from 0 within 20 us (no under-voltage lockout) |
| VSS | ground | 0 V | |
| VDDL | supply | 1.08 to 1.32 V | always-on logic supply of EN and PG |
| VREF | input | 1.2 V | reference, fed through 1 kohm on the benches |
| EN | input | 0 or VDDL | high to run; a floating EN or a lost VDDL reads as shutdown. EN must rise only once VREF is at 1.2 V. |
| VOUT | output | 1.2 V | pass-device drain |
| SENSE | input | VOUT | feedback, tied to VOUT at the capacitor |
| PG | output | 0 or VDDL | high while SENSE is in regulation (rises at 1.104 V, falls at 1.02 V), valid only while VDD is in its range and VREF is at 1.2 V; high whenever VDDL is up and VDD is absent |

## Results

Every row of the specification and of the project, with its limit, its worst figure over the
corners and its margin. The figures come from the CI run of 2026-12-25 from 22:58 UTC (`.ci/run`
on a clean clone of commit 2659eb2 with an empty HOME on 8 cores, which runs `make test` and with
it `make signoff`). In that run the four drawn cells are simulated from their extracted layouts
and the pass device and power-good comparator from their schematics, called extracted core
below. The figures at every corner are in that run's `build/signoff/legwake/spec/table.md` and in
the datasheet.

| Row | Limit | Worst figure | Margin | Where | Source |
|---|---|---|---|---|---|
| output_low (30 samples, mean less 3 sigma) | at least 1.164 V | 1.1718 V | 7.8 mV | slow_cold | extracted core |
| output_high (30 samples, mean plus 3 sigma) | at most 1.236 V | 1.2322 V | 3.8 mV | fast_hot | extracted core |
| drive_margin | at least 300 mV | 342.7 mV | 42.7 mV | slow, 125 C, 2.7 V | extracted core |
| phase_margin (0 to 20 mA, 10 mohm and 0.5 ohm) | at least 45 deg | 65.8 deg | 20.8 deg | typical, 20 mA, 10 mohm | extracted core |
| undershoot (1 to 20 mA, 1 us edge) | at most 100 mV | 10.5 mV | 89.5 mV | fast_hot | extracted core |
| wake_time (1 mA) | at most 150 us | 108.2 us | 41.8 us | slow_cold | extracted core |
| wake_overshoot (1 mA) | at most 5 % | 0.00 % | 5 % | slow_cold | extracted core |
| quiescent (no load) | at most 100 uA | 48.8 uA | 51.2 uA | typical | extracted core |
| shutdown_current | at most 2 uA | 0.60 uA | 1.40 uA | fast_hot | extracted core |
| psrr (stretch, 100 kHz, 20 mA) | at least 30 dB | 47.9 dB | 17.9 dB | slow_cold | extracted core |
| quiescent_stretch (stretch) | at most 50 uA | 48.8 uA | 1.2 uA | typical | extracted core |
| function_typical, function (the gate-level sequencer in Icarus drives EN through a kit buffer) | 0 failed checks | 0 | | every corner | extracted core |
| bias_startup | at least 1 uA | 2.25 uA | 1.25 uA | slow_cold | extracted core |
| model_agreement (model against transistors, wake-up) | at most 10 % | 0.53 % | 9.5 % | fast_hot | model, and extracted core |
| sequencer_bench, sequencer_reset | 0 | 0 and 0 | | RTL and gate level | logic in Icarus |
| flow_setup, flow_hold | slack 0 ns or more | 9.35 ns, 0.118 ns | 9.35 ns, 0.118 ns | slow and fast Liberty, 5% derate | routed sequencer |
| flow_routing | 0 violations | 0 | | | routed sequencer |

The project's own rows, from the design review:

| Row | Limit | Worst figure | Margin | Where | Source |
|---|---|---|---|---|---|
| short_current (10 us into a 0.1 ohm short) | at most 100 mA | 75.2 mA | 24.8 mA | fast_hot | extracted core |
| short_recovery (overshoot after the short) | at most 5 % | 0.02 % | 5 % | typical | extracted core |
| wake_inrush (largest 1 us mean, cold start and restart after 50 us of EN low at 20 mA) | at most 100 mA | 93.8 mA | 6.2 mA | fast_hot, cold start | extracted core |
| limit_margin (VOUT shorted, held at 0.6 V) | at least 45 deg | 81.9 deg | 36.9 deg | fast_hot | extracted core |
| limit_handover (VOUT held at 1.1, 1.15 and 1.18 V) | at least 45 deg | 82.7 deg | 37.7 deg | fast_hot, 1.1 V | extracted core |
| overload_ripple (supply peak-to-peak, VOUT clamped and resistive steps) | at most 1 mA | 0.14 mA | 0.86 mA | typical | extracted core |
| limit_low (30 samples, mean less 3 sigma) | at least 30 mA | 52.8 mA | 22.8 mA | slow, 125 C, 2.7 V | extracted core |
| limit_high (30 samples, mean plus 3 sigma) | at most 100 mA | 88.0 mA | 12.0 mA | fast, -40 C, 3.6 V | extracted core |
| stress_over_vdd (any two terminals, at 3.6 V) | at most 100 mV | 97.0 mV | 3.0 mV | slow_cold | extracted core |
| switch_crossing | at most 100 ns | 21.7 ns | 78.3 ns | slow_cold, VDD 3.6 V | extracted switch |
| pg_fall_offset (30 samples) | 1.005 to 1.035 V | 1.011 to 1.027 V | 5.8 mV | typical | schematic comparator |
| pg_rise_offset (30 samples) | 1.089 to 1.119 V | 1.096 to 1.111 V | 6.7 mV | typical | schematic comparator |
| LU.b and wide-line spacing (own script) | 0 violations | 0 | | the four GDS files | layout |
| sequence (enable pulses, restart, loss of VDDL) | 0 failed checks | 0 | | every corner | extracted core |
| idle_output (VOUT at no load after a wake) | 1.164 to 1.236 V | 1.199 to 1.218 V | 18.2 mV | every corner | extracted core |
| model_inrush (the model's cold-start inrush) | at most 100 mA | 75.0 mA | 25.0 mA | fast_hot | model |

Each drawn cell also passes the kit's DRC and LVS and one row of its block bench in a
configuration of its own (`signoff/legwake_bias.toml`, `legwake_buffer.toml`, `legwake_ea.toml`,
`legwake_switch.toml`). In that CI run all five configurations ended SIGNOFF PASS, the four
planted faults were each caught, no bench's operating point needed ngspice's transient fallback,
and `.ci/run` ended `6 passed, 0 failed` after 8 minutes 20 seconds on 8 cores. The same commit on a clean clone held to 2 cores
(`taskset -c 0,1 bash .ci/run`, from 23:11 UTC, with `make datasheet` on the other cores for its
first 7 minutes) ended the same way after 23 minutes 54 seconds. The longest single bench at one
corner is the overload bench, about 2.5 minutes, and the co-simulated system bench takes about
2 minutes a corner. After the README, datasheet and system bench's check names were brought up to
date, `.ci/run` ran once more on a clean clone of commit fdff7ac on 8 cores (from 23:36 UTC): the
same verdicts and the same figures in `values.csv`, `6 passed, 0 failed` after 8 minutes 17
seconds.

`signoff/pending`, which CI prints, holds no row, cell or fault of the specification. It holds
one item of the project's own: the datasheet's untrimmed error budget, summed as magnitudes,
reaches 44.0 mV at fast_hot against the 36 mV of 3%, while the output rows with mismatch hold
there because the offset and the load term have opposite signs. What the rows leave thin is the upper output (3.8 mV under its limit at fast_hot), the device
stress at the 3.6 V rail (3 mV under the project's own limit) and the wake inrush at fast_hot
(6.2 mA under). The first microsecond of a short, a cold start or a restart is recorded but not
held: the supply current peaks at up to 326 mA for 0.25 us at fast_hot, as the datasheet gives.

| Drawn cell | Layout |
|---|---|
| legwake_ea, 115.8 um by 88.6 um | ![legwake_ea](doc/plots/layout_legwake_ea.png) |
| legwake_bias, 206.7 um by 28.8 um | ![legwake_bias](doc/plots/layout_legwake_bias.png) |
| legwake_buffer, 141.9 um by 32.4 um | ![legwake_buffer](doc/plots/layout_legwake_buffer.png) |
| legwake_switch, 305.1 um by 21.4 um | ![legwake_switch](doc/plots/layout_legwake_switch.png) |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. It judges every
row above over the three corners of the specification and prints a verdict on its last line.
Only SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending
list.

The main job is

    make signoff

and the tests (the measurement library's own tests, then `signoff run` whole on every
configuration in `signoff/`) are

    make test

Other targets: `make netlist` (xschem netlists of the six cells), `make logic` (the sequencer
synthesised by Yosys on the kit's typical Liberty, typed out as a SPICE subcircuit of the
kit's stdcells, and compiled with the kit's Verilog cell models into the system bench's Icarus
image, all in `build/logic/`), `make layout` (the four drawn cells from their Magic scripts
into `build/layout/`), `make flow` (the sequencer through the stock OpenROAD flow, as the flow
bench runs it), `make benches` (types out the stress bench), `make characterise` (pass device
per um), `make system-transistors` (the system bench's earlier sequence with the synthesised
sequencer at transistor level, 15 to 50 minutes a corner, which stops at fast_hot on a too-small
time step, see the design failures), `make crossings` (the crossings of the specification's
ranges, recorded in the design notes), `make datasheet` (the error budget and the figures of the benches that no row uses,
about 7 minutes), `make plots` (the datasheet's plots, from the last sign-off run and the last
`make datasheet`) and `make layout-plots`. They need ngspice, xschem, Magic, Netgen, KLayout
with its Python module (`PYTHON_EXE`), Yosys, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, the IHP SG13G2 kit under `PDK_ROOT`, tclsh, and gnuplot
for the plots.
`.ci/run` installs what a clean machine lacks and ends with a line `N passed, N failed`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | the six leaf cells as xschem schematics and symbols; the four drawn cells are wired as the circuit reads |
| layout/ | one Magic script for each drawn cell |
| top/ | `legwake.spice`, the hand-written top level with the estimated wire loads |
| benches/ | the plain ngspice benches, one a file; `blocks/` holds the block benches, `model/` the model bench's decks and its Icarus testbench, `logic/` the sequencer's Icarus testbench, reset test and co-simulation shell; `stress.sp` is typed out by `stress_gen.tcl` |
| scripts/ | netlisting, synthesis of the sequencer (`logic.tcl`), layout, the model bench (`model.tcl`), the sequencer bench (`sequencer.tcl`), the flow (`flow.tcl`), characterisation, the measurement library `measure.tcl`, the kit-rule check `kit_rules.tcl`, datasheet runs and plots |
| rtl/ | `legwake_seq.sv`, the wake-up sequencer |
| model/ | `legwake_model.sv`, the timed real-number model of the regulator |
| flow/ | the sequencer's settings and constraints for the stock OpenROAD flow |
| signoff/ | the sign-off configurations, the copy of the locked limits, the pending list, `crossings/` and `system_transistors/`, the configurations of runs outside CI |
| tests/ | tests of the measurement library, the kit-rule check, the model's parameter file, the datasheet's budget and the flow's report reader, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| doc/ | design notes, datasheet, design review, design failures and plots |
