Bias and timing design notes
============================

These notes cover the bias core, the clock generator and the comparator, and record the failures
met while they were sized, each with its cause and its fix or its present state.

Bias
----

The bias is a beta multiplier in weak inversion. A 10/0.5 um NMOS diode sets ``nbias`` and a
40/0.5 um PMOS diode (ng=4) sets ``pbias``. The second NMOS is four times wider and has a 1 x 26 um
rppd resistor in its source. Each branch carries about 10.8 uA at typical. Consumers mirror it with
their own W/L at L = 0.5 um, so the NMOS density is about 1.1 uA per um of width and the PMOS density
about 0.27 uA per um at typical.

A start-up leg is always active. A long PMOS (0.15/10 um) holds the gate of a 1/0.5 um NMOS high,
which pulls ``pbias`` down until ``nbias`` turns on a 4/0.5 um sense device. The zero-current state
is therefore no solution of the DC equations, and the operating point lands in the conducting state
without a nodeset. In the conducting state the leg draws below 10 nA. Both bias nets carry a
1 pF cmim decoupling capacitor.

The loop is opened at the gate of the mirror PMOS for the loop gain testbench. The core is a
subcircuit of its own with that gate as a port, and the cell ties it to ``pbias``. Both the loop
gain and the start-up testbenches first check that the DC operating point is the conducting one:
the resistor of a conducting core carries n Ut ln 4, with n between 1 and 3, at the simulated
temperature, where the leakage state carries nothing. The check needs no design current for the
corner, so it holds at the crossings too.

Clock
-----

The clock input is buffered twice. The falling edge of the buffered clock is then delayed by two
long-channel inverters, and a NOR gate of the clock and its delayed copy gives a stretched clock
whose rising edge follows ``clk`` and whose falling edge comes about 0.4 ns later. Two NOR gates,
each waiting for the other phase to fall, make non-overlapping track (``trk``) and hold (``hld``)
phases from the stretched clock, so the follower pull-down never conducts while the input switch is
closed, and the hold lasts about 0.5 ns longer than half the period. ``trk_b`` is driven from the
same node as ``trk`` through one weak stage, so that its edge lands within 10 ps of ``trk``.

The equaliser pulse ``eq`` is the AND of ``trk`` and an inverted copy of ``trk`` delayed by three
long-channel inverters. It closes the array's output equalisers for about 0.4 ns at the start of
each track phase, while the track-and-hold resets and slews to the new sample, and opens them again
so that the array settles for the rest of the track phase and the first part of the hold.

The strobe delay is a ramp precharged to vdd while the stretched clock is low and discharged after
the rising edge by a sink mirrored from ``nbias``. A ratioed detector trips a little above the NMOS
threshold and drives a tapered chain onto the strobe net. The sink current falls at slow_cold and
rises at fast_hot, and the drop from vdd to the detector threshold moves with vdd - vtn in the same
direction, which cancels most of the spread. The strobe falls, and the comparators reset, with the
stretched clock. ``clk_enc`` is ``clk`` through two further inverters.

The order of events in one period is set by the rows of the hold phase: the track-and-hold settles
within the track phase (``th_memory``), the array reaches most of its DC output by the strobe
(``settled_fraction``), every 1 mV decision lands 0.2 ns before ``trk``, ``eq`` or the strobe's
fall disturbs it (``decision_margin``), and the held sample stays put until the latest decision
(``held_movement``). The comparator testbench (``benches/comparator.sp``) measures the margin on its
own clock block, with 31 comparators on the strobe tree, each fed 1 mV through 16 kohm and 40 fF per
side.

Comparator
----------

The comparator is a StrongARM latch with a PMOS input pair (16/0.25 um, n-well on vdd), an
8/0.13 um tail, NMOS reset devices of 1/0.13 um on all four internal nodes, one inverter per latch
node and a NAND SR latch, so ``q`` moves one gate after the latch node. The latch PMOS devices have
their n-wells on vdd. The strobe is inverted inside the cell by one 6/3 um inverter.

The inputs sit about 0.25 V above vss, so a tail that acts as a plain switch gives the pair a large
overdrive and little gain before the latch takes over, and the latch mismatch then reaches the input
almost unscaled. The narrower tail lowers the overdrive, and the body effect on the latch PMOS
raises the voltage that ``dp`` and ``dn`` must reach before the latch fires. The reset devices are
sized so that the reset is over before the equalisers open (see the failures below).

