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
every bench that includes it simulates its extracted netlist. The datasheet (`doc/datasheet.rst`)
describes the IP, its timing, its real-number model and the design of each block.

## Views

| View | Source | Built by | State |
|---|---|---|---|
| SPICE subcircuits of every analog block | `circuits/*.spice` | (hand-written) | simulated at three corners; every block but the array is schematic only |
| layout of the preamplifier array (GDS) | `layout/gruvane_array.py` | `make layout`, into `build/gds/gruvane_array.gds` | DRC clean, LVS match (`signoff/gruvane_array.toml`) |
| extracted netlist of the array (capacitance only) | the GDS | `make signoff`, into `build/signoff/gruvane_array/netlists/` | simulated by every converter testbench that includes the array |
| encoder RTL | `rtl/gruvane_encoder.sv` | (hand-written) | self-checking testbench and reset test around the model |
| routed encoder | `flow/` | `make flow`, into `build/flow` | stock OpenROAD flow, no violation, positive slack at slow and fast |
| real-number model | `model/gruvane_adc_model.sv` | parameters per corner from `benches/model.py` | SNDR and INL rows |
| datasheet | `doc/datasheet.rst` | (hand-written; plots by `make plots`) | figures of the run named in the results |

## Results

Every figure below comes from the clean-clone `.ci/run` of commit b89bea8 on 2026-12-20 (HOME
empty, 8 cores). In that run the drawn array is simulated as extracted (capacitance only) wherever a
bench includes it, and every other block as schematic; the View column says which, and model rows
come from the real-number model with parameters measured in the same run. Mismatch rows take the
worst of ten fixed seeds at each corner. Rows marked open stand in `signoff/pending`.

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
| sndr_model, 39.8 MHz | >= 28 dB | model | 30.8 | 30.8 | 31.0 | met |
| model_inl | <= 0.15 LSB | model against extracted array | 0.056 | 0.067 | 0.054 | met |
| erbw_model (stretch) | >= 100 MHz | model | 1372 | 1325 | 1939 | met |
| logic_bench | 0 failures | RTL and model | 0 | | | met |
| logic_reset | 0 unknown bits | RTL and model | 0 | | | met |
| flow_violations | 0 | routed encoder | 0 | | | met |
| slack_slow | >= 0 ns | routed encoder | 0.251 | | | met |
| slack_fast | >= 0 ns | routed encoder | 0.107 | | | met |
| function_codes (project) | 0 codes | extracted array | 0 | | | met |
| th_memory (project) | <= 0.25 LSB | extracted array | 0.068 | 0.148 | 0.008 | met |
| settled_fraction (project) | >= 0.85 | extracted array | 0.72 | 0.59 | 0.80 | open |
| decision_margin (project) | >= 0.2 ns | extracted array | 0.73 | 0.24 | 0.96 | met |
| decision_errors (project) | 0 | extracted array | 0 | 0 | 0 | met |
| held_movement (project) | <= 0.25 LSB | extracted array | 0.74 | 0.11 | 1.55 | open |
| model_inl_edge (project) | <= 0.3 LSB | model | 0.020 | 0.029 | 0.017 | met |

The flow rows are judged once, at typical, because the flow times its own slow and fast Liberty
corners; the logic rows are judged once because Icarus has no process corner. The verdict of that
run is SIGNOFF OPEN for `signoff/gruvane.toml`, with only the four open rows failing and its three
planted faults caught (the T/H switch phase by `th_memory`, the termination resistors drawn at
2 R1 + R0 by `model_inl_edge`, a two-input bubble corrector by `logic_bench`), and SIGNOFF PASS for
`signoff/gruvane_array.toml`: zero DRC errors, LVS match, mid-scale gain row met and the planted
layout fault caught by LVS. The four open rows were each tried three times or more without
meeting them; their attempts are kept in the datasheet's design notes. The drawn array covers
35,297 um2 (324 um wide) and carries 1,993 fF of extracted wiring capacitance in all, of which 44 fF
on xp, 47 fF on xn and about 13 fF on each preamplifier output (summed from the extracted netlist).

The converter's own figures, from the same run:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| SFDR of an ideal quantizer on the same samples (dBc) | 37.3 | 39.7 | 37.3 |
| SNDR, 32-point record (dB) | 30.6 | 30.5 | 31.5 |
| wrong codes in the 32-sample record | 8 | 5 | 5 |
| T/H held gain, common mode (V), `th_step` | 0.832, 0.331 | 0.809, 0.302 | 0.824, 0.371 |
| T/H sampling delay after the clock edge (ps), `convert` | 317 | 506 | 231 |
| strobe delay after the clock edge (ns), `comparator` | 1.52 | 1.98 | 1.27 |
| 1 mV decision after the strobe (ns), `comparator` | 0.55 | 0.95 | 0.39 |
| latest comparator latch after the clock edge (ns), `convert` | 2.20 | 3.11 | 1.81 |
| outermost transitions, no mismatch (LSB), `linearity` | -15.012, 14.973 | -14.965, 15.015 | -15.015, 14.980 |
| preamplifier gain at mid-scale, `linearity` | 1.75 | 1.58 | 1.88 |
| power, converting (mW), `convert` | 3.52 | 2.52 | 4.88 |
| model INL peak, model / transistors (LSB), `model` | 0.043 / 0.055 | 0.047 / 0.062 | 0.035 / 0.054 |

