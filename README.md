# Gruvane

Gruvane is a 5-bit, 250 MS/s flash ADC IP on IHP SG13G2 (sg13_lv devices, 1.2 V) for the receive
channel of a wearable high-frequency ultrasound patch. The full-scale input is 0.8 V peak-to-peak
differential, so 1 LSB is 25 mV at the pins. A switched-source-follower track-and-hold drives
sixteen PMOS preamplifiers that compare the held sample with sixteen taps of an rppd ladder. Sixteen
gain amplifiers follow them, and their x2 resistive interpolation network gives 31 zero crossings,
which 31 StrongARM comparators resolve. Both ends of the first stage's averaging network are
terminated by interface amplifiers instead of dummy preamplifiers, so the ladder spans only the
input range. The encoder is SystemVerilog.

```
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
```

The sample is taken on the rising clock edge. The hold lasts until about 0.4 ns after the falling
edge, the strobe fires about 1.5 ns after the rising edge at typical, and the equalisers of both
stages are closed at the start of each track phase. The array is drawn (`layout/gruvane_array.py`) and
every bench that includes it simulates its extracted netlist. The datasheet (`doc/datasheet.rst`)
describes the IP, its timing, its real-number model and the design of each block.

## Views

| View | Source | Built by | State |
|---|---|---|---|
| SPICE subcircuits of every analog block | `circuits/*.spice` | (hand-written) | simulated at three corners; every block but the array is schematic only |
| layout of the two-stage amplifier array (GDS) | `layout/gruvane_array.py` | `make layout`, into `build/gds/gruvane_array.gds` | DRC clean, LVS match (`signoff/gruvane_array.toml`) |
| extracted netlist of the array (capacitance only) | the GDS | `make signoff`, into `build/signoff/gruvane_array/netlists/` | simulated by every converter testbench that includes the array |
| encoder RTL | `rtl/gruvane_encoder.sv` | (hand-written) | self-checking testbench and reset test around the model |
| routed encoder | `flow/` | `make flow`, into `build/flow` | stock OpenROAD flow, no violation, positive slack at slow and fast |
| real-number model | `model/gruvane_adc_model.sv` | parameters per corner from `benches/model.py` | SNDR and INL rows |
| datasheet | `doc/datasheet.rst` | (hand-written; plots by `make plots`) | figures of the run named in the results |

## Results

Every figure below comes from the clean-clone `.ci/run` of commit e66b8f9 on 2026-12-21 (HOME
empty, 8 cores, nothing else running), read from its run folders; every bench log of its spec
benches is the same as in the runs of 6c21a53 and 2cb5445. In that run the drawn array is
simulated as extracted (capacitance only) wherever a bench includes it, and every other block as
schematic; the View column says which, and model rows come from the real-number model with
parameters measured in the same run. Mismatch rows take the worst of ten fixed seeds at each
corner. Rows marked open stand in `signoff/pending`. The run ended in SIGNOFF OPEN for `signoff/gruvane.toml`, every failure standing in the pending
list (`settled_fraction`), and SIGNOFF PASS for
`signoff/gruvane_array.toml`; `.ci/run` exited 0.

