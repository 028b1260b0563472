Front end design notes
======================

Track-and-hold
--------------

Each side is a transmission-gate input switch, an NMOS source follower (120/0.2 um) with its sink
(375/0.5 um on a filtered ``nbias``) and the sink's series switch (30/0.13 um), a 400 fF cmim hold
capacitor and a 10/0.13 um reset device from the hold node to vss. The PMOS half of the input switch
has its n-well on the input, so it conducts without body effect near 0.55 V at slow_cold. The sink
switches open with ``trk``, before ``hld`` pulls the follower gates down, so the follower carries
the last of its current into the hold node and stops itself, which lifts both sides alike.

A pulse made inside the cell from ``trk`` and ``trk_b`` (four inverters and a NOR gate) turns the
reset devices on for the first 0.2 to 0.4 ns of each track phase. Both hold nodes fall towards vss,
and every sample then settles from below through its follower, whatever the previous sample left.
The reset fights the follower as it turns on, so the cell draws a current spike of 4 to 8 mA for
about 0.2 ns at each track start (``th_step`` runs on the schematic), which the supply decoupling of
the macro must absorb.

Preamplifier array
------------------

Each preamplifier has two PMOS pairs of 6/0.4 um with their own 67/0.5 um tails at about 8.7 uA per
device, and 0.5/33.5 um rppd loads of 17.3 kohm. The averaging resistors are 0.5/25.1 um (13 kohm
each, 1.5 R0 between neighbours) and the terminations 0.5/16.75 um (8.7 kohm, 2 R1 - R0). The
interface amplifiers use the same tails and loads, pairs of 8.49/0.566 um and sinks of 23.3/1.6 um.
Every output pair, interpolated ones included, has a 4/0.13 um NMOS equaliser driven by ``eq``.

The array is drawn by ``layout/gruvane_array.py`` and simulated extracted wherever the converter's
benches include it. Its area, wiring capacitance and the extracted input capacitance are in the
README.

Design failures
---------------

Hold pedestal and held gain
   In the first cut the sink switch followed ``hld`` through an inverter, so the follower gate was
   pulled down before the sink stopped. The sink kept drawing a level-dependent current from the hold
   node after the follower had cut off, the held gain fell to 0.71 to 0.81 and the held transfer
   compressed by 3 to 5%. The sink switches now take ``trk``.

Array output memory
   The first convert run gave code errors of up to 5 LSB, because a preamplifier saturated by the
   previous sample had not left its rail by the strobe. Equalisers across the odd outputs, closed for
   the whole track phase, fixed it at typical in the first cut. With the equalisers on a short pulse
   the interpolated outputs, which reach balance only through the 13 kohm averaging resistors, kept
   the previous sample (a settled fraction of -2.9 at typical in the first ``hold_phase`` run), so
   every output now has its own equaliser.

