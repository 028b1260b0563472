Gruvane datasheet
=================

Gruvane is a 5-bit, 250 MS/s flash ADC IP on IHP SG13G2 for the receive channel of a wearable
high-frequency ultrasound patch. It runs from one 1.2 V supply (sg13_lv devices) and converts a
0.8 V peak-to-peak differential input, so 1 LSB is 25 mV at the pins. A switched-source-follower
track-and-hold (T/H) drives sixteen PMOS preamplifiers that compare the held sample with sixteen taps
of an rppd ladder. Sixteen gain amplifiers follow them, and their x2 resistive interpolation network
gives 31 zero crossings, which 31 StrongARM comparators resolve. Interface amplifiers terminate both
ends of the first stage's averaging network in place of dummy preamplifiers, so the ladder spans only the input range and no LSB is spent on over-range. A
synthesised encoder turns the thermometer code into a 5-bit binary code with two cycles of latency.

.. code-block:: text

                 trk, trk_b, hld                       tap1..tap16
                      |                                     |
    vinp, vinn --> gruvane_th --xp,xn--> gruvane_array <-- gruvane_ladder <-- vrt, vrb
                      ^                 16 preamplifiers, 2 interface amplifiers
                      |                 16 + 2 gain amplifiers
                    nbias               x2 interpolation, equalisers on eq
                      |                      | op1..31, on1..31
    gruvane_bias --pbias, nbias--+           v
                                 |    31 x gruvane_comparator --therm[30:0]--> gruvane_encoder --> code[4:0]
    clk --> gruvane_clock -------+-------- strobe, eq                               ^
                       |                                                            |
                       +------------------ clk_enc -------------------------------+

Pins
----

The analog macro is the subcircuit ``gruvane_adc``. The encoder ``gruvane_encoder`` is placed beside
it in the digital domain and registers ``therm`` on ``clk_enc``, which is ``clk`` through two
inverters inside the macro.

=============  =========  =====================================================================
Macro pin      Direction  Function
=============  =========  =====================================================================
vinp, vinn     input      differential input, 0.8 V peak-to-peak full scale, common mode 0.75 V
vrt, vrb       input      ladder ends, from a reference of 5 ohm or less
clk            input      sampling clock, 250 MHz, CMOS levels, 50% duty, sample on the rising edge
clk_enc        output     encoder clock
therm[30:0]    output     comparator decisions, therm[j-1] high when the input is above transition j
vdd, vss       supply     1.2 V analog supply and ground
=============  =========  =====================================================================

=============  =========  =====================================================================
Encoder pin    Direction  Function
=============  =========  =====================================================================
clk            input      ``clk_enc`` of the macro
rst_n          input      reset, asynchronous, active low
therm[30:0]    input      the macro's ``therm``
code[4:0]      output     output code, offset binary, 0 below transition 1 and 31 above transition 31
=============  =========  =====================================================================

Operating conditions
--------------------

========================================  ===================================  =========
Condition                                 Range                                Unit
========================================  ===================================  =========
supply vdd                                1.08 to 1.32                         V
temperature                               0 to 70                              C
input common mode                         0.75                                 V
full-scale input, differential            0.8 peak-to-peak                     V
ladder span vrt - vrb                     half the held peak-to-peak span      V
ladder centre (vrt + vrb)/2               the held common mode                 V
clock frequency (50% duty, 50 ps edges)   250                                  MHz
input source impedance                    50 per side                          ohm
========================================  ===================================  =========

The ladder must span the held input range and no more, so its ends follow the T/H. The held gain is
0.81 to 0.84 and the held common mode 0.30 to 0.37 V over the corners, so ``vrt - vrb`` is 0.32 to
0.34 V around 0.30 to 0.37 V. The testbenches set it from a few held samples at each corner.

The three corners at which every figure is signed off are typical (tt, 1.2 V, 27 C), slow_cold (ss,
1.08 V, 0 C, worst-case rppd and cmim) and fast_hot (ff, 1.32 V, 70 C, best-case rppd and cmim).
Six crossings of process, supply and temperature are reported in the crossed-corner document.

Electrical characteristics
--------------------------

Minimum and maximum are the extremes over the three corners, and typical is the typical corner.
Mismatch figures are the worst of ten fixed seeds at each corner. The source says whether a figure
comes from the transistors with the drawn array extracted (capacitance only) and every other block
as schematic, from the schematic alone, or from the real-number model. Every figure comes from the
clean-clone CI run of commit e66b8f9, the run of the README's results, whose bench logs are the same
as those of the run of 6c21a53.

.. list-table::
   :header-rows: 1
   :widths: 46 8 8 8 6 18

   * - Characteristic
     - min
     - typ
     - max
     - unit
     - source
   * - resolution
     -
     - 5
     -
     - bit
     -
   * - sample rate
     -
     - 250
     -
     - MS/s
     -
   * - full-scale input, differential
     -
     - 0.8
     -
     - Vpp
     -
   * - peak DNL, static, worst of ten seeds
     - 0.40
     - 0.41
     - 0.48
     - LSB
     - extracted array
   * - peak INL, static, worst of ten seeds
     - 0.41
     - 0.41
     - 0.47
     - LSB
     - extracted array
   * - peak INL, static, no mismatch
     - 0.043
     - 0.045
     - 0.080
     - LSB
     - extracted array
   * - INL of the outermost transitions, static, no mismatch
     - 0.016
     - 0.016
     - 0.025
     - LSB
     - extracted array
   * - INL of the first stage's edge crossings, static, no mismatch
     - 0.0015
     - 0.0095
     - 0.0251
     - LSB
     - extracted array
   * - SFDR, 23.44 MHz, 32-point record, -0.5 dBFS, 0.3 rad past the rising zero crossing at
       the first sampling instant of the record
     - 37.3
     - 37.3
     - 38.6
     - dBc
     - extracted array
   * - SNDR, 23.44 MHz, 32-point record, -0.5 dBFS, 0.3 rad past the rising zero crossing at
       the first sampling instant of the record
     - 32.2
     - 34.5
     - 34.5
     - dB
     - extracted array
   * - worst code error against the ideal code
     - 0
     - 0
     - 1
     - LSB
     - extracted array
   * - SNDR, 39.8 MHz, 1024-point record, -0.5 dBFS
     - 30.80
     - 30.83
     - 31.25
     - dB
     - model
   * - effective resolution bandwidth
     - 1337
     - 1387
     - 1868
     - MHz
     - model
   * - model against transistors, INL without mismatch
     - 0.036
     - 0.056
     - 0.087
     - LSB
     - model
   * - differential input capacitance per side
     - 234
     - 258
     - 281
     - fF
     - extracted array
   * - analog power, ladder included, converting
     - 4.50
     - 6.74
     - 10.14
     - mW
     - extracted array
   * - T/H held gain
     - 0.827
     - 0.840
     - 0.840
     - V/V
     - extracted array
   * - T/H held common mode
     - 0.308
     - 0.338
     - 0.370
     - V
     - extracted array
   * - first-stage gain at mid-scale
     - 1.59
     - 1.76
     - 1.88
     -
     - extracted array
   * - second-stage gain at mid-scale
     - 1.88
     - 2.06
     - 2.25
     -
     - extracted array
   * - first-stage output common mode
     - 0.187
     - 0.253
     - 0.341
     - V
     - extracted array
   * - gain of both stages at the strobe
     - 2.05
     - 3.01
     - 4.01
     -
     - extracted array
   * - array settled fraction at the strobe
     - 0.67
     - 0.83
     - 0.95
     -
     - extracted array
   * - held-sample movement to the latest decision
     - 0.054
     - 0.054
     - 0.122
     - LSB
     - extracted array
   * - T/H memory of a full-scale step
     - 0.010
     - 0.089
     - 0.171
     - LSB
     - extracted array
   * - bias loop gain at DC
     - -8.19
     - -8.03
     - -7.72
     - dB
     - schematic
   * - bias start-up time, with the converter's load
     - 0.24
     - 0.32
     - 0.51
     - us
     - extracted array

