Design failures
===============

Each failure met while building Legwake, with its cause and the fix now in the design or bench.

Bias start-up node left floating
--------------------------------

The first start-up branch of legwake_bias left a node floating, so its state at an enable
edge was not defined. The branch is now one long PMOS (0.5 um by 200 um, MPS) that pulls the
start node up whenever the block is enabled, MNK pulls it down once nbias is up, and MNSD
clears it in shutdown.

Power-good glitch at release
----------------------------

The shutdown clamps on the first stages of the two power-good comparators first pulled their
outputs high, and PG glitched at the enable edge. The clamps (MA8, MB8) now pull those outputs
low, which reads as not good in shutdown and during release.

Amplifier mirror offset over load and corner
--------------------------------------------

With the five-transistor amplifier, the systematic offset follows the difference between the
diode node and ea_out, because the two mirror devices see different drain voltages. The first
mirror (2 um by 0.7 um) put the diode node about 0.8 V above ea_out at 20 mA, for -18 mV at
typical. A narrow, long mirror (0.5 um by 1.2 um) fixed that but put the output device near
triode at fast_hot with no load, for +21 mV. The mirror is now 0.8 um by 1 um. In schematic runs
of our own without mismatch, made before the level shifter existed and with a behavioural
stand-in for it, VOUT less 1.2 V at 0, 10 and 20 mA was -4.5, -13.3 and -15.8 mV at
slow_cold, +1.1, -8.5 and -11.0 mV at typical and +11.3, -1.7 and -4.6 mV at fast_hot.

Load sweep lost the operating point
-----------------------------------

The dc bench first swept an ideal current source as the load. At 13 mA in every mismatch sample
the sweep jumped to a solution with the regulator off, and the ideal source then drove VOUT to
-27 V. The load is now an electronic load that carries its set current above 0.5 V and falls to
zero at 0 V, as a real one does.

Supply levels inside .control
-----------------------------

The switch bench computed its thresholds as ``{vdd}/2`` inside ``.control``, where parameters
are not expanded. ngspice read ``{vdd}`` as the vector of the node vdd, so the thresholds were
wrong without any error. The benches now take supply levels from the run itself.

Characterisation sweep that did not sweep
-----------------------------------------

The first pass-device drive sweep handed a vector to ``alter``, which ngspice refused with an
error but carried on, so every gate voltage gave the same drive. The sweep now passes the value,
and ``scripts/characterise.tcl`` fails on any ngspice error line.

Regulator woke during power-up with EN low
------------------------------------------

The system bench ramps VDD and VDDL together over 20 us with EN low. The level shifter's shift
node started at 0 V, which reads as enabled, and only the long VDDL-gated load (MP1) pulled it
back. With VDDL still low that took 12 to 14 us, long enough for VOUT to reach 0.41 V at
slow_cold and 0.71 V at fast_hot, with a short PG pulse (system bench, schematic, signoff sim
runs of 2026-12-25). A 14 fF cmim (CP1) from VDD to shift
now makes shift follow a rising VDD, so power-up lands in shutdown. A 600 fF capacitor did the
same but slowed the shutdown edge to 14 us, and 37 fF still let PG stay high 2 us after EN fell
at slow_cold; with 14 fF the shutdown edge takes 0.36 us at slow_cold and 3.6 V (switch_block bench,
schematic).

Operating point lost in a mismatch sample
-----------------------------------------

Two of the 30 slow_cold samples of the dc bench found no operating point at no load. ngspice fell
back to a transient operating point with VOUT at 0 V, and output_low read 0.20 V (first sign-off run of 2026-12-25, schematic). The sweep now
starts at 20 mA, where the loop is stiffest, with node sets on the bias, the pass gate and
ea_out, and runs down to no load. No sample needs the fallback since.

Time step too small at a sharp EN edge
--------------------------------------

