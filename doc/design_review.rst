Design review
=============

The plan was reviewed before any circuit was drawn, by reading and arithmetic with single-device kit
figures. A second reading of the plan followed later, again without simulation. Each fault that held is
listed below with its fix and the test or run that covers it. "Open" means the covering run exists but the
figure is not met yet, and the row stands in the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Array input capacitance about twice the limit with 16/0.5 um pairs, because the gate-drain overlap is
       Miller-multiplied by every unsaturated preamplifier at mid-scale and the gates above their tap keep
       depletion capacitance
     - high
     - 6/0.5 um pairs at the same current density, R0 near 23 kohm, capacitance budgeted gate by gate
     - ``cin`` bench at all three corners on the schematic array
   * - 2
     - Preamplifier gm/Id near 14 rather than 22, so the gain is about 2.1 and the comparator's share of
       the offset grows
     - medium
     - gain budgeted at 2.1, comparator input pair of at least 4 um2, tails and sinks sized for their
       inversion level
     - ``linearity`` bench over ten seeds, which prints the preamplifier gain
   * - 3
     - A T/H sink switched at its gate draws more charge from nbias than the bias supplies, so nbias sags
       and the follower starves
     - high
     - sink gate held on a filtered nbias, current interrupted by a series switch in its source
     - ``convert`` bench prints the nbias ripple (``nbias_ripple_mv``)
   * - 4
     - A failed operating point silently becomes a transient one, so the bias starts from zero and the
       latches start metastable
     - medium
     - start-up leg active at DC, latches given a defined start, and every transient bench fails on the
       fallback and on a bias reference that moved more than 2% from its DC value at the first time point
     - log check in every transient testbench (``convert``, ``linearity``, ``startup``, ``th_step``,
       ``hold_phase``); rows ``convert_bias_start``, ``linearity_bias_start``, ``hold_phase_bias_start``
       and ``th_step_bias_start``; ``startup``
   * - 5
     - A code-error reference taken at the clock edge ignores the sampling delay and the hold step, so a
       working converter shows 2-code errors
     - medium
     - the bench measures held gain, offset and sampling delay and quantizes the input at the edge plus
       that delay with the ladder set from the held span
     - measurement test with a 0.5 ns delayed record; ``function`` rows
   * - 6
     - A plain inverter chain cannot place the strobe after the hold settles at fast_hot and before 2 ns
       at slow_cold
     - medium
     - strobe delay current-starved from the constant-gm bias, 1.0 to 1.5 ns at every corner
     - ``convert`` prints ``strobe_delay_ns`` and the latest latch time at each corner
   * - 7
     - If the sink stops before the follower gate is pulled down, the held node lifts by 20 to 35 mV
     - medium
     - first built as planned, then reversed after simulation (row 15): the sink switch opens with
       ``trk`` and the follower stops itself, which lifts both sides alike
     - ``th_step`` bench (held gain, common mode, pedestal); held span and offset printed by
       ``linearity`` and ``convert``
   * - 8
     - Small interface sinks make the outermost transitions the worst in the mismatch rows
     - medium
     - sinks of about 25 um2 at gm/Id near 12
     - ``dnl_peak`` and ``inl_peak`` over ten seeds, outermost transitions printed
   * - 9
     - The three corners reuse ten seeds, so the mismatch bound is 3.8 sigma, not 3.3
     - medium
     - budget held to 3.8 sigma plus 0.15 LSB systematic
     - ``inl_peak`` row
   * - 10
     - CI time has no room for a fault aimed at a sampled row
     - medium
     - faults aimed at short rows, convert under 15 minutes a corner
     - run time of each bench recorded in the results table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 11
     - No clocked bench sees the extracted array, so wiring capacitance that doubles the preamplifier
       output time constant (0.7 to 1.4 ns) adds about 1 LSB of lag at the strobe, and SFDR and function
       still pass on the schematic array
     - high
     - once the array is drawn, ``convert`` runs with its extracted netlist at all three corners and the
       ``sfdr`` and ``function`` figures come from those runs
     - the array is drawn and carries its layout key in the configuration, so ``convert``,
       ``linearity``, ``cin`` and ``hold_phase`` simulate its extracted netlist at every corner
   * - 12
     - The 32-point sine record reaches only 16 of the 32 codes, so two swapped comparator outputs change
       no row
     - high
     - ``convert`` follows the sine record with a staircase through all 32 code centres, one per cycle;
       the project's row ``function_codes`` fails at typical unless every one is exact
     - ``codes`` bench (``centre_code_misses``), beside the sine record of ``convert``; measurement test
       with two swapped codes
   * - 13
     - A start-up figure taken against the bias's own final value passes when the bias never leaves its
       leakage state
     - high
     - ``startup`` takes the final value from the full-supply DC operating point in the conducting state
       and fails unless both ramps end within 2% of it
     - ``startup`` bench, ``bias_startup`` row