Run times in that run, up to eight benches at a time on 8 cores: `convert` 1,193 to 1,380 s a
corner and `codes` 1,135 s, `model` 457 to 489 s a corner (two processes each), `linearity` 284 to
373 s a run (33 runs), `flow` 181 s, `comparator` 131 to 225 s, `th_step` 144 to 177 s,
`hold_phase` 108 to 132 s, `cin` 87 to 93 s, `startup` 3 to 5 s, `logic` 3 s and `bias_loop` under
1 s. The specification's rows took 2,754 s, the three planted faults 577 s and the array's
configuration about 80 s; the whole `.ci/run` took 56 minutes 32 seconds, against the 30 minutes
that the project aims at. signoff runs the 33 linearity samples before the converting runs, which
then take the last 20 minutes or so. With the model and flow runs added, `convert` and `model` ran
past a third of the time limits set then (60 and 18 minutes), so the limits of `convert`, `codes`
and `model` are now 75, 75 and 25 minutes. A second clean-clone `.ci/run`, of commit 9c61274 with
those limits, gave every figure exactly as above in 52 minutes: `convert` 1,009 to 1,176 s, `codes`
953 s and `model` 412 to 449 s, each within a third of its limit, as was every other bench
(`linearity` 257 to 386 s, `flow` 168 s, `comparator` 101 to 161 s, `th_step` 119 to 145 s,
`hold_phase` 96 to 115 s, `cin` 79 to 94 s). A third clean-clone `.ci/run`, of commit b38eb85 (the
review's mends of the measurement code, tests and plots), again gave every figure exactly as above,
in 54 minutes 36 seconds, but `model` took 470 to 523 s and `flow` 202 s, just past a third of their
25 and 10 minutes, so those limits are now 30 and 15 minutes; no whole run has been made with them.

## Commands

The main job converts a 23.4375 MHz sine on the whole converter at the typical corner, and prints
the codes, SFDR and power:

    make convert

Every test, followed by `signoff run` on each configuration in `signoff/` (this is what `.ci/run`
calls):

    make check

`make bench BENCH=hold_phase CORNER=slow_cold` runs one testbench at one corner while designing.
Add `--samples 0` through `signoff sim` directly to leave the mismatch rows out. `make flow` takes
the encoder through the stock OpenROAD flow into `build/flow`, and `make model` builds the model's
driver and the logic testbench. `make plots` redraws the datasheet's plots from the run folders of
the last `signoff run` and the picture of the drawn array; it needs matplotlib from PyPI, which CI
does not use.

## Sign-off

The project needs the `signoff` command, which is installed on the machine with the kit, ngspice,
Icarus Verilog, KLayout, Magic, Netgen, Yosys and OpenROAD-flow-scripts. It runs the testbenches of `signoff/gruvane.toml` at the
three corners, with fixed-seed mismatch where a row asks for samples, and holds each figure to the
specification; `signoff/gruvane_array.toml` checks the drawn array alone (DRC, LVS, extraction and
one row). Only a run whose last line reads SIGNOFF PASS is signed off. A run that ends in SIGNOFF
OPEN has failures that all stand in `signoff/pending`, the one list of what is not met or not built
yet, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one subcircuit a file; `gruvane_adc.spice` is the top netlist that the testbenches include |
| benches | ngspice testbenches, the commands that run two-pass benches, the encoder replay of `convert`, the model and logic testbenches |
| layout | the array's klayout.db script and the script that draws its picture |
| rtl | encoder and its cosimulation wrapper for ngspice's d_cosim (smoke deck only) |
| model | real-number model of the converter and its driver |
| flow | the encoder's stock OpenROAD flow: settings, SDC, script and its command bench |
| measure | transition levels, INL and DNL, settling, coherent FFT and code checks (Python, numpy) |
| tests | measurement and flow-report tests, the encoder testbench, cosimulation smoke deck, model parameter files of the logic testbench, planted faults |
| signoff | the configurations, the copy of the locked limits and the pending list |
| doc | datasheet with its plots and their script, design review, crossed corners |

The Python packages are numpy and pytest from PyPI, which `.ci/run` installs, and matplotlib for
`make plots` only.