With EN edges of 2 to 20 ns, ngspice stopped on a too-small time step a few ns after the edge,
at one corner or another, naming the nodes vref or en. Release 0.1 moved its benches to 50 and
100 ns edges. The cause was the level shifter's shift node. It had only the device capacitances
of MN1, MP1 and MPK, and when EN crossed MN1's threshold the latch through MPK and the run
inverter flipped with nothing to limit its slew. We ran the tree in which the benches first
landed as it was and with only the 14 fF cmim (CP1) from VDD to shift added. With 2 ns edges its
wake and system benches stopped at slow_cold and fast_hot (the system bench at typical too)
without CP1, and ran at all three corners with it (schematic runs of 2026-12-25). CP1 came in for power-up, so the benches had kept their slow edges
after the cause was gone. CP1 is 24 fF in the drawn switch, every bench now drives EN with a
1 ns command edge through 100 ohm and 1 pF, and the system bench takes EN straight from the
sequencer's flip-flop.

Cold-start inrush above 100 mA with the first current limit
-----------------------------------------------------------

The first cut of the current limit integrated the sense excess on 2 pF with no zero. It held a
short at 62 to 77 mA, but at a cold start the amplifier drags ea_out and the gate down faster
than cmp could climb to the clamp's threshold, and the largest 1 us mean of the supply current
was 157 mA at fast_hot (wake bench, schematic, a signoff sim run of our own). Four changes, each
measured the same way, brought it to 90 mA: 0.5 pF on cmp (117 mA with 1 pF, 95 mA with
0.5 pF), a 500 kohm zero in series with it, which lets cmp step at once, a 60 uA gate boost
while cmp is high (93 mA), and ib_lim set 5% lower, from 210 kohm of rppd instead of 200 kohm
(90 mA). With the zero alone the limit loop's margin rose from about 71 to 84 degrees or more
at the three corners; the margins of the final circuit are in the design notes.

Time step too small during a slow supply ramp
---------------------------------------------

With the ib_lim amplifier in legwake_bias, the bias_start bench stopped on a too-small time step
at 267 us of its 1 ms supply ramp (VDD near 0.88 V, below VREF), where the amplifier's diode and
tail nodes collapse together. A 0.6 pF compensation capacitor on the amplifier's output in place
of 0.3 pF slows that collapse, and the bench runs at every corner. The amplifier's loop has more
margin with it.
Release 0.4 took that capacitor down to 0.15 pF with twice the tail current, so that ib_lim is
up at a restart (below). The bias_start and bias_block benches run their slow ramp at the three
corners with it (signoff sim runs of 2026-12-25).

Nodes pushed below ground at the enable and shutdown edges
----------------------------------------------------------

The stress bench found nodes 0.1 to 1.4 V below ground at the enable and shutdown edges, where
devices then saw up to 4.8 V at the 3.6 V rail (stress bench, schematic, runs of our own at
typical). Each was traced to its cause:

- The bias start node went 0.9 V below ground at enable. The 200 um long start-up PMOS had its
  gate on en_hv_b, and the charge of its long channel pumped the start node when the gate fell.
  With the gate grounded and a small switch on its source, its source jump at the edge did the
  same through the channel. With the switch on the drain side, the node between the two floated
  during the supply ramp and ngspice drove it to -11 V. The PMOS now has its gate at VSS and its
  source at VDD, always on, which costs about 0.2 uA in shutdown (0.61 uA in all at fast_hot),
  and 100 fF on the start node absorbs the charge of the clear switch MNSD, now 0.5 um by
  0.6 um.
- ib_ea, ib_pg and ib_buf were pushed 0.1 to 0.14 V past the rails by the gate charge of the
  switches that hold them in shutdown (MT2 in legwake_ea, MN1 in legwake_pg, MB2 in
  legwake_buffer). These switches are now smaller.
- The current limit's reset switch sat on cmp, which the 500 kohm zero isolates from its
  capacitor, so its edge moved cmp by 0.1 V. It now clears the capacitor side.
- The power-good comparator's second-stage outputs oa2 and ob2 went 1.2 to 1.5 V below ground
  at shutdown. MA8 swings oa1 from 3.6 V to 0 V in about 3 ns, and MA6 (a 2 um by 8 um PMOS)
  turns on into saturation, where its drain takes about 19 fF of charge per volt of gate, far
  above its 0.4 fF overlap. oa2 had no driver at that moment (MA7 switching off, MA6 not yet
  conducting), so about 50 fC left it whatever capacitance was added: 100 fF and 200 fF on oa2
  still left -0.45 V and -0.24 V. A PMOS pull-up gated by en_hv came 1.5 ns too late. MA9 and
  MB9, small NMOS followers from VDD gated by en_hv_b, the same edge that moves the gate, now
  hold both outputs at 0 V or above, and carry no current in shutdown.
