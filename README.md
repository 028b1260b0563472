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

RESULTS_TABLE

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
