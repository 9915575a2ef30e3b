Legwake datasheet, release 0.3
==============================

Legwake is a 1.2 V, 20 mA low-dropout regulator on IHP SG13G2 for a logic domain that is powered
only while it works. It needs an external 1 uF capacitor with an ESR from 10 mohm to 0.5 ohm,
a 1.2 V reference on VREF and an always-on 1.08 to 1.32 V logic supply on VDDL for EN and PG.

The error amplifier, buffer, bias and enable switch are drawn, and every figure here is
simulated with those four cells extracted from their layouts and the pass device and
power-good comparator from their schematics with estimated wire loads. The corners are typical
(tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives at their worst case) and fast_hot (ff,
3.6 V, 125 C, passives at their best case). The figures of rows come from the sign-off inside
the CI run of 2026-12-25 at 15:00 UTC (``.ci/run`` on a clean clone, which runs ``make
signoff``), called the sign-off run below; the others from the run folders of the same sign-off
run or from ``make datasheet`` of 2026-12-25 at 14:06 UTC on the same circuit, as named in each
table. The error budget, the power-good figures and the load-step and short plots are new in
this release and come from that ``make datasheet``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 2.7 to 3.6 V
     - input rail
   * - VSS
     - ground
     - 0 V
     -
   * - VDDL
     - supply
     - 1.08 to 1.32 V
     - always-on logic supply of EN and PG
   * - VREF
     - input
     - 1.2 V
     - reference; it sees gates only in shutdown, and about 0.6 uA while running
   * - EN
     - input
     - 0 or VDDL
     - high to run; a floating EN or a lost VDDL reads as shutdown
   * - VOUT
     - output
     - 1.2 V
     - pass-device drain, to the 1 uF
   * - SENSE
     - input
     - VOUT
     - feedback, tied to VOUT at the capacitor
   * - PG
     - output
     - 0 or VDDL
     - high while SENSE is in regulation (rises at 1.104 V, falls at 1.02 V)

Operation
---------

With EN low, every block is off and draws leakage only (and the bias's 0.2 uA start-up
pull-up), ea_out and the pass gate are held at VDD, and the 240 kohm bleed discharges VOUT.
When EN rises, the bias starts within 1.6 us and the soft-start reference vref_ss rises from
SENSE towards VREF with a time constant of about 17 us (9 to 27 us over the corners). From a
cold start the input pair conducts only once vref_ss is above about 0.45 V, and VOUT then
catches up with it at the current limit, which ends 18 to 34 us after EN. VOUT settles within 2%
in 37 to 107 us. PG rises once SENSE has passed 1.104 V and vref_ss has passed the same tap, and
falls below 1.02 V. A floating EN, or a lost VDDL, reads as shutdown, and the regulator powers
up in shutdown whatever the order of VDD and VDDL.

The current limit holds the pass current at 60 to 75 mA over the corners (a sense finger of
1/2000 against a reference of VREF over rppd). It holds a short on VOUT for as long as it lasts
and bounds the cold-start inrush. The limit acts within about 0.2 us, so the first microsecond of
a short carries a peak, given below. An EN-low pulse of 1 us is shorter than the level shifter's
shutdown delay at slow_cold and does not reach the regulator there.

Note that at slow_cold the limit is not stable where it hands back to the main loop. An overload
that holds VOUT between about 1.1 and 1.17 V with the limit acting (a load near 20 ohm) makes the
supply current oscillate near 15 MHz between about 51 and 66 mA, and the climb after a short is
released rings for about 1 us. This is open in this release (row limit_handover, pending).

Power-good
~~~~~~~~~~

PG compares SENSE with two taps of an rhigh divider on VREF and is held low in shutdown. The
comparator is a schematic in this release. The table gives the figures of its block testbench,
which drives SENSE through 10 kohm and 1 pF and loads PG with 50 fF.

