import os
import sys
from pathlib import Path

import numpy as np

import passes
from passes import logged

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.hold import sample, settled_fraction, strobe_edges  # noqa: E402
from gruvane_measure.linearity import crossings, first_stage_edge, summary, transition_levels  # noqa: E402
from gruvane_measure.wrdata import column, read_table  # noqa: E402

TRANSITIONS = 31
FULLSCALE = 0.8
READ_LEAD = 50e-12
BIAS_START_LIMIT = 0.02

# first pass, as linearity_hold.sp drives it: +fs, -fs after +fs, +2.5 LSB after -fs
HELD_STROBES = 3
PLUS, MINUS, PROBE = 0, 1, 2
PROBED = ("d15", "d16", "d17")
PREAMPS = 16
# first-stage outputs 8 and 9 cross one LSB either side of mid-scale
MIDDLE_PREAMPS = (8, 9)

# second pass, as linearity_search.sp drives it; a decision is read this long after its strobe,
# before the next strobe changes the sr latch
SEARCH_STROBES = 6
LATCHED = 3.4e-9
# decisions on either side of an offset may overlap by the comparator's noise and memory
OVERLAP_LIMIT = 0.5e-3


def bias_start(text, name):
    error = abs(logged(text, "vref_first_v") / logged(text, "vref_op_v") - 1)
    if error > BIAS_START_LIMIT:
        raise MeasureError(f"{name}: bias reference at the first time point {100 * error:.2f}% off its DC value")
    return error


def comparator_offsets(folder):
    """Offset of each comparator from its search: midway between the lowest input decided high and the highest
    input decided low."""
    path = folder / "search.dat"
    table = read_table(path)
    times = column(table, "time", path)
    strobes, threshold = strobe_edges(times, column(table, "v(strobe)", path), SEARCH_STROBES, path)
    offsets = np.empty(TRANSITIONS)
    for j in range(1, TRANSITIONS + 1):
        inputs = sample(times, column(table, f"in{j}", path), strobes - READ_LEAD, f"in{j}")
        bits = sample(times, column(table, f"v(q{j})", path), strobes + LATCHED, f"q{j}") > threshold
        if bits.all() or not bits.any():
            raise MeasureError(f"comparator {j}: decisions {''.join('1' if bit else '0' for bit in bits)} at "
                               f"{inputs.min() * 1e3:.2f} to {inputs.max() * 1e3:.2f} mV do not bracket its offset")
        low, high = inputs[~bits].max(), inputs[bits].min()
        if low - high > OVERLAP_LIMIT:
            raise MeasureError(f"comparator {j}: decided low at {low * 1e3:.2f} mV and high at {high * 1e3:.2f} mV")
        offsets[j - 1] = 0.5 * (low + high)
    return offsets