- On the extracted bias cell, pbias, nbias and the amplifier's diode node ld rose or fell 0.1 to
  0.12 V past the rails at enable, which the schematic did not show. The extraction gave 4.7 fF
  from en_hv to pbias and 7.9 fF from en_hv_b to nbias: the enable lines ran on metal3 beside
  those tracks, and at enable the bias nodes are still high-impedance. The enable lines now run
  on metal4, dropping to metal3 only where the bias verticals cross, and the run's largest
  excess fell from 226 mV to 109 mV (stress bench, extracted, signoff sim runs of our own).
- The node between ML2 and ML3 in the power-good NOR floats in shutdown, and the supply ramp left
  it 0.106 V above VDD at slow_cold. A PMOS that tied it to VDD in shutdown made it worse, since
  its own turn-off at enable pushed the node to 0.15 V above VDD. 20 fF from the node to VSS keeps
  it below VDD through the ramp.

Extracted level shifter woke during power-up
--------------------------------------------

On the extracted switch cell the system bench's joint VDD and VDDL ramp with EN low woke the
regulator at fast_hot (VOUT to 0.47 V, PG high; signoff run of 2026-12-25). The schematic did
not. During the ramp the shift node fell to -0.2 V where the schematic kept it with VDD: the
extraction adds about 6 fF of wiring from shift to ground, and it names the 300 um load's
terminals the other way round, which changes how the model splits that long channel's charge.
CP1 of 14 fF no longer held shift up. 19 fF still failed at fast_hot, and 24 fF passed there
but slowed the shutdown edge so far that PG stayed high more than 2 us after EN fell at
slow_cold. CP1 is now 24 fF and the load MP1 200 um long instead of 300 um, so it lifts shift
1.5 times faster at shutdown. The running current of the cell rises to 0.17 uA at slow_cold and
3.6 V, within the plan's 0.2 uA.

Current limit spread with mismatch
----------------------------------

With the sense copy and the reference mirror in the buffer drawn as 1 um by 1 um units, 30
mismatch samples put the short current at 104 mA (mean plus three sigma) at ff, -40 C, 3.6 V,
the limit's highest crossing, and 43 mA (mean less three sigma) at its lowest (short bench,
extracted core, signoff sim runs of 2026-12-25). The sense diode and its copy are now 2 um by
2 um units, six and one, with the reference sink two units of the ib_lim diode, so the nominal
limit is unchanged: 88 mA and 51 mA. The copy ratio of 1/6 in place of 1/12 doubled the limit
loop's gain above its zero, and the margin at slow_cold fell to 32 degrees; a larger capacitor
(1 pF) did not help, since the zero sets that gain, and halving the zero's resistor to
250 kohm brought it back to 61 degrees.

Operating point lost in shutdown on the extracted core
------------------------------------------------------

With the drawn cells extracted, the wake, short and shutdown benches, which start with EN low and
VDD up, no longer found an operating point. ngspice fell back to a transient operating point,
the enable latch settled through an undefined state, and VOUT began at 77 mV instead of 0 V at
typical (wake bench, sign-off run of 2026-12-25). Node sets on the latch (shift at VDD, run at 0
V, en_hv_b at VDD, en_hv at 0 V) start it in shutdown, and the operating point converges again
at typical and fast_hot. The rows moved by less than 0.1%. At slow_cold the wake bench still
needed ngspice's transient fallback, and VOUT started at 56 mV there (CI run of 2026-12-25). The
cause is in "Operating point without a DC path in shutdown" below.

Time step too small at the reference pin
----------------------------------------

