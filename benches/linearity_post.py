import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.linearity import summary, transition_levels  # noqa: E402
from gruvane_measure.wrdata import check_log, read_table  # noqa: E402

TRANSITIONS = 31

# held samples, as driven by the deck: input (V differential at the pins) and read time (s)
HELD = [(0.4, 7.25e-9), (-0.4, 11.25e-9), (0.0, 15.25e-9), (0.2, 19.25e-9), (-0.2, 23.25e-9)]
FULLSCALE = 0.8

# comparator ramp: strobe edges, and the read of q once the decision is latched
STROBE_FIRST = 3.25e-9
PERIOD = 4e-9
STROBES = 33
LATCHED = 1.5e-9


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def sample(time, values, when, path):
    if when < time[0] or when > time[-1]:
        raise MeasureError(f"{path}: {when:.3g} s lies outside the record")
    return float(np.interp(when, time, values))


def held_levels(path):
    table = read_table(path)
    time = column(table, "time", path)
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    xp = column(table, "v(xp)", path)
    xn = column(table, "v(xn)", path)
    held = {}
    for vin, when in HELD:
        held[vin] = (sample(time, xp, when, path), sample(time, xn, when, path))
    return table, time, held


def comparator_offsets(table, time, path):
    ramp = column(table, "v(ramp)", path)
    strobe = column(table, "v(strobe)", path)
    threshold = 0.5 * float(np.max(strobe))
    if threshold <= 0.1:
        raise MeasureError(f"{path}: the strobe never rises")
    edges = STROBE_FIRST + PERIOD * np.arange(STROBES)
    inputs = np.array([sample(time, ramp, edge, path) for edge in edges])
    offsets = np.empty(TRANSITIONS)
    for j in range(1, TRANSITIONS + 1):
        q = column(table, f"v(q{j})", path)
        bits = np.array([sample(time, q, edge + LATCHED, path) > threshold for edge in edges])
        flips = np.flatnonzero(np.diff(bits.astype(int)))
        if bits[0] or not bits[-1] or flips.size != 1:
            raise MeasureError(
                f"comparator {j}: decisions {''.join('1' if bit else '0' for bit in bits)} do not "
                f"flip once within the ramp ({inputs[0] * 1e3:.1f} to {inputs[-1] * 1e3:.1f} mV)")
        last_low = flips[0]
        offsets[j - 1] = 0.5 * (inputs[last_low] + inputs[last_low + 1])
    return offsets


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise MeasureError("no run folder: SIGNOFF_DIR is not set")
    folder = Path(folder)
    check_log(folder / "run.log")

    tran_path = folder / "tran.dat"
    tran, time, held = held_levels(tran_path)
    span = (held[0.4][0] - held[0.4][1]) - (held[-0.4][0] - held[-0.4][1])
    if span <= 0:
        raise MeasureError(f"{tran_path}: held span {span:.4g} V is not positive")
    gain = span / FULLSCALE
    gain_half = ((held[0.2][0] - held[0.2][1]) - (held[-0.2][0] - held[-0.2][1])) / (FULLSCALE / 2)
    common_mode = 0.5 * (held[0.0][0] + held[0.0][1])
    offsets = comparator_offsets(tran, time, tran_path)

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
    lsb = ladder / 16
    outputs = np.array([column(sweep, f"d{j}", sweep_path) for j in range(1, TRANSITIONS + 1)])

    levels, gains = transition_levels(x, outputs, offsets)
    figures = summary(levels, lsb)

    for name in ("dnl_peak_lsb", "inl_peak_lsb", "inl_edge_lsb", "inl_first_lsb", "inl_last_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"transition_first_lsb = {levels[0] / lsb:.4f}")
    print(f"transition_last_lsb = {levels[-1] / lsb:.4f}")
    print(f"th_span_v = {span:.5f}")
    print(f"th_cm_v = {common_mode:.5f}")
    print(f"th_gain = {gain:.4f}")
    print(f"th_gain_half_scale = {gain_half:.4f}")
    print(f"lsb_array_mv = {lsb * 1e3:.3f}")
    print(f"preamp_gain = {gains[15]:.3f}")
    print(f"comparator_offset_peak_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