def transitions(folder):
    """Both passes at the corner: the array's transition levels at its input, with what they were found from."""
    # first pass: held span and common mode, settled fraction at the strobe, dc sweeps of the array
    held_run = passes.start(folder, "held", "gruvane linearity, held samples and array sweeps",
                            [(ROOT / "benches/linearity_hold.sp").read_text()])
    # second pass: the comparators alone, at the array's output common mode, which the first pass logs after
    # its operating point, so the two run side by side
    try:
        search_text = passes.simulate(folder, "search", "gruvane linearity, comparator offset search",
                                      [(ROOT / "benches/linearity_search.sp").read_text()],
                                      [("cmout", passes.early(held_run, "cm_out_v"))])
    except BaseException:
        passes.stop(held_run)
        raise
    held_text = passes.finish(held_run)
    start_error = max(bias_start(held_text, "held"), bias_start(search_text, "search"))
    path = folder / "held.dat"
    table = read_table(path)
    times = column(table, "time", path)
    strobes, _ = strobe_edges(times, column(table, "v(strobe)", path), HELD_STROBES, path)
    xp = sample(times, column(table, "v(xp)", path), strobes - READ_LEAD, "xp")
    xn = sample(times, column(table, "v(xn)", path), strobes - READ_LEAD, "xn")
    held = xp - xn
    span = held[PLUS] - held[MINUS]
    if span <= 0:
        raise MeasureError(f"{path}: held span {span:.4g} V is not positive")
    common_mode = float((xp[PROBE] + xn[PROBE]) / 2)

    probe_path = folder / "probe.dat"
    probe = read_table(probe_path)
    at_strobe = [sample(times, column(table, name, path), [strobes[PROBE]], name)[0] for name in PROBED]
    settled = settled_fraction(at_strobe, held[PROBE], column(probe, "v-sweep", probe_path),
                               [column(probe, name, probe_path) for name in PROBED])

    sweep_path = folder / "sweep.dat"
    sweep = read_table(sweep_path)
    x = column(sweep, "v-sweep", sweep_path)
    top = column(sweep, "v(vrt)", sweep_path)
    bottom = column(sweep, "v(vrb)", sweep_path)
    if np.ptp(top) > 1e-6 or np.ptp(bottom) > 1e-6:
        raise MeasureError(f"{sweep_path}: the ladder ends move during the sweep")
    ladder = float(np.mean(top - bottom))
    # the reference's 5 ohm output resistance narrows the ladder by about 1%
    if abs(ladder - span / 2) > 0.02 * (span / 2):
        raise MeasureError(f"{sweep_path}: ladder {ladder:.4g} V is not half the held span {span:.4g} V")
    outputs = np.array([column(sweep, f"d{j}", sweep_path) for j in range(1, TRANSITIONS + 1)])
    first = np.array([column(sweep, f"f{k}", sweep_path) for k in range(1, PREAMPS + 1)])
    first_points, first_gains = crossings(x, first)
    first_gain = float(np.mean([first_gains[k - 1] for k in MIDDLE_PREAMPS]))
    first_cm = float(np.interp(0.0, x, column(sweep, "f8cm", sweep_path)))

    offsets = comparator_offsets(folder)

    levels, gains = transition_levels(x, outputs, offsets, settled)
    return {
        "levels": levels,
        "gains": gains,
        "first_points": first_points,
        "first_gain": first_gain,
        "first_cm": first_cm,
        "offsets": offsets,
        "settled": settled,
        "lsb": ladder / 16,
        "span": span,
        "common_mode": common_mode,
        "start_error": start_error,
    }


def main():
    found = transitions(Path(os.environ["SIGNOFF_DIR"]))
    levels, lsb, offsets = found["levels"], found["lsb"], found["offsets"]
    figures = summary(levels, lsb)

    for name in ("dnl_peak_lsb", "inl_peak_lsb", "inl_edge_lsb", "inl_first_lsb", "inl_last_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    # the first stage's own termination, which the second stage's averaging hides in part
    for name, value in first_stage_edge(found["first_points"], lsb).items():
        print(f"{name} = {value:.4f}")
    print(f"transition_first_lsb = {levels[0] / lsb:.4f}")
    print(f"transition_last_lsb = {levels[-1] / lsb:.4f}")
    print(f"th_span_v = {found['span']:.5f}")
    print(f"th_cm_v = {found['common_mode']:.5f}")
    print(f"th_gain = {found['span'] / FULLSCALE:.4f}")
    print(f"lsb_array_mv = {lsb * 1e3:.3f}")
    print(f"array_gain = {found['gains'][15]:.3f}")
    print(f"first_stage_gain = {found['first_gain']:.3f}")
    print(f"second_stage_gain = {found['gains'][15] / found['first_gain']:.3f}")
    print(f"strobe_gain = {found['gains'][15] * found['settled']:.3f}")
    print(f"first_stage_cm_v = {found['first_cm']:.4f}")
    print(f"settled_fraction = {found['settled']:.4f}")
    print(f"comparator_offset_peak_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")
    print(f"bias_start_error_pct = {100 * found['start_error']:.4f}")
    print("transition levels (LSB):", " ".join(f"{level / lsb:.4f}" for level in levels))


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
