Design review
=============

The plan was read, before any circuit was drawn, by readers who had no part in it. They worked
concrete cases by hand from the process specification and the kit's model files, and each fault
below came with its failing case. A second reading of the plan later added R13, and the
runs of release 0.3 added R23. The table keeps
each case with the fix now in the design and the bench or test that covers it. Rows and benches
are those of ``signoff/legwake.toml``; a case whose part comes in a later release names that
release and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - Phase margin at slow_cold, 20 mA, 10 mohm. The bias falls to about 0.6 of typical, so
       the ea_out and gate poles drop, while the amplifier gain and the pass transconductance
       rise and push the crossing towards 1 MHz. Typical-corner pole targets left 44 to 46
       degrees there.
     - Inner poles sized at slow_cold: 12 uA tail, 34 dB amplifier gain at slow_cold and no
       more, 30 uA follower.
     - loop bench, row phase_margin at every corner, ESR and load; it also prints the crossing
       frequency.
   * - R2
     - serious
     - Phase margin at typical, 20 mA, 0.5 ohm. The follower's gate capacitance ties ea_out
       and gate into one second-order section with a damping near 0.54. Above the ESR zero the
       loop gain is about 2, and the section's lag leaves about 42 degrees.
     - The pair is budgeted as one section with a damping of 0.8 or more (12 uA tail, 30 uA
       follower). Quiescent current rises to about 60 uA, so the 50 uA stretch row is expected
       to stay missed.
     - loop bench at 0.5 ohm and 20 mA, row phase_margin; the same bench prints the inner
       section's peaking (inner_peak_db) from an AC run of amplifier, follower and pass gate.
   * - R3
     - serious
     - Shutdown current at fast_hot. Off-current scaled from the process specification gave
       about 1 nA/um, so a 2500 um pass device would leak 2.5 uA against the 2 uA row.
     - The off-current and drive per um were measured from the kit's models first (make
       characterise, recorded in the design notes). The fast_hot figure is 96 pA/um at
       L = 0.5 um, so W = 4000 um, L = 0.5 um leaks about 0.38 uA and needs no longer L or
       series switch.
     - make characterise; shutdown bench, row shutdown_current at fast_hot; drive bench, row
       drive_margin at slow, 125 C, 2.7 V.
   * - R4
     - serious
     - Output accuracy at fast_hot with no load. A mirror balanced at typical and 10 mA drifts
       as the bias rises at 125 C, and the output side enters triode at no load: 20 to 30 mV of
       systematic offset.
     - The mirror is narrow and long (0.8 um by 1 um) so that the diode node sits near ea_out
       over corners and loads. The amplifier stays five transistors.
     - dc bench at every corner prints ea_out less the diode node and VOUT less VREF at 0, 10
       and 20 mA; rows output_low and output_high with 30 mismatch samples.
   * - R5
     - serious
     - A drive bench that forces SENSE below VREF drags the tail node down with it, so the floor
       moves one to one with the forcing voltage and a pass device short of drive still passes.
     - The floor is found in closed loop: the load is raised past 20 mA until VOUT falls 1%
       below its 20 mA value, and the gate there is the floor. The floor search is tested code.
     - drive bench, row drive_margin; floor tests in tests/measure.test. The forced runs at 0.1,
       0.2 and 0.3 V that would show the old fault were not run.
   * - R6
     - serious
     - A 1 to 5 us EN-low pulse at 20 mA. With the soft-start capacitor discharged, vref_ss
       restarts from 0 V and VOUT collapses while the pass device waits for the pair to conduct.
     - In shutdown vref_ss is held at SENSE (MS2 in legwake_ea), so a restart ramps from the
       output that is still there. legwake_seq clears its pg filter whenever en falls and holds
       en low for at least 16 cycles, so ready needs 16 fresh cycles of PG after every restart.
     - sequence bench, EN-low pulses of 1 and 5 us at 20 mA with EN from the bench (row
       sequence, printing short_pulse_droop_mv and long_pulse_droop_mv); sequencer bench with 1
       and 5 cycle request pulses (row sequencer_bench) and the planted fault that keeps the
       filter while en is low. The system bench with the sequencer in Icarus adds a 3 us
       request dip at 20 mA (R25).
   * - R7
     - serious
     - Re-enable after a short off-time with the output still charged. PG sees SENSE above its
       rising tap and reports good while the loop still holds the pass device off, and the
       output droops.
     - vref_ss held at SENSE (R6), and PG rises only once vref_ss has passed the rising tap too
       (the second comparator in legwake_pg).
     - sequence bench, re-enable 200 us after shutdown with PG checked to rise after vref_ss
       has passed the tap (row sequence); pg_block bench prints vss_gate_ok. The wake run with
       VOUT preset to 1.12 V has not been run.
   * - R8
     - serious
     - At 3.6 V the pull-ups, level shifter and enable switches see 3.6 V from gate to source,
       and the pass device 3.6 V from gate to drain in shutdown, against the kit's 3.3 V rating
       for HV gates.
     - Every HV NMOS whose gate swings the full rail has L of 0.6 um or more. The gate drives
       themselves are not clamped yet, since the switches, the pass device in shutdown and the
       follower need the full rail. The stress bench reports every device and the datasheet
       states the difference.
     - stress bench (datasheet figures, no row).
   * - R9
     - minor
     - VDDL removed while running leaves the level shifter's latch holding en_hv high on
       leakage; a VDD ramp with VDDL absent leaves the state to chance.
     - The level shifter is a pull-down against a long PMOS load gated by VDDL, with a keeper on
       in shutdown only, and a weak pull-down on EN. Losing VDDL or EN drive falls to shutdown.
       A small capacitor from VDD to the shifter's input node lands a power-up within 20 us in
       shutdown, which the system bench showed was needed when VDD and VDDL ramp together.
     - system bench ramps VDD and VDDL together with the sequencer in reset (rows
       function_typical and function); sequence bench ramps them together with EN low and
       removes VDDL while running (row sequence); switch_block bench ramps VDD with VDDL at 0 V
       and disconnects the EN driver while running.
   * - R10
     - minor
     - The level shifter at ss, -40 C, VDD 3.6 V, VDDL 1.08 V, a crossing that no locked corner
       covers.
     - Sized at that crossing. There it flips in about 20 ns.
     - switch_block bench at slow_cold with VDD 3.6 V, the project's row switch_crossing.
   * - R11
     - minor
     - The soft-start spread taken from the process specification's sheet limits. The kit's
       corner files move the RC 1.60 times at slow_cold.
     - Time constant held near 15 us at typical, from rhigh and cmim with their corner files.
     - wake bench at slow_cold and both ESR values, rows wake_time and wake_overshoot.
   * - R12
     - minor
     - PG fell at 1.056 V, leaving no room for its own offset below the lowest output less the
       largest undershoot (1.064 V).
     - PG falls at 85% (1.02 V) and rises at 92% (1.104 V).
     - pg_block bench prints both trip points; the 30-sample mismatch run of the trip points is
       the project's row pg_fall_offset.
   * - R13
     - serious
     - Shutdown current drawn from VREF. With vref_ss held at SENSE, the soft-start resistor
       would connect VREF to the discharged output, about 1 uA at fast_hot, and the PG divider
       hangs on VREF too. A figure that reads only the VDD current misses both.
     - A series switch (MS1 in legwake_ea) and the divider switch (MD1 in legwake_pg) open both
       paths in shutdown. isd_ua sums the VDD, VREF and VDDL pin currents.
     - shutdown bench, row shutdown_current at fast_hot; ea_block and pg_block benches print the
       VREF current in shutdown.

