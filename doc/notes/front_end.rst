Front end design notes
======================

These notes record failures met while the track-and-hold, the ladder and the preamplifier array
were sized, each with its cause and its fix or its present state.

Hold pedestal and held gain
---------------------------

The held output of the track-and-hold sits 0.09 to 0.13 V below its track-mode level, and its
held differential gain is lower than the follower's 0.85 in track.

==========  ==============  =============  ==================  ==================
Corner      Track CM (V)    Held CM (V)    Held gain, +-fs/2   Held gain, +-fs/4
==========  ==============  =============  ==================  ==================
typical     0.357           0.248          0.746               0.802
slow_cold   0.307           0.214          0.813               0.803
fast_hot    0.413           0.286          0.707               0.746
==========  ==============  =============  ==================  ==================

Two charges cause it. When the follower gate is pulled from the input level to vss, its
gate-source capacitance couples a step that depends on the input into the hold node, which lowers
the gain. After the sink switch opens, the sink keeps drawing current from the hold node until its
own source node has charged by about 0.1 V, which lowers the common mode. The gain at full scale
is below the gain at half scale at typical and fast_hot, so the held transfer compresses by 5 to
7%, which the convert testbench will see as third-order distortion.

Opening the sink switch up to 100 ps before the pull-down was tried and recovers only a third of
the pedestal (-77 mV, held gain 0.79 at typical). A stronger pull-down or an earlier opening of the
input switch changes it by less than 10 mV. The linearity and convert testbenches measure the held
span and common mode and set the ladder from them, so the pedestal does not enter the transition
levels. The lower gain makes the LSB at the array input 17.5 to 20 mV instead of 21 mV, which raises
every offset in LSB by up to 20%. A smaller follower or a larger hold capacitor reduces the gain
loss at the cost of track bandwidth.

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