Found in simulation
-------------------

Two faults of the plan showed up only in the first whole-converter runs. Both change a block, so
they are kept here with the review's findings.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - The preamplifier output time constant is 1.07 ns at typical with the comparator attached, not
       0.7 ns, and the strobe comes 0.7 ns into the hold; a preamplifier saturated by the previous
       sample is still near its rail at the strobe, so the converter remembers the previous sample
       (code errors of 5 LSB at typical)
     - high
     - NMOS equalisers across every preamplifier and interface amplifier output pair, first closed
       while ``trk`` was high, now on every output and closed by a pulse at the start of track
       (row 19)
     - ``convert`` at all three corners (``code_error_lsb``, ``centre_code_misses``)
   * - 15
     - With the pull-down ahead of the sink switch, the sink drains the hold node after the follower
       cuts off, by a current that depends on the output level; the held gain falls to 0.78 and the
       held transfer compresses by up to 4%, so 16 of the 32 code centres convert wrongly at typical
     - high
     - the sink switches open with ``trk``, before the pull-down
     - ``th_step`` bench at all three corners; ``function_codes`` row

Review of the first cut
-----------------------

A reviewer with no part in the design read the first cut's circuits, testbenches and notes, worked the
corners by arithmetic and read the hold-phase waveforms of the whole converter at each locked corner.
The first cut was then reworked so that every step of the hold phase has a row of its own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 16
     - The T/H remembers the previous sample at slow_cold: a -fs sample held after +fs reads 2.7 held
       LSB beyond -fs after -fs, because the falling side is still slewing on its sink when the hold
       starts; the first pass of ``convert`` averaged both histories into an offset and a delay
     - high
     - a reset pulse at the start of each track phase pulls both hold nodes low, so every sample
       settles from below through its follower; follower, sink and switch scaled by 1.5; the first
       pass of ``convert`` fits gain and offset over both step directions and repeated levels, reads
       each level just before its strobe and fails on an offset above 2 mV
     - ``th_memory`` row (``th_step`` with the clock block and the array as load) at every corner;
       ``th_step`` at the six crossings
   * - 17
     - Comparator kickback collapses the held sample: at fast_hot the held differential falls 36 mV
       within 0.35 ns of the strobe
     - high
     - not fixed; neutralising devices, a keeper on the tail node, cancelling capacitors and a
       smaller pair were tried in the comparator, and neutralising dummies and cascodes in the
       preamplifiers, and none met the row without doubling the offset or the input capacitance
       (datasheet, Comparator, Kickback into the held sample)
     - ``held_movement`` row (``hold_phase``), open in the pending list
   * - 18
     - The comparator cannot decide within the hold at slow_cold, and the latest latch lands after
       ``trk`` closes the equalisers
     - high
     - hold stretched by about 0.4 ns past the falling edge, a NAND SR latch one gate after the latch
       node; the comparator tail is now 8/0.13 um, traded for offset, with 0.2 ns of margin kept
     - ``decision_margin`` and ``decision_errors`` rows (``comparator``) at every corner and at the
       six crossings
   * - 19
     - The array is about half settled at the strobe, so the linearity rows divide comparator offsets
       by too large a gain
     - high
     - equaliser pulse at the start of track, every output equalised, narrower and lower load
       resistors, strobe 0.4 ns later, comparator resets fast enough to end before the equalisers
       open; ``linearity`` refers each offset through the DC gain times the settled fraction that it
       measures at the strobe on its own clock block
     - ``settled_fraction`` row (``hold_phase``), open; ``dnl_peak`` and ``inl_peak``
   * - 20
     - Input capacitance has no room for the drawn wiring: 372 fF at fast_hot at the held common mode
     - high
     - pairs 6/0.4 um; ``cin`` takes its common mode from a held sample of its own T/H and clock, and
       simulates the extracted array
     - ``cin`` row on the extracted array at every corner; ``cin`` at the six crossings
   * - 21
     - The top edge runs out of headroom at ff, 70 C, 1.08 V
     - medium
     - no change; ``linearity`` without mismatch at that crossing keeps the outermost transitions
       within 0.04 LSB of their places
     - ``linearity`` at ff, 70 C, 1.08 V and ss, 70 C, 1.08 V in the crossed-corner table

