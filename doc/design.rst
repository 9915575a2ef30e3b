Design notes
============

Legwake regulates VOUT to VREF (1.2 V) with output-pole compensation. The off-chip 1 uF sets
the dominant pole, the error amplifier's gain is held near 34 dB, and every other pole stays
above the loop's crossing. A PMOS source follower drives the 4000 um pass gate, so the
amplifier's output sees only the follower's gate.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current (typical)
   * - legwake_bias
     - Beta multiplier, HV NMOS 1:4 with an rppd source resistor (about 30 kohm), long-PMOS
       start-up, enable switches that force the zero-current state, outputs ib_ea (3 uA),
       ib_pg (1 uA) and ib_buf (3 uA sunk)
     - 6 uA core, 7 uA out
   * - legwake_ea
     - Five-transistor OTA, 12 uA tail, NMOS pair 10 um by 0.5 um, PMOS mirror 0.8 um by 1 um;
       soft start of 3 Mohm rhigh and 10 pF cmim from VREF through a series switch; vref_ss
       held at SENSE in shutdown
     - 12 uA
   * - legwake_buffer
     - PMOS follower (body on source) with a 30 uA PMOS source, ten units of a diode fed from
       ib_buf
     - 33 uA
   * - legwake_switch
     - Level shifter from VDDL to VDD: an NMOS pull-down on EN against a 300 um long PMOS
       load gated by VDDL, a keeper on in shutdown only, a weak pull-down on EN, a 14 fF
       capacitor that lands power-up in shutdown, two inverters to en_hv_b and en_hv, and PMOS
       pull-ups on ea_out and gate
     - 0.12 uA running, none in shutdown
   * - legwake_pass
     - sg13_hv PMOS, W = 4000 um, L = 0.5 um (200 fingers), and a 240 kohm rhigh bleed
     - 5 uA bleed
   * - legwake_pg
     - Two comparators on VDD (SENSE against a switched rhigh divider on VREF with
       hysteresis, and vref_ss against the rising tap), a NOR and an output inverter on VDDL
     - about 2.5 uA

Pass device
-----------

The pass device was sized from the kit's models before anything else, because the shutdown row
and the drive row pull its width in opposite directions. ``make characterise`` runs one 10 um
finger of sg13_hv_pmos at each length: off-current with gate and source at VDD and drain at 0 V
(GIDL included), and drive with the drain at 1.2 V. The table holds what that target printed.

.. list-table:: Pass device per um (make characterise, kit models)
   :header-rows: 1

   * - Figure
     - L = 0.5 um
     - L = 0.7 um
     - L = 1 um
   * - Off-current, ff, 125 C, 3.6 V (pA/um)
     - 96.0
     - 62.4
     - 47.0
   * - Drive, ss, 125 C, 2.7 V, abs(Vgs) 0.9 V (uA/um)
     - 2.88
     - 1.87
     - 1.21
   * - Drive, same, abs(Vgs) 1.0 V (uA/um)
     - 4.62
     - 3.01
     - 1.95
   * - Drive, same, abs(Vgs) 1.1 V (uA/um)
     - 6.80
     - 4.44
     - 2.90

The plan allows the pass device at most 1.1 V of gate drive at 20 mA, slow, 125 C and 2.7 V,
to keep 300 mV above the buffer's floor. At L = 0.5 um, 4000 um carries 20 mA at about 1.0 V
(5 uA/um) and leaks about 0.38 uA at fast_hot, well inside the 1.2 uA that the shutdown budget
gives it. A longer L would leak less per um but needs more width for the same drive, and at
L = 1 um the 20 mA would need almost 7000 um at 1.1 V. So W = 4000 um and L = 0.5 um were
chosen, and the levers that the plan lists (longer L, a lower buffer floor, a series switch)
were not needed.

Amplifier balance
-----------------

The plan keeps the diode node of the mirror and ea_out within about 0.5 V of each other over
corners and loads, because their difference sets the systematic offset of a five-transistor
amplifier. The dc bench prints that difference. In the sign-off run of 2026-12-25 (mean of 30
samples, schematic) it spans -511 to +83 mV at typical, -728 to -198 mV at slow_cold and -174 to
+556 mV at fast_hot, from 20 mA to no load. The slow_cold and fast_hot ends are slightly wider
than the plan's 0.5 V, and the output rows still hold with 9 mV (output_low, slow_cold) and
12 mV (output_high, fast_hot) to spare.

Known limits of this release
----------------------------

A cold start draws 0.16 to 0.53 A from VDD for about 2 us, because the loop only closes once
the NMOS pair conducts (see the datasheet). A current limit on the pass device would bound it,
but it must stay above the drive bench's floor at about 54 mA, and the drive margin has only
18 mV to spare. The input pair has L of 0.5 um and sees 3.5 V from gate to drain in shutdown,
and no switch drive is clamped below the 3.6 V rail yet.
