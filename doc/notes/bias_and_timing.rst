Bias and timing design notes
============================

These notes cover the bias core, the clock generator and the comparator, and record the failures
met while they were sized, each with its cause and its fix or its present state.

Bias
----

The bias is a beta multiplier in weak inversion. A 10/0.5 um NMOS diode sets ``nbias`` and a
40/0.5 um PMOS diode (ng=4) sets ``pbias``. The second NMOS is four times wider and has a 1 x 26 um
rppd resistor in its source. Each branch carries the reference current below. Consumers mirror it
with their own W/L at L = 0.5 um, so the NMOS density is about 1.1 uA per um of width and the PMOS
density about 0.27 uA per um at typical.

==========  ===============  ==============  ==============  ===========================
Corner      Reference (uA)   PMOS 50/0.5     NMOS 250/0.5    NMOS 17.5/1.6 at 0.3 V
                             at 0.3 V (uA)   at 0.1 V (uA)   (uA)
==========  ===============  ==============  ==============  ===========================
typical     10.8             12.4            242             14.5
slow_cold   7.6              8.5             163             12.9
fast_hot    15.3             18.0            355             16.7
==========  ===============  ==============  ==============  ===========================

A start-up leg is always active. A long PMOS (0.15/10 um) holds the gate of a 1/0.5 um NMOS high,
which pulls ``pbias`` down until ``nbias`` turns on a 4/0.5 um sense device. The zero-current state
is therefore no solution of the DC equations, and the operating point lands in the conducting state
without a nodeset. In the conducting state the leg draws below 10 nA. Both bias nets carry a
1 pF cmim decoupling capacitor.

The loop is opened at the gate of the mirror PMOS for the loop gain testbench. The core is a
subcircuit of its own with that gate as a port, and the cell ties it to ``pbias``.

==========  ===================  ===============  ============
Corner      Loop gain at DC      Start-up, worst  Run time
            (dB, limit -3)       ramp (us, 2)     (s)
==========  ===================  ===============  ============
typical     -8.0                 0.17             1.0 / 3.3
slow_cold   -7.7                 0.23             0.9 / 3.1
fast_hot    -8.2                 0.10             1.0 / 2.6
==========  ===================  ===============  ============

Clock
-----

The clock input is buffered twice. Two NOR gates, each waiting for the other phase to fall, make
non-overlapping track (``trk``) and hold (``hld``) phases, so the follower pull-down never conducts
while the input switch is closed. ``trk_b`` is driven from the same node as ``trk`` through one
weak stage, so that its edge lands within 10 ps of ``trk``.

The strobe delay is a ramp precharged to vdd while ``clk`` is low and discharged after the rising
edge by a sink mirrored from ``nbias``. A ratioed detector trips a little above the NMOS threshold
and drives a tapered chain onto the strobe net. The sink current falls by 30% at slow_cold and rises
by 42% at fast_hot, and the drop from vdd to the detector threshold moves with vdd - vtn in the same
direction, which cancels most of the spread. ``clk_enc`` is ``clk`` through two further inverters.

The testbench ``benches/strobe.sp`` loads ``trk``, ``trk_b`` and ``hld`` with 50 fF each, drives the
strobe net into 31 comparators and feeds every comparator 1 mV from 20 kohm and 20 fF per side. It is
run by hand with the models of each corner and is not a sign-off testbench. All times are from the
rising edge of ``clk``.

==========  ========  ==========  ==========  ============  ==================  ========
Corner      trk (ns)  trk_b (ns)  hld (ns)    strobe (ns)   latest latch (ns)   Run (s)
==========  ========  ==========  ==========  ============  ==================  ========
typical     0.25      0.24        0.40        1.10          1.80                52
slow_cold   0.38      0.37        0.62        1.43          2.63                63
fast_hot    0.19      0.18        0.29        0.92          1.42                51
==========  ========  ==========  ==========  ============  ==================  ========

The strobe misses its 1.0 ns minimum at fast_hot, and the latest decision misses 1.9 ns at
slow_cold.

Comparator
----------

The comparator is a StrongARM latch with a PMOS input pair (16/0.25 um, n-well on vdd), NMOS reset
of all four internal nodes and a NOR SR latch behind two buffer inverters per side. The strobe is
inverted inside the cell, so each strobe input is one 3/1.5 um inverter.

==========  ==============================  ===================
Corner      Decision for 1 mV, strobe to q  Energy per decision
==========  ==============================  ===================
typical     0.62 to 0.69 ns                 0.19 pJ
slow_cold   1.14 to 1.25 ns                 0.14 pJ
fast_hot    0.42 to 0.46 ns                 0.27 pJ
==========  ==============================  ===================

The input-referred offset is about 3.5 to 4 mV sigma at typical: 4.0 mV over ten mismatch seeds
in steps of 0.5 mV, and 3.5 mV from the sensitivity of the offset to each device's threshold. The
input pair gives 1.6 mV of it. Both figures miss the 2 mV budget.

Design failures
---------------

SR latch hysteresis
   The NOR latch loaded the two latch nodes by different amounts depending on the stored state,
   so the comparator kept its previous decision against 20 mV. Two buffer inverters per side now
   drive the latch, and the latch nodes see equal loads.

Input kickback
   With a 20 kohm source the comparator inputs rise by 0.1 to 0.2 V at every strobe edge, because
   the input pair's channel charge forms from the input nodes once the tail turns on. The reduced
   gate-source voltage slows the decision. Tying the pair's n-well to vdd instead of the tail keeps
   the pair off during reset and saved 10% of the decision time. The kickback remains and recovers
   with the preamplifier output time constant.

Latch offset
   The input pair enters triode early because its gates sit only 0.3 V above vss, so the pair gives
   little gain before the latch fires. With a 10/0.13 tail the latch PMOS contributed 0.65 mV and the
   latch NMOS 0.2 mV of input offset per mV of their own threshold error, for 4.6 mV in total. A
   4/0.13 tail holds the pair nearer moderate inversion and brings the total to about 3.5 mV. Larger
   latch devices moved the sensitivity from one pair to the other without lowering it. The 2 mV
   budget is not met.

Decision time at slow_cold
   At slow_cold the thresholds of the latch PMOS and NMOS add up to about 1.0 V against the 1.08 V
   supply less the tail and input pair, so the latch regenerates slowly near its trip point. Longer
   latch devices, whose lower thresholds come from the reverse short-channel effect, were slower
   because of their larger capacitance. The decision for 1 mV takes 1.14 to 1.25 ns against a
   0.5 ns target, which is not met.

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
   vtn, which compensates most of it, but the spread is still a factor of 1.55 against the 1.5 of the
   window. The delay is centred so that slow_cold stays inside, and fast_hot lands at 0.92 ns.

Start-up without the start-up leg
   Without the leg the DC operating point still found the conducting state, but a 10 ns supply ramp
   left the core at its leakage current for 3.5 us. The start-up testbench therefore takes the final
   current from the DC operating point at full supply and fails unless both ramps end within 2% of it.

Comparisons in ngspice control blocks
   Inside ``.control`` a ``>`` is read as an output redirection. The testbenches use ``gt``, ``lt``
   and ``ge`` in ``let`` and ``if``.
