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

All figures below come from the clean-clone `.ci/run` of commit 2249c28 on 2026-12-20 (HOME
empty, 8 cores), with the drawn array simulated as extracted (capacitance only) and every other
block as schematic, except where a row names another run. Mismatch rows take the worst of ten fixed
seeds at each corner. Rows marked open stand in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| dnl_peak (10 seeds) | <= 0.7 LSB | 1.15 | 1.51 (9 seeds) | 1.19 | open |
| inl_peak (10 seeds) | <= 0.6 LSB | 0.88 | 1.39 (9 seeds) | 0.91 | open |
| inl_edge (no mismatch) | <= 0.3 LSB | 0.023 | 0.035 | 0.017 (1) | met |
| sfdr, 23.44 MHz | >= 30 dBc | 38.7 | 38.1 | 39.0 | met |
| function_typical | <= 1 LSB | 1 | | | met |
| function | <= 1 LSB | 1 | 1 | 1 | met |
| cin, per side | <= 350 fF | 241 | 220 | 264 | met |
| power | <= 12 mW | 3.63 | | | met |
| bias_loop | <= -3 dB | -8.0 | -7.7 | -8.2 | met |
| bias_startup | <= 2 us | 0.17 | 0.23 | 0.10 | met |
| function_codes (project) | 0 codes | 0 | | | met |
| th_memory (project) | <= 0.25 LSB | 0.068 | 0.148 | 0.008 | met |
| settled_fraction (project) | >= 0.85 | 0.71 | 0.35 | 0.80 | open |
| decision_margin (project) | >= 0.2 ns | 0.78 | 0.28 | 0.99 | met |
| decision_errors (project) | 0 | 0 | 0 | 0 | met |
| held_movement (project) | <= 0.25 LSB | 0.78 | 0.11 | 1.56 | open |

(1) The run of that commit stopped on a time step too small at fast_hot, and one seed at slow_cold
failed its operating point; commit 634f938 mended both. The fast_hot figure is from a `signoff sim`
of the linearity bench at fast_hot on 634f938, extracted array, no mismatch.

The array alone (`signoff run signoff/gruvane_array.toml` on the tree of commit 6a940cd, whose array
is unchanged since, SIGNOFF PASS): zero DRC errors, LVS match, mid-scale gain row met, area
35,297 um2 (324 um wide), 1,993 fF of extracted wiring capacitance in all, of which 44 fF on xp and
47 fF on xn (summed from the extracted netlist). The schematic with 40 fF of estimated wiring on each input read 288 / 265 / 312 fF of
input capacitance before the array was drawn (`cin` scratch runs), against 241 / 220 / 264 fF
extracted. The extracted devices are simulated with `pre_layout=0`, which shortens their overlap
lengths in the kit's models.

The converter's own figures, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SFDR of an ideal quantizer on the same samples (dBc) | 37.3 | 39.7 | 37.3 |
| SNDR (dB) | 31.1 | 30.0 | 31.5 |
| wrong codes in the 32-sample record | 8 | 8 | 5 |
| T/H held gain, common mode (V), `th_step` | 0.832, 0.331 | 0.809, 0.302 | 0.824, 0.371 |
| T/H sampling delay after the clock edge (ps), `convert` | 317 | 503 | 231 |
| strobe delay after the clock edge (ns), `comparator` | 1.52 | 1.98 | 1.27 |
| 1 mV decision after the strobe (ns), `comparator` | 0.51 | 0.91 | 0.36 |
| latest comparator latch after the clock edge (ns), `convert` | 2.15 | 3.06 | 1.76 |
| outermost transitions, no mismatch (LSB), `linearity` | -15.008, 14.977 | -15.015, 14.965 | -15.011, 14.983 (1) |
| preamplifier gain at mid-scale, `linearity` | 1.75 | 1.58 | 1.88 (1) |
| power, converting (mW), `convert` | 3.63 | 2.60 | 5.03 |

Run times in that run, eight benches at a time on 8 cores: `convert` 1,579 s at typical, 1,367 s at
slow_cold and 1,649 s at fast_hot, and `codes` 1,620 s, against their 60-minute limit, which is more
than the third of the limit that the project aims at; `linearity` 177 to 371 s a run (33 runs),
`comparator` 152 to 172 s, `th_step` 89 to 105 s, `hold_phase` 85 to 109 s, `cin` 55 to 61 s,
`startup` 3 s, `bias_loop` under 1 s. The specification's rows took 2,748 s and the planted fault
159 s; the whole `.ci/run` took 48 minutes 40 seconds. That run ended in SIGNOFF FAIL on the two
linearity runs of note (1), so `signoff/gruvane_array.toml` did not run in it; run alone it passed in
69 s.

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
