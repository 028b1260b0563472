Front end design notes
======================

These notes record failures met while the track-and-hold, the ladder and the preamplifier array
were sized, each with its cause and its fix or its present state.

Hold pedestal and held gain
---------------------------

In the first cut the sink switch followed ``hld`` through an inverter, so the follower gate was
pulled down before the sink stopped, as the plan asked. The held output then sat 0.09 to 0.13 V
below its track level, the held gain was 0.71 to 0.81 against 0.85 in track, and the held transfer
compressed by 3 to 5% at full scale. The sink kept drawing current from the hold node after the
follower had cut off, and that current depends on the output level through the sink's drain
voltage, which sits at the edge of saturation.

The sink switches now take ``trk``, so they open when tracking ends and before ``hld`` pulls the
follower gates down. The follower carries the last of its current into the hold node and stops
itself, which lifts both sides by nearly the same amount. The ``th_hold`` testbench (the
converter's clock phases, 300 fF on each hold node, schematic) gave, with the first-cut T/H and
then with the present one:

==========  ===========  ===========  ==============  ==============  ===========  ===========
Corner      Held gain    Held gain    Compression     Compression     Pedestal     Pedestal
            first cut    present      first cut       present         first cut    present
==========  ===========  ===========  ==============  ==============  ===========  ===========
typical     0.784        0.857        2.5%            0.3%            99 mV        23 mV
slow_cold   0.789        0.866        0.7%            -2.1%           77 mV        6 mV
fast_hot    0.775        0.858        4.2%            1.7%            131 mV       47 mV
==========  ===========  ===========  ==============  ==============  ===========  ===========

Compression is the held gain at half scale over the held gain at full scale, less one.

In the convert testbench at typical the staircase through all 32 code centres went from 16 wrong
codes to none, and the sine record from a worst code error of 5 to 1, with the equalisers of the
next section in place as well. The linearity testbench drives the T/H with bench phases whose track
and hold edges coincide, so it shows a lower held gain (0.77 at typical) than the converter (0.84).
Both set their ladder from their own held span.

Array output memory
-------------------

The first convert run at typical gave code errors of up to 5 LSB, and its codes matched the input
of about 2 ns before each sampling edge better than the input at the edge. The driving-point
impedance of a preamplifier output with its comparator attached is 16.4 kohm with a 3 dB frequency
of 149 MHz (a time constant of 1.07 ns) at typical, where the plan assumed 0.7 ns. The strobe comes
only 0.7 ns after the hold starts, and a preamplifier saturated by the previous sample has not left
its rail by then. Every preamplifier output pair and both interface amplifier outputs now have an
NMOS equaliser (4/0.13 um, about 1 kohm against the 23 kohm loads) that is closed while ``trk`` is
high. Each hold starts from balanced outputs, so the settling at the strobe scales the outputs
alike and leaves the zero crossings in place. The equalisers are open during the linearity sweep
and in the cin testbench, which is the larger of the two capacitances.

Interface sink current
----------------------

A 16/1.6 um sink on the shared nbias carries 12 uA at typical (13.9 uA at slow_cold, 10.5 uA at
fast_hot with a fixed 10 uA reference) against the 13 uA of the shift stage, because nbias is set
for a 0.5 um reference and the longer device has a lower threshold voltage. The sink was widened
to 17.5/1.6 um. The remaining spread over corners is common to both sinks of an amplifier, so it
moves only the output common mode of the interface amplifier. At the unit current density of
nbias the sink runs at gm/Id of about 17, not 12, so its current mismatch is larger than budgeted.

Comparator offset ramp
----------------------

The first comparator ramp of the linearity testbench covered -8 to +8 mV in 1 mV steps. With
mismatch, several comparators in each draw flipped outside it, because the comparator's offset
sigma is about 3 to 4 mV rather than 2 mV. The ramp now covers -24.75 to 23.25 mV in 1.5 mV steps
(33 strobes), which doubles the transient to 134 ns. A comparator that does not flip exactly once
inside the ramp fails the run.

Input capacitance at the held common mode
-----------------------------------------

The cin testbench biases the array at the track-mode common mode of the track-and-hold, with the
ladder centred there. At fast_hot this gives 349 fF against the 350 fF limit. At the held common
mode (0.286 V), with the ladder centred there, the same array gives 372 fF, which misses the limit
(326 fF at typical and 301 fF at slow_cold).
The estimated wiring on each input is 36 fF of it at fast_hot. The pedestal fix above, or a
testbench that takes the common mode from a held sample, is needed before this row can be trusted.