One of 30 mismatch samples of the short bench at ff, -40 C, 3.6 V stopped on a too-small time step
at the VREF node 16 us after the short's release (sign-off run of 2026-12-25). On the benches VREF
was a 1 kohm source with only 20 fF of wire on the pin, a 30 ps node beside the slow nets around
it. Every bench now puts 1 pF of pad capacitance on VREF, as it already did on EN, and the 30
samples run.

Ready back for one cycle after a one-cycle request dip
------------------------------------------------------

The first cut of legwake_seq registered ready from req and the filtered PG alone. After a req dip
of one cycle, req was back by the time en fell, so ready rose again for one cycle while en was
going low (sequencer bench, first RTL). ready now also needs en to stay high in the next cycle.

Time step too small in the system bench with the sequencer
----------------------------------------------------------

With the synthesised sequencer from the kit's stdcell netlist driving EN, the system bench
stopped on a too-small time step at a rising clock edge, naming the node clk or vref: at 39.5 to
54.5 us (inside the wake-up) at typical and slow_cold with the bench's first steps of up to
0.3 us, and at 31.5 to 36.5 us at slow_cold with steps of up to 50 ns (runs of 2026-12-25). A
larger Newton iteration limit, a larger gmin, a shunt of 1 Gohm or 1 Tohm on every node, a
slower or stiffer clock net and a clock without breakpoints each moved the stop rather than
removing it. The bench then limited the step to 20 ns, which ran at typical and fast_hot, but at
slow_cold it still stopped at 92.5 us (CI run of 2026-12-25 at 12:38 UTC).

Eight more runs of that slow_cold deck, each changing one thing, stopped at other clock edges
between 28.5 and 58.5 us, naming en, clk or vref: a step limit of 10 ns, trapezoidal
integration, the KLU solver, 10 pF on VREF, 5 ns clock edges, a relative tolerance of 1e-3, and
1 fF on every node, alone and with KLU. With Newton's absolute voltage tolerance at 10 uV in
place of 1 uV the deck ran to its end with gear and with trapezoidal integration (0 failed
checks in both), but it still stopped with that tolerance when plain sources in place of the
VDDL-scaled ones, KLU with trapezoidal integration, steps of up to 50 ns or 0.3 us, 5 ns clock edges, a relative tolerance of
1e-3, or a Newton iteration limit of 100 or 500 came with it (runs of our own of 2026-12-25). At
each stop Newton failed at every step down to 2.5e-20 s; with the limit of 100 iterations it
stopped at the same instant as with 10. The raw data of one run up to its stop (5 ns edges,
stop at 25.5 us) hold no NaN or Inf; clk was at 0.66 V, half way up its edge. A shunt of 1 Gohm
on every node ran to the end, but it changed the circuit and the regulator did not wake.

The stop needs the stdcells: the sequence bench, whose regulator is the same, with a 1 MHz
source of the same 1 ns edges on a node of its own, ran its 1.3 ms at every corner with steps of
up to 20 ns and 0.3 us. The cause inside the stdcell netlist is not found. The 95 cells are 1,100
PSP devices, and the run costs about 6 s of CPU for each us of simulated time at typical and
fast_hot and about 14 s at slow_cold. The system bench therefore runs the sequencer's gate-level
netlist in Icarus beside the transistors (see "Co-simulation" in the design notes), and the
transistor-level deck is kept as ``make system-transistors``, outside CI. It gave 0 failed checks
at typical in 14.6 minutes (a run of 2026-12-25); slow_cold and fast_hot were not run again.

A broken run of the system bench counted no failed check
--------------------------------------------------------

When the system bench stopped on a too-small time step at slow_cold, its measurements after the
stop had no vectors, and each ``let failures = failures + 1 - $check`` failed as a whole, so the
log ended ``failures = 0`` (CI run of 2026-12-25 at 12:38 UTC). signoff judged the run as giving
no value because of the stop, but the bench's own count was wrong. The system and sequence
benches now add one for each check first and take the check's vector off in a second step, so a
check that a run could not compute stays counted as failed.

Current limit unstable at its hand-over at slow_cold
----------------------------------------------------