.. list-table:: Power-good comparator (pg_block bench, make datasheet of 2026-12-25 at 14:06 UTC, schematic comparator, no mismatch)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - Rising threshold
     - SENSE ramped at 1 V/ms
     - 1.104 V
     - 1.103 V
     - 1.104 V
   * - Falling threshold
     - SENSE ramped at 1 V/ms
     - 1.020 V
     - 1.020 V
     - 1.018 V
   * - Delay to PG high
     - SENSE stepped to 50 mV above the rising threshold
     - 0.73 us
     - 0.49 us
     - 0.95 us
   * - Delay to PG low
     - SENSE stepped to 50 mV below the falling threshold
     - 0.29 us
     - 0.28 us
     - 0.33 us
   * - Current
     - VDD, VREF and VDDL, with the 1 uA bias
     - 2.3 uA
     - 2.1 uA
     - 2.8 uA

With mismatch the thresholds stay within 1.096 to 1.111 V rising and 1.011 to 1.027 V falling,
as mean and three sigma of 30 samples at typical (sign-off run, rows pg_rise_offset and
pg_fall_offset). At wake-up SENSE crosses the rising threshold slowly, with little overdrive,
so PG follows 1.8 to 2.2 us later (wake bench, in the further figures below).

Electrical characteristics
--------------------------