Design failures
---------------

Comparator offset behind the array
   The linearity testbench's offset search (31 comparators behind 16 kohm and 40 fF, on the
   schematic at typical) gave 6.6 to 7.5 mV sigma over three seeds for the earlier comparator (16/0.13
   tail, latch PMOS wells on their sources), which made the comparators the whole of ``dnl_peak`` and
   ``inl_peak``: with the comparator offsets set to zero the same seeds gave 0.07 to 0.09 LSB of DNL.
   Switching the mismatch off device by device in that deck (seed 1) left 4.2 mV without the latch,
   7.0 mV without the input pair and no change without the resets and output stages, so the latch
   set most of it. Without the 16 kohm source the offset was larger (9.5 mV), so the array's
   impedance is not the cause. Latch devices twice as wide changed nothing (7.4 mV) and twice as
   long were worse; a 32 um pair halved the offset but doubled the load on the array outputs and
   broke the settling (0.35 at typical). The latch PMOS wells on vdd gave 5.8 mV and with the
   8/0.13 tail 5.3 mV; a 4/0.13 tail gave 4.7 mV but took the slow_cold margin below 0.2 ns. With
   the 8/0.13 tail the offset is 4.8 to 5.5 mV at typical and 3.2 to 4.2 mV at slow_cold (three
   seeds on the schematic), of which the latch is still about 3.5 mV and the pair 2.6 mV.

Slow reset kicking the array
   With 0.3/0.13 um reset devices the pair drains took about 0.5 ns to fall after the strobe at
   slow_cold, and their fall coupled through the input pair into the array outputs, which were pulled
   about 0.4 V below their common mode and, carrying the last decision, moved away from the new
   sample for about 0.5 ns after the equalisers opened. This was the slow_cold settling failure noted
   in the front-end notes. 1 um reset devices finish the reset before the equalisers open and raised
   the settled fraction at slow_cold from 0.54 to 0.73 (``hold_phase`` on the schematic); 2 um gave
   no more and cost decision time.

SR latch hysteresis
   The NOR latch loaded the two latch nodes by different amounts depending on the stored state,
   so the comparator kept its previous decision against 20 mV. An inverter on each latch node now
   drives the SR latch, and the latch nodes see equal loads whatever the stored state.

Input kickback
   With a 20 kohm source the comparator inputs rise by 0.1 to 0.2 V at every strobe edge, because
   the input pair's channel charge forms from the input nodes once the tail turns on. The reduced
   gate-source voltage slows the decision. Tying the pair's n-well to vdd instead of the tail keeps
   the pair off during reset and saved 10% of the decision time. The kickback remains and recovers
   with the preamplifier output time constant.

Decision time at slow_cold
   At slow_cold the thresholds of the latch PMOS and NMOS add up to about 1.0 V against the 1.08 V
   supply less the tail and input pair, so the latch regenerates slowly near its trip point, and the
   first cut took 1.14 to 1.25 ns for 1 mV. The NOR SR latch behind two inverters put four gates
   between the latch node and ``q``, about 0.45 ns of it. One inverter per side and a NAND SR latch
   gave 1.07 ns, and a tail widened from 4/0.13 to 16/0.13 um gave 0.91 ns (``comparator`` bench on
   the schematic at slow_cold, which prints the decision with the margin that the
   ``decision_margin`` row judges). Wider tails, wider or shorter latch NMOS devices, longer latch
   PMOS devices and lighter buffers were no faster. The present 8/0.13 um tail with 1 um resets
   takes 0.95 ns, traded for offset.

Memory of unreset nodes
   Leaving ``dp`` and ``dn`` unreset saved about 0.15 ns at slow_cold, but their residual charge
   depends on the last decision and added about 2.5 mV of offset towards the opposite decision, also
   with an equaliser between them. The resets stay. A bench whose input alternates sign every period
   hides such memory, so the offset was measured on a monotonic input.