The linearity rows are static, from DC sweeps of the array plus each comparator's offset, and at
250 MS/s the outermost transitions lie further inward, most at slow_cold, where the array is least
settled at the strobe. On the 32-point record the SFDR and the SNDR both move by several dB with the
phase of the sine at the sampling instants, as an ideal quantizer's do. The held-sample movement and
the T/H memory are in LSB of the held input (about 21 mV); the T/H held gain and common mode are from
``linearity``'s held samples. One row misses its limit and stands
in the pending list with its attempts: the settled fraction (0.85) at typical and slow_cold. The
design notes below give its cause and attempts.

Timing
------

The sample is taken on the rising edge of ``clk``, delayed by the T/H's sampling delay. The hold
lasts until about 0.4 ns after the falling edge, because the falling edge is stretched before it
starts the next track phase. The equalisers of both stages close at the start of each track phase
and open about 0.55 ns into it at slow_cold. The strobe fires from a ramp that tracks the bias current, and a 1 mV decision
lands at least 0.2 ns before the first phase that disturbs the comparator inputs. The encoder registers ``therm`` on the next rising
edge and presents ``code`` one cycle later, a latency of two cycles.

=========================================================  =======  =======  =======  ====  =================================
Event, after the rising edge of ``clk``                    min      typ      max      unit  source
=========================================================  =======  =======  =======  ====  =================================
sampling instant (T/H sampling delay)                      224      312      501      ps    ``convert``, extracted array
strobe                                                     1.27     1.52     1.98     ns    ``comparator``, schematic clock
1 mV decision after the strobe, behind 6.7 kohm            0.40     0.56     0.97     ns    ``comparator``, schematic
latest comparator latch in the converting run              1.75     2.25     3.07     ns    ``convert``, extracted array
margin of the latest 1 mV decision before a disturbance    0.23     0.73     0.96     ns    ``comparator``, row
                                                                                            ``decision_margin``
``therm`` registered by the encoder                                 4.0               ns    next rising edge
``code`` presented                                                  8.0               ns    two cycles of latency
=========================================================  =======  =======  =======  ====  =================================

At typical the track phase starts about 0.4 ns after the falling edge of ``clk`` (about 2.4 ns), and
``eq`` is high for its first part. The stretch of the falling edge is longer at slow_cold, where
the sampling delay and the strobe are longest too. Minimum and maximum are over the three
corners.

Typical curves
--------------

Transition levels over the ten mismatch seeds at each corner (pale) and without mismatch (black),
with the top edge of the transfer and the limits of the DNL and INL rows:

.. image:: linearity.png

Spectrum of the model's 1024-point record at 39.8 MHz, -0.5 dBFS, at typical, and its SNDR against
input frequency at each corner:

.. image:: model_spectrum.png

.. image:: model_bandwidth.png

The drawn two-stage array (tap lines at the bottom, second-stage tails at the top):

.. image:: gruvane_array.png

The plots are drawn by ``doc/plots.py`` from the run folders of the clean-clone CI run of commit
3c5bd7e (transistor transitions from ``linearity``, with the array extracted, and the model's records
from ``model``), and the array's picture by
``layout/plot_array.py`` (``make plots``).

Design
------

Every block is one subcircuit in ``circuits/``, with the reasons for its sizes beside its devices.
The failures met while a block was sized are kept under it as short notes, each with its cause and
its fix or its present state. Rows named in them are the specification's and the project's rows of
``signoff/gruvane.toml``.

Track-and-hold
~~~~~~~~~~~~~~

Each side is a transmission-gate input switch, an NMOS source follower (120/0.2 um) with its sink
(375/0.5 um on a filtered ``nbias``) and the sink's series switch (30/0.13 um), a 400 fF cmim hold
capacitor with its bottom plate on vss, and a 10/0.13 um reset device from the hold node to vss. The
PMOS half of the input switch has its n-well on the input, so it conducts without body effect near
0.55 V at slow_cold. The sink switches open with ``trk``, before ``hld`` pulls the follower gates
down, so the follower carries the last of its current into the hold node and stops itself, which
lifts both sides alike. The follower's Vgs sets the held common mode, 0.30 to 0.37 V over the
corners.

A pulse made inside the cell from ``trk`` and ``trk_b`` turns the reset devices on for the first 0.2
to 0.4 ns of each track phase. Both hold nodes fall towards vss, and every sample then settles from
below through its follower, whatever the previous sample left. The reset fights the follower as it
turns on, so the cell draws a current spike of 4 to 8 mA for about 0.2 ns at each track start
(``th_step`` on the schematic), which the supply decoupling of the macro must absorb.

Hold pedestal and held gain
   In the first cut the sink switch followed ``hld`` through an inverter, so the follower gate was
   pulled down before the sink stopped. The sink kept drawing a level-dependent current from the
   hold node after the follower had cut off, the held gain fell to 0.71 to 0.81 and the held
   transfer compressed by 3 to 5%. The sink switches now take ``trk``.

Memory at slow_cold
   A full-scale step from the previous sample left 2.7 held LSB at slow_cold (``th_step`` on the
   first cut). The falling side slewed on its sink while its follower was off, and the slewing
   source dragged the follower gate down, where both switch devices sit at their threshold near
   0.55 V. Two, three and four times the sink, follower and switch current left 2.15, 1.28 and
   1.09 LSB and pulled the held common mode down to 0.266 V. The reset pulse fixed it. A reset of 5,
   7, 10 and 20 um left 0.31, 0.18, 0.14 and 0.20 LSB at slow_cold, so 10 um is used; a narrower one
   does not reach the low side in time and a wider one fights the rising follower.

Pedestal with a larger follower
   A follower scaled by more than 1.5 dragged the hold node down through its gate-source capacitance
   when ``hld`` pulled the gate low, and the held common mode fell to 0.21 to 0.27 V at slow_cold.
   The follower, sink and switch are scaled by 1.5 at the first cut's current density.

Reference ladder
~~~~~~~~~~~~~~~~

The ladder is sixteen 10/2.14 um rppd units of 62.5 ohm, about 1 kohm in all, with half segments of
two parallel units at both ends, so tap k sits at vrb + (k - 1/2)(vrt - vrb)/16. The cell has no
substrate port, and every resistor body goes to vrb, its lowest node.

Amplifier array
~~~~~~~~~~~~~~~

The array has two gain stages. The first compares the held sample with the ladder and averages the
offsets of its pairs; the second carries the x2 interpolation, adds gain ahead of the comparators
and keeps their kickback away from the hold nodes.

First stage
   Preamplifier k (k = 1 to 16) is a difference-differential stage. Pair A compares ``xp`` with tap
   k, pair B compares ``xn`` with tap 17 - k, and the drains are cross-connected, so its zero
   crossing sits at the differential threshold (2k - 17) LSB. Each pair is 6/0.4 um with its own
   67/0.5 um tail at about 8.7 uA per device and its own n-well on its source. The loads are
   0.5/33.5 um rppd of 17.3 kohm to vss. Neighbouring preamplifier outputs (``fp``\ k, ``fn``\ k) are
   joined by 26 kohm (two 0.5/25.1 um resistors in series, 1.5 R0), whose midpoint drives nothing.
   Every output has a 2/0.13 um NMOS equaliser driven by ``eq``.

   The interface amplifier at the top edge has a signal stage equal to preamplifier 16 and a shift
   stage that compares tap 15 with tap 16 (tap 2 with tap 1 on the other side). Its output crosses
   zero one preamplifier spacing beyond the top threshold, as a dummy would, while every gate stays
   on an in-range tap. NMOS sinks (21/1.6 um) at its outputs remove the shift stage's current, so
   that its load carries the same current as a preamplifier's. Its pairs are 8.49/0.566 um, the
   preamplifier pair scaled by the square root of two in width and length, so that two stages give
   one preamplifier's offset. It joins the edge preamplifier's outputs through the termination
   R_T = 2 R1 - R0 (0.5/16.75 um, 8.7 kohm). The network solve of the model gives the same value
   for a network without midpoints, since no midpoint carried current. The bottom edge mirrors it.

