Legwake datasheet, release 0.1
==============================

Legwake is a 1.2 V, 20 mA low-dropout regulator on IHP SG13G2 for a logic domain that is powered
only while it works. It needs an external 1 uF capacitor with an ESR from 10 mohm to 0.5 ohm,
a 1.2 V reference on VREF and an always-on 1.08 to 1.32 V logic supply on VDDL for EN and PG.

Every figure here comes from the schematic with estimated wire loads, not from an extracted
layout. The corners are typical (tt, 3.3 V, 27 C), slow_cold (ss, 2.7 V, -40 C, passives at
their worst case) and fast_hot (ff, 3.6 V, 125 C, passives at their best case). The figures of
rows come from the sign-off run (``make signoff``, 2026-12-25); the others from
``make datasheet`` and the wake and load-step run folders of the same sign-off run, as named in
each table.

Operation
---------

With EN low, every block is off and draws leakage only, ea_out and the pass gate are held at
VDD, and the 240 kohm bleed discharges VOUT. When EN rises, the bias starts within 0.4 us and
the soft-start reference vref_ss rises from SENSE towards VREF with a time constant of about
17 us (9 to 27 us over the corners). VOUT follows it and settles within 2% in 37 to 107 us. PG
rises once SENSE has passed 1.104 V and vref_ss has passed the same tap, and falls below
1.02 V. A floating EN, or a lost VDDL, reads as shutdown, and the regulator powers up in
shutdown whatever the order of VDD and VDDL.

Electrical characteristics
--------------------------

.. list-table:: Rows of the specification (sign-off run, schematic)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - Lowest output, mean less 3 sigma
     - 0 to 20 mA, 30 mismatch samples
     - 1.177 V
     - 1.173 V
     - 1.182 V
     - 1.164 V or more
   * - Highest output, mean plus 3 sigma
     - 0 to 20 mA, 30 mismatch samples
     - 1.212 V
     - 1.206 V
     - 1.224 V
     - 1.236 V or less
   * - Phase margin, worst over load
     - 0 to 20 mA, 10 mohm
     - 82.7 deg
     - 82.6 deg
     - 84.2 deg
     - 45 deg or more
   * - Phase margin, worst over load
     - 0 to 20 mA, 0.5 ohm
     - 62.1 deg
     - 66.2 deg
     - 68.7 deg
     - 45 deg or more
   * - Undershoot
     - 1 to 20 mA in 1 us, 10 mohm
     - 7.3 mV
     - 7.0 mV
     - 8.8 mV
     - 100 mV or less
   * - Wake-up to 2%
     - 1 mA, 10 mohm
     - 67.5 us
     - 107.4 us
     - 36.9 us
     - 150 us or less
   * - Wake-up overshoot
     - 1 mA
     - 0.00 %
     - 0.00 %
     - 0.00 %
     - 5 % or less
   * - Quiescent current from VDD
     - no load, bleed included
     - 60.9 uA
     -
     -
     - 100 uA or less (50 uA stretch, missed)
   * - Shutdown current, VDD, VREF and VDDL
     - EN low, VOUT at 0 V
     -
     -
     - 0.38 uA
     - 2 uA or less
   * - Supply rejection
     - 100 kHz, 20 mA, 10 mohm
     - 58.0 dB
     - 48.5 dB
     - 59.7 dB
     - 30 dB or more (stretch)
   * - Drive margin of the pass gate
     - 20 mA, slow, 125 C, 2.7 V
     -
     - 318 mV
     -
     - 300 mV or more
   * - Bias current 20 us after start
     - slow VDD ramp and EN edge, lower of the two
     - 2.97 uA
     - 2.25 uA
     - 4.26 uA
     - 1 uA or more