Kickback into the held sample
   At the strobe the pair's common source climbs from about 0.45 V to 1.13 V within 50 ps, and the
   pair enters triode with its whole channel formed before the latch resolves. Its gates draw that
   charge from the array outputs (270 to 350 mV of common mode behind 16 kohm), and the preamplifier
   pairs pass part of it, unequally, to the hold nodes, which is what the ``held_movement`` row
   measures. With the comparator gates fed through ideal buffers in a diagnostic run the movement
   fell to 0.05 to 0.11 held LSB, so the comparator's charge is the whole excess. In the comparator
   itself, a weak always-on source on the tail node cut only 8 to 34% of the kick and raised the
   differential input capacitance from 21 fF to 29 to 74 fF; cross-coupled neutralising devices cut
   the differential part only and moved the held sample more; a capacitor bootstrapped from each
   input left a memory in the next hold; a 7 to 12 fF capacitor from each input to the inverted
   strobe brought the movement to 0.3 to 0.5 held LSB at the cost of input capacitance and settling,
   and an 8/0.25 um pair with it met 0.25 at two corners but doubled the offset to 8.9 mV. None was
   kept. Two array-side attempts followed, on the present comparator (``hold_phase`` on the
   schematic, typical and fast_hot, against 0.65 and 1.51 held LSB without them): PMOS dummies of
   half the pair width, gate on each input and both ends on the opposite output, to cancel the pairs'
   gate-drain coupling, gave 0.81 and 1.71; 12/0.13 um PMOS cascodes between the pairs and the loads,
   gates on vss, gave 0.96 and 1.68. At fast_hot a full-scale sample puts one comparator input near
   0.07 V, whose device then forms a channel of 1.2 V overdrive at the strobe and lifts that array
   output by 0.55 V against 0.22 V on the other side, and the hold nodes follow by 60 and 34 mV. The
   row stays open.

Detector pull-up from pbias
   A detector pull-up of L = 0.13 um on ``pbias`` never turned on, because ``pbias`` is set for
   L = 0.5 um devices and the short PMOS has a higher threshold. The detector is now a ratioed
   inverter with a fixed weak pull-up.

Detector feedback at slow_cold
   A 2 um feedback PMOS on the detector made it a latch with two DC states, and the operating point
   failed at slow_cold. The feedback device is 0.6 um, weaker than the detector NMOS at every corner.

Strobe delay spread
   A ramp discharged by the bias current to an ordinary inverter threshold gave 0.97 to 1.95 ns over
   corners, because the bias current moves by a factor of two. The detector now trips a little above
   vtn, which compensates most of it, but the spread is still a factor of 1.55.

Latest decision after the next sample
   In the first cut the hold ended with the falling clock edge, and at slow_cold the latest 1 mV
   decision (2.72 ns after the rising edge in the convert run of that cut) came after ``trk`` had
   risen and closed the equalisers. The falling edge is now stretched by about 0.4 ns before it
   starts the track phase and resets the comparators, and the comparator decides faster (see below).

Equaliser pulse too long at slow_cold
   The first equaliser pulse, three inverters loaded by 1 um x 0.5 um gate capacitors, lasted 0.85 ns
   at typical and ran past the next rising edge at slow_cold (clock timing scratch runs on the
   schematic). Only the first stage is loaded now, with a 0.5 um x 0.4 um gate.

Strobe moved later
   With the strobe at 1.2 ns (typical) after the clock, the array reached 0.72 of its DC output at
   typical and 0.42 at slow_cold (``hold_phase`` scratch runs on the schematic). A ramp capacitor of
   3.2/1.1 um instead of 2/1.1 um moved the strobe by about 0.4 ns at every corner, but on the
   extracted array it left the slowest 1 mV decision at slow_cold only 0.16 ns before the next
   track phase (``comparator``, slow_cold). The capacitor is 2.9/1.1 um, which gives back about
   0.1 ns of that margin.

Start-up without the start-up leg
   Without the leg the DC operating point still found the conducting state, but a 10 ns supply ramp
   left the core at its leakage current for 3.5 us. The start-up testbench therefore takes the final
   current from the DC operating point at full supply and fails unless both ramps end within 2% of it.

Conducting state judged from the supply
   The first start-up and loop gain testbenches compared the reference current with a design value
   chosen from the supply voltage (7.6, 10.8 or 15.3 uA). At a crossing such as ss, 70 C, 1.08 V the
   current is 9.8 uA, 1.29 times the value guessed from its 1.08 V supply, so that check would have
   failed a working core. The check now uses the resistor's drop in thermal voltages, which reads
   1.65 to 2.14 at the locked corners and the six crossings (``bias_loop`` runs on the schematic).

Comparisons in ngspice control blocks
   Inside ``.control`` a ``>`` is read as an output redirection. The testbenches use ``gt``, ``lt``
   and ``ge`` in ``let`` and ``if``.