The short_trace bench showed the supply current ringing at about 15 MHz and 17 mA peak to peak
for about 1 us at slow_cold, where VOUT climbs from 1.12 to 1.18 V after a short is released. The
limit_loop bench with VOUT held at 1.1 and 1.15 V gives -24 and -40 degrees there, and a 20 ohm
load at slow_cold (VOUT near 1.13 V with the limit acting) keeps the supply current oscillating
between 51 and 66 mA (runs of 2026-12-25, extracted core). Near 1.15 V the amplifier is close to
balance, cmp sits at 0.85 V, and the gate boost (MGI, MGL, MB3, MB4) is half on, so its fast path
to the gate carries the loop. The attempts are recorded in the pending list under
limit_handover; none closed it in release 0.3.

The boost is now gone. The limit reaches the gate only through cmp, the clamp MCL, ea_out and
the follower, and the follower's adaptive share carries about 25 uA at the limit. The hand-over
now has 101 to 102 degrees at slow_cold (limit_loop bench, VOUT held at 1.1 and 1.15 V, extracted
core, signoff sim runs of 2026-12-25), and the overload bench's ripple is 0.03 mA there.

Limit margin read at the wrong crossing
---------------------------------------

The limit_loop bench held VOUT through 1 H. With the 1 uF that resonates near 160 Hz and put a
notch into the loop gain, and the margin measure, which took the first fall through 0 dB, read
119 degrees at 55 Hz while the real crossing near 11 MHz went unread (a schematic run of our own,
slow_cold, VOUT held at 1.15 V, with the gate boost still in). The hold is now 10 kH, which
resonates at 1.6 Hz below the sweep, and the margin is taken at the poorest fall through 0 dB.
Where the loop gain never reaches 0 dB (the limit idle with VOUT held at 1.18 V at typical and
slow_cold) the bench prints 180 degrees and no_crossing = 1 with the peak gain.

A slower limit raised the wake inrush
-------------------------------------

To cross at a third of the gate pole without the boost, cmp's capacitor grew from 0.5 pF to
1.35 pF with a 22 kohm zero. The limit then acted later at a cold start, and the largest 1 us
mean of the supply current rose from 86 to 106 mA at fast_hot (wake bench, schematic, a signoff
sim run of our own). A second copy of the sense current (MSR) now charges cmp through the diode
MDR, but only above 1.5 times the limit, so it is off at every steady limiting point and brought
the cold start back to 93.9 mA.

Overload window caught a settling tail
--------------------------------------

The overload bench first held each resistive step for 40 us. At fast_hot the 17 ohm step was
still handing back from the limit to regulation in its last 10 us and read 0.71 mA peak to peak,
a monotonic settling and not a ringing. The steps are now 60 us long, and the figure is 0.011 mA.

Limit loop bench started from a false state
-------------------------------------------

With VOUT held at 1.1 V at slow_cold on the extracted core, Newton found no operating point, and
the transient fallback settled with the pass device off (0.03 mA), which the 10 kH hold can't
correct. Node sets of the limiting state alone did not help at every hold level. The bench then
swept the hold source from the short up to the held level in a dc sweep and started the operating
point from the sweep's last values. That sweep stopped at 1.09 V, because a dc sweep can't pass
power-good's rising trip at 1.104 V, and the step from there to 1.15 V fell back again at
slow_cold once the ib_lim amplifier had changed (CI run of 2026-12-25 at 22:31 UTC, the limit
idle at 0.03 mA). Levels near regulation are now reached from above, from 1.25 V down to the hold
level, which never crosses that trip, and every hold level converges at the three corners and
the six crossings.

Operating point without a DC path in shutdown
---------------------------------------------

Three nodes of legwake_pg had no DC path in shutdown, where every device around them is off:
the NOR's stack node n2 and the two comparator tails. ngspice could not place them at slow_cold,
nine benches fell back to a transient operating point, and that fallback left the wake bench's
1 uF at 56 mV. Each cell was solved alone in shutdown, and only PG failed. MLN now holds n2 at
VSS in shutdown, and MAT and MBT hold the tails there. PMOS switches that held the comparators'
load diodes at VDD were tried as well and taken out, because at the enable edge they put 98.5 mV
over VDD across MB1.