Second stage
   Gain amplifier k (``gruvane_gain``) is a PMOS pair of 6/0.13 um (ng = 2, n-well on its source)
   with a 670/0.5 um tail from ``pbias`` (about 170 uA at typical) and 0.5/6.6 um rppd loads of
   3.5 kohm to vss, driven by first-stage output k. Its outputs are array outputs 2k - 1. Two edge
   amplifiers of the same kind are driven by the interface amplifiers' outputs. Neighbouring
   amplifier outputs are joined by two 0.5/19.8 um resistors (10.4 kohm each, 6 R0 between
   neighbours) whose midpoint is the even output, so transition j = 1 to 31 sits at (j - 16) LSB. The
   edge amplifiers join outputs 31 and 1 through 0.5/3.3 um (1.8 kohm, 0.5 R0). Every output, the
   edge amplifiers' included, has a 2/0.13 um equaliser on ``eq``.

   The pair is the narrowest that the offset budget allows, because each micron of its width adds
   about 2.2 fF of gate and Miller capacitance to a first-stage output, whose own capacitance is
   about 24 fF (AC at slow_cold on the schematic) and whose 17 kohm load sets the array's settling.
   The second stage averages little: its network bends the edges of the transfer by about as much
   again as the first stage does, and the first stage has already averaged the offsets of the
   pairs that dominate.

Terminations
   The first stage's termination is that of the one-stage array, because its network is the same
   at DC. The second stage's edge amplifier sees the interface output, which crosses zero only
   about 0.6 LSB beyond transition 31, so it cannot stand in for a dummy as the interface amplifier
   does. The model's network solve with the measured amplifier currents puts transition 31 within
   0.1 LSB of its place for a termination between 0.3 and 1.0 R0 with 6 R0 between neighbours, and
   0.4 LSB inside it with the termination left open. On the ``linearity`` testbench without mismatch
   at slow_cold the transistors pull the outermost transitions in by about 0.07 LSB more than the
   solve, so 0.5 R0 was set.