| Row | Limit | View | typical | slow_cold | fast_hot | State |
|---|---|---|---|---|---|---|
| dnl_peak (static, 10 seeds) | <= 0.7 LSB | extracted array | 0.41 | 0.40 | 0.48 | met |
| inl_peak (static, 10 seeds) | <= 0.6 LSB | extracted array | 0.41 | 0.46 | 0.47 | met |
| inl_edge (static, no mismatch) | <= 0.3 LSB | extracted array | 0.016 | 0.024 | 0.025 | met |
| sfdr, 23.44 MHz, 32-point record, -0.5 dBFS, 0.3 rad past the rising zero crossing at the first sampling instant of the record | >= 30 dBc | extracted array | 37.3 | 38.6 | 37.3 | met |
| function_typical | <= 1 LSB | extracted array | 0 | | | met |
| function | <= 1 LSB | extracted array | 0 | 1 | 1 | met |
| cin, per side | <= 350 fF | extracted array | 258 | 234 | 281 | met |
| power | <= 12 mW | extracted array | 6.74 | | | met |
| bias_loop | <= -3 dB | schematic | -8.0 | -7.7 | -8.2 | met |
| bias_startup (with the converter's load) | <= 2 us | extracted array | 0.32 | 0.24 | 0.51 | met |
| sndr_model, 39.8 MHz | >= 28 dB | model | 30.83 | 30.80 | 31.25 | met |
| model_inl | <= 0.15 LSB | model against extracted array | 0.056 | 0.036 | 0.087 | met |
| erbw_model (stretch) | >= 100 MHz | model | 1387 | 1337 | 1868 | met |
| logic_bench | 0 failures | RTL and model | 0 | | | met |
| logic_reset | 0 unknown bits | RTL and model | 0 | | | met |
| flow_violations | 0 | routed encoder | 0 | | | met |
| slack_slow | >= 0 ns | routed encoder | 0.251 | | | met |
| slack_fast | >= 0 ns | routed encoder | 0.106 | | | met |
| function_codes (project) | 0 codes | extracted array | 0 | | | met |
| th_memory (project) | <= 0.25 LSB | extracted array | 0.089 | 0.171 | 0.010 | met |
| settled_fraction (project) | >= 0.85 | extracted array | 0.83 | 0.67 | 0.95 | open |
| decision_margin (project) | >= 0.2 ns | extracted array | 0.73 | 0.23 | 0.96 | met |
| decision_errors (project) | 0 | extracted array | 0 | 0 | 0 | met |
| held_movement (project) | <= 0.25 LSB | extracted array | 0.054 | 0.095 | 0.122 | met |
| first_stage_edge (project, static, no mismatch) | <= 0.3 LSB | extracted array | 0.0095 | 0.0251 | 0.0015 | met |
| model_inl_edge (project) | <= 0.3 LSB | model | 0.057 | 0.057 | 0.066 | met |

The flow rows are judged once, at typical, because the flow times its own slow and fast Liberty
corners; the logic rows are judged once because Icarus has no process corner. The second stage met
`dnl_peak`, `inl_peak` and `held_movement`, which the one-stage array missed at every corner (0.76
to 0.93 LSB, 0.59 to 0.73 LSB and up to 1.55 held LSB). `settled_fraction` stays open, with its
attempts in the datasheet's design notes. The planted faults, each run by signoff on a patched copy
with the array redrawn and extracted: the T/H switch-phase fault gives `th_memory` 3.25 / 3.70 / 3.09
LSB and the two-input bubble 9 failures of `logic_bench` (both caught); the second stage's
termination left open gives `inl_edge` 0.279 / 0.306 / 0.265 LSB, caught at slow_cold only; the
shift stage wired to its reference taps gives a model error (`model_inl`) of 0.65 / 0.66 / 0.63 LSB
(caught); the first-stage terminations drawn at 2 R1 + R0 give `first_stage_edge` 0.460 / 0.506 /
0.451 LSB (caught). Behind the second stage that slip moves the converter's outermost transitions
only to 0.146 LSB at typical (`signoff sim` of `linearity` on a patched copy of b516b8e, extracted),
and in the clean-clone run of 3c5bd7e it gave `model_inl_edge` 0.19 / 0.20 / 0.20 LSB, so neither
edge row catches it; `first_stage_edge` reads the first stage's own outermost zero crossings
against transitions 1 and 31, with the specification's edge limit.
`signoff/gruvane_array.toml` passed in the same run (DRC 0, LVS match, gain row 4.31 / 5.02 / 3.44
against 1.4, layout fault caught by LVS).

The converter's own figures, from the same run (`linearity` without mismatch unless named):

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| gain of both stages at mid-scale, DC / at the strobe | 3.62 / 3.01 | 2.98 / 2.05 | 4.22 / 4.01 |
| first-stage gain, second-stage gain | 1.76, 2.06 | 1.59, 1.88 | 1.88, 2.25 |
| first-stage output common mode (V) | 0.253 | 0.187 | 0.341 |
| settled fraction at the strobe, `linearity` | 0.832 | 0.687 | 0.949 |
| T/H held gain, common mode (V) | 0.840, 0.338 | 0.827, 0.308 | 0.832, 0.370 |
| outermost transitions, no mismatch (LSB) | -15.016, 14.999 | -14.976, 15.001 | -15.025, 15.012 |
| peak INL without mismatch (LSB) | 0.045 | 0.080 | 0.043 |
| comparator offset, sigma over ten seeds (mV), offset search | 4.8 | 3.5 | 6.7 |
| transition error, sigma over ten seeds (LSB) | 0.14 | 0.14 | 0.16 |
| model INL peak, model / transistors (LSB), `model` | 0.071 / 0.045 | 0.074 / 0.080 | 0.087 / 0.043 |
| SFDR of an ideal quantizer on the same samples (dBc), `convert` | 37.3 | 39.7 | 37.3 |
| SNDR, 32-point record, -0.5 dBFS, 0.3 rad past the rising zero crossing at the first sampling instant of the record (dB), wrong codes in the record | 34.5, 0 | 33.7, 2 | 32.2, 4 |
| T/H sampling delay after the clock edge (ps), `convert` | 312 | 501 | 224 |
| latest comparator latch after the clock edge (ns), `convert` | 2.25 | 3.07 | 1.75 |
| strobe delay, 1 mV decision after it (ns), `comparator` | 1.52, 0.56 | 1.98, 0.97 | 1.27, 0.40 |
| power, converting (mW), `convert` | 6.74 | 4.50 | 10.14 |

On the 32-point record the SFDR and the SNDR both move by several dB with the phase of the sine at
the sampling instants, as an ideal quantizer's do: its SFDR on the same samples is in the table
above. The linearity rows are static, from DC sweeps of the array plus each comparator's offset, and
at 250 MS/s the outermost transitions lie further inward, most at slow_cold, where the array is least
settled at the strobe.

The drawn array covers 55,998 um2 (331.4 by 169.0 um), against 35,297 um2 for the one-stage array,
and carries 4,645 fF of extracted wiring capacitance in all (summed from the extracted netlist of
`signoff/gruvane_array.toml`): 9.8 fF on a first-stage output (fp8; 13 fF on a preamplifier output of
the one-stage array), 19 fF on an interface output, 8.3 fF on an odd comparator input (op15), 6.2 fF
on an even one (op16), and 45 and 47 fF on xp and xn. With the devices, AC at slow_cold gives 45 fF
on a first-stage output and 39 fF on an even comparator input with the array extracted, against 35
and 29 fF on the schematic.

### Run time

The clean-clone run of e66b8f9 took 78 minutes of wall time (1:17:32) and 506 CPU-minutes of user
and system time (30,228 s user and 108 s system, `/usr/bin/time -v` around `.ci/run`), alone on the
machine's 8 cores. Its spec benches took 3,248 s and its planted faults 1,238 s (each fault a signoff
run of its row at the three corners, given `-j 1`, which started two corners at once and the third
when one ended; `shift_on_reference` reruns `model`, the two termination faults rerun `linearity`
without mismatch). Bench times, from the first file to the last of each run folder, with eight runs
at once: `linearity` 351 to 548 s a run (33 runs), `convert` 1,216 to 1,482 s a corner and `codes`
1,185 s, `model` 577 to 645 s a corner, `th_step` 218 to 322 s, `hold_phase` 210 to 225 s, `cin`
247 to 271 s, `comparator` 145 to 174 s, `flow` 196 s, `startup` and `logic` 5 and 4 s and
`bias_loop` under 1 s. A `linearity` run starts its offset search once the held pass has logged the
array's output common mode and runs the two side by side, and `model` runs its decision pass beside
its amplifier pass, so a bench may hold two or three ngspice processes at once. `model` passes a
third of its time-out of 30 minutes at typical (645 s), and `convert` comes within 18 s of a third
of its 75 at fast_hot. The runs of 6c21a53 (77 minutes, 502 CPU-minutes, spec benches 3,316 s) and 2cb5445
(82 minutes with two other simulations beside it, spec benches 3,338 s), before the passes ran side
by side, gave the same figures. A second clean-clone run, of bcf3e80 (documents after e66b8f9), took
80 minutes (1:20:22) and 503 CPU-minutes (30,102 s user, 105 s system), with spec benches at 3,201 s
and faults at 1,422 s, `model` at 533 to 569 s and `convert` at 1,089 to 1,368 s, and gave the same
bench logs.