Review of the second-stage revision
-----------------------------------

The extracted one-stage array missed the linearity rows at every corner, so a second gain stage was
planned and reviewed before it was drawn, again by reading and arithmetic, with a solve of the model's
resistor network at the measured typical parameters.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - Doubling the first stage's current takes the slow_cold stack of the edge preamplifiers above
       1.08 V, as the 1.9 uA/um settling attempt did (tails out of saturation, gain 0.5)
     - high
     - the first stage keeps its pairs, tails and current density; its speed comes from a lighter
       load, with the interpolation moved into the second stage
     - ``linearity`` prints the first stage's gain and output common mode at every corner;
       ``hold_phase`` at slow_cold and ss, 70 C, 1.08 V (crossed-corner table)
   * - 23
     - With the second stage behind 31 interpolated nodes the first stage's time constant counts
       both node kinds (about 1.2 ns), and the cascade settles to 0.58 at slow_cold
     - high
     - the x2 interpolation in the second stage (16 amplifiers and 2 edge amplifiers), so each
       first-stage output carries one 6/0.13 um pair; the first-stage output node is about 37 fF
       with the pair (AC at slow_cold, schematic); slow_cold decides the sizing (datasheet, Second
       stage sized at slow_cold)
     - ``settled_fraction`` (``hold_phase``) and ``decision_margin`` (``comparator``) at every corner
   * - 24
     - The second stage's edge cannot copy the first stage's termination: its edge amplifier's input
       crosses only 0.6 LSB beyond transition 31
     - medium
     - the termination taken from the model's network solve with the measured currents (R0, with
       6 R0 between second-stage neighbours) and then set on ``linearity`` at the three corners
     - ``inl_edge`` and ``model_inl_edge`` at every corner and at ff, 70 C, 1.08 V; the planted fault
       ``second_termination_open.patch``, caught by ``inl_edge``; ``first_stage_edge`` holds the
       first network's own outermost crossings, with the planted fault ``termination_length.patch``
   * - 25
     - The CI run does not fit its budget: 318 to 388 CPU-minutes for the one-stage converter, and
       signoff runs the 33 linearity samples before the converting runs
     - medium
     - per-run budgets (``linearity`` 2.5 minutes, ``convert`` and ``codes`` 15, ``model`` 7 a
       corner, 220 CPU-minutes and 45 minutes on 8 cores in all), each measured in the clean-clone
       run; a shorter held pass and fewer DC points in ``linearity``, trapezoidal converting runs and
       KLU in the remaining large transient decks brought the run to 89 minutes and 571 CPU-minutes
       (clean-clone run of 3c5bd7e), and the first-stage termination fault judged on ``linearity``
       instead of ``model`` to 77 minutes and 502 CPU-minutes; running the offset search beside the
       held pass left 78 minutes and 506 CPU-minutes (clean-clone run of e66b8f9), so the budget is
       not met and stands in the pending list (``ci_budget``)
     - the README's run times, attempts and CPU total of the clean-clone ``.ci/run`` of e66b8f9

Found after the second stage
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - Under the array's tails (7,370 um2 on ``pbias``) the reference settled 2.05 us after a 10 ns
       ramp at slow_cold; the testbench had loaded nothing
     - low
     - core at four times its current, same densities
     - ``startup`` with the converter's load, ``bias_startup``
   * - 27
     - SFDR and SNDR rows without amplitude and phase; static linearity rows read as the converter's
       at speed
     - low
     - conditions stated, rows marked static
     - datasheet and README only
