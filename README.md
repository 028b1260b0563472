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
                nbias               x2 interpolation
                  |                      | op1..31, on1..31
gruvane_bias --pbias, nbias--+           v
                             |    31 x gruvane_comparator --therm[30:0]--> gruvane_encoder --> code[4:0]
clk --> gruvane_clock -------+-------- strobe                                   ^
                   |                                                            |
                   +------------------ clk_enc -------------------------------+
```

## Results

All figures below come from the schematic (no layout is drawn yet), from the `signoff run
signoff/gruvane.toml` that `.ci/run` made in a clean clone of commit 2085860 on 2026-12-19. Mismatch
rows take the worst of ten fixed seeds at each corner. Rows marked open stand in `signoff/pending`.

| Row | Limit | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|
| dnl_peak (10 seeds) | <= 0.7 LSB | 0.48 | 0.44 | 0.64 | met |
| inl_peak (10 seeds) | <= 0.6 LSB | 0.41 | 0.40 | 0.53 | met |
| inl_edge (no mismatch) | <= 0.3 LSB | 0.011 | 0.016 | 0.003 | met |
| sfdr, 23.44 MHz | >= 30 dBc | 36.6 | 35.8 | 25.5 | open |
| function_typical | <= 1 LSB | 1 | | | met |
| function | <= 1 LSB | 1 | 3 | 2 | open |
| cin, per side | <= 350 fF | 322 | 297 | 348 | met |
| power | <= 12 mW | 2.63 | | | met |
| bias_loop | <= -3 dB | -8.0 | -7.7 | -8.2 | met |
| bias_startup | <= 2 us | 0.17 | 0.23 | 0.10 | met |
| function_codes (project) | 0 codes | 0 | | | met |

The converter's own figures, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SFDR of an ideal quantizer on the same samples (dBc) | 39.2 | 36.9 | 39.2 |
| SNDR (dB) | 32.7 | 30.2 | 24.7 |
| wrong codes in the 32-sample record | 3 | 23 | 26 |
| T/H held gain, common mode (V) | 0.845, 0.364 | 0.904, 0.301 | 0.750, 0.435 |
| T/H sampling delay after the clock edge (ps) | 226 | 638 | 220 |
| strobe delay after the clock edge (ns) | 1.13 | 1.47 | 0.95 |
| latest comparator latch after the clock edge (ns) | 1.87 | 2.72 | 1.46 |
| nbias ripple (mV peak-to-peak) | 5.7 | 4.8 | 6.7 |
| outermost transitions, no mismatch (LSB) | -14.989, 14.989 | -14.984, 14.984 | -15.003, 15.003 |
| preamplifier gain at mid-scale | 1.95 | 1.81 | 2.01 |

Run times in that run, each simulation on one core with eight in parallel: convert 752 s at typical
(with the staircase), 374 s at slow_cold and 445 s at fast_hot; linearity 193 to 243 s a run (33
runs); cin 5 s, bias_loop under 1 s, startup 1 s. The whole run took 27 minutes on 8 cores. The
`th_hold` testbench has no row and runs only by hand (`make bench BENCH=th_hold`).

The misses at slow_cold and fast_hot come from timing. At slow_cold the comparators latch after the
T/H starts tracking again. At fast_hot the strobe comes 0.95 ns after the clock, before the
preamplifier outputs have settled from their balanced start. The comparator offset is about
3.5 to 4 mV sigma against the 2 mV of the plan, which the mismatch rows still absorb.

## Commands

The main job converts a 23.4375 MHz sine and a staircase through all 32 code centres on the whole
converter at the typical corner, and prints the codes, SFDR and power:

    make convert

Every test, followed by `signoff run` on each configuration in `signoff/` (this is what `.ci/run`
calls):

    make check

`make bench BENCH=linearity CORNER=slow_cold` runs one testbench at one corner while designing.
Add `--samples 0` through `signoff sim` directly to leave the mismatch rows out.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with the kit, ngspice,
Icarus Verilog and the rest of the tools. It runs the testbenches of `signoff/gruvane.toml` at the
three corners, with fixed-seed mismatch where a row asks for samples, and holds each figure to the
specification. Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in
SIGNOFF OPEN has failures that all stand in `signoff/pending`, the one list of what is not met or
not built yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file; `gruvane_adc.spice` is the top netlist that the testbenches include |
| benches | ngspice testbenches and the scripts that read their output |
| rtl | encoder and its cosimulation wrapper for ngspice's d_cosim |
| measure | transition levels, INL and DNL, coherent FFT and code checks (Python, numpy) |
| tests | measurement tests, the encoder testbench, cosimulation smoke deck |
| signoff | the configuration, the copy of the locked limits and the pending list |
| doc | design review, design notes |

The Python packages are numpy and pytest from PyPI; `.ci/run` installs them.