The budget of the design review (finding 25: `linearity` 2.5 minutes a run, `convert` and `codes` 15,
`model` 7 a corner, 45 minutes and 220 CPU-minutes in all) is not met, and stands in
`signoff/pending` as `ci_budget`. In ngspice's own count (`rusage`), loading the devices takes 82% of the held pass and 92% of
the offset search of a linearity run, whose held transient (with the 31 comparators on the extracted array), DC sweeps and
offset search each sample must run. The attempts, each on the extracted array and measured against
the run of 6d32cde unless the row names another:

| Attempt | Figures | Time | Taken |
|---|---|---|---|
| offset search at reltol 1e-3 | one comparator offset moved by 1.6 mV | not recorded | no |
| held pass to 0.4 ns past the third strobe, DC sweeps at 2 and 4 mV instead of 1 and 2 | levels within 1e-4 LSB, settled fraction within 2e-4, six seeds and three corners | DC sweeps 58% fewer points | yes |
| converting runs with trapezoidal integration, trtol 7, steps up to 50 ps | the same codes at slow_cold and fast_hot and in the staircase; at typical one record sample of ideal code 4 converted to 4 instead of 3 | 29% less at typical on the one-stage array (21 to 15 minutes, scratch runs before commit 6d32cde) | yes |
| KLU in `th_step`, `comparator` and the model's amplifier and decision decks | `th_memory` 0.0888 / 0.1710 / 0.0096 against 0.0889 / 0.1710 / 0.011 | factoring and solving took 44% of a `th_step` run at typical before | yes |
| trapezoidal integration at reltol 1e-4 in the held pass and the offset search | three corners without mismatch: held span within 0.12 mV, settled fraction within 0.0007, offsets within 3 uV; all 33 runs (against the run of 3c5bd7e): every run finished, the row figures within 1e-4 LSB, but 48 of the 930 offsets moved by one search step (1.0 to 1.5 mV) and one seed's DNL by 0.022 LSB | 12 to 17% less on the held pass and 8 to 17% on the search alone; 190 against 256 run-minutes for the 33 runs | no: it moves offsets by a search step, as reltol 1e-3 did |
| gear at reltol 1e-3 in the held pass | strobe up to 24 ps earlier, settled fraction up to 0.012 lower | 27 to 36% less on the held pass | no |
| (trial) ideal resistors in place of the rppd units; the extraction's 428 dummy resistors and 116 dummy transistors left out | not a design | 17% and 12% less on the held pass at typical | no: a layout or model change, not tried on the design |
| offset search beside the held pass, started once the held pass has logged the array's output common mode; the model's decision pass beside its amplifier pass | every bench log of the spec benches the same as in the run of 2cb5445 (run of e66b8f9) | with only each other beside them (`signoff sim`, one corner each) `linearity` 243 s at typical and `model` 375 s at slow_cold; with the cores full in the clean-clone run no shorter (`linearity` 351 to 548 s, `model` 577 to 645 s), spec benches 3,248 s against 3,338 s, CPU time within 1% of the run of 6c21a53 | yes |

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
