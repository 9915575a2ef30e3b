Legwake datasheet, release 0.2
==============================

Legwake is a 1.2 V, 20 mA low-dropout regulator on IHP SG13G2 for a logic domain that is powered
only while it works. It needs an external 1 uF capacitor with an ESR from 10 mohm to 0.5 ohm,
a 1.2 V reference on VREF and an always-on 1.08 to 1.32 V logic supply on VDDL for EN and PG.

The error amplifier, buffer, bias and enable switch are drawn, and every figure here is
simulated with those four cells extracted from their layouts and the pass device and
power-good comparator from their schematics with estimated wire loads. The corners are typical
(tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives at their worst case) and fast_hot (ff,
3.6 V, 125 C, passives at their best case). The figures of rows come from the sign-off run
(``make signoff``, 2026-12-25); the others from the run folders of the same sign-off run or from
``make datasheet`` of the same day, as named in each table.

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
     - 67.0 us
     - 106.9 us
     - 37.3 us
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
     - 76.1 mA
     - 65.5 mA
     - 84.3 mA
     - 100 mA or less
   * - Peak supply current at wake-up
     - 1 mA, 10 mohm
     - 112 mA
     - 89 mA
     - 144 mA
     - 
   * - End of the catch-up at the limit
     - after EN
     - 23.6 us
     - 33.6 us
     - 17.6 us
     - 
   * - Limit loop phase margin
     - VOUT shorted or at 0.6 V
     - 82.6 deg
     - 61.1 deg
     - 103.3 deg
     - 45 deg or more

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
     - 46.8 us
     - 72.5 us
     - 25.9 us
   * - PG delay after SENSE passes 1.104 V
     - 1 mA (wake bench)
     - 2.2 us
     - 1.8 us
     - 2.2 us
   * - Droop after a 5 us EN-low pulse
     - 20 mA (system bench)
     - 104 mV
     - 101 mV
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

The mismatch of the amplifier moves the output by about 5 mV at one sigma (30 samples at each
corner).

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
shutdown, and the follower. No device sees more than the rail by more than 91 mV (row
stress_over_vdd: 87, 82 and 91 mV at typical, slow_cold and fast_hot). This release clamps none
of the switch drives, so the difference between the 3.6 V rail and the 3.3 V rating stands.

Plots
-----

.. figure:: plots/wake.png

   Wake-up at 1 mA and 10 mohm at the three corners, sign-off run of 2026-12-25 (extracted
   core). The straight part of each curve is the catch-up at the current limit.

.. figure:: plots/loop_gain.png

   Tian loop gain at 20 mA, typical, both ESR values, same run.

.. figure:: plots/drive_floor.png

   Closed-loop drive floor at slow, 125 C and 2.7 V, same run. VOUT falls 1% below its 20 mA
   value where the pass gate is 325 mV below its 20 mA level.