.. list-table:: Rows of the specification (sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest output, mean less 3 sigma
     - 0 to 20 mA, 30 mismatch samples
     - 1.175 V
     - 1.171 V
     - 1.179 V
     - 1.164 V or more
   * - Highest output, mean plus 3 sigma
     - 0 to 20 mA, 30 mismatch samples
     - 1.215 V
     - 1.210 V
     - 1.226 V
     - 1.236 V or less
   * - Phase margin, worst over load
     - 0 to 20 mA, 10 mohm
     - 64.0 deg
     - 65.8 deg
     - 71.1 deg
     - 45 deg or more
   * - Phase margin, worst over load
     - 0 to 20 mA, 0.5 ohm
     - 69.3 deg
     - 72.9 deg
     - 76.0 deg
     - 45 deg or more
   * - Undershoot
     - 1 to 20 mA in 1 us
     - 6.3 mV
     - 6.2 mV
     - 8.1 mV
     - 100 mV or less
   * - Wake-up to 2%
     - 1 mA, worst ESR
     - 68.0 us
     - 106.8 us
     - 37.2 us
     - 150 us or less
   * - Wake-up overshoot
     - 1 mA
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - 5 % or less
   * - Quiescent current from VDD
     - no load, bleed included
     - 73.5 uA
     - 
     - 
     - 100 uA or less (50 uA stretch, missed)
   * - Shutdown current, VDD, VREF and VDDL
     - EN low, VOUT at 0 V
     - 
     - 
     - 0.61 uA
     - 2 uA or less
   * - Supply rejection
     - 100 kHz, 20 mA, 10 mohm
     - 56.3 dB
     - 47.0 dB
     - 57.9 dB
     - 30 dB or more (stretch)
   * - Drive margin of the pass gate
     - 20 mA, slow, 125 C, 2.7 V
     - 
     - 325 mV
     - 
     - 300 mV or more
   * - Bias current 20 us after start
     - slow VDD ramp and EN edge, lower of the two
     - 2.97 uA
     - 2.25 uA
     - 4.26 uA
     - 1 uA or more

.. list-table:: Short circuit and inrush (sign-off run, extracted core; the short, wake and limit_loop benches)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Supply current 10 us into a short
     - 0.1 ohm on VOUT, 1 mA before
     - 67.1 mA
     - 60.3 mA
     - 74.2 mA
     - 100 mA or less
   * - Peak supply current of the short
     - first microsecond
     - 196 mA
     - 117 mA
     - 255 mA
     - 
   * - Time above 100 mA
     - first microsecond
     - 0.13 us
     - 0.03 us
     - 0.14 us
     - 
   * - Overshoot after release
     - short removed, 1 mA
     - 0.02 %
     - 0.03 %
     - 0.02 %
     - 5 % or less
   * - Recovery to within 2%
     - after release
     - 17.8 us
     - 19.8 us
     - 16.3 us
     - 
   * - Largest 1 us mean at wake-up
     - 1 mA, 10 mohm
     - 76.2 mA
     - 65.5 mA
     - 84.3 mA
     - 100 mA or less
   * - Peak supply current at wake-up
     - 1 mA, 10 mohm
     - 112 mA
     - 89 mA
     - 143 mA
     - 
   * - End of the catch-up at the limit
     - after EN
     - 23.5 us
     - 33.5 us
     - 17.6 us
     - 
   * - Limit loop phase margin
     - VOUT shorted or at 0.6 V
     - 82.6 deg
     - 61.1 deg
     - 103.3 deg
     - 45 deg or more

.. list-table:: Whole-circuit sequences (sign-off run, extracted core; system, sequence and idle benches)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Failed checks, the sequencer driving EN
     - power-up, reset, request, wake, 1 to 20 mA step, release; 20 checks (system bench, the
       synthesised sequencer at transistor level on the kit's stdcells, 1 MHz clock through
       1 kohm)
     - 0
     - 0
     - no value: the run stops on a too-small time step at 79.5 us (pending)
     - 0
   * - EN after the request
     - system bench
     - 15.5 us
     - 15.5 us
     -
     - 15 to 19 us (bench check)
   * - ready after PG
     - system bench
     - 17.3 us
     - 18.3 us
     -
     - 16 to 21 us (bench check)
   * - ready low after the request falls, and EN low after ready
     - system bench
     - 2.2 us, 1.0 us
     - 2.2 us, 1.0 us
     -
     - under 4 us, and 0.5 to 1.5 us (bench checks)
   * - Failed checks, EN from the bench
     - power-up, wake, load step, EN-low pulses of 1 and 5 us at 20 mA, shutdown, restart with
       the output charged, loss and return of VDDL; 29 checks (sequence bench)
     - 0
     - 0
     - 0
     - 0
   * - VOUT at no load after a wake
     - 900 us to 1 ms after EN (idle bench)
     - 1.201 V
     - 1.196 V
     - 1.211 V
     - 1.164 to 1.236 V

At fast_hot the system bench stops at a clock edge on a numerical failure inside the kit's
stdcell netlist whose cause is not found (Legwake design failures, "Time step too small in the
system bench with the sequencer"); the row function stays open on the pending list. The
sequencer's behaviour at that corner is covered by its own benches in Icarus on the gate-level
netlist and by the flow's timing at the fast Liberty corner, and the regulator's by the sequence
bench.

The limit at the crossings of the specification's ranges (``make crossings``, extracted core),
and with mismatch: 30 samples give 50.7 mA (mean less three sigma) at ss, 125 C, 2.7 V and
88.6 mA (mean plus three sigma) at ff, -40 C, 3.6 V (sign-off run, rows limit_low and
limit_high).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Short current
   * - ss, -40 C, 3.6 V
     - 62.5 mA
   * - ff, 125 C, 2.7 V
     - 72.4 mA
   * - ff, -40 C, 3.6 V
     - 75.5 mA
   * - ss, 125 C, 2.7 V
     - 59.7 mA
   * - ss, -40 C, 2.7 V, passives bcs
     - 73.3 mA
   * - ff, 125 C, 3.6 V, passives wcs
     - 61.0 mA

.. list-table:: Further figures (make datasheet and the sign-off run's folders, extracted core)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - Quiescent current from VDD
     - no load, bleed included (idle bench)
     - 73.5 uA
     - 56.8 uA
     - 95.4 uA
   * - Current from VREF while running
     - no load (power-good divider)
     - 0.60 uA
     - 0.41 uA
     - 1.00 uA
   * - Shutdown current, sum of VDD, VREF and VDDL
     - EN low, VOUT at 0 V (shutdown bench)
     - 0.23 uA
     - 0.16 uA
     - 0.61 uA
   * - Line regulation
     - VDD 2.7 to 3.6 V, 20 mA (line_step bench)
     - 1.1 mV
     - 2.8 mV
     - 0.6 mV
   * - Line transient, peak
     - VDD 2.7 to 3.6 V and back in 1 us, 20 mA
     - +2.4, -2.2 mV
     - +3.1, -2.6 mV
     - +1.9, -1.9 mV
   * - Amplifier gain
     - ea_block bench
     - 35.3 dB
     - 35.0 dB
     - 35.1 dB
   * - Soft-start time constant
     - ea_block bench
     - 17.2 us
     - 27.4 us
     - 9.3 us
   * - PG rises after EN
     - 1 mA, 10 mohm (wake bench)
     - 46.7 us
     - 72.4 us
     - 25.8 us
   * - PG delay after SENSE passes 1.104 V
     - 1 mA (wake bench)
     - 2.2 us
     - 1.8 us
     - 2.2 us
   * - Droop after a 1 us EN-low pulse
     - 20 mA (sequence bench)
     - 25 mV
     - 0 mV
     - 21 mV
   * - Droop after a 5 us EN-low pulse
     - 20 mA (sequence bench)
     - 103 mV
     - 100 mV
     - 100 mV
   * - Overshoot on the load release
     - 20 to 1 mA in 1 us, 10 mohm (load_step bench)
     - 6.2 mV
     - 6.2 mV
     - 8.0 mV

Output level against load, as VOUT less VREF in mV, in the first mismatch sample of the dc bench
in the sign-off run:

.. list-table::
   :header-rows: 1

   * - Load
     - typical
     - slow_cold
     - fast_hot
   * - 0 mA
     - -7.3
     - -11.5
     - +3.2
   * - 10 mA
     - -15.5
     - -19.2
     - -10.2
   * - 20 mA
     - -17.7
     - -21.5
     - -12.8

The mismatch of the amplifier moves the output by 4.9 to 5.2 mV at one sigma (30 samples at each
corner, see the error budget below).

Output error budget
-------------------

The output must stay within 1.2 V plus or minus 3% (36 mV), untrimmed, from 0 to 20 mA and with
mismatch, at every corner. The budget splits that error into four terms at each corner. Each
comes from the budget bench, which has the circuit, load and start of the dc bench behind the
output rows, run by ``make datasheet`` on 2026-12-25 at 14:06 UTC with the extracted core. The terms are:

- Systematic offset: VOUT at 1 mA without mismatch, less 1.2 V. It includes the drop of the VREF
  pin current (0.4 to 1.0 uA, drawn by the power-good divider) across the bench's 1 kohm
  reference source, 0.4 to 1.0 mV.
- Random offset: three times the standard deviation of VOUT at 1 mA over 30 mismatch samples.
  The samples have the seeds of the sign-off run, so they are the dc bench's 30 draws there (VOUT
  at 20 mA equals the dc bench's lowest output in every sample).
- Load regulation: VOUT at 20 mA less VOUT at 0 mA, without mismatch, at the corner's supply.
- Line regulation: the change of VOUT while VDD is swept from 2.7 to 3.6 V at the corner's
  process and temperature, without mismatch. It is taken at 1 mA and at 20 mA, and the table
  gives the larger, which is the one at 20 mA at every corner.

.. list-table:: Untrimmed error budget of VOUT in mV (budget bench, make datasheet of 2026-12-25 at 14:06 UTC, extracted core)
   :header-rows: 1

   * - Term
     - typical
     - slow_cold
     - fast_hot
   * - Systematic offset, 1 mA
     - -3.3
     - -7.3
     - +3.7
   * - Random offset, 3 sigma of 30 samples
     - 14.9
     - 14.6
     - 15.5
   * - Load regulation, 0 to 20 mA
     - -10.3
     - -9.8
     - -15.6
   * - Line regulation, VDD 2.7 to 3.6 V
     - +1.1
     - +1.4
     - +0.6
   * - Sum of magnitudes
     - 29.5
     - 33.1
     - 35.5
   * - Limit
     - 36
     - 36
     - 36

The sum counts every term as if it fell on the same side, and it stays within 36 mV at every
corner, with 0.5 mV to spare at fast_hot. That corner is the tightest because its unloaded
output sits highest (1.211 V, with the bleed as its only load) and its load regulation is the
largest. The sum is a bound rather than the output's real extremes, since at fast_hot the offset
at 1 mA and the load regulation have opposite signs. The output rows take the lowest and highest
output over load with mismatch, and they hold with 7.1 mV (output_low, slow_cold) and 10.1 mV
(output_high, fast_hot) to spare.

The standard deviation of VOUT moves by less than 0.1 mV between 0 and 20 mA. Systematic offset
and load regulation take 13.6 to 19.3 mV together, more than the 12 mV that the architecture's
budget gave them (Legwake architecture, Budgets), and that budget's margin covers the
difference. The line_step bench's 2.8 mV at slow_cold (further figures above) is larger than the
1.4 mV here, because it reads its 2.7 V level 180 to 190 us after the enable, when the soft start
(a 27 us time constant at that corner) is still about 1.4 mV short of VREF.

``make datasheet`` writes the table to ``build/datasheet/budget.txt`` with the run folders of
each corner, and the figures of the runs without mismatch to ``build/datasheet/budget_figures.txt``.

Voltage stress
--------------

The specification's rail reaches 3.6 V, while the process specification rates HV gates for
3.3 V (NMOS with L of 0.6 um or more, PMOS with L of 0.5 um or more). Every HV NMOS that sees more
than the VDDL level has L of 0.6 um or more. The stress bench runs power-up, wake-up, a load step
and shutdown with VDD at 3.6 V and prints for each device the largest gate-source, gate-drain and
drain-source voltage, and the largest between any two of its terminals (``make datasheet``,
``build/datasheet/stress.txt``). At typical, 37 gate-source, 58 gate-drain and 45 drain-source
figures exceed 3.3 V: the devices that switch rail to rail (level shifter, pull-ups, enable
switches, the power-good logic), the pass device, whose gate-drain voltage is the full rail in
shutdown, and the follower. No device sees more than the rail by more than 92 mV (row
stress_over_vdd: 87.1, 82.0 and 91.6 mV at typical, slow_cold and fast_hot, sign-off run). This
release clamps none of the switch drives, so the difference between the 3.6 V rail and the 3.3 V
rating stands.

The timed model against the transistors
---------------------------------------

``legwake_model`` (model/legwake_model.sv) is a timed real-number SystemVerilog model of wake-up,
load response and PG for system simulation in Icarus. Its parameters come from block runs of the
model bench at each corner on the extracted core, and the bench runs the transistors' own wake
and load step beside it. The wake-up time is a row (model_agreement, 10% or less); the inrush and
the undershoot are printed for comparison only.

.. list-table:: Model against transistors (model bench in the sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Wake-up to 2% at 1 mA, model / transistors
     - 68.2 / 68.0 us
     - 108.2 / 106.6 us
     - 37.4 / 37.2 us
   * - Wake-up error
     - 0.3%
     - 1.5%
     - 0.5%
   * - Largest 1 us mean of the supply current at wake-up, model / transistors
     - 66.9 / 76.2 mA
     - 60.1 / 65.5 mA
     - 74.0 / 84.3 mA
   * - Undershoot, 1 to 20 mA in 1 us, model / transistors
     - 6.7 / 6.3 mV
     - 6.8 / 6.3 mV
     - 8.6 / 8.1 mV

The model's inrush reads about 10% low because it clamps at the limit at once, while the
transistors' limit overshoots as it engages.

Wake-up sequencer
-----------------

``legwake_seq`` (rtl/legwake_seq.sv) is a small sequencer in sg13g2_stdcell on VDDL that drives
EN from a request and filters PG over 16 cycles of a 1 MHz clock. req and pg are synchronized by
two flip-flops each. en rises after req (16 cycles after a reset at the earliest), ready follows
PG once PG has held a new level for 16 cycles, ready falls at once when req falls and en one
cycle later, en stays low for at least 16 cycles, and the PG filter is cleared whenever en falls.
fault rises, and en falls, if ready has not risen 250 cycles after en, until req is withdrawn.

.. list-table:: Sequencer ports
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, released by the chip's reset synchronizer on clk
   * - req
     - input
     - request to run the regulator, asynchronous
   * - pg
     - input
     - the regulator's PG, asynchronous
   * - en
     - output
     - the regulator's EN
   * - ready
     - output
     - PG filtered over 16 cycles, while en is high
   * - fault
     - output
     - no ready 250 cycles after en

.. list-table:: Sequencer results (sign-off run)
   :header-rows: 1

   * - Figure
     - Result
     - Limit
   * - Failed checks of the bench around the timed model, RTL and gate level (sequencer_bench)
     - 0
     - 0
   * - Outputs unknown after reset, RTL and gate level (sequencer_reset)
     - 0
     - 0
   * - Worst setup slack at the slow and fast corners, 5% derate (flow_setup)
     - 9.35 ns
     - 0 ns or more
   * - Worst hold slack at the slow and fast corners, 5% derate (flow_hold)
     - 0.118 ns
     - 0 ns or more
   * - Routing violations (flow_routing)
     - 0
     - 0

Synthesis gives 95 cells, 26 of them flip-flops. The worst setup slack is the 10 ns bound on
the asynchronous inputs to their first flip-flop, and the worst hold slack is the removal check
of rst_n at the fast corner.

Plots
-----

``make plots`` draws these from the run folders of a sign-off run and of ``make datasheet``. The
plots here were drawn from the sign-off in the CI run of 2026-12-25 at 14:28 UTC, on the same
tree as the sign-off run but for the system bench's comments and pending list, and from ``make
datasheet`` of 2026-12-25 at 14:06 UTC.

.. figure:: plots/wake.png

   Wake-up at 1 mA and 10 mohm at the three corners, CI run of 2026-12-25 at 14:28 UTC
   (extracted core). The straight part of each curve is the catch-up at the current limit.

.. figure:: plots/loop_gain.png

   Tian loop gain at 20 mA, typical, both ESR values, same run.

.. figure:: plots/drive_floor.png

   Closed-loop drive floor at slow, 125 C and 2.7 V, same run. VOUT falls 1% below its 20 mA
   value where the pass gate is 325 mV below its 20 mA level.

.. figure:: plots/load_step.png

   Load step from 1 to 20 mA and back with 1 us edges, 10 mohm, at the three corners
   (load_step_trace bench, ``make datasheet`` of 2026-12-25 at 14:06 UTC, extracted core). The bench is the
   load_step bench with its waveforms written out, and gives the same undershoot (6.3, 6.2 and
   8.1 mV).

.. figure:: plots/short.png

   Short through 0.1 ohm on VOUT from 250 to 350 us while running at 1 mA, 10 mohm, at the three
   corners (short_trace bench, ``make datasheet`` of 2026-12-25 at 14:06 UTC, extracted core). The bench is the
   short bench with its waveforms written out. After the peak of the first microsecond the limit
   holds 67, 60 and 74 mA, and after the release VOUT climbs back at the limit's current. At
   slow_cold the supply current rings by about 17 mA peak to peak at about 15 MHz for the last
   microsecond of that climb (VOUT from 1.12 to 1.18 V), before the limit lets go.
