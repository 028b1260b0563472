Crossed corners
===============

The locked corners pair the slow process with the cold, low supply and the fast process with the hot,
high supply. The specification's ranges allow the other pairings as well, so each block's shortest
testbench was run once outside CI at six crossings: ss at 70 C and 1.08 V, ff at 70 C and 1.08 V,
ff at 0 C and 1.32 V, ss at 0 C and 1.32 V, and tt at 27 C and 1.2 V with the passives (rppd, cmim)
at their worst and best case. Passives follow the process in the first four, as in the locked
corners. Every run is without mismatch, with the two-stage array extracted.

Figures
-------

================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========
Crossing          Bias loop    Start-up    T/H memory    Decision     Settled     Held         cin        Edge INL
                  (dB)         (us)        (held LSB)    margin (ns)  fraction    movement     (fF)       (LSB)
================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========
ss, 70 C, 1.08 V  -7.8         0.54        0.163         0.51         0.66        0.15         252        0.007
ff, 70 C, 1.08 V  -8.0         0.58        0.052         0.92         0.88        0.07         276        0.020
ff, 0 C, 1.32 V   -8.2         0.22        0.028         0.83         0.94        0.07         269        not run
ss, 0 C, 1.32 V   -8.0         0.37        0.114         0.51         0.81        0.09         242        not run
tt, passives wcs  -8.1         0.23        0.119         0.63         0.80        0.05         254        not run
tt, passives bcs  -7.9         0.34        0.056         0.82         0.86        0.07         263        not run
limit             -3           2           0.25          0.2          0.85        0.25         350        0.3
================  ===========  ==========  ============  ===========  ==========  ===========  =========  ==========

Sources: ``bias_loop``, ``th_step``, ``comparator``, ``hold_phase``, ``cin`` and ``linearity`` (the
edge INL, at the two crossings of design review finding 21) with ``signoff sim`` on a scratch
configuration holding these six corners, on the circuits of the first commit of the two-stage array
(5ac998f) with the array extracted from its layout. The start-up column comes from ``startup`` with
the converter's load, run the same way on the circuits of b2bf7e0, where the bias has its present
current. At ss, 70 C, 1.08 V and ff, 70 C, 1.08 V ``linearity`` also gave a peak INL without
mismatch of 0.049 and 0.043 LSB and a first-stage output common mode of 0.25 and 0.30 V. No
comparator made a wrong or missing decision at any crossing.

What failed
-----------

The settled fraction misses at ss, 70 C, 1.08 V (0.66), ss, 0 C, 1.32 V (0.81) and with worst-case
passives (0.80), as it does at the locked corners typical and slow_cold, for the cause given in the
datasheet's design notes on the amplifier array (Second stage sized at slow_cold), and it stands in
the pending list. The slow process at 70 C is the worst case: the first stage's current falls with
the bias and its loads are at their worst case. The crossings add no case of their own to it.
Every other figure holds at every crossing, the held-sample movement included, which missed at
every crossing but one before the second stage (1.49 held LSB at ff, 0 C, 1.32 V).
