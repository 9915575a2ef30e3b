Legwake datasheet, release 0.4
==============================

Legwake is a 1.2 V, 20 mA low-dropout regulator on IHP SG13G2 for a logic domain that is powered
only while it works. It needs an external 1 uF capacitor with an ESR from 10 mohm to 0.5 ohm,
a 1.2 V reference on VREF and an always-on 1.08 to 1.32 V logic supply on VDDL for EN and PG.
EN must rise only once VREF is at 1.2 V.

The error amplifier, buffer, bias and enable switch are drawn, and every figure here is
simulated with those four cells extracted from their layouts and the pass device and
power-good comparator from their schematics with estimated wire loads, called the extracted core
below. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives at their
worst case) and fast_hot (ff, 3.6 V, 125 C, passives at their best case). The figures of rows
come from the sign-off inside the CI run of 2026-12-25 from 22:58 UTC (``.ci/run`` on a clean
clone of commit 2659eb2 with 8 cores, which runs ``make signoff``), called the sign-off run
below. The others come from the run folders of the same sign-off run or from ``make datasheet``
of 2026-12-25 from 23:11 UTC on the same circuits, as named in each table. The ground current
over load and the figure of merit are new in this release and come from that ``make
datasheet`` and the sign-off run.

Every bench that starts in shutdown starts from its DC operating point, with nothing forcing
VOUT, and prints VOUT at the enable edge. No operating point of either run needs ngspice's
transient fallback. The benches put 1 Tohm from every node to ground (ngspice's rshunt), which
adds about 2 nA to the shutdown current at fast_hot.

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
     - high while SENSE is in regulation (rises at 1.104 V, falls at 1.02 V), valid only while
       VDD is in its range and VREF is at 1.2 V; high whenever VDDL is up and VDD is absent

Operation
---------

With EN low, every block is off and draws leakage only (and the bias's 0.2 uA start-up
pull-up), ea_out and the pass gate are held at VDD, and the 240 kohm bleed discharges VOUT. At no
load the pass device's leakage into the bleed holds VOUT at 57 mV at fast_hot and below 1 mV at
the other two corners. When EN rises, the bias starts within 1.5 us and the soft-start reference
vref_ss rises from SENSE towards VREF with a time constant of about 17 us (9 to 27 us over the
corners). From a cold start the input pair conducts only once vref_ss is above 0.37 to 0.65 V,
and VOUT then catches up with it at the current limit, which ends 17 to 36 us after EN. VOUT
settles within 2% in 38 to 108 us. PG rises once SENSE has passed 1.104 V and vref_ss has passed
the same tap, and falls below 1.02 V. A floating EN, or a lost VDDL, reads as shutdown. The
regulator powers up in shutdown when VDD rises from 0 to its level within 20 us, as the system and
sequence benches ramp it. It has no under-voltage lockout, so a slower ramp fails: with VDD rising
over 1 ms or more at 125 C, VOUT follows VDD far above 1.2 V while VDD is below 2.7 V, with EN high
or low, and stays above its range after VDD is up until the load discharges it.

The follower that drives the pass gate takes 5 uA plus 2.5 times the sense current, capped near
its value at 20 mA, and draws its full current only at full load. The regulator draws 48.8 uA
from VDD at no load at typical, and its ground current rises with load as given under "Ground
current" below.

The current limit holds the pass current at 61 to 75 mA over the corners (a sense finger of
1/2000 against a reference of VREF over rppd). It holds a short on VOUT for as long as it lasts
and bounds the inrush of a cold start and of a restart. The sense current above the limit
charges the comparison node cmp (1.35 pF with a 22 kohm zero), and the clamp on cmp lifts
ea_out, which the follower passes on to the pass gate. That is the limit's only path to the
gate. A second copy of the sense current charges cmp through a diode once the pass current
passes 1.5 times the limit, which makes the limit act sooner at a cold start. That copy is off at
every steady limiting point. The limit needs 0.1 to 0.26 us to bring the supply current back
below 100 mA, so the first microsecond of a short, a cold start or a restart carries a peak, given
below. An EN-low pulse of 1 us is shorter than the level shifter's shutdown delay at slow_cold
and does not reach the regulator there.

The limit is stable where it hands back to the main loop. With VOUT held at 1.1 and 1.15 V, where
the amplifier is near balance, the limit loop keeps 82.7 degrees of phase margin or more at the
three corners. With VOUT held at 1.18 V the limit is idle at typical and slow_cold, with the loop
gain below -14 dB, and keeps 97.1 degrees at fast_hot. An overload that clamps VOUT at 1.10, 1.15
or 1.18 V, or a resistive load stepped from 60 ohm down to 0.1 ohm and back, leaves at most
0.14 mA peak to peak on the supply current once each level has settled, and no level rings
(rows limit_handover and overload_ripple, sign-off run).

The reference of the limit, ib_lim, comes from a small amplifier in the bias (0.15 pF of
compensation, 1.5 uA tail). It is fast enough that ib_lim is up together with the error
amplifier's tail, and the limit is armed when a restart begins. After 50 us of EN low at
20 mA, VOUT is near 0.52 V, the input pair conducts at once, and the restart runs at the limit
as a cold start does.

Power-good
~~~~~~~~~~

PG compares SENSE with two taps of an rhigh divider on VREF and is held low in shutdown while VDD
is up. Its output stage is on VDDL and reads high whenever VDD is absent, and its thresholds fall
with VREF, so PG means regulation only with VDD in its range and VREF at 1.2 V. The comparator
is a schematic in this release. The table gives the figures of its block testbench, which drives
SENSE through 10 kohm and 1 pF and loads PG with 50 fF.

.. list-table:: Power-good comparator (pg_block bench, make datasheet of 2026-12-25 from 23:11 UTC, schematic comparator, no mismatch)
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
so PG follows 1.8 to 2.4 us later (wake bench, in the further figures below).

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
     - 1.176 V
     - 1.172 V
     - 1.181 V
     - 1.164 V or more
   * - Highest output, mean plus 3 sigma
     - 0 to 20 mA, 30 mismatch samples
     - 1.218 V
     - 1.212 V
     - 1.232 V
     - 1.236 V or less
   * - Phase margin, worst over load
     - 0 to 20 mA, 10 mohm
     - 65.8 deg
     - 67.5 deg
     - 71.9 deg
     - 45 deg or more
   * - Phase margin, worst over load
     - 0 to 20 mA, 0.5 ohm
     - 77.5 deg
     - 81.7 deg
     - 85.1 deg
     - 45 deg or more
   * - Undershoot
     - 1 to 20 mA in 1 us, worse ESR
     - 7.8 mV
     - 7.6 mV
     - 10.5 mV
     - 100 mV or less
   * - Wake-up to 2%
     - 1 mA, worse ESR
     - 68.2 us
     - 108.2 us
     - 37.6 us
     - 150 us or less
   * - Wake-up overshoot
     - 1 mA
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - 5 % or less
   * - Quiescent current from VDD
     - no load, bleed included
     - 48.8 uA
     - 
     - 
     - 100 uA or less (50 uA stretch, met)
   * - Shutdown current, VDD, VREF and VDDL
     - EN low, VOUT in its shutdown state
     - 
     - 
     - 0.60 uA
     - 2 uA or less
   * - Supply rejection
     - 100 kHz, 20 mA, 10 mohm
     - 56.3 dB
     - 47.9 dB
     - 57.6 dB
     - 30 dB or more (stretch)
   * - Drive margin of the pass gate
     - 20 mA, slow, 125 C, 2.7 V
     - 
     - 343 mV
     - 
     - 300 mV or more
   * - Bias current 20 us after start
     - slow VDD ramp and EN edge, lower of the two
     - 2.97 uA
     - 2.25 uA
     - 4.26 uA
     - 1 uA or more

.. list-table:: Current limit, short circuit and inrush (sign-off run, extracted core; the short, wake, limit_loop and overload benches)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Supply current 10 us into a short
     - 0.1 ohm on VOUT, 1 mA before
     - 67.6 mA
     - 60.8 mA
     - 75.2 mA
     - 100 mA or less
   * - Peak supply current of the short
     - first microsecond
     - 251 mA
     - 142 mA
     - 326 mA
     - 
   * - Time above 100 mA
     - first microsecond of the short
     - 0.20 us
     - 0.15 us
     - 0.25 us
     - 
   * - Overshoot after release
     - short removed, 1 mA
     - 0.02 %
     - 0.02 %
     - 0.01 %
     - 5 % or less
   * - Recovery to within 2%
     - after release
     - 17.7 us
     - 19.7 us
     - 16.1 us
     - 
   * - Largest 1 us mean at a cold start
     - 1 mA, 10 mohm
     - 85.0 mA
     - 74.7 mA
     - 93.8 mA
     - 100 mA or less
   * - Peak supply current at a cold start
     - 1 mA, 10 mohm
     - 151 mA
     - 115 mA
     - 190 mA
     - 
   * - Time above 100 mA at a cold start
     - 1 mA, 10 mohm
     - 0.23 us
     - 0.10 us
     - 0.26 us
     - 
   * - End of the catch-up at the limit
     - after EN, 10 mohm
     - 23.2 us
     - 35.7 us
     - 17.1 us
     - 
   * - VOUT at the restart
     - after 50 us of EN low at 20 mA
     - 0.52 V
     - 0.53 V
     - 0.53 V
     - 
   * - Largest 1 us mean at the restart
     - 20 mA, 10 mohm
     - 82.8 mA
     - 74.1 mA
     - 80.6 mA
     - 100 mA or less
   * - Peak supply current at the restart
     - 20 mA, 10 mohm
     - 155 mA
     - 115 mA
     - 184 mA
     - 
   * - Time above 100 mA at the restart
     - 20 mA, 10 mohm
     - 0.22 us
     - 0.10 us
     - 0.20 us
     - 
   * - Limit loop phase margin
     - VOUT shorted or held at 0.6 V
     - 90.9 deg
     - 100.7 deg
     - 81.9 deg
     - 45 deg or more
   * - Limit loop phase margin at the hand-over
     - VOUT held at 1.1 or 1.15 V
     - 91.6 deg
     - 101.2 deg
     - 82.7 deg
     - 45 deg or more
   * - Limit loop at the hand-over
     - VOUT held at 1.18 V
     - no crossing, peak gain -16.8 dB
     - no crossing, peak gain -14.3 dB
     - 97.1 deg
     - 45 deg or more
   * - Supply ripple in overload, peak to peak
     - VOUT clamped, resistive steps, last 10 us of each level
     - 0.14 mA
     - 0.03 mA
     - 0.01 mA
     - 1 mA or less

The rows short_current, short_recovery, wake_inrush, limit_margin, limit_handover and
overload_ripple hold the figures that have a limit. wake_inrush takes the largest 1 us mean over
the whole wake bench, which holds the cold start and the restart, at both ESR values. Where the
limit loop never reaches 0 dB the bench prints 180 degrees. At 0.5 ohm the restart's peak is
lower (75, 114 and 88 mA).

.. list-table:: Whole-circuit sequences (sign-off run, extracted core; system, sequence and idle benches)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Failed checks, the sequencer driving EN
     - power-up, reset, request, wake, 1 to 20 mA step, request dip at 20 mA, loss and return
       of VDDL, release; 40 checks (system bench)
     - 0
     - 0
     - 0
     - 0
   * - EN after the request
     - system bench
     - 15.5 us
     - 15.5 us
     - 15.5 us
     - 15 to 19 us (bench check)
   * - ready after PG
     - system bench
     - 18.6 us
     - 18.7 us
     - 18.2 us
     - 16 to 21 us (bench check)
   * - ready low after the request falls, and EN low after ready
     - system bench
     - 2.2 us, 1.0 us
     - 2.2 us, 1.0 us
     - 2.2 us, 1.0 us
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
     - 1.204 V
     - 1.199 V
     - 1.218 V
     - 1.164 to 1.236 V

The system bench runs the whole regulator at transistor level with the sequencer's synthesised
gate-level netlist on the kit's Verilog cell models in Icarus, coupled to ngspice through
d_cosim. The sequencer's en drives EN through the kit's sg13g2_buf_1 at transistor level on
VDDL, and the sequencer's reset follows VDDL, as the chip's power-on reset would. The sequence
takes 440 us and makes 40 checks. In the sign-off run the check on ready falling within 4 us of
the request dip shared its name with the later check that ready is back, so the bench counted
the second twice and the first not at all. The bench now names them apart, and signoff sim runs
of 2026-12-25 at 23:31 UTC count all 40 with 0 failures at each corner (ready falls 2.2 us after
the dip at every corner).

The system bench's earlier sequence with the synthesised sequencer at transistor level on the
kit's stdcells is kept as ``make system-transistors``, outside CI. It gave 0 failed checks at
typical in a run of 2026-12-25 and was not run at slow_cold or fast_hot for this release.
Earlier runs of that deck stopped on a too-small time step whose cause inside the stdcell
netlist is not found (Legwake design failures, "Time step too small in the system bench with the
sequencer").

The limit at the crossings of the specification's ranges is given below, and with mismatch
30 samples give 52.8 mA (mean less three sigma) at ss, 125 C, 2.7 V and 88.0 mA (mean plus three
sigma) at ff, -40 C, 3.6 V (sign-off run, rows limit_low and limit_high).

.. list-table:: Short at the crossings (short bench, signoff sim of the crossings configuration on 2026-12-25 from 23:12 UTC, extracted core)
   :header-rows: 1

   * - Crossing
     - Short current
     - Peak, first microsecond
   * - ss, -40 C, 3.6 V
     - 63.0 mA
     - 282 mA
   * - ff, 125 C, 2.7 V
     - 73.2 mA
     - 185 mA
   * - ff, -40 C, 3.6 V
     - 76.1 mA
     - 366 mA
   * - ss, 125 C, 2.7 V
     - 60.4 mA
     - 141 mA
   * - ss, -40 C, 2.7 V, passives bcs
     - 74.0 mA
     - 146 mA
   * - ff, 125 C, 3.6 V, passives wcs
     - 61.8 mA
     - 306 mA

.. list-table:: Further figures (make datasheet and the sign-off run's folders, extracted core)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - Quiescent current from VDD
     - no load, bleed included (idle bench)
     - 48.8 uA
     - 38.2 uA
     - 67.5 uA
   * - Current from VREF while running
     - no load (power-good divider)
     - 0.60 uA
     - 0.41 uA
     - 1.00 uA
   * - Shutdown current, sum of VDD, VREF and VDDL
     - EN low, no load (shutdown bench)
     - 0.23 uA
     - 0.16 uA
     - 0.60 uA
   * - VOUT at the enable edge
     - no load, from shutdown (idle bench)
     - 0.2 mV
     - 0.0 mV
     - 57.5 mV
   * - Line regulation
     - VDD 2.7 to 3.6 V, 20 mA (line_step bench)
     - 1.0 mV
     - 2.7 mV
     - 0.5 mV
   * - Line transient, peak
     - VDD 2.7 to 3.6 V and back in 1 us, 20 mA
     - +2.4, -2.3 mV
     - +3.1, -2.6 mV
     - +1.8, -1.9 mV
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
     - 46.4 us
     - 73.3 us
     - 25.8 us
   * - PG delay after SENSE passes 1.104 V
     - 1 mA (wake bench)
     - 2.2 us
     - 1.8 us
     - 2.4 us
   * - Droop after a 1 us EN-low pulse
     - 20 mA (sequence bench)
     - 24 mV
     - 0 mV
     - 21 mV
   * - Droop after a 5 us EN-low pulse
     - 20 mA (sequence bench)
     - 103 mV
     - 101 mV
     - 100 mV
   * - Overshoot on the load release
     - 20 to 1 mA in 1 us, 10 mohm (load_step bench)
     - 7.7 mV
     - 7.6 mV
     - 10.4 mV

The idle, shutdown, line_step and ea_block figures come from ``make datasheet``, and the wake,
sequence and load_step figures from the sign-off run. The idle and shutdown benches of the
sign-off run give the same figures to the digits shown.

Output level against load, as VOUT less VREF in mV, in the first mismatch sample of the dc bench
in the sign-off run:

.. list-table::
   :header-rows: 1

   * - Load
     - typical
     - slow_cold
     - fast_hot
   * - 0 mA
     - -4.4
     - -9.3
     - +9.9
   * - 10 mA
     - -13.9
     - -18.0
     - -7.4
   * - 20 mA
     - -16.6
     - -20.7
     - -10.7

The mismatch of the amplifier moves the output by 4.8 to 5.1 mV at one sigma (30 samples at each
corner, see the error budget below).

Ground current
--------------

The ground current is the current from VDD less the load current, and it includes the bleed. It
rises by 40 to 43 uA from no load to 20 mA, because the sense finger's current (1/2000 of the
pass current) and the follower's share of it grow with the load. The ground_current bench has
the circuit and start of the dc bench without mismatch and sweeps the load at DC from 20 mA down
to 0 mA in 0.1 mA steps. At no load it agrees with the idle bench's quiescent current within
0.5 uA.

.. list-table:: Ground current in uA (ground_current bench, make datasheet of 2026-12-25 from 23:11 UTC, extracted core)
   :header-rows: 1

   * - Load
     - typical
     - slow_cold
     - fast_hot
   * - 0 mA
     - 48.8
     - 38.2
     - 67.0
   * - 0.1 mA
     - 49.2
     - 38.5
     - 67.7
   * - 1 mA
     - 51.8
     - 40.9
     - 70.5
   * - 5 mA
     - 61.5
     - 50.1
     - 80.4
   * - 10 mA
     - 72.0
     - 60.3
     - 91.1
   * - 15 mA
     - 81.7
     - 69.7
     - 101.0
   * - 20 mA
     - 90.8
     - 78.6
     - 110.3

.. figure:: plots/ground_current.png

   Ground current against load at the three corners (ground_current bench, ``make datasheet`` of
   2026-12-25 from 23:11 UTC, extracted core).

To compare Legwake with other regulators we give the figure of merit T_R Iq/Imax. T_R is the
response time, 1 uF times the undershoot over 20 mA, Iq the ground current at no load and Imax
20 mA. The undershoot is the load_step bench's at 10 mohm in the sign-off run, the larger of the
two ESR values at every corner, and Iq comes from the ground_current bench above. For example, at
typical T_R is 1 uF x 7.80 mV / 20 mA = 390 ns, and 390 ns x 48.8 uA / 20 mA = 952 ps.

.. list-table:: Figure of merit (undershoot from the sign-off run, Iq from make datasheet of 2026-12-25 from 23:11 UTC, extracted core)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Undershoot, 1 to 20 mA in 1 us, 10 mohm
     - 7.80 mV
     - 7.61 mV
     - 10.51 mV
   * - Iq, ground current at 0 mA
     - 48.8 uA
     - 38.2 uA
     - 67.0 uA
   * - T_R
     - 390 ns
     - 380 ns
     - 526 ns
   * - T_R Iq/Imax
     - 952 ps
     - 726 ps
     - 1761 ps

Output error budget
-------------------

The output must stay within 1.2 V plus or minus 3% (36 mV), untrimmed, from 0 to 20 mA and with
mismatch, at every corner. The budget splits that error into four terms at each corner. Each
comes from the budget bench, which has the circuit, load and start of the dc bench behind the
output rows, run by ``make datasheet`` on 2026-12-25 from 23:11 UTC with the extracted core. The
terms are:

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

.. list-table:: Untrimmed error budget of VOUT in mV (budget bench, make datasheet of 2026-12-25 from 23:11 UTC, extracted core)
   :header-rows: 1

   * - Term
     - typical
     - slow_cold
     - fast_hot
   * - Systematic offset, 1 mA
     - -0.9
     - -5.4
     - +8.0
   * - Random offset, 3 sigma of 30 samples
     - 14.8
     - 14.5
     - 15.4
   * - Load regulation, 0 to 20 mA
     - -12.1
     - -11.4
     - -20.2
   * - Line regulation, VDD 2.7 to 3.6 V
     - +0.9
     - +1.3
     - +0.4
   * - Sum of magnitudes
     - 28.8
     - 32.6
     - 44.0
   * - Limit
     - 36
     - 36
     - 36

The sum counts every term as if it fell on the same side. It stays within 36 mV at typical and
slow_cold, but at fast_hot it reaches 44.0 mV, 8.0 mV over the limit. That corner's unloaded
output sits highest (1.218 V, with the bleed as its only load) and its load regulation is the
largest. The sum is a bound rather than the output's real extremes, and at fast_hot the offset at
1 mA and the load regulation have opposite signs. The output rows take the lowest and highest
output over load with mismatch, and they hold with 7.8 mV (output_low, slow_cold) and 3.8 mV
(output_high, fast_hot) to spare. So at fast_hot the budget no longer closes as a sum of
magnitudes, while the specification's rows are met.

The standard deviation of VOUT moves by 0.1 mV or less between 0 and 20 mA. Systematic offset
and load regulation take 13.1 to 28.2 mV together, more than the 12 mV that the architecture's
budget gave them (Legwake architecture, Budgets). The line_step bench's 2.7 mV at slow_cold
(further figures above) is larger than the 1.3 mV here, because it reads its 2.7 V level 180 to
190 us after the enable, when the soft start (a 27 us time constant at that corner) is still
about 1.4 mV short of VREF.

``make datasheet`` writes the table to ``build/datasheet/budget.txt`` with the run folders of
each corner, and the figures of the runs without mismatch to ``build/datasheet/budget_figures.txt``.

Voltage stress
--------------

The specification's rail reaches 3.6 V, while the process specification rates HV gates for
3.3 V (NMOS with L of 0.6 um or more, PMOS with L of 0.5 um or more). Every HV NMOS that sees more
than the VDDL level has L of 0.6 um or more. The stress bench runs power-up, wake-up, a load step
and shutdown with VDD at 3.6 V and prints for each device the largest gate-source, gate-drain and
drain-source voltage, and the largest between any two of its terminals (``make datasheet`` of
2026-12-25 from 23:11 UTC, ``build/datasheet/stress.txt``). At typical, 42 gate-source, 59
gate-drain and 49 drain-source figures exceed 3.3 V. They belong to the devices that switch rail
to rail (level shifter, pull-ups, enable switches, the power-good logic and the limit's clamp),
to the pass device and its sense finger, whose gate-drain voltage is the full rail in shutdown,
and to the follower and the amplifier's input pair. No device sees more than the rail by more
than 98 mV (row stress_over_vdd: 93.2, 97.0 and 91.9 mV at typical, slow_cold and fast_hot,
sign-off run). This release clamps none of the switch drives, so the difference between the
3.6 V rail and the 3.3 V rating stands.

The timed model against the transistors
---------------------------------------

``legwake_model`` (model/legwake_model.sv) is a timed real-number SystemVerilog model of wake-up,
load response and PG for system simulation in Icarus. Its parameters come from block runs of the
model bench at each corner on the extracted core, and the bench runs the transistors' own wake
and load step beside it. The wake-up time is a row (model_agreement, 10% or less). The inrush is
held by the row model_inrush (100 mA or less), and the undershoot is printed for comparison only.

.. list-table:: Model against transistors (model bench in the sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Wake-up to 2% at 1 mA, model / transistors
     - 68.4 / 68.1 us
     - 108.3 / 108.0 us
     - 37.7 / 37.5 us
   * - Wake-up error
     - 0.37%
     - 0.32%
     - 0.53%
   * - Largest 1 us mean of the supply current at wake-up, model / transistors
     - 67.5 / 85.0 mA
     - 60.6 / 74.7 mA
     - 75.0 / 93.8 mA
   * - Undershoot, 1 to 20 mA in 1 us, model / transistors
     - 8.3 / 7.8 mV
     - 8.2 / 7.7 mV
     - 11.1 / 10.5 mV

The model's inrush reads about 20% low because it clamps at the limit at once, while the
transistors' limit overshoots as it engages.

The model does not represent VDD below 2.7 V. It holds the regulator off there, and the circuit is
not held off (see Operation).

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
     - 0 of 4082 at each level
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
of rst_n at the fast corner. In the system bench the same gate-level netlist drives the
regulator's EN (see "Electrical characteristics").

Plots
-----

``make plots`` draws these from the run folders of a sign-off run and of ``make datasheet``. The
plots here were drawn from the sign-off run's folders and from ``make datasheet`` of 2026-12-25
from 23:11 UTC. The ground current plot is under "Ground current" above.

.. figure:: plots/wake.png

   Wake-up at 1 mA and 10 mohm at the three corners, sign-off run (extracted core). The straight
   part of each curve is the catch-up at the current limit.

.. figure:: plots/loop_gain.png

   Tian loop gain at 20 mA, typical, both ESR values, sign-off run (extracted core).

.. figure:: plots/drive_floor.png

   Closed-loop drive floor at slow, 125 C and 2.7 V, sign-off run (extracted core). VOUT falls 1%
   below its 20 mA value where the pass gate is 343 mV below its 20 mA level.

.. figure:: plots/load_step.png

   Load step from 1 to 20 mA and back with 1 us edges, 10 mohm, at the three corners
   (load_step_trace bench, ``make datasheet`` of 2026-12-25 from 23:11 UTC, extracted core). The
   bench is the load_step bench with its waveforms written out, and gives the same undershoot
   (7.8, 7.6 and 10.5 mV).

.. figure:: plots/short.png

   Short through 0.1 ohm on VOUT from 250 to 350 us while running at 1 mA, 10 mohm, at the three
   corners (short_trace bench, ``make datasheet`` of 2026-12-25 from 23:11 UTC, extracted core).
   The bench is the short bench with its waveforms written out. After the peak of the first
   microsecond the limit holds 68, 61 and 75 mA. After the release VOUT climbs back at the limit's
   current, and from 1.12 V on the supply current falls to the load's without ringing as the
   limit hands back to the main loop.
