Testbench and encoder notes
===========================

The converter's testbenches measure it as it runs, on its own clock phases. ``convert`` is a command
that runs two ngspice passes over the whole converter. The first holds +fs/2, -fs/2 after a step,
-fs/2 repeated, +fs/2 after a step, +fs/4, -fs/4 and 0, reads each held level 50 ps before its
strobe, fits the held gain and offset over all seven, takes the sampling delay from a 0.1 V/ns ramp
through zero, and fails where the fitted offset exceeds 2 mV, since the run has no mismatch. The
second sets the ladder from that fit and converts the 23.4375 MHz sine. The thermometer outputs are
read against vdd/2 at every rising edge of ``clk_enc``, as the encoder's input register takes them,
and the encoder RTL is clocked once per word under Icarus (``benches/encoder_replay.sv``), with
``rst_n`` low until the deck's release time. Its codes take effect 10 ps after their ``clk_enc``
edge. ``codes`` runs the same first pass and then, after three settling cycles, the staircase through
all 32 code centres, at typical only, beside the sine record.

``linearity`` is a command with two passes as well. The first holds +fs, -fs and +2.5 LSB with the
comparators on the array, takes the ladder and common mode from the held levels, measures the
settled fraction of outputs 15 to 17 at the strobe against a DC sweep at the same ladder, and sweeps
the array. The second strobes the 31 comparators alone through 16 kohm and 40 fF per side at the
array's output common mode, and finds each offset by successive approximation over six strobes.
Each offset is referred to the array input through the DC gain at its crossing times the settled
fraction.

``hold_phase`` holds +fs, -2.5 LSB, -fs and +2.5 LSB on the T/H, array and comparators, and prints
the settled fraction after each full scale and the largest move of the held sample between a
full-scale strobe and the latest decision that follows it. ``th_step`` and ``comparator`` are
described with their blocks.

The notes below record the failures met on the way, each with its cause and its fix.

One Icarus run per ngspice process
----------------------------------

The first convert testbench was one deck that measured the held levels in a short transient,
changed the ladder with ``alterparam`` and ``reset``, and ran the converting transient. The second
analysis stopped with "This VVP simulation has already run and can not be reused": the encoder's
Icarus image under ``d_cosim`` runs once in an ngspice process (the encoder has since left the
transient, see the run time below). The testbench is now a command that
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

The first cut's converting run (8 settling cycles, 32 sine samples, 32 staircase samples and 2
cycles of latency, about 300 ns) of about 1100 transistors did not finish within 20 minutes at
typical with ``reltol=1e-4``. ngspice cuts ``trtol`` to 1 where XSPICE devices are present, and
raising it again (``xtrtol``) makes the Icarus shim stop on a time reversal, so that was not kept.
The converting runs use the KLU solver and ``reltol=1e-3``. The staircase is now a bench of its own
(``codes``), which runs beside the sine record at typical, so the longest run is 171 ns.

On the extracted array a converting run did not finish in 30 minutes at typical. Signoff ties the
floating body node of each extracted resistor unit to ground through 1e15 ohm, and with 486 units
the solver crawled; ``.option rshunt=1e12`` in every deck that holds the array (1 pA per volt, far
below any current that matters here) brought ``convert`` to 23 to 28 minutes a corner with eight
benches sharing eight cores. That is still more than a third of the 60-minute limit set for it.

The encoder under ``d_cosim`` turned out to cost most of the rest: ngspice reduces ``trtol`` to 1
for XSPICE devices, and a 42 ns run of the extracted converter took 3723 time points with the encoder
against 2149 without (339 s against 193 s, typical). The converting run now has no XSPICE device,
and the encoder replays the thermometer words after it, which gives the same codes as ``d_cosim`` at
every edge of a convert and a codes run. At the default ``trtol`` of 7 one record sample 1 mV above
the top threshold converted to 30 instead of 31 at typical, so the converting run sets ``trtol=3``,
which gives the codes of ``trtol=1``. On the schematic at typical, with the machine shared, a
``convert`` run took 11 minutes against 18 with ``d_cosim``, and a ``codes`` run 10 against 18.

Sampling delay before the edge
------------------------------

The measurement code first took the T/H's sampling delay as lying between zero and one period. With
a scratch clock the measured delay was -76 ps, because the follower's tracking lag is longer than the
delay of the track switch, so the held value equals the input of a moment before the clock edge.
The delay is now accepted within half a period either way.

Held levels read after the kickback
-----------------------------------

The first pass of the first cut read its held levels 1.25 ns after each edge, after the strobe,
and averaged +fs after -fs with -fs after +fs. At fast_hot the comparators' kickback had already
moved the held sample, and at slow_cold the T/H's memory showed up as an offset of -29 mV. Each level
is now read 50 ps before its own strobe, taken from the run's strobe waveform, and the fit spans both
step directions and repeated levels.

False comparator offsets at reltol 1e-3
---------------------------------------

With ``reltol=1e-3`` the offset search of a run without mismatch found offsets of up to 4.7 mV at
typical, of one sign for comparators that had last seen a positive input and of the other for the
rest (12 mV with the first cut's comparator); with ``reltol=1e-4`` the same deck found 0.8 mV
(scratch runs of the one-pass linearity deck on the schematic). Regeneration near the trip point is
not resolved at the coarser tolerance. The offset search runs at ``reltol=1e-4``; only the first
pass's transient, which sets held levels and settling, runs at ``1e-3``. ``convert`` runs at
``1e-3`` for its length, so decisions within a few mV of a threshold carry that error there.

Offsets behind the array's output impedance
-------------------------------------------

The first offset ramp drove each comparator through 14 kohm and a few fF. Behind 16 kohm and 40 fF,
about the array's output node, the largest offset of two mismatch seeds at typical was 15.7 and
19.3 mV, against 9.3 and 10.0 mV in two seeds of the earlier deck (different decks, so different
draws). The comparator's differential kickback, which depends on its mismatch, decays more slowly on
the heavier node and is still there when the latch decides. The array's own node is the heavier one,
so the search runs behind 16 kohm and 40 fF.

Run time of the offset search
-----------------------------

A ramp of 33 strobes in each of 33 runs took most of CI's time. The successive approximation needs
six strobes for a 1 mV bracket over +-31 mV, and the second pass leaves the T/H and the array out,
because they take no part in the comparators' offsets.

Operating point of the first DC sweep
-------------------------------------

At slow_cold one mismatch draw (seed 7 on the extracted array, seed 1 on the schematic) failed the
operating point of the first DC sweep in the linearity testbench's first pass, after the ladder and
the forced inputs had been altered: gmin and source stepping both failed on ``nbias``, and the run
gave no value. A ``.nodeset`` of 0.33 V on ``nbias`` and 0.65 V on ``pbias``, the slow_cold operating
point, lets that sweep converge (scratch rerun of the failing deck), and the clean-clone run of
commit a1a8213 gave values for all thirty mismatch runs. The nodeset is only a starting guess; the
bias start check of every run still compares the reference with its own DC value.