Offset budget
   Each transition's offset, referred to the array input, is the first stage's after averaging,
   the second-stage pair's over the first stage's gain at the strobe, and the comparator's over
   the gain of both stages at the strobe (gain times settled fraction):

   =============================================================  ========  ========  =========  ========
   Offset at the array input, sigma (mV, LSB about 20.5 mV)       budget    typical   slow_cold  fast_hot
   =============================================================  ========  ========  =========  ========
   first stage after averaging                                    1.5
   second-stage pair over the first stage's gain at the strobe    1.2
   both stages, measured (total less the comparator's part)                 2.4       2.2        2.8
   comparator over both stages' gain at the strobe                1.3       1.6       1.7        1.7
   comparator offset, sigma at its input                          5         4.8       3.5        6.7
   gain of both stages at the strobe                              4         3.0       2.0        4.0
   total                                                          2.3       2.9       2.8        3.2
   total, LSB                                                     0.11      0.14      0.14       0.16
   =============================================================  ========  ========  =========  ========

   The measured figures come from the ten seeds of the clean-clone run named in the README, on the
   extracted array: the comparator's sigma from the offset search over the 31 comparators of every
   seed, its part at the array input over the mean gain at the strobe, and the total from the
   transition levels of every seed less those without mismatch (nine seeds at fast_hot, whose tenth
   lost a logged value in that run). The measured total is 25 to 40%
   above the budget. The gain at the strobe is 2.0 to 4.0 instead of 4 or more, because the second
   stage's gain is 1.9 to 2.2 and the settled fraction 0.69 to 0.95, and the second-stage pair is
   6/0.13 um (0.8 um2) instead of about 1 um2, with less averaging. At 3.8 sigma the total is about
   0.5 to 0.6 LSB, and over the ten seeds the peak INL is 0.47 LSB and the peak DNL 0.48 LSB at
   worst, within the specification's 0.6 and 0.7.

The array is drawn by ``layout/gruvane_array.py``. From the tap lines up, it holds the first-stage
tails, the two input rows of pairs, a resistor row for each output side with the loads beside their
averaging chains, the equalisers and interface sinks, then the second stage's pairs, its two
resistor rows and its equalisers, and its tails at the top, so that each first-stage output runs
straight up about 45 um to its second-stage pair. It is checked in its own configuration (``signoff/gruvane_array.toml``: DRC, LVS, extraction and the
mid-scale gain row) and simulated extracted wherever the converter's testbenches include it. Its
area and wiring capacitance are in the README.

Array output memory
   The first convert run gave code errors of up to 5 LSB, because a preamplifier saturated by the
   previous sample had not left its rail by the strobe. Equalisers across the outputs, closed for a
   short pulse at the start of track, now start every output of both stages from balance.

One stage was not enough
   The one-stage array (16 preamplifiers with the x2 interpolation, comparators on its outputs)
   missed ``dnl_peak`` and ``inl_peak`` at every corner on the extracted array (0.76 to 0.93 and 0.59
   to 0.73 LSB over ten seeds), ``settled_fraction`` (0.59 at slow_cold) and ``held_movement`` (1.55
   held LSB at fast_hot). Its gain at mid-scale was 1.58 to 1.88, its outputs reached 0.59 to 0.80
   of their DC value at the strobe, and the comparators' offset of 3.2 to 5.5 mV sigma, most of it
   the latch, put about 0.2 LSB sigma on every transition. Its time constant counted the
   interpolated nodes, R0 (C_odd + C_even) = 1.2 ns. Five attempts on the settling, three on the
   transition errors and seven on the kickback are summarised in the design review. The second
   stage replaced them.

Second stage sized at slow_cold
   The settled fraction at slow_cold decides the second stage. The attempts, each from a
   ``hold_phase`` run at slow_cold on the schematic (the strobe-time gain from ``linearity``):

   =========  ====================================================================  =========  ============
   Attempt    Change                                                                settled    strobe gain
   =========  ====================================================================  =========  ============
   1          8/0.13 um pairs at 120 uA, 5 kohm loads, 7.5 kohm interpolation       0.70       2.4
   2          8/0.13 um pairs at 170 uA, 3.5 kohm loads                             0.75       2.3
   3          6/0.13 um pairs at 170 uA, 3.5 kohm loads                             0.79       2.2
   4          as 3 with 3/0.13 um neutralising devices across each pair             0.81       2.2
   5          as 3 with the strobe ramp capacitor 3.7/1.1 um                        0.87       not run
   6          as 3 with an equaliser driver of 32/16 um, a shorter ``eq`` pulse     0.82       2.3
              and 2/0.13 um equalisers
   7          as 6 with 6 R0 between second-stage neighbours                        0.80       2.3
   8          as 7 with the first stage at twice its current and width, its         0.86       2.8
              current density kept, and half its resistances: pairs 12/0.2 um,
              tails 134/0.5 um, interface pairs 16.98/0.283 um, sinks 42/1.6 um,
              loads 8.7 kohm, averaging 13 kohm, terminations 4.4 kohm
   =========  ====================================================================  =========  ============

   Attempt 5 took the slow_cold decision margin to -0.09 ns (``comparator``), because the
   comparator decides no faster behind the second stage's 6.7 kohm than behind the one-stage
   array's 16 kohm at slow_cold. Attempt 4 added
   36 devices to the drawn rows for 0.02, and was not kept. Attempt 7 traded 0.02 of settled
   fraction for 0.05 LSB less systematic INL at slow_cold and is the present design; rerun beside
   attempt 8 on commit 2cb5445 it gives 0.80 and 2.2. Attempt 8 would add about 0.7 mW at typical
   (the first stage's current doubled), and two 134/0.5 um tails of eight 16.75 um fingers do not fit
   side by side in the drawn 16 um slice. It was not drawn: its settled fraction on the schematic
   stays below what the extracted array needs, since the drawn array loses about 0.13 against its
   schematic (0.67 against 0.80 at slow_cold). Why the outputs lag is in the next note.

Settling after an over-range sample
   The settled-fraction miss is a large-signal lag, not the outputs' time constant. At slow_cold on
   the schematic (the ``hold_phase`` deck of commit 2cb5445, rerun with the first-stage output 8,
   its tail nodes and the second-stage tail node written, and an AC analysis at the probe's held
   level), the first stage's pole is at 313 MHz (0.51 ns) and the comparator inputs' at 265 to
   292 MHz, which would leave about 2% by the strobe, 2.1 ns after the equalisers open. The
   waveforms show what happens instead:

   - After the -fs sample each preamplifier's tail node sits about 0.13 V below its balanced level,
     since it follows the lower gate of its pair, and the T/H's reset at the start of track drags
     both inputs down further. Only what the tail current (about 10 uA at slow_cold) leaves over
     recharges it, and it reaches its balanced 0.80 V 1.6 ns into track.
   - Meanwhile the pairs are starved: the first stage's output common mode falls from 0.26 V during
     the equaliser pulse to 0.12 V, against 0.18 V at DC, and is back to 0.175 V only at the strobe.
     Its output 8 stands at 0.92 to 0.94 of its DC value at the strobe.
   - The second stage's input common mode is that output common mode, so its tail node, which
     carries the 670/0.5 um tail's drain and overlap capacitance, is dragged with it and climbs back
     more slowly still. At the strobe it is 20 mV below its DC level of 0.81 V, the second stage's
     output common mode is 13% low (0.161 against 0.185 V) and so is its current, and the
     comparator inputs stand at 0.80 of their DC value (output 15 at 0.85).

   Diagnostics on the schematic at slow_cold, none of them a design: without the T/H's reset the
   settled fraction is 0.82; with ideal 106 uA sources in place of the second-stage tails it is
   0.88, and 0.94 with attempt 8's first stage. A shorter first-stage tail, 67/0.25 um, to carry
   twice the current in the same capacitance, carried about 0.9 of the 0.5 um tail's current at the
   same ``pbias`` instead of twice, so the tails stay at the bias mirror's 0.5 um. The levers that follow from this are a second-stage tail node with less capacitance for
   its current, which needs a bias of its own at a higher current density, and a first stage whose
   tail nodes do not swing with an over-range sample. A lighter first-stage output, the first lever
   of the architecture's list, shortens a time constant that does not set the figure on the
   schematic; what part of the drawn array's further 0.13 it would recover was not measured.

Equaliser pulse too weak for two stages
   With 51 equalisers of 4/0.13 um on ``eq``, the clock's 8/4 um driver reached only 0.69 V within
   the pulse at slow_cold, and the first stage's outputs, with their 17 kohm loads, were hardly
   equalised. The 32/16 um driver closes them fully, but the pulse then lasted 0.8 ns at slow_cold
   and held the array at balance after the T/H had settled. The delay chain of 0.25 um inverters
   ends the pulse about 0.55 ns into track, and 2/0.13 um equalisers inject less charge into the
   first stage's common mode when they open.

Systematic bend at slow_cold
   Without mismatch at slow_cold the first-stage outputs 2 and 15 crossed 0.10 LSB inside their
   places, and the transistors' transitions 2 to 4 lay 0.13 to 0.14 LSB inside theirs, against 0.07
   LSB at typical. The second stage amplified the first stage's bend with 3 R0 between neighbours
   (0.19 LSB at transition 2) and less with 6 R0 (0.14 LSB). The model bench found the cause: the
   interface amplifiers' outputs loaded the network with 16 to 21 uS more than a preamplifier's,
   and sat 36 mV below the preamplifiers' outputs at slow_cold. The 23.3/1.6 um sinks took about
   2 uA more than the shift stage and, at 0.15 V, were near triode. Sinks of 21/1.6 um bring the
   peak INL without mismatch at slow_cold from 0.137 to 0.078 LSB (19/1.6 um gave 0.075 with a
   larger edge error).

Finger width in the drawn tails
   A first drawing of the second stage put each 670/0.5 um tail in 15 fingers of 44.7 um, where the
   schematic has 40 fingers of 16.75 um, and the extracted tail carried 1.2 uA against 175 uA, so
   the extracted second stage sat at an output common mode of 2 mV. The tails and the interface
   sinks are now drawn with the schematic's finger width and count. The one-stage layout drew each
   sink in four fingers against the schematic's two, which carried 26% less current at the array's
   bias, so its extracted figures ran the sinks weaker than the schematic. The first-stage pairs are
   still drawn as two halves of 3 um (4.25 um at the edges) in ABBA order against the schematic's one
   finger, which moves their source-gate voltage by about 2 mV, alike on every device.

Comparator pair of 24 um
   A 24/0.25 um comparator pair lowered the comparator offset at slow_cold from 3.7 to 4.0 mV sigma
   to 3.0 to 3.4 mV (three seeds, schematic), but loaded the even outputs so that the settled
   fraction fell from 0.80 to 0.77, and the peak INL of the same seeds did not improve (0.55 against
   0.54 for seed 1). It was not kept.

Interface sink current
   A 16/1.6 um sink on the shared ``nbias`` carried less than the shift stage's current at typical,
   because ``nbias`` is set for a 0.5 um reference and the longer device has a lower threshold. The
   sink was widened. The remaining spread over corners is common to both sinks of an amplifier, so
   it moves only the interface amplifier's output common mode.

Edge and the first stage's termination
   A first-stage termination drawn at the averaging resistors' length (13 kohm instead of 8.7) moved
   the one-stage array's outermost transitions only to 0.13 LSB on the transistors and 0.11 LSB in
   the model, because the interface amplifier's shift stage sets the edge and the termination only
   trims it. The planted fault is therefore the sign slip 2 R1 + R0 (44 kohm). Behind the second
   stage the same slip moved the converter's outermost transitions only to 0.146 LSB at typical
   (``signoff sim`` of ``linearity`` on a patched copy of commit b516b8e, extracted) and the model's
   to 0.19 to 0.20 LSB (the fault's run in the clean-clone CI run of 3c5bd7e), because the second
   stage's averaging passes only part of the first stage's edge error to them. The first stage's own
   outermost zero crossings, read against transitions 1 and 31 by ``linearity`` and held to the edge
   limit of 0.3 LSB (``first_stage_edge``), move to 0.460 / 0.506 / 0.451 LSB at typical / slow_cold
   / fast_hot with the slip (the fault's run in the clean-clone CI run of 6c21a53).

Input capacitance at the held common mode
   At the held common mode the first cut's array read 372 fF at fast_hot against 350 fF. The ``cin``
   testbench now takes its common mode from a held sample of its own T/H and clock. Pairs of
   6/0.5 um at the higher current read 364 fF on the schematic at fast_hot; 6/0.4 um pairs brought it
   to 312 fF, at the cost of about 12% more pair offset.

Comparator
~~~~~~~~~~

The comparator is a StrongARM latch with a PMOS input pair (16/0.25 um, n-well on vdd), an 8/0.13 um
tail, NMOS reset devices of 1/0.13 um on all four internal nodes, one inverter on each latch node and
a NAND SR latch, so ``q`` moves one gate after the latch node. The latch PMOS devices have their
n-wells on vdd. The strobe is inverted inside the cell by one 6/3 um inverter.

The inputs sit about 0.25 V above vss, so a tail that acts as a plain switch gives the pair a large
overdrive and little gain before the latch takes over, and the latch mismatch then reaches the input
almost unscaled. The narrower tail lowers the overdrive, and the body effect on the latch PMOS
raises the voltage that the pair drains must reach before the latch fires. The resets are sized so
that the reset is over before the equalisers open.

Offset behind the array
   The offset search (31 comparators behind 16 kohm and 40 fF, schematic, typical) gave 6.6 to
   7.5 mV sigma over three seeds for the earlier comparator (16/0.13 tail, latch PMOS wells on their
   sources). Switching the mismatch off device by device (seed 1) left 4.2 mV without the latch,
   7.0 mV without the input pair and no change without the resets and output stages, so the latch
   set most of it. Latch devices twice as wide changed nothing and twice as long were worse; a 32 um
   pair halved the offset but doubled the load on the array outputs and broke the settling (0.35 at
   typical). The latch PMOS wells on vdd gave 5.8 mV and with the 8/0.13 tail 5.3 mV; a 4/0.13 tail
   gave 4.7 mV but took the slow_cold margin below 0.2 ns. The present comparator has 4.8 to 5.5 mV
   at typical and 3.2 to 4.2 mV at slow_cold (three seeds, schematic), of which the latch is about
   3.5 mV and the pair 2.6 mV.

Slow reset kicking the array
   With 0.3/0.13 um reset devices the pair drains took about 0.5 ns to fall after the strobe at
   slow_cold, and their fall coupled through the input pair into the array outputs, which were
   pulled about 0.4 V below their common mode and, carrying the last decision, moved away from the
   new sample for about 0.5 ns after the equalisers opened. 1 um resets finish before the equalisers
   open and raised the settled fraction at slow_cold from 0.54 to 0.73 (``hold_phase``, schematic);
   2 um gave no more and cost decision time.

SR latch hysteresis
   The first NOR latch loaded the two latch nodes by different amounts depending on the stored
   state, so the comparator kept its previous decision against 20 mV. An inverter on each latch node
   now drives the SR latch, and the latch nodes see equal loads whatever the stored state.

Input kickback
   With a 20 kohm source the inputs rise by 0.1 to 0.2 V at every strobe edge, because the input
   pair's channel charge forms from the input nodes once the tail turns on. Tying the pair's n-well
   to vdd keeps the pair off during reset and saved 10% of the decision time. The kickback remains
   and recovers with the preamplifier output time constant.

Decision time at slow_cold
   At slow_cold the latch thresholds add up to about 1.0 V against the 1.08 V supply less the tail
   and input pair, and the first cut took 1.14 to 1.25 ns for 1 mV, of which four gates between the
   latch node and ``q`` took 0.45 ns. One inverter per side and a NAND SR latch gave 1.07 ns, and a
   16/0.13 um tail 0.91 ns (``comparator`` on the schematic). Wider tails, wider or shorter latch
   NMOS devices, longer latch PMOS devices and lighter buffers were no faster. The present
   8/0.13 um tail with 1 um resets takes 0.95 ns, traded for offset.

Memory of unreset nodes
   Leaving the pair drains unreset saved about 0.15 ns at slow_cold, but their residual charge
   depends on the last decision and added about 2.5 mV of offset towards the opposite decision. The
   resets stay. A testbench whose input alternates sign every period hides such memory, so offsets
   are measured on a monotonic input.

Kickback into the held sample
   At the strobe the pair's common source climbs from about 0.45 V to 1.13 V within 50 ps, and the
   pair enters triode with its whole channel formed before the latch resolves. Its gates draw that
   charge from the array outputs, and the preamplifier pairs pass part of it, unequally, to the hold
   nodes, which is what ``held_movement`` measures. With the comparator gates fed through ideal
   buffers in a diagnostic run the movement fell to 0.05 to 0.11 held LSB, so the comparator's
   charge is the whole excess. Seven attempts did not meet the row. In the comparator: a weak
   always-on source on the tail node cut only 8 to 34% of the kick and raised the differential input
   capacitance from 21 fF to 29 to 74 fF; cross-coupled neutralising devices cut the differential
   part only and moved the held sample more; a capacitor bootstrapped from each input left a memory
   in the next hold; a 7 to 12 fF capacitor from each input to the inverted strobe gave 0.3 to 0.5
   held LSB at the cost of input capacitance and settling; and an 8/0.25 um pair with it met 0.25 at
   two corners but doubled the offset to 8.9 mV. In the array (``hold_phase``, schematic, typical and
   fast_hot, against 0.65 and 1.51 held LSB without them): PMOS dummies of half the pair width, gate
   on each input and both ends on the opposite output, gave 0.81 and 1.71, and 12/0.13 um PMOS
   cascodes between the pairs and the loads gave 0.96 and 1.68. At fast_hot a full-scale sample puts
   one comparator input near 0.07 V, whose device then forms a channel of 1.2 V overdrive at the
   strobe and lifts that array output by 0.55 V against 0.22 V on the other side, and the hold nodes
   follow by 60 and 34 mV. The second gain stage met the row: the comparators now hang on its 2.7 to
   6.7 kohm outputs, and its pairs' gate-drain capacitance into the first stage's outputs is the only
   way back to the hold nodes.

Bias
~~~~

The bias is a beta multiplier in weak inversion. A 40/0.5 um NMOS diode (ng=4) sets ``nbias`` and a
160/0.5 um PMOS diode (ng=16) sets ``pbias``. The second NMOS is four times wider and has an rppd
resistor of four parallel 1/26 um units in its source. Each branch carries about 42 uA at typical.
Consumers mirror it with their own W/L at L = 0.5 um, so the NMOS density is about 1.1 uA/um and the
PMOS density about 0.27 uA/um at typical. The branch current is chosen for the load on ``pbias``,
which carries the gates of every tail in the array (7,370 um2 in the extracted netlist).

A start-up leg is always active. A long PMOS (0.15/10 um) holds the gate of a 1/0.5 um NMOS high,
which pulls ``pbias`` down until ``nbias`` turns on a 4/0.5 um sense device. The zero-current state
is therefore no solution of the DC equations, and the operating point lands in the conducting state
without a nodeset. In the conducting state the leg draws below 10 nA. Both bias nets carry 1 pF of
cmim decoupling.

The loop is opened at the gate of the mirror PMOS for the loop gain testbench, because the core is a
subcircuit of its own with that gate as a port. Both the loop gain and the start-up testbenches first
check that the DC operating point is the conducting one: the resistor of a conducting core carries
n Ut ln 4, with n between 1 and 3, at the simulated temperature. The start-up testbench ramps the
supply in 10 ns and in 10 us under the bias's own load, the clock, the T/H, the ladder and the
extracted array connected to ``pbias`` and ``nbias`` as the macro connects them, with ``clk`` held
low and both inputs at 0.75 V. It reads the reference current from the core's resistor, and prints
beside it when the whole supply current, which the tails dominate, is within 2% of its DC value.

Start-up without the start-up leg
   Without the leg the DC operating point still found the conducting state, but a 10 ns supply ramp
   left the core at its leakage current for 3.5 us. The start-up testbench therefore takes the final
   current from the DC operating point at full supply and fails unless both ramps end within 2% of
   it.

Conducting state judged from the supply
   The first start-up and loop gain testbenches compared the reference current with a design value
   chosen from the supply voltage. At ss, 70 C, 1.08 V the current of that core, a quarter of the
   present one, was 9.8 uA, 1.29 times the value guessed from its supply, so that check would have failed a working core. The check now uses the
   resistor's drop in thermal voltages, which reads 1.65 to 2.14 at the three corners and the six
   crossings (``bias_loop`` on the schematic).

Start-up under the array's load
   With the core at a quarter of its present current (about 11 uA a branch at typical), the
   reference settled 2.05 us after a 10 ns supply ramp at slow_cold, against 2 us (``signoff sim``
   of ``startup`` on commit ee9a04e, extracted array). The start-up testbench had loaded the bias
   with nothing, and gave 0.23 us. ``pbias`` carries the tails' gates,
   and the loaded net set the loop's settling after the start-up leg had pulled it past its operating
   point. Every device and the resistor of the core are now four times as wide at the same current
   density, so every tail current stays as it was.

Clock
~~~~~

The clock input is buffered twice. The falling edge of the buffered clock is delayed by two
long-channel inverters, and a NOR gate of the clock and its delayed copy gives a stretched clock
whose rising edge follows ``clk`` and whose falling edge comes about 0.4 ns later. Two NOR gates,
each waiting for the other phase to fall, make non-overlapping track (``trk``) and hold (``hld``)
phases from it, so the follower pull-down never conducts while the input switch is closed. ``trk_b``
is driven from the same node as ``trk`` through one weak stage, so that its edge lands within 10 ps
of ``trk``.

The equaliser pulse ``eq`` is the AND of ``trk`` and an inverted copy of ``trk`` delayed by three
0.25 um inverters, and a 32/16 um inverter drives the 51 equalisers of both stages. It closes them
at the start of each track phase, while the T/H resets and slews to the new sample, and opens them
about 0.55 ns into track at slow_cold.

The strobe delay is a ramp precharged to vdd while the stretched clock is low and discharged after
the rising edge by a sink mirrored from ``nbias``. A ratioed detector trips a little above the NMOS
threshold and drives a tapered chain onto the strobe net. The sink current falls at slow_cold and
rises at fast_hot, and the drop from vdd to the detector threshold moves with vdd - vtn in the same
direction, which cancels most of the spread. The strobe falls, and the comparators reset, with the
stretched clock. ``clk_enc`` is ``clk`` through two further inverters.

The order of events in a period has a row for each step: the T/H settles within the track phase
(``th_memory``), the array reaches most of its DC output by the strobe (``settled_fraction``), every
1 mV decision lands 0.2 ns before ``trk``, ``eq`` or the strobe's fall disturbs it
(``decision_margin``), and the held sample stays put until the latest decision
(``held_movement``).

Latest decision after the next sample
   In the first cut the hold ended with the falling clock edge, and at slow_cold the latest 1 mV
   decision (2.72 ns after the rising edge) came after ``trk`` had risen and closed the equalisers.
   The falling edge is now stretched by about 0.4 ns before it starts the track phase.

Equaliser pulse too long at slow_cold
   The first equaliser pulse, three inverters loaded by 1/0.5 um gate capacitors, lasted 0.85 ns at
   typical and ran past the next rising edge at slow_cold. The chain is now three unloaded 0.25 um
   inverters (see the array's notes on the pulse for two stages).

Strobe delay spread
   A ramp discharged by the bias current to an ordinary inverter threshold gave 0.97 to 1.95 ns over
   corners, because the bias current moves by a factor of two. The detector now trips a little above
   vtn, which compensates most of it, but the spread is still a factor of 1.55.

Detector pull-up and feedback
   A detector pull-up of L = 0.13 um on ``pbias`` never turned on, because ``pbias`` is set for
   L = 0.5 um devices and the short PMOS has a higher threshold, so the detector is a ratioed inverter
   with a fixed weak pull-up. A 2 um feedback PMOS on it made a latch with two DC states, and the
   operating point failed at slow_cold; the feedback device is 0.6 um, weaker than the detector NMOS
   at every corner.

Strobe moved later
   With the strobe at 1.2 ns after the clock at typical, the array reached 0.72 of its DC output at
   typical and 0.42 at slow_cold. A ramp capacitor of 3.2/1.1 um instead of 2/1.1 um moved the strobe
   by about 0.4 ns at every corner, but on the extracted array it left the slowest 1 mV decision at
   slow_cold only 0.16 ns before the next track phase. The capacitor is 2.9/1.1 um, which gives back
   about 0.1 ns of that margin.

Testbenches
~~~~~~~~~~~

The testbenches measure the converter as it runs, on its own clock phases, and each transient starts
from the bias's DC operating point and fails where the reference at its first time point differs
from it by more than 2%.

``convert`` runs two ngspice passes over the whole converter. The first holds +fs/2, -fs/2 after a
step, -fs/2 repeated, +fs/2 after a step, +fs/4, -fs/4 and 0, reads each held level 50 ps before its
strobe, fits the held gain and offset over all seven, takes the sampling delay from a 0.1 V/ns ramp
through zero, and fails where the fitted offset exceeds 2 mV, since the run has no mismatch. The
second sets the ladder from that fit and converts the 23.4375 MHz sine at -0.5 dBFS, 0.3 rad past the
rising zero crossing at the first sampling instant of the record. The thermometer outputs are
read against vdd/2 at every rising edge of ``clk_enc`` and replayed through the encoder RTL in Icarus
(``benches/encoder_replay.sv``). ``codes`` runs the same first pass and then, after three settling
cycles, the staircase through all 32 code centres, at typical.

``linearity`` holds +fs, -fs and +2.5 LSB with the comparators on the array, takes the ladder and
common mode from the held levels, measures the settled fraction of outputs 15 to 17 (the comparator
inputs) at the strobe against a DC sweep at the same ladder, and sweeps the array through both
stages. It prints the first stage's gain at mid-scale (first-stage outputs 8 and 9), the second
stage's (the array's over the first's), the first stage's output common mode, the gain at the
strobe, and the INL of the first stage's two outermost zero crossings against transitions 1 and 31
(``first_stage_edge``), which guards the first stage's termination where the second stage's
averaging hides part of its error from the converter's edge. A second pass strobes the 31
comparators alone through the second stage's output resistance (2.7 kohm at the odd outputs and
6.7 kohm at the even ones, 40 fF per side) at the array's output common mode, and finds each offset
by successive approximation over six strobes; it starts once the first pass has logged that common
mode after its operating point, and runs beside the rest of it. Each offset is
referred to the array input through the DC gain of both stages at its crossing times the settled
fraction.

``hold_phase`` holds +fs, -2.5 LSB, -fs and +2.5 LSB on the T/H, array and comparators, and prints
the settled fraction after each full scale and the largest move of the held sample between a
full-scale strobe and the latest decision that follows it. ``comparator`` feeds each of 31
comparators on its own strobe tree 1 mV through 6.7 kohm and 40 fF per side. ``th_step`` steps the
T/H with its clock block and the array as load.

One Icarus run per ngspice process
   The first convert testbench changed the ladder with ``alterparam`` and ``reset`` between two
   analyses, and the second stopped with "This VVP simulation has already run and can not be
   reused": an Icarus image under ``d_cosim`` runs once in an ngspice process. The testbenches with
   two passes run two ngspice processes on the same cells, netlist and corner header.

Thirty-three bits in one port
   A single 33-bit input vector on the Icarus side of ``d_cosim`` corrupted the encoder's inputs,
   because the Icarus interface holds each port in 32 bits. The cosimulation wrapper has the clock
   and reset in a port of their own ahead of the thermometer code.

Run time of the converting transient
   The first converting run did not finish within 20 minutes at typical with ``reltol=1e-4``; the
   converting runs use the KLU solver and ``reltol=1e-3``, and the staircase became a testbench of its
   own. On the extracted array signoff ties the floating body node of each extracted resistor unit
   to ground through 1e15 ohm, and with 486 units the solver crawled; ``.option rshunt=1e12`` in
   every deck that holds the array brought ``convert`` to 23 to 28 minutes a corner. The encoder
   under ``d_cosim`` cost most of the rest, because ngspice reduces ``trtol`` to 1 for XSPICE
   devices (3723 time points against 2149 in a 42 ns run). The converting run now has no XSPICE
   device and replays the thermometer words after it, which gives the same codes as ``d_cosim``. With
   gear integration it needed ``trtol=3``, because at the default of 7 one record sample 1 mV above the
   top threshold converted to 30 instead of 31. Both passes now integrate with the trapezoidal rule at
   the default ``trtol`` of 7, with steps of up to 50 ps. Against gear at ``trtol=3`` in the clean-clone
   run of 6d32cde (extracted array), the ``signoff sim`` runs of the change before commit 3c5bd7e gave
   the same records at slow_cold and fast_hot and the same staircase at typical; the record at typical
   gave the same codes but one, a sample whose ideal code is 4, converted to 4 where gear gave 3.

Sampling delay before the edge
   The measurement code first took the sampling delay as lying between zero and one period. With a
   scratch clock it measured -76 ps, because the follower's tracking lag is longer than the delay of
   the track switch. The delay is now accepted within half a period either way.

Held levels read after the kickback
   The first cut read its held levels 1.25 ns after each edge, after the strobe, where the
   comparators' kickback had already moved them at fast_hot. Each level is now read 50 ps before its
   own strobe, and the fit spans both step directions and repeated levels.

False comparator offsets at reltol 1e-3
   With ``reltol=1e-3`` the offset search without mismatch found offsets of up to 4.7 mV at typical,
   of one sign for comparators that had last seen a positive input and of the other for the rest;
   with ``reltol=1e-4`` the same deck found 0.8 mV. The offset search runs at ``1e-4``. ``convert``
   runs at ``1e-3`` for its length, so decisions within a few mV of a threshold carry that error
   there.

Offsets behind the array's output impedance
   Behind 16 kohm and 40 fF, about the one-stage array's output node, the largest offsets of two seeds were
   15.7 and 19.3 mV, against 9.3 and 10.0 mV behind 14 kohm and a few fF, because the comparator's
   differential kickback decays more slowly on the heavier node. The search runs behind the heavier
   node.

Operating point of the first DC sweep
   At slow_cold one mismatch draw failed the operating point of the first DC sweep of ``linearity``
   after the ladder and the forced inputs had been altered. A ``.nodeset`` of 0.33 V on ``nbias`` and
   0.65 V on ``pbias``, the slow_cold operating point, lets it converge; the bias start check of every
   run still compares the reference with its own DC value. Later a fast_hot draw (the clean-clone run
   of b2bf7e0) fell back to a transient operating point in the same sweep, which had started from the
   latched state at the end of the transient. The sweeps now start from the parsed circuit
   (``reset``), with the transient's ladder set again, and that draw converges with the same sweeps
   within 11 uV.

Run time with the model and the flow
   With the model (two processes a corner) and the flow added, the clean-clone run of b89bea8 took
   1,380 s for ``convert`` at fast_hot and 489 s for ``model`` at typical, past a third of their
   limits of 60 and 18 minutes. In a later run ``model`` took 523 s and ``flow`` 202 s. The limits of
   ``convert``, ``codes``, ``model`` and ``flow`` are now 75, 75, 30 and 15 minutes, and the whole run
   takes 52 to 57 minutes against the 30 aimed at.

Planted-fault builds at once
   The planted faults that redraw the array build their layouts at the same time, and in CI two of
   the three builds stopped with a missing ``/tmp/via_stack_code_pre.py``: the kit's cell library
   writes each preprocessed cell module to one fixed name in the temporary folder and removes it
   after loading, so one build removed the other's file. The layout generator now gives the library a
   temporary folder of its own for each build. A clean-clone run with a bare environment, where
   Python writes byte code, then stopped on removing that folder, which held the modules' byte
   code; the folder is now removed whole.

Solver of the remaining transient decks
   ``th_step``, ``comparator`` and the model's amplifier and decision decks ran on ngspice's default
   sparse solver; in a trial run of the ``th_step`` deck of the clean-clone run of 6d32cde at typical
   (extracted array, trapezoidal integration), factoring and solving took 44% of the run.
   They use KLU, as the other testbenches do, with the same tolerances. The model's block deck keeps
   the sparse solver, because ngspice's noise analysis does not run under KLU.

Comparisons in ngspice control blocks
   Inside ``.control`` a ``>`` is read as an output redirection, so the testbenches use ``gt``,
   ``lt`` and ``ge``.

Real-number model
-----------------

``model/gruvane_adc_model.sv`` is a real-number SystemVerilog model of the whole converter for
chip-level simulation. Its ports are those of the macro with the encoder inside: ``vinp``, ``vinn``,
``vrt`` and ``vrb`` as ``real``, ``clk`` and ``rst_n``, and ``therm[30:0]`` and ``code[4:0]``. The
encoder is the RTL itself. Its parameters are read at start from the file named by the plusarg
``+params``, one ``name value`` per line in SI units, and a missing, repeated, unknown or unreadable
name stops the simulation.

The model works in the held-sample domain with these equations, where v is the differential pin
input and vh the held sample:

=====================  ====================================================================================
Block                  Equation
=====================  ====================================================================================
T/H                    v passes a single pole at ``th_bandwidth``, integrated in 10 ps steps, is sampled
                       ``th_delay`` after the rising clock edge and held:
                       vh = ``th_gain`` (v + ``th_cubic`` v^3) + ``th_offset`` + noise of ``th_noise`` rms
ladder                 tap_k = vrb + (``ladder_end`` + k - 1)(vrt - vrb)/(2 ``ladder_end`` + 15), and
                       preamplifier k's reference vref_k = tap_k - tap_(17-k)
preamplifier k         I_k = ``pre_current`` tanh((vh - vref_k - ``pre_offset``\ k)/``pre_width``) into
                       first-stage node k
interface amplifiers   I_top = ``if_current`` tanh((vh - vref_16)/``if_width``) - ``if_shift`` into node 17,
                       I_bot = ``if_current`` tanh((vh - vref_1)/``if_width``) + ``if_shift`` into node 0
first network          ``r_load`` from nodes 1 to 16 and ``if_load`` from nodes 0 and 17 to ground,
                       ``r_avg`` between nodes k and k + 1, ``r_term`` between nodes 0 and 1 and between
                       16 and 17; it gives the first-stage outputs v1_k
gain amplifier k       I2_k = ``gain_current`` tanh((v1_k - ``gain_offset``\ k)/``gain_width``) into
                       second-stage node 2k - 1, the edge amplifiers the same of v1_0 and v1_17 into
                       nodes 0 and 32
second network         ``gain_load`` from nodes 0, 1, 3, ... 31 and 32 to ground, ``gain_interp`` between
                       nodes j and j + 1, ``gain_term`` between nodes 0 and 1 and between 31 and 32; it
                       gives the 31 output voltages v_j
comparator j           high when ``settled_fraction`` v_j + noise of ``cmp_noise`` rms > ``cmp_offset``\ j,
                       random where it lies within ``cmp_window`` of it, presented ``strobe_delay`` after
                       the clock edge on therm[j-1]
=====================  ====================================================================================

Both conductance matrices are inverted once at start. Every transition level therefore comes out of
the two networks' solutions and is a prediction of the transistors' DC transfer, not a copy of it.
The noise terms are seeded by ``+seed``.

The ``model`` testbench (``benches/model.py``) measures every parameter at the corner that it runs
at, on the cells that signoff supplies, with the drawn array extracted, and without mismatch:

======================================  ===================================================================
Parameters                              Measured by
======================================  ===================================================================
th_gain, th_cubic, th_offset            seven held levels through the T/H clocked in the converter
                                        (the first pass of ``convert``), fitted with a cubic
th_delay                                a 0.1 V/ns ramp through the T/H, plus the lag of the tracking pole
th_bandwidth                            AC of the T/H in track with the array as its load
th_noise                                ``.noise`` of the T/H in track, integrated over frequency; an
                                        estimate of the sampled noise, because ngspice has no periodic
                                        noise analysis
ladder_end                              DC tap voltages of the ladder cell
pre_current, pre_width, pre_offset      one DC sweep of sixteen schematic preamplifiers on the ladder taps,
                                        outputs held at the first stage's output common mode, so the
                                        differential current is the Norton current; one tanh fitted to
                                        the middle eight, one offset each
if_current, if_width, if_shift          the same sweep of the two interface amplifiers
if_load                                 the interface amplifiers' Norton current with their outputs held
                                        0.1 V apart, which adds the conductance of their sinks and
                                        shift pairs to the load
gain_current, gain_width, gain_offset   one DC sweep of sixteen schematic gain amplifiers about the
                                        first stage's output common mode, outputs held at the array's
                                        output common mode, one tanh fitted, one offset each
r_load, r_avg, r_term                   the array with every amplifier off and 10 uA injected at
                                        first-stage outputs 1, 8 and the top interface in turn, fitted
                                        to the first network
gain_load, gain_interp, gain_term       the same with 10 uA injected at outputs 1, 16 and 31, fitted to
                                        the second network
settled_fraction, cmp_offset            the ``linearity`` passes without mismatch (array outputs at the
                                        strobe, offset search of the 31 comparators)
cmp_noise                               ``.noise`` of the array output at mid-scale, integrated up to the
                                        bandwidth of the comparator's decision time; the comparator's own
                                        noise is left out
cmp_window, strobe_delay                decision times of 1 mV and 0.1 mV inputs on the strobe tree, which
                                        give the regeneration time constant, and the time left before reset
======================================  ===================================================================

The testbench then runs the model in Icarus: a 1024-point coherent record at 163 cycles (39.8 MHz)
at -0.5 dBFS after eight settling cycles for ``sndr_db``; a static ramp in 0.25 mV steps, without
the noise terms, whose transitions, referred to the array input through the model's own T/H, give
the model's INL; and undersampled tones of 163 + 1024 m cycles, which keep the quantization pattern
of the first record, until the SNDR falls 3 dB below it for ``erbw_mhz``. ``inl_error_lsb`` is the
largest difference between the model's and the transistors' INL over the 31 transitions, which is
stricter than the difference of the two peaks. The transistors' INL comes from the same
``linearity`` passes.

The main error of the model is the single tanh for all sixteen preamplifiers, whose gain falls by 7
to 14% towards the edges on the transistors, and which tilts the model's INL slightly against the
transistors'.

The parameters that the ``model`` testbench measured in that run:

=======================================  ==========  ==========  ==========
Parameter                                typical     slow_cold   fast_hot
=======================================  ==========  ==========  ==========
th_gain                                  0.8293      0.8145      0.8544
th_cubic (1/V^2)                         0.062       0.072       -0.197
th_offset (mV)                           0.14        0.65        0.25
th_delay (ps)                            428         652         309
th_bandwidth (MHz)                       1402        1090        1736
th_noise (uV rms)                        208         199         209
ladder_end                               0.500       0.500       0.500
pre_current (uA)                         31.5        20.7        48.9
pre_width (mV)                           289         228         383
pre_offset, largest (uV)                 1           1           0
r_load (kohm)                            17.56       19.21       15.89
r_avg (kohm)                             26.36       28.81       23.87
r_term (kohm)                            8.78        9.60        7.95
if_current (uA)                          30.1        20.2        45.5
if_width (mV)                            264         216         339
if_shift (uA)                            4.40        3.61        5.11
if_load (kohm)                           13.78       14.73       12.43
gain_current (uA)                        156.4       103.3       240.0
gain_width (mV)                          218         171         281
gain_offset, largest (uV)                0.03        0.04        0.02
gain_load (kohm)                         3.63        3.96        3.36
gain_interp (kohm)                       10.89       11.87       9.91
gain_term (kohm)                         3.63        3.96        3.30
settled_fraction                         0.832       0.687       0.949
cmp_offset, every comparator (mV)        -0.50       0.50        -0.50
cmp_noise (uV rms)                       1115        912         1332
cmp_window (V)                           2e-15       6e-07       1e-24
strobe_delay (ns)                        1.526       1.985       1.254
=======================================  ==========  ==========  ==========

Encoder
-------

The encoder ``rtl/gruvane_encoder.sv`` registers ``therm``, marks the one position where two ones are
followed by a zero (a three-input AND, with ones assumed below the first bit and a zero above the
last), and encodes that one-hot word with a ROM into a registered ``code``. Where no bit is hot the
code is 0. A single bubble next to the transition (a zero between two ones) is therefore corrected
to the code below it.

===========  =====  ========================================================  ====================
Register     Bits   Contents                                                  Reset (rst_n low)
===========  =====  ========================================================  ====================
therm_q      31     ``therm`` at the rising edge of ``clk``                   all zero
code         5      binary position of the hot bit of ``therm_q``             0
===========  =====  ========================================================  ====================

Reset is asynchronous and active low, and acts on the falling edge of ``rst_n``. A testbench that
starts with ``rst_n`` already low sees unknown codes until the first clock edge, so the encoder's
testbenches drive the reset low at time zero.

The logic testbench (``benches/logic_tb.sv``) drives the encoder from the real-number model with
round design values. A ramp of 102 samples visits every code, each sample at least 1/6 LSB from a
transition, and a 32-sample sine of seven cycles keeps every sample at least 0.22 LSB from one, so
every output code is compared with the ideal code of its input. A second model instance, whose
comparator 16 has an offset that puts its transition half an LSB above its upper neighbour's, is
ramped through the resulting 1-0-1 bubble, and each code is compared with the code that a
three-input corrector gives for the thermometer word two cycles earlier. ``rst_n`` is asserted in
the middle of a run, and every output bit is checked for unknown values at every clock edge from
then on.

The encoder goes through the kit's stock OpenROAD flow by ``flow/run.sh``, with the settings of
``flow/config.mk``: a 4 ns clock, repair at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty corners, a 150 um square die, a clock tree with clusters of eight, and fill cells without
decap. After routing, the layout is checked for DRC markers, antenna violations and unrouted nets,
and timed in OpenROAD at each corner alone with a 5% derate on cells and nets (0.95 early, 1.05
late) and the wire capacitance scaled by 1.12 at slow and 0.88 at fast. ``therm`` arrives 3.2 ns
after the clock at the latest (the latest comparator latched at 3.07 ns at slow_cold in the
converting run, plus the wiring across the array) and holds for at least 1.0 ns, and ``code``
leaves half the period to its consumer. ``rst_n`` is asynchronous, with its release bounded to one
period.

In the clean-clone CI run of 6c21a53 the routed encoder had no DRC, antenna or routing violation, and its
worst slack, of setup and hold together, was 0.251 ns at the slow corner and 0.106 ns at the fast
corner. The slow corner is set by a ``therm`` input against its 3.2 ns budget, the fast corner by
the hold of ``code`` into its port.

Input budget of therm
   The first flow constraints let ``therm`` arrive 2.2 ns after the clock, from the architecture's
   decision time, and the encoder closed with 1.24 ns of setup slack at the slow corner. The
   converting run's latest latch at slow_cold is 3.11 ns, so the budget is now 3.2 ns, and the slow
   corner's slack fell to 0.25 ns (``flow`` runs before and after the change).