Review of the first cut and of the current limit
------------------------------------------------

Release 0.1 was read as at a design review, its netlists and benches by reading and its figures by
simulation at the three corners and at crossings (R14 to R17). The current limit was then added to
the plan, and one reader who had no part in it read the specification and the changed plan and
ran no simulation (R18 to R22).

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R14
     - serious
     - A 0.1 ohm short on VOUT at 1 mA drew 0.39 A at typical and up to 0.68 A at ff, -40 C,
       3.6 V, for as long as it lasted, and every cold start drew the same for about 2 us,
       because the loop only closes once the input pair conducts.
     - A current limit: a sense finger of the pass device (1/2000), compared in legwake_buffer
       with ib_lim, lifts ea_out through a clamp and so raises the gate.
     - short bench, rows short_current, short_recovery, limit_low and limit_high; wake bench,
       row wake_inrush; the crossings in the design notes.
   * - R15
     - serious
     - Enable and shutdown edges pushed high-impedance nodes up to 1.2 V below ground, so some
       devices saw 4.0 to 4.8 V.
     - Mended at each cause, as the design failures note under "Nodes pushed below ground at the
       enable and shutdown edges".
     - stress bench, row stress_over_vdd at every corner.
   * - R16
     - minor
     - The input pair (L 0.5 um) saw 3.5 V from gate to drain in shutdown and the level shifter's
       pull-down 3.6 V from drain to source, above the HV NMOS rating at that length.
     - Every HV NMOS that sees more than the VDDL level has L of 0.6 um or more: the pair is now
       12 um by 0.6 um, the pull-down 3 um by 0.6 um.
     - stress bench table; ea_block gain and switch_block delay rows of the drawn cells.
   * - R17
     - minor
     - The schematics were typed out from device tables, so the tables were the sources and each
       schematic was a grid that no reviewer could read as a circuit.
     - The schematics are the sources, and the four drawn cells are wired as the circuit reads.
     - CI's check that the generated stress bench is current; LVS of each drawn cell against its
       schematic.
   * - R18
     - serious
     - The limit's loop, with VOUT held, has only ea_out and the gate as poles and crosses far
       above the gate pole; a high-impedance comparison node would add gain and oscillate.
     - The comparison node cmp integrates the sense excess on its capacitor through a zero
       resistor (1.35 pF and 22 kohm since R24), and drives ea_out through an NMOS follower, so
       ea_out is low-impedance while the limit acts and the loop has one dominant pole.
     - limit_loop bench, row limit_margin with VOUT shorted and held at 0.6 V, at every corner.
   * - R19
     - medium
     - At a short the follower pulls the 9 pF gate down in tens of ns, and its 30 uA lifts it
       again at only about 3 V/us once the limit acts.
     - Release 0.2 added a 60 uA gate boost while cmp was high, which R24 removed again. Since
       then the follower's adaptive share, about 25 uA at the limit, lifts the gate. The current
       10 us into a short is held by a row, and the first microsecond is printed as a peak and a
       width.
     - short bench (short_peak_ma, short_over_100ma_us).
   * - R20
     - medium
     - A limit made from the beta multiplier's current spreads 2.4 times over the corners.
     - ib_lim is VREF forced across 210 kohm of rppd (plus or minus 10% at its corners), halved.
     - rows limit_low and limit_high with 30 mismatch samples at the ends of the window.
   * - R21
     - low
     - A restart after a short EN-low pulse at 20 mA, with a limit whose reference is still
       starting, holds the pass device below the load.
     - The clamp draws its current from a copy of ib_lim, so the limit can act only once ib_lim
       is up, and cmp's capacitor is cleared in shutdown.
     - sequence bench, short_pulse_droop_mv and long_pulse_droop_mv after the EN-low pulses at
       20 mA, and its failure count (row sequence).
   * - R22
     - low
     - The wake budget added the catch-up at the limit to four time constants.
     - The catch-up overlaps the ramp; the wake bench prints when it ends.
     - wake bench, catchup_end_us at every corner and in the crossings.
   * - R23
     - medium
     - The plan gave the system bench with the sequencer at transistor level at most 5 minutes.
       Its 95 stdcells are 1,100 PSP devices, and with the 20 ns steps that the clock edges
       inside the wake-up need, the whole sequence of 1.3 ms would take two to five hours a
       corner.
     - The system bench runs power-up, reset, request, wake, load step and release with the
       sequencer (205 us: about 20 minutes at typical and fast_hot and 50 at slow_cold, where
       it also needs Newton's voltage tolerance at 10 uV to run). The enable pulses, the
       restart with the output charged and the loss of VDDL run in the sequence bench with EN
       from the bench.
     - rows function_typical and function (system bench) and sequence (sequence bench), at every
       corner.

Review of release 0.3 and of the plan of release 0.4
----------------------------------------------------

Release 0.3 was read as at a design review, its cells, benches, pending list and plots by reading
and its figures by a clean CI run and by runs at the three corners (R24, R25, R30). One reader who
had no part in the plan then read the specification and the changed plan without simulating
(R26 to R29). R25 replaces R23.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R24
     - serious
     - An overload that holds VOUT between 1.1 and 1.17 V at slow_cold keeps the current limit
       ringing near 15 MHz at 15 mA peak to peak. With VOUT held at 1.1 and 1.15 V the limit's
       loop had -24 and -40 degrees, because the gate boost was a second, linear path from cmp
       to the gate that bypassed cmp's capacitor.
     - The boost is gone. The limit reaches the gate only through cmp, the clamp MCL, ea_out and
       the follower, and cmp's capacitor is 1.35 pF with a 22 kohm zero, so the limit crosses
       near 1.5 MHz, a third of the gate pole. A sense copy charges cmp through a diode only
       above 1.5 times the limit, which is off at every steady limiting point.
     - limit_loop bench with VOUT held at 0, 0.6, 1.1, 1.15 and 1.18 V (rows limit_margin and
       limit_handover), overload bench (row overload_ripple), all at every corner and once at
       the crossings.
   * - R25
     - serious
     - The system bench with the sequencer's 1,100 PSP devices took 20 to 50 minutes a corner
       and stopped on a too-small time step at fast_hot, so the row function had no value
       there.
     - The system bench runs the sequencer's gate-level netlist on the kit's Verilog cell models
       in Icarus through d_cosim, and en reaches EN through the kit's sg13g2_buf_1 at transistor
       level on VDDL. The transistor-level run stays as ``make system-transistors``.
     - rows function_typical and function at every corner; CI times on 8 and 2 cores in the
       README.
   * - R26
     - medium
     - VDDL lost for 10 us while running. The sequencer in Icarus keeps its state, so the
       regulator would restart at once when VDDL returns, where the chip's sequencer loses its
       state and holds en low for 16 cycles.
     - The bench's reset follows VDDL, so the sequencer is in reset whenever VDDL is below the
       bridge's low threshold, as the chip's power-on reset would hold it.
     - system bench, checks of EN low for 16 cycles after VDDL returns (row function).
   * - R27
     - medium
     - An adaptive follower with a copy ratio of 2 keeps 30 uA at 20 mA only with a fixed 10 uA,
       53.5 uA in all at no load. Every limit figure had been taken with the boost fully on.
     - The follower's source is 5 uA plus 2.5 times the sense current, with a ceiling from
       ib_lim near its 20 mA share, so the drive floor does not rise. Every limit row was
       measured again.
     - idle bench (quiescent_stretch), loop bench at slow_cold, drive bench at slow, 125 C,
       2.7 V, short, wake and limit_loop rows.
   * - R28
     - medium
     - An overload bench of fixed resistive steps misses the hand-over band, which is 7% wide in
       load resistance, where both loops act.
     - The overload bench clamps VOUT stiffly at 1.10, 1.15 and 1.18 V besides its resistive
       steps, and measures the supply current's peak-to-peak at each.
     - overload bench, row overload_ripple at every corner and the crossings.
   * - R29
     - low
     - A rule of VOUT under 5 mV at the enable edge would fail at fast_hot with no load, where
       the pass device's leakage into the bleed sets about 55 mV.
     - Benches that start in shutdown begin from its DC state and print VOUT at the enable
       edge. The wake bench's 1.2 kohm load keeps it under 5 mV. The false 56 mV start at
       slow_cold was an operating point with no DC path to three nodes of the power-good
       comparator in shutdown, which now have switches.
     - wake, short, load_step, idle, line_step and shutdown benches print VOUT at the edge at
       every corner.
   * - R30
     - low
     - EN low for 50 us at 20 mA, then high, at fast_hot. The output has fallen to about 0.5 V,
       the input pair conducts at once, and the limit is armed only once ib_lim is up: the
       supply current peaked at 222 mA for about 0.4 us, where the inrush row covered only
       the cold start.
     - The wake bench adds that restart, its largest 1 us mean falls under the inrush row, and
       the first microsecond is recorded as a peak and a width above 100 mA, as for the short.
     - wake bench, row wake_inrush at every corner and both ESR values.
   * - R40
     - serious
     - A VDD ramp of 1 ms or more at 125 C lifts VOUT to 2.0 V, and PG reads high without VDD
       or before VREF.
     - Documents state these limits. The lockout is later work.
     - runs of our own, outside CI
