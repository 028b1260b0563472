Whole-converter testbench and encoder notes
===========================================

These notes record the failures met while the whole-converter testbench and the encoder's
cosimulation were brought up, each with its cause and its fix.

One Icarus run per ngspice process
----------------------------------

The first convert testbench was one deck that measured the held levels in a short transient,
changed the ladder with ``alterparam`` and ``reset``, and ran the converting transient. The second
analysis stopped with "This VVP simulation has already run and can not be reused": the encoder's
Icarus image under ``d_cosim`` runs once in an ngspice process. The testbench is now a command that
runs two ngspice processes on the same cells, netlist and corner header. The first has no encoder
and measures the T/H's held span, common mode, gain, offset and sampling delay. The second sets the
ladder from them and converts with the encoder. The bias reference of the second run's first time
point is compared with the first run's DC operating point.

Thirty-three bits in one port
-----------------------------

A single 33-bit input vector (clock, reset and the thermometer code) on the Icarus side of
``d_cosim`` corrupted the encoder's inputs, and every code came out 0, because the Icarus interface
holds each port in 32 bits. The wrapper now has the clock and reset in a port of their own ahead of
the thermometer code. Icarus keeps ports in declaration order, so the ngspice pin list is the same.

Reset needs an edge
-------------------

The encoder's reset acts on a falling edge of ``rst_n``. A testbench that starts with ``rst_n``
already low sees unknown codes until the first clock edge, so the encoder testbench drives the reset
low at time zero. Under ``d_cosim`` every input starts at 0, so the encoder starts in reset.

Run time of the converting transient
------------------------------------

The converting run (8 settling cycles, 32 sine samples, 32 staircase samples and 2 cycles of
latency, about 300 ns) of about 1100 transistors did not finish within 20 minutes at typical with
``reltol=1e-4``. ngspice cuts ``trtol`` to 1 where XSPICE devices are present, and raising it again
(``xtrtol``) makes the Icarus shim stop on a time reversal, so that was not kept. The converting
runs use the KLU solver and ``reltol=1e-3``, which took a 40 ns stretch from 227 s to 98 s, and the
staircase runs at typical only, where the row that needs it is judged.

Sampling delay before the edge
------------------------------

The measurement code first took the T/H's sampling delay as lying between zero and one period. With
a scratch clock the measured delay was -76 ps, because the follower's tracking lag is longer than the
delay of the track switch, so the held value equals the input of a moment before the clock edge.
The delay is now accepted within half a period either way.
