# Gruvane

Gruvane is a 5-bit, 250 MS/s flash ADC IP on IHP SG13G2 (sg13_lv devices, 1.2 V) for the receive
channel of a wearable high-frequency ultrasound patch. The full-scale input is 0.8 V peak-to-peak
differential, so 1 LSB is 25 mV at the pins. A switched-source-follower track-and-hold drives
sixteen PMOS preamplifiers that compare the held sample with sixteen taps of an rppd ladder. A x2
resistive interpolation network gives 31 zero crossings, which 31 StrongARM comparators resolve.
Both ends of the averaging network are terminated by interface amplifiers instead of dummy
preamplifiers, so the ladder spans only the input range. The encoder is SystemVerilog.

```
             trk, trk_b, hld                       tap1..tap16
                  |                                     |
vinp, vinn --> gruvane_th --xp,xn--> gruvane_array <-- gruvane_ladder <-- vrt, vrb
                  ^                 16 preamplifiers
                  |                 2 interface amplifiers
                nbias               x2 interpolation, equalisers on eq
                  |                      | op1..31, on1..31
gruvane_bias --pbias, nbias--+           v
                             |    31 x gruvane_comparator --therm[30:0]--> gruvane_encoder --> code[4:0]
clk --> gruvane_clock -------+-------- strobe, eq                               ^
                   |                                                            |
                   +------------------ clk_enc -------------------------------+
```

The sample is taken on the rising clock edge. The hold lasts until about 0.4 ns after the falling
edge, the strobe fires about 1.6 ns after the rising edge at typical, and the array's equalisers are
closed for the first 0.4 ns of each track phase. The array is drawn (`layout/gruvane_array.py`) and
every bench that includes it simulates its extracted netlist.

## Results

Every figure below comes from the clean-clone `.ci/run` of commit a1a8213 on 2026-12-20 (HOME
empty, 8 cores), except where a row names another run. In that run the drawn array is simulated as
extracted (capacitance only) wherever a bench includes it, and every other block as schematic; the
View column says which. Mismatch rows take the worst of ten fixed seeds at each corner. Rows marked
open stand in `signoff/pending`.

| Row | Limit | View | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| dnl_peak (10 seeds) | <= 0.7 LSB | extracted array | 0.76 | 0.93 | 0.85 | open |
| inl_peak (10 seeds) | <= 0.6 LSB | extracted array | 0.59 | 0.73 | 0.72 | open |
| inl_edge (no mismatch) | <= 0.3 LSB | extracted array | 0.027 | 0.035 | 0.020 | met |
| sfdr, 23.44 MHz | >= 30 dBc | extracted array | 36.5 | 34.3 | 39.0 | met |
| function_typical | <= 1 LSB | extracted array | 1 | | | met |
| function | <= 1 LSB | extracted array | 1 | 1 | 1 | met |
| cin, per side | <= 350 fF | extracted array | 241 | 220 | 264 | met |
| power | <= 12 mW | extracted array | 3.52 | | | met |
| bias_loop | <= -3 dB | schematic | -8.0 | -7.7 | -8.2 | met |
| bias_startup | <= 2 us | schematic | 0.17 | 0.23 | 0.10 | met |
| function_codes (project) | 0 codes | extracted array | 0 | | | met |
| th_memory (project) | <= 0.25 LSB | extracted array | 0.068 | 0.148 | 0.008 | met |
| settled_fraction (project) | >= 0.85 | extracted array | 0.72 | 0.59 | 0.80 | open |
| decision_margin (project) | >= 0.2 ns | extracted array | 0.73 | 0.24 | 0.96 | met |
| decision_errors (project) | 0 | extracted array | 0 | 0 | 0 | met |
| held_movement (project) | <= 0.25 LSB | extracted array | 0.74 | 0.11 | 1.55 | open |

The verdict of that run is SIGNOFF OPEN for `signoff/gruvane.toml`, with only the rows of
`signoff/pending` failing and the planted T/H switch fault caught, and SIGNOFF PASS for
`signoff/gruvane_array.toml`: zero DRC errors, LVS match, mid-scale gain row met and the planted
layout fault caught. The drawn array covers 35,297 um2 (324 um wide) and carries 1,993 fF of
extracted wiring capacitance in all, of which 44 fF on xp, 47 fF on xn and about 13 fF on each
preamplifier output (summed from the extracted netlist). The schematic with 40 fF of estimated
wiring on each input read 288 / 265 / 312 fF of input capacitance before the array was drawn (`cin`
scratch runs), against 241 / 220 / 264 fF extracted. The extracted devices are simulated with
`pre_layout=0`, which shortens their overlap lengths in the kit's models.