With the new limit in legwake_buffer, the shutdown state at slow_cold and five of 30 mismatch
samples of the short bench at ff, -40 C fell back again (sign-off run of 2026-12-25). At -40 C
the leakage of an off device is far below 1 fA, and in shutdown dozens of nodes sit between
devices that are all off: the limit's mirrors, the amplifier's diode and tail, the ib_lim
amplifier. A search over 1 Tohm shunts on subsets of nodes needed 39 of them in the hardest
sample, so no single node is the cause. The regulator's benches now run with ngspice's rshunt
at 1 Tohm from every node to ground, the same conductance that gmin puts across every junction.
It adds 2 nA to the shutdown current at fast_hot, and every operating point at the three corners
and in the mismatch samples converges without the fallback.

Benches forced VOUT to 0 V
--------------------------

The benches that start in shutdown held VOUT at 0 V with ``.ic`` for their operating point. That
is not the shutdown state: at no load the pass device's leakage into the bleed sets about 57 mV
at fast_hot. The ``.ic`` lines are gone, and each bench prints VOUT at the enable edge. The
comment on the level shifter's node sets was wrong too. Its latch has one state with EN low,
because MP1 always pulls the shift node up, but Newton's first guess of 0 V reads the shifter as
enabled, so the node sets stay.

A clock through an unknown level upset the flip-flops
-----------------------------------------------------

The adc bridge reports an unknown level while its input is between its thresholds. A clock that
goes from 0 through unknown to 1 sets the kit's flip-flop models to unknown wherever D differs
from Q, and the next stage then samples it. In an Icarus run of our own, 40 cycles with 1 ns of
unknown on each clock edge left en and fault unknown. This was found by reading the kit's
flip-flop model before the first co-simulation. The co-simulation wrapper holds each input at its
last level while the bridge reports an unknown.

EN read high while VDDL was lost
--------------------------------

The first co-simulated run counted one failed check at typical: EN read 0.205 V while VDDL was
gone, against a 0.1 V bound. The buffer cell had lost its supply, so EN floated on its wire and
the level shifter's gate, while the regulator itself shut down (en_hv at 0 V, the gate at VDD).
The check now reads the sequencer's en at its bridge, which the reset holds low, and the shutdown
is checked on en_hv and the gate.

A missing Icarus image is no error in ngspice
---------------------------------------------

When d_cosim can't open its image, Icarus prints "Unable to open input file" and ngspice only
warns of mismatched port counts, then runs on with the sequencer's outputs at 0. The row can't
pass that way, because en never rises, but ``.ci/run`` now fails at once when ngspice's ivlng
library is missing, and the image is built by ``make logic``.

Restart inrush with the limit still unarmed
-------------------------------------------

The wake bench's restart after 50 us of EN low at 20 mA finds VOUT near 0.53 V, and the input
pair conducts at once. With the new limit in the buffer, the supply current at fast_hot and
10 mohm peaked at 239 mA, stayed above 100 mA for 0.64 us, and its largest 1 us mean was 134 mA
against the 100 mA row (sign-off run of 2026-12-25, extracted core). The limit's clamp takes its
current from a copy of ib_lim, and ib_lim came about 0.6 us after the amplifier's tail, because
the ib_lim amplifier's output node starts at VSS in shutdown and slewed onto its 0.6 pF from a
0.75 uA tail. Its capacitor is now 0.15 pF and its tail 1.5 uA, so ib_lim is up 0.75 us after
EN, when the gate starts to fall. The restart's 1 us mean fell to 80.7 mA and its peak to 185 mA
for 0.2 us (signoff sim runs of 2026-12-25). At typical the restart's peak rose from 83 to
155 mA, because the half-risen ib_lim had limited lower for a moment. The amplifier's loop keeps
79 to 81 degrees (an AC run of our own breaking it at MLB's gate on the extracted cell).

Two system-bench checks under one name
--------------------------------------

The co-simulated system bench defined ``check_dip_ready`` twice, once for ready falling within
4 us of the request dip and once for ready being back after the restart. The count of failures
read the second twice and the first never (found by reading the bench after the CI run of
2026-12-25 at 22:58 UTC, where both would have passed). The first is now
``check_dip_ready_fall``, and the three corners count 0 failures with it.

