Crossed corners
===============

The locked corners pair the slow process with the cold, low supply and the fast process with the hot,
high supply. The specification's ranges allow the other pairings as well, so each block's shortest
testbench was run once outside CI at six crossings: ss at 70 C and 1.08 V, ff at 70 C and 1.08 V,
ff at 0 C and 1.32 V, ss at 0 C and 1.32 V, and tt at 27 C and 1.2 V with the passives (rppd, cmim)
at their worst and best case. Passives follow the process in the first four, as in the locked
corners. Every run is without mismatch.

Figures
-------

================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========
Crossing          Bias loop    Start-up    T/H memory    Decision     Settled     Held         cin        Edge INL
                  (dB)         (us)        (held LSB)    margin (ns)  fraction    movement     (fF)       (LSB)
================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========
ss, 70 C, 1.08 V  -7.8         0.19        0.115         0.52         0.69        0.20         235        0.036
ff, 70 C, 1.08 V  -8.0         0.12        0.047         0.93         0.84        0.56         258        0.034
ff, 0 C, 1.32 V   -8.2         0.15        0.023         0.83         0.93        1.49         251        not run
ss, 0 C, 1.32 V   -8.0         0.20        0.069         0.51         0.84        0.76         226        not run
tt, passives wcs  -8.1         0.17        0.084         0.64         0.82        0.66         236        not run
tt, passives bcs  -7.9         0.17        0.041         0.83         0.86        0.61         247        not run
limit             -3           2           0.25          0.2          0.85        0.25         350        0.3
================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========

Sources: ``bias_loop``, ``startup`` and ``th_step`` on the schematic, in a scratch configuration
holding these six corners; ``comparator`` and ``hold_phase`` on the schematic, in the same kind of
configuration, rerun with the comparator of commit 0d5f22a (8/0.13 um tail, 1 um resets); ``cin`` on the extracted array; the edge INL from the one-pass linearity deck without
mismatch on the schematic, before the offset search became a pass of its own.

What failed and what was mended
-------------------------------

The start-up and loop gain testbenches chose their design current from the supply voltage, so at
ss, 70 C, 1.08 V they would have rejected a working core whose current lies between the slow_cold
and typical values. Both now judge the conducting state from the resistor's drop in thermal voltages
at the simulated temperature (datasheet, Bias), and they pass at every crossing.

The top edge at ff, 70 C, 1.08 V (design review, finding 21) kept its outermost transitions within
0.04 LSB, and the held common mode there is 0.39 V, so nothing was changed for it.

The settled fraction misses at ss, 70 C, 1.08 V, ss, 0 C, 1.32 V, ff, 70 C, 1.08 V and with
worst-case passives, and the held movement misses at every crossing but the slow, hot one. Both rows
miss at the locked corners as well, for the causes given in the datasheet's design notes on the
array and the comparator, and they stand in the pending list. The crossings add no case of their own
to them. Every other figure holds at every crossing.