The converter's own figures, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SFDR of an ideal quantizer on the same samples (dBc) | 37.3 | 39.7 | 37.3 |
| SNDR (dB) | 30.6 | 30.5 | 31.5 |
| wrong codes in the 32-sample record | 8 | 5 | 5 |
| T/H held gain, common mode (V), `th_step` | 0.832, 0.331 | 0.809, 0.302 | 0.824, 0.371 |
| T/H sampling delay after the clock edge (ps), `convert` | 317 | 506 | 231 |
| strobe delay after the clock edge (ns), `comparator` | 1.52 | 1.98 | 1.27 |
| 1 mV decision after the strobe (ns), `comparator` | 0.55 | 0.95 | 0.39 |
| latest comparator latch after the clock edge (ns), `convert` | 2.20 | 3.11 | 1.81 |
| outermost transitions, no mismatch (LSB), `linearity` | -15.012, 14.973 | -14.965, 15.015 | -15.015, 14.980 |
| preamplifier gain at mid-scale, `linearity` | 1.75 | 1.58 | 1.88 |
| power, converting (mW), `convert` | 3.52 | 2.52 | 4.88 |

Run times in that run, up to eight benches at a time on 8 cores: `convert` 1,120 s at typical,
949 s at slow_cold and 1,145 s at fast_hot, and `codes` 971 s, against their 60-minute limit;
`linearity` 292 to 384 s a run (33 runs) against the default 30 minutes; `comparator` 114 to 158 s,
`th_step` 129 to 149 s, `hold_phase` 107 to 115 s, `cin` 79 to 105 s, `startup` 4 s, `bias_loop`
under 1 s. The specification's rows took 2,486 s, the planted T/H fault 118 s and the array's
configuration about 80 s; the whole `.ci/run` took 44 minutes 21 seconds, more than the 30 minutes that the project aims at. signoff started the
converting runs only after the 33 linearity runs, so for the last 17 minutes four benches shared the
machine.

A second clean-clone `.ci/run`, of commit bc23ed8 (the power window of `convert` derived from its
cycle counts, and notes), gave every figure of the specification's rows exactly as above, in
39 minutes 17 seconds: `convert` 912 to 1,064 s, `codes` 921 s, `linearity` 241 to 346 s,
`comparator` 112 to 196 s, `hold_phase` 113 to 131 s, `th_step` 126 to 138 s, `cin` 81 to 102 s,
the specification's rows 2,208 s and the planted T/H fault 104 s.

## Commands

The main job converts a 23.4375 MHz sine on the whole converter at the typical corner, and prints
the codes, SFDR and power:

    make convert

Every test, followed by `signoff run` on each configuration in `signoff/` (this is what `.ci/run`
calls):

    make check

`make bench BENCH=hold_phase CORNER=slow_cold` runs one testbench at one corner while designing.
Add `--samples 0` through `signoff sim` directly to leave the mismatch rows out. `make plots`
redraws the picture of the drawn array, `doc/gruvane_array.png`.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with the kit, ngspice,
Icarus Verilog, KLayout, Magic and Netgen. It runs the testbenches of `signoff/gruvane.toml` at the
three corners, with fixed-seed mismatch where a row asks for samples, and holds each figure to the
specification; `signoff/gruvane_array.toml` checks the drawn array alone (DRC, LVS, extraction and
one row). Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failures that all stand in `signoff/pending`, the one list of what is not met or not built
yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file; `gruvane_adc.spice` is the top netlist that the testbenches include |
| benches | ngspice testbenches, the commands that run two-pass benches, the encoder replay of `convert` |
| layout | the array's klayout.db script and the script that draws its picture |
| rtl | encoder and its cosimulation wrapper for ngspice's d_cosim (smoke deck only) |
| measure | transition levels, INL and DNL, settling, coherent FFT and code checks (Python, numpy) |
| tests | measurement tests, the encoder testbench, cosimulation smoke deck, planted faults |
| signoff | the configurations, the copy of the locked limits and the pending list |
| doc | design review, crossed corners, design notes, the picture of the drawn array |

The Python packages are numpy and pytest from PyPI; `.ci/run` installs them.
