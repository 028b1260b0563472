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

RESULTS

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
| benches | ngspice testbenches and the commands that run two-pass benches |
| layout | the array's klayout.db script and the script that draws its picture |
| rtl | encoder and its cosimulation wrapper for ngspice's d_cosim |
| measure | transition levels, INL and DNL, settling, coherent FFT and code checks (Python, numpy) |
| tests | measurement tests, the encoder testbench, cosimulation smoke deck, planted faults |
| signoff | the configurations, the copy of the locked limits and the pending list |
| doc | design review, crossed corners, design notes, the picture of the drawn array |

The Python packages are numpy and pytest from PyPI; `.ci/run` installs them.
