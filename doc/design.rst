Design notes
============

Legwake regulates VOUT to VREF (1.2 V) with output-pole compensation. The off-chip 1 uF sets
the dominant pole, the error amplifier's gain is held near 34 dB, and every other pole stays
above the loop's crossing. A PMOS source follower drives the 4000 um pass gate, so the
amplifier's output sees only the follower's gate. A narrow finger of the pass device senses its
current, and the buffer turns the excess over about 70 mA into a lift of the amplifier's output.

The figures below come from the sign-off inside the CI run of 2026-12-25 from 22:58 UTC (``make
signoff`` on a clean clone of commit 2659eb2, the run behind the README's table) unless a
paragraph names another run. In that run the four drawn cells are
simulated from their extracted layouts and the pass device and power-good comparator from their
schematics.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current (typical)
   * - legwake_bias
     - Beta multiplier, HV NMOS 1:4 with an rppd source resistor (about 30 kohm), a 200 um
       long start-up PMOS that is always on, enable switches that force the zero-current state,
       outputs ib_ea (3 uA), ib_pg (1 uA) and ib_buf (3 uA sunk). Beside it, ib_lim: a small
       amplifier forces VREF across 210 kohm of rppd, and the 5.7 uA is halved to 2.9 uA out
     - 6 uA core, 7 uA out, about 9 uA for ib_lim
   * - legwake_ea
     - Five-transistor OTA, 12 uA tail, NMOS pair 12 um by 0.6 um, PMOS mirror 0.3 um by
       0.5 um; soft start of 3 Mohm rhigh and 10 pF cmim from VREF through a series switch;
       vref_ss held at SENSE in shutdown
     - 12 uA
   * - legwake_buffer
     - PMOS follower (body on source) whose PMOS source gives 5 uA plus 2.5 times the sense
       current, up to a ceiling near its 20 mA share; the current limit: sense diode, copies,
       comparison node cmp with 1.35 pF and a 22 kohm zero, NMOS clamp onto ea_out, and a
       diode that charges cmp faster above 1.5 times the limit
     - 5 uA follower and the copies of ib_lim at no load, about 30 uA in the follower at 20 mA
   * - legwake_switch
     - Level shifter from VDDL to VDD: an NMOS pull-down on EN against a 200 um long PMOS load
       gated by VDDL, a keeper on in shutdown only, a weak pull-down on EN, a 24 fF capacitor
       that lands a power-up within 20 us in shutdown, two inverters to en_hv_b and en_hv, and
       PMOS pull-ups on ea_out and gate
     - 0.17 uA running at most, none in shutdown
   * - legwake_pass
     - sg13_hv PMOS, W = 4000 um, L = 0.5 um (200 fingers of 20 um), a sense finger of 2 um
       (1/2000) with the same gate, source and L, and a 240 kohm rhigh bleed
     - 5 uA bleed
   * - legwake_pg
     - Two comparators on VDD (SENSE against a switched rhigh divider on VREF with
       hysteresis, and vref_ss against the rising tap), a NOR and an output inverter on VDDL
     - about 2.5 uA

The quiescent current at typical is 48.8 uA (idle bench), against 73.5 uA in release 0.3, because
the follower now takes its 30 uA only at full load (see "Load-adaptive follower").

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
(5 uA/um) and leaks about 0.38 uA at fast_hot. A longer L would leak less per um but needs more
width for the same drive, so W = 4000 um and L = 0.5 um were kept.

Current limit
-------------

The sense finger carries 1/2000 of the pass current into the diode MSD in legwake_buffer. MSC
copies a sixth of it, and MSP and MSQ mirror that onto cmp, where MLS sinks twice ib_lim
(5.8 uA). While the pass current is below 2000 x 6 x 5.8 uA, about 70 mA, cmp sits at ground
and the limit draws only the sense current. Above it the excess charges the 1.35 pF on cmp
through 22 kohm, and the NMOS follower MCL lifts ea_out, so the follower raises the gate until
the pass current is back at the limit. MCL draws its current from MLQ, a copy of ib_lim, so the
limit can act only once ib_lim is up. That keeps a restart with the output still charged and
20 mA of load from being held back by a limit that is still starting.

The only path from cmp to the gate runs through cmp's capacitor, MCL, ea_out and the follower.
Release 0.3 also had a 60 uA gate boost switched by cmp, and because its switch was half on
whenever cmp sat mid-range, it formed a second, fast path around cmp's capacitor. With VOUT held
between 1.1 and 1.17 V at slow_cold, where the amplifier is near balance, that path carried the
loop and the limit rang near 15 MHz. The boost is gone. The adaptive follower carries about
25 uA at the limit, which lifts the 9 pF gate about as fast as the boost did.

Without the boost, the limit needs to act early at a cold start. A second copy of the sense
current (MSR, two thirds of it) works against twelve times ib_lim (MLR) on the node fast, and
the diode MDR lets it charge cmp directly once the pass current passes 1.5 times the limit. At
every steady limiting point that copy is below its threshold and MDR is off, so it adds no
small-signal path, and it can't settle at its own threshold because the main path alone already
holds the current at the limit.

In a short or a cold start the main loop is saturated and the limit is a loop of its own:
gate, sense finger, cmp and clamp. ea_out is low-impedance while MCL conducts, so cmp is the
dominant pole and the gate (9 pF against the follower, about 5 MHz) the next one. The zero of
the 22 kohm keeps the loop's gain near its crossing low, and the loop crosses near 1.5 MHz, a
third of the gate pole. The limit_loop bench breaks the loop at isense with a Tian probe, with
VOUT shorted and held at 0.6, 1.1, 1.15 and 1.18 V on the 1 uF through 10 kH. With VOUT at
1.18 V at typical and slow_cold the limit is idle, the loop gain stays below 0 dB (peaks of -17
and -14.5 dB), and the bench prints 180 degrees with no_crossing = 1. The overload bench clamps
VOUT through 0.05 ohm at 1.10, 1.15 and 1.18 V, steps a resistive load through the limit from
60 ohm to 0.1 ohm and back, and shorts the output from 20 mA. It prints the supply current's
peak-to-peak in the last 10 us of each level, which stays far below the 1 mA of the row
overload_ripple when neither loop rings.

Load-adaptive follower
----------------------

The follower needs its 30 uA only at full load, where the pass gate swings fastest and the
ea_out and gate section must keep its damping. Its PMOS source is therefore two parts. MB1 gives
5 uA from ib_buf, which keeps the section damped at no load. MSA copies half the sense current,
and MAP and MAQ mirror it five times into the gate node, so the follower gets 2.5 times
I_pass/2000, about 25 uA at 20 mA. MAC, eight units of the ib_lim mirror (about 24 uA), sits in
series with MAQ's source and caps that share near its 20 mA value. Without the cap the drive
bench, which raises the load past 20 mA until VOUT falls 1%, would find the follower's VGS and
with it the floor raised by the larger current.

The follower's current makes a local loop through the sense finger, the mirror, the follower's
VGS, the gate and the pass device. Its gain is gm_pass k/(2000 gm_f), about 0.4 by hand. A Tian
probe at isense in regulation at slow_cold (schematic, a run of our own) put its peak at about
-12 dB at 1, 20 and 40 mA, so it can't oscillate.

.. list-table:: The limit over the corners (sign-off run; short, limit_loop, overload and wake benches)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Supply current 10 us into the short
     - 67.6 mA
     - 60.8 mA
     - 75.2 mA
   * - Peak in the first microsecond of the short, and its width above 100 mA
     - 251 mA, 0.20 us
     - 142 mA, 0.15 us
     - 326 mA, 0.25 us
   * - Limit loop margin, VOUT shorted
     - 91.0 deg
     - 100.8 deg
     - 81.9 deg
   * - Limit loop margin, VOUT held at 1.1 / 1.15 / 1.18 V
     - 91.6 / 92.4 deg / limit idle
     - 101.2 / 102.2 deg / limit idle
     - 82.7 / 83.3 / 97.1 deg
   * - Largest supply peak-to-peak in the overload bench
     - 0.14 mA
     - 0.03 mA
     - 0.01 mA
   * - Largest 1 us mean at wake-up, 10 mohm, cold start / restart
     - 85.0 / 82.8 mA
     - 74.7 / 74.1 mA
     - 93.8 / 80.6 mA
   * - End of the catch-up after enable
     - 23.2 us
     - 35.7 us
     - 17.1 us

With 30 mismatch samples the short current spans 52.8 mA (mean less three sigma, ss, 125 C,
2.7 V) to 88.0 mA (mean plus three sigma, ff, -40 C, 3.6 V), the two ends of the window in the
crossings below. The drive row, which sees the limit at slow, 125 C and 2.7 V, keeps 343 mV.

Enable and shutdown edges
-------------------------

The en_hv and en_hv_b edges take about 1 ns. At that moment the bias nodes, the start node and
the comparators' outputs are still high-impedance, so every switch and wire that the edges touch
can push them past the rails. The stress bench prints, for every device, the largest voltage
between any two terminals over power-up, wake, a load step and shutdown at 3.6 V, and the row
stress_over_vdd holds the largest of them at 100 mV over VDD or less. The CI run of 2026-12-25 at
15:00 UTC (extracted core) gives 87.1, 82.0 and 91.6 mV at typical, slow_cold and fast_hot. The causes found and mended on the way are in
the design failures.

Amplifier balance
-----------------

The plan keeps the diode node of the mirror and ea_out within about 0.5 V of each other over
corners and loads, because their difference sets the systematic offset of a five-transistor
amplifier. The L of 0.6 um that the rating asks of the input pair raised the gain by 2.2 dB. A
shorter mirror (0.3 um by 0.5 um) won back about 1 dB, so ea_block gives 35.3, 35.0 and 35.1 dB
at typical, slow_cold and fast_hot on the extracted cell, 1 dB over the plan's 34 dB. The phase
margin of the main loop is 64.0 deg at its worst (typical, 20 mA, 10 mohm), helped by 100 fF on
ea_out in legwake_buffer. The output rows hold with 7.1 mV (output_low, slow_cold) and 10.1 mV
(output_high, fast_hot) to spare.

Layout
------

Each drawn cell is one Magic script in ``layout/`` that places the kit's device generators and
draws its own wires (``make layout``); the amplifier and bias scripts share their painting
helpers in ``scripts/paint.tcl``. ``make layout-plots`` writes the pictures below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Matching
   * - legwake_ea
     - 115.8 um by 88.6 um, 70% of it the soft-start cmim (3 by 3 units)
     - pair as dummy, M1, M2, M2, M1, dummy; tail units around their diode with end dummies;
       mirror side by side between dummies; the 18 rhigh bars and the cmim away from the pair
   * - legwake_bias
     - 206.7 um by 28.8 um, set by the 200 um start-up PMOS and the 202 um rppd bars
     - core NMOS as MN2, MN2, MN1, MN2, MN2 with dummies; the PMOS mirror's ten fingers
       interleaved for a common centroid; the ib_lim pair and mirrors between dummies
   * - legwake_buffer
     - 116.1 um by 24.2 um
     - MB3, MB1 halves around MB0; the sense diode's halves around its copy; the reference
       sink around its diode
   * - legwake_switch
     - 305.1 um by 21.4 um
     - every device in its own guard ring

.. figure:: plots/layout_legwake_ea.png

   legwake_ea.

.. figure:: plots/layout_legwake_bias.png

   legwake_bias.

.. figure:: plots/layout_legwake_buffer.png

   legwake_buffer.

.. figure:: plots/layout_legwake_switch.png

   legwake_switch.

Every cell passes the kit's DRC and LVS in its own configuration of kind analog
(``signoff/legwake_ea.toml`` and the others), with one row of the cell's block bench on its
extracted netlist. Our own script ``scripts/kit_rules.tcl`` measures LU.b and the wide-line
spacing rules on the four GDS files, and finds no violation.

Operating points
~~~~~~~~~~~~~~~~

Each block bench prints the overdrive (VGS less VTH, positive when on) and VDS less VDSAT
(positive when saturated) of its key devices, in mV, on the extracted cell. The table gives
typical and the corner with the least VDS margin. The switch's inverters are rail-to-rail and
are left out.

.. list-table::
   :header-rows: 1

   * - Device
     - Overdrive, typical
     - VDS - VDSAT, typical
     - Least VDS - VDSAT (corner)
   * - EA M1, M2
     - 38
     - 1427
     - 868 (slow_cold)
   * - EA M3, M4
     - 705
     - 837
     - 694 (fast_hot)
   * - EA MT1
     - 252
     - 211
     - 153 (slow_cold)
   * - Bias MN1
     - 180
     - 562
     - 431 (fast_hot)
   * - Bias MN2
     - 64
     - 2175
     - 1553 (slow_cold)
   * - Bias MP2
     - 217
     - 697
     - 557 (fast_hot)
   * - Bias MLA, MLB
     - 46
     - 1690
     - 1230 (slow_cold)
   * - Bias MLF
     - 164
     - 825
     - 199 (slow_cold)
   * - Buffer MF1 (at rest, 5 uA)
     - 27
     - 2026
     - 1608 (slow_cold)
   * - Buffer MB1
     - 132
     - 986
     - 849 (slow_cold)
   * - Buffer MSD (at the trip point)
     - 367
     - 661
     - 533 (fast_hot)
   * - Buffer MSC (at the trip point)
     - 370
     - 1911
     - 1266 (slow_cold)
   * - Buffer MLS (at the trip point)
     - 257
     - 2364
     - 1802 (slow_cold)
   * - Buffer MCL (at the trip point)
     - 45
     - 1576
     - 1553 (fast_hot)

The buffer and bias figures come from the block benches of their own configurations
(``signoff/legwake_buffer.toml``, ``signoff/legwake_bias.toml``) in the same CI run, the others
from the sign-off run. At rest the follower carries only its fixed 5 uA and sits near weak
inversion (0 mV of overdrive at fast_hot), and its current rises with load.

Crossings
---------

Before the corners count as closed, each block's shortest bench and the wake, short, limit_loop
and overload benches were run once at the crossings of the specification's ranges, on the
extracted core, from ``signoff/crossings/crossings.toml`` (``signoff sim`` runs of 2026-12-25
between 23:03 and 23:25 UTC on the tree of the sign-off run; the block columns are from
``make crossings`` of release 0.3 and were checked again for ib_lim, iref, the gain and the
soft start in the same runs, within 1%). Every row that these benches serve is met there. The
limit margin is the lowest over VOUT shorted and held at 0.6, 1.1, 1.15 and 1.18 V, and the
wake-up inrush is the larger of the cold start and the restart.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Short current, peak
     - Limit margin
     - Overload ripple
     - Wake-up, inrush
     - Gain, soft-start tau
     - ib_lim, iref
   * - ss, -40 C, 3.6 V
     - 63.0 mA, 282 mA
     - 101.2 deg
     - 0.10 mA
     - 108.0 us, 84.9 mA
     - 35.6 dB, 27.3 us
     - 2.70 uA, 2.34 uA
   * - ff, 125 C, 2.7 V
     - 73.2 mA, 185 mA
     - 81.9 deg
     - 0.03 mA
     - 37.9 us, 98.3 mA
     - 34.2 dB, 9.3 us
     - 3.18 uA, 4.20 uA
   * - ff, -40 C, 3.6 V
     - 76.1 mA, 366 mA
     - 88.9 deg
     - 0.01 mA
     - 53.6 us, 94.3 mA
     - 35.4 dB, 13.5 us
     - 3.31 uA, 3.05 uA
   * - ss, 125 C, 2.7 V
     - 60.4 mA, 141 mA
     - 90.1 deg
     - 0.02 mA
     - 75.2 us, 74.1 mA
     - 34.3 dB, 18.8 us
     - 2.60 uA, 3.22 uA
   * - ss, -40 C, 2.7 V, passives bcs
     - 74.0 mA, 146 mA
     - 89.7 deg (1.15 V: see below)
     - 0.02 mA
     - 53.9 us, 84.4 mA
     - 35.0 dB, 13.5 us
     - 3.27 uA, 3.08 uA
   * - ff, 125 C, 3.6 V, passives wcs
     - 61.8 mA, 306 mA
     - 89.9 deg
     - 0.03 mA
     - 74.7 us, 86.3 mA
     - 35.1 dB, 18.7 us
     - 2.63 uA, 3.18 uA

The restart at ff, 125 C and 2.7 V comes closest to a row: its largest 1 us mean is 98.3 mA at
10 mohm against the 100 mA of wake_inrush. One case is listed rather than kept as a row: at ss,
-40 C, 2.7 V with the passives at bcs, the limit_loop bench with VOUT held at 1.15 V still finds
its operating point only through ngspice's transient fallback. It reads 87.7 deg there with the
limit acting at 73.4 mA, which is not a trustworthy state, so that figure is left out of the
table.

The level shifter flips within 9.1 to 21.7 ns (slowest at ss, -40 C, 3.6 V), and the power-good
trip points stay within 1.099 to 1.105 V rising and 1.015 to 1.021 V falling. The limit is
lowest at ss, 125 C, 2.7 V and highest at ff, -40 C, 3.6 V, so the mismatch rows limit_low and
limit_high sit there.

Timed model
-----------

``legwake_model`` (model/legwake_model.sv) is a real-number SystemVerilog module that steps every
20 ns in Icarus. It takes en, the load current and VDD, and gives VOUT and PG. When en rises, the
bias comes up after ``bias_start``, and vref_ss starts from the output that is there (shutdown
holds it at SENSE) and rises towards VREF with the soft-start time constant. The loop is open
until vref_ss or VOUT passes ``pair_on``, the level where the input pair conducts. After that the
pass current follows the error through a transconductance that rises with load, read from the
loop's unity-gain frequency at 0, 1, 5 and 20 mA on the 1 uF, and it is capped at the current
limit, so a cold start charges the capacitor at the limit until VOUT meets vref_ss. PG rises above
its rising threshold once vref_ss has passed the rising tap, and falls below its falling
threshold, each after its own delay.

The model bench (scripts/model.tcl, a command bench) runs at each corner on the netlists that
signoff supplies, so the drawn cells are extracted. Three decks give the parameters:
``benches/model/held.sp`` (VOUT held by a source: bias start, soft-start time constant, pair
turn-on level, the limit at 0 and 1 V, the bleed), ``loop.sp`` (Tian loop gain at four loads)
and ``pg.sp`` (thresholds and delays). The bench writes them to a parameter file, runs the model
on a wake at 1 mA and a 1 to 20 mA step, runs the transistors' own wake and step in
``regulator.sp``, and measures both with the same procedures of scripts/measure.tcl.

.. list-table:: Model against transistors (model bench in the sign-off run, extracted core)
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Wake-up to 2%, model / transistors
     - 68.4 / 68.1 us
     - 108.3 / 108.0 us
     - 37.7 / 37.5 us
   * - Wake-up error (row model_agreement, 10% or less)
     - 0.4%
     - 0.3%
     - 0.5%
   * - Largest 1 us mean of the supply current at wake-up, model / transistors
     - 67.5 / 85.0 mA
     - 60.6 / 74.7 mA
     - 75.0 / 93.8 mA
   * - Undershoot, 1 to 20 mA in 1 us, model / transistors
     - 8.3 / 7.8 mV
     - 8.2 / 7.7 mV
     - 11.1 / 10.5 mV

The model's inrush reads about 20% below the transistors', because the model clamps at the limit
at once while the transistors' limit overshoots as it engages. The row model_inrush holds the
model's inrush at 100 mA. The planted fault ib_lim_mirror_wide makes the ib_lim output mirror four
times too wide in the schematic and in the layout; ib_lim rises from 2.9 to 11.8 uA and the
model's inrush to 266 mA at typical, so the row catches it.

Wake-up sequencer
-----------------

``legwake_seq`` (rtl/legwake_seq.sv) runs on VDDL from the 1 MHz clock. req and pg pass through
two-flop synchronizers. en rises after req, and ready follows PG once PG has held a new level for
16 cycles. When req falls, ready falls at once and en one cycle later; en then stays low for at
least 16 cycles, also after a reset, and the PG filter is held clear while en is low, so a
restart needs 16 fresh cycles of PG. If ready has not risen 250 cycles after en, fault rises and
en falls until req is withdrawn.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 1 MHz clock
   * - rst_n
     - input
     - asynchronous reset, low active, from the chip's reset synchronizer on clk
   * - req
     - input
     - asynchronous request to run the regulator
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

Its bench (benches/logic/sequencer_tb.sv) runs the sequencer with the timed model in Icarus and
checks a normal wake, PG glitches of 15 and 17 cycles in both directions, req withdrawn during
wake-up, req pulses of 1 and 5 cycles, a re-enable within 16 cycles of a release and the time-out,
on the RTL and on the synthesised gate-level netlist. The reset test fails on any output that is
unknown after reset. The planted fault seq_filter_kept keeps the filter while en is low, and the
bench counts 20 failures with it.

Synthesis (``make logic``, Yosys on the typical Liberty) gives 95 cells, 26 of them flip-flops.
The flow bench runs the stock OpenROAD flow on the platform ihp-sg13g2 with the kit's slow
(1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and 5% derates. The asynchronous inputs are
bounded to 10 ns to their first flip-flop, which is also the worst setup slack, and rst_n is
timed as an output of the chip's reset synchronizer.

Co-simulation
-------------

The system bench runs the whole regulator at transistor level with the sequencer's synthesised
gate-level netlist on the kit's Verilog cell models in Icarus, through ngspice's d_cosim.
``make logic`` compiles the Yosys netlist with the kit's sg13g2_udp.v and a copy of
sg13g2_stdcell.v without its specify blocks into ``build/logic/legwake_seq.vvp``, under a small
shell (benches/logic/legwake_seq_cosim.sv) that carries a timescale, because a module without
one never acts under d_cosim. The shell also holds each input at its last level while its bridge
reports an unknown level, since a clock edge through an unknown level would upset the kit's
flip-flop models.

clk, rst_n, req and PG enter through one adc bridge at 30% and 70% of VDDL, and en, ready and
fault leave through one dac bridge at the VDDL level. en then drives EN through the kit's
sg13g2_buf_1 at transistor level on VDDL, with 50 fF of wire, so EN keeps a real edge and drive.
The clock, reset and request come from VDDL-level sources through 1 kohm with 1 ns edges. The
event-driven sequencer keeps its state when VDDL goes, where the chip's would lose it, so the
bench's reset follows VDDL, as the chip's power-on reset would, and the sequencer is in reset
whenever VDDL is below the bridge's low threshold.

The sequence takes 440 us: the supply ramp with the sequencer in reset, the request, the wake at
1 mA, the 1 to 20 mA step, a 3 us request dip at 20 mA (en low for its 16 cycles, then a restart
from the output that is left), the load back to 1 mA, VDDL lost for 10 us, and the release. Its
40 checks each count as failed until their own vector says they passed, so a broken run can't
print 0. Among them, PG never stays high longer than its own delay while SENSE is below 1.02 V,
EN stays low for 16 cycles after VDDL returns, and no restart takes the output down by more than
the specification's 100 mV of undershoot. The sequence bench keeps the 1 us and 5 us EN-low
pulses from the bench, which the sequencer never makes.

A corner takes 2 to 3 minutes on one core, against 20 to 50 minutes with the sequencer's 1,100
PSP devices, which also stopped on a too-small time step at fast_hot. That run stays as ``make
system-transistors`` outside CI (see the design failures).

Known limits of this release
----------------------------

The first microsecond after a short, a cold start or a restart is not held by the limit, because
the follower pulls the gate down faster than the limit can lift ea_out. The supply current
peaks at up to 366 mA for about 0.2 us (short at ff, -40 C, 3.6 V), and the benches record that
peak and its width; the rows hold the current 10 us into a short and the largest 1 us mean.
Several devices see more than the 3.3 V rating of HV gates at the 3.6 V rail (see the
datasheet). There is no under-voltage lockout, so VDD must rise within 20 us, and a slower ramp at
125 C lets VOUT follow VDD far above 1.2 V while VDD is below 2.7 V. The pass device and the
power-good comparator are not drawn, and the routes between cells are estimates.