.. list-table:: Further figures (make datasheet, schematic)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - Quiescent current from VDD
     - no load, bleed included (idle bench)
     - 60.9 uA
     - 45.5 uA
     - 81.2 uA
   * - Current from VREF while running
     - no load (power-good divider)
     - 0.60 uA
     - 0.41 uA
     - 1.00 uA
   * - Shutdown current, sum of VDD, VREF and VDDL
     - EN low, VOUT at 0 V (shutdown bench)
     - 0.9 nA
     - 0.1 nA
     - 0.38 uA
   * - Line regulation
     - VDD 2.7 to 3.6 V, 20 mA (line_step bench)
     - 1.0 mV
     - 2.6 mV
     - 0.6 mV
   * - Line transient, peak
     - VDD 2.7 to 3.6 V and back in 1 us, 20 mA
     - +1.4, -1.4 mV
     - +2.6, -1.6 mV
     - +1.1, -1.1 mV
   * - Amplifier gain
     - ea_block bench
     - 33.8 dB
     - 33.8 dB
     - 33.6 dB
   * - Soft-start time constant
     - ea_block bench
     - 17.0 us
     - 27.1 us
     - 9.2 us

.. list-table:: Wake-up and load step (sign-off run folders of the wake and load_step benches)
   :header-rows: 1

   * - Figure
     - Condition
     - typical
     - slow_cold
     - fast_hot
   * - PG rises after EN
     - 1 mA, 10 mohm
     - 46.5 us
     - 73.7 us
     - 25.6 us
   * - PG delay after SENSE passes 1.104 V
     - 1 mA
     - 2.2 us
     - 1.8 us
     - 2.2 us
   * - Peak supply current during wake-up
     - 1 mA, 10 mohm
     - 393 mA
     - 159 mA
     - 529 mA
   * - Overshoot on the load release
     - 20 to 1 mA in 1 us, 10 mohm
     - 7.3 mV
     - 7.2 mV
     - 8.7 mV

Output level against load, as VOUT less VREF in mV, the mean of the 30 mismatch samples of the
dc bench in the sign-off run:

.. list-table::
   :header-rows: 1

   * - Load
     - typical
     - slow_cold
     - fast_hot
   * - 0 mA
     - +1.3
     - -4.4
     - +11.8
   * - 10 mA
     - -8.3
     - -13.2
     - -1.2
   * - 20 mA
     - -10.9
     - -15.8
     - -4.2

Wake-up inrush
--------------

The amplifier's NMOS pair conducts only once vref_ss is above about 0.45 V, so for the first
part of a cold start the loop is open and VOUT stays at 0 V. When the pair turns on, the pass
device is driven fully on until VOUT has caught up with vref_ss, and the 1 uF is charged with a
peak of 0.16 to 0.53 A for about 2 us (the table above). The supply must carry that peak. The
output never rises above its final value, and PG stays low throughout. A restart with the output
still charged has no such step, because vref_ss starts from SENSE.

Voltage stress
--------------

The specification's rail reaches 3.6 V, while the process specification rates HV gates for
3.3 V (NMOS with L of 0.6 um or more, PMOS with L of 0.5 um or more). The stress bench runs
wake-up, a load step and shutdown with VDD at 3.6 V and prints the largest gate-source,
gate-drain and drain-source voltage of each of the 70 devices (``make datasheet``,
``build/datasheet/stress.txt``). At typical, 49 gate-drain, 31 gate-source and 37 drain-source
figures exceed 3.3 V. These are the devices that switch rail to rail (level shifter,
pull-ups, enable switches, the power-good logic), the pass device, whose gate-drain voltage is
the full rail in shutdown, and the follower. Short edges at enable and shutdown push a few
high-impedance nodes below ground, so the largest figures exceed the rail: 4.0 V gate-source
(a power-good NOR device), 4.6 V gate-drain (the bias start-up device) and 4.8 V drain-source
(the power-good second-stage load). The input pair (L of 0.5 um) sees 3.5 V from gate to drain
in shutdown. This release does not clamp any of these.

Plots
-----

.. figure:: plots/wake.png

   Wake-up at 1 mA and 10 mohm at the three corners, sign-off run of 2026-12-25 (schematic).

.. figure:: plots/loop_gain.png

   Tian loop gain at 20 mA, typical, both ESR values, same run.

.. figure:: plots/drive_floor.png

   Closed-loop drive floor at slow, 125 C and 2.7 V, same run. VOUT falls 1% below its 20 mA
   value at about 54 mA, where the pass gate is 318 mV below its 20 mA level.