Track-and-hold memory at slow_cold
   A full-scale step from the previous sample left 2.7 held LSB at slow_cold (``th_step`` on the first
   cut's T/H). The falling side slewed on its sink while its follower was off, and the slewing source
   dragged the follower gate down, where both switch devices sit at their threshold near 0.55 V.
   Two, three and four times the sink, follower and switch current left 2.15, 1.28 and 1.09 LSB and
   pulled the held common mode down to 0.266 V. The reset pulse fixed it: every sample settles from
   below through its follower. A reset of 5, 7, 10 and 20 um left 0.31, 0.18, 0.14 and 0.20 LSB at
   slow_cold, so 10 um is used; a narrower one does not reach the low side in time and a wider one
   fights the rising follower.

Pedestal with a larger follower
   A follower scaled by more than 1.5 dragged the hold node down through its gate-source capacitance
   when ``hld`` pulled the gate low, and the held common mode fell to 0.21 to 0.27 V at slow_cold. The
   follower, sink and switch are scaled by 1.5 at the first cut's current density.

Array settling at the strobe
   The outputs settle with a time constant of about 1.2 ns at typical (``hold_phase``), set by the
   17 kohm loads and about 35 fF on each output node, of which the comparator input is about 19 fF in
   reset. The rows' attempts, each from ``hold_phase`` runs on the schematic:

   =========  ===================================================================  =========  =========  =========
   Attempt    Change                                                               typical    slow_cold  fast_hot
   =========  ===================================================================  =========  =========  =========
   1          equaliser pulse, every output equalised, 1 um wide 17.3 kohm loads   0.64       0.37       0.74
   2          loads 0.5 um wide, pairs 6/0.4 um                                    0.72       0.42       not run
   3          13 kohm loads at 23 uA, strobe 0.4 ns later                          0.80       0.50       0.93
   4          17.3 kohm loads at 17 uA, strobe 0.4 ns later                        0.84       0.55       0.92
   5          as 4 with the comparator resets of 1 um and its 8/0.13 um tail       0.84       0.73       0.91
   =========  ===================================================================  =========  =========  =========

   Attempt 3 pushed the pair current to 1.9 uA/um, and at slow_cold the tails left saturation: the
   mid-scale DC gain fell from 1.5 to 0.5, so it was not kept. Up to attempt 4 the outputs at
   slow_cold first moved away from the new sample for about 0.5 ns after the equalisers opened. The
   cause was the comparators' slow reset (see the bias and timing notes), which attempt 5 removed.
   At slow_cold the pair sources still slew for about 0.8 ns after the track-and-hold reset, and the
   drawn array adds about 13 fF of wiring to every preamplifier output (extraction of the drawn
   array), so the extracted figures are lower than these. Three further changes were tried on top of
   attempt 5 and not kept: pair n-wells on vdd (0.76 at slow_cold, but the held sample moved by 0.32
   held LSB there), an equaliser pulse shortened by removing its load gate (0.85 and 0.74 at typical
   and slow_cold), and one shortened further with 0.3 um inverters, which released the outputs before
   the resets ended and gave -0.11 at slow_cold. The row stays open.

Transition errors
   With the comparator offsets set to zero, the linearity testbench's own seeds gave 0.07 to 0.09 LSB
   of DNL at typical on the schematic, so the comparators, referred through the array's gain at the
   strobe, set ``dnl_peak`` and ``inl_peak``. The attempts, from ``linearity`` runs with three seeds
   on the schematic unless stated:

   =========  ===================================================================  ===========================
   Attempt    Change                                                               DNL peak over the seeds
   =========  ===================================================================  ===========================
   0          comparator of the first extracted sign-off run                       0.63 to 0.94 typical, 0.78
                                                                                   and 0.94 slow_cold (two
                                                                                   seeds, one failed its DC
                                                                                   sweep)
   1          comparator tail 8/0.13 um, latch PMOS wells on vdd                   0.47 to 0.63 typical
   2          as 1 with 1 um comparator resets                                     0.48 to 0.61 slow_cold
   3          as 2 with pairs of 7/0.4 um and interface pairs of 9.9/0.566 um      0.59 and 0.42 slow_cold
                                                                                   (two seeds; 0.61 and 0.48
                                                                                   for attempt 2)
   =========  ===================================================================  ===========================

   Attempt 3 raised the mid-scale DC gain by 5% and lowered the settled fraction by 2.5%, and the
   input capacitance rose from 280 to 320 fF at fast_hot (``cin`` on the schematic), so it was not
   kept. A comparator tail of 6/0.13 um lowered the offset by a further 5% and left 0.22 ns of
   decision margin at slow_cold, and was not kept either. The extracted figures of attempt 2 are in
   the README.

Headroom at the top edge
   At ff, 70 C, 1.08 V the held common mode is 0.39 V, and the top tap near 0.56 V, which leaves the
   pair and tail of preamplifier 16 little room. The linearity testbench without mismatch at that
   crossing (see the crossed-corner table) shows the outermost transitions within 0.04 LSB, so no
   change was made.

Interface sink current
   A 16/1.6 um sink on the shared ``nbias`` carries less than the shift stage's current at typical,
   because ``nbias`` is set for a 0.5 um reference and the longer device has a lower threshold. The
   sink was widened. The remaining spread over corners is common to both sinks of an amplifier, so it
   moves only the output common mode of the interface amplifier.

Input capacitance at the held common mode
   At the held common mode, which is the converter's mid-scale, the first cut's array read 372 fF at
   fast_hot against 350 fF. The cin testbench now takes its common mode from a held sample of its own
   T/H and clock. Pairs of 6/0.5 um at the higher current read 364 fF on the schematic at fast_hot;
   6/0.4 um pairs brought it to 312 fF, at the cost of about 12% more pair offset.
