import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.convert import rising_edges  # noqa: E402
from gruvane_measure.hold import sample, settled_fraction  # noqa: E402
from gruvane_measure.linearity import summary, transition_levels  # noqa: E402
from gruvane_measure.wrdata import check_log, read_table  # noqa: E402

TRANSITIONS = 31
FULLSCALE = 0.8
READ_LEAD = 50e-12

# strobes as the deck drives them: +fs, -fs after +fs, +2.5 LSB after -fs, then the offset search
HELD_STROBES = 3
PLUS, MINUS, PROBE = 0, 1, 2
SEARCH_STROBES = 7
# decisions on either side of an offset may overlap by the comparator's noise and memory
OVERLAP_LIMIT = 0.5e-3
# a decision is read this long after its strobe, before the next strobe changes the sr latch
LATCHED = 3.4e-9
PROBED = ("d15", "d16", "d17")


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def comparator_offsets(table, times, strobes, threshold, path):
    """Offset of each comparator from its search: midway between the lowest input decided high and the highest
    input decided low."""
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


def main():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else None)
    if not folder:
        raise MeasureError("no run folder: SIGNOFF_DIR is not set")
    folder = Path(folder)
    check_log(folder / "run.log")

    tran_path = folder / "tran.dat"
    tran = read_table(tran_path)
    times = column(tran, "time", tran_path)
    strobe = column(tran, "v(strobe)", tran_path)
    threshold = 0.5 * float(np.max(strobe))
    if threshold <= 0.25:
        raise MeasureError(f"{tran_path}: the strobe never rises")
    strobes = rising_edges(times, strobe, threshold)
    if strobes.size != HELD_STROBES + SEARCH_STROBES:
        raise MeasureError(f"{tran_path}: {strobes.size} strobes, expected {HELD_STROBES + SEARCH_STROBES}")

    # held samples just before their strobes
    xp = sample(times, column(tran, "v(xp)", tran_path), strobes[:HELD_STROBES] - READ_LEAD, "xp")
    xn = sample(times, column(tran, "v(xn)", tran_path), strobes[:HELD_STROBES] - READ_LEAD, "xn")
    held = xp - xn
    span = held[PLUS] - held[MINUS]
    if span <= 0:
        raise MeasureError(f"{tran_path}: held span {span:.4g} V is not positive")
    common_mode = float((xp[PROBE] + xn[PROBE]) / 2)

    # gain at the strobe against the dc gain, around mid-scale
    probe_path = folder / "probe.dat"
    probe = read_table(probe_path)
    x_probe = column(probe, "v-sweep", probe_path)
    dc = [column(probe, name, probe_path) for name in PROBED]
    at_strobe = [sample(times, column(tran, name, tran_path), [strobes[PROBE]], name)[0] for name in PROBED]
    settled = settled_fraction(at_strobe, held[PROBE], x_probe, dc)

    offsets = comparator_offsets(tran, times, strobes[HELD_STROBES:], threshold, tran_path)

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

    levels, gains = transition_levels(x, outputs, offsets, settled)
    figures = summary(levels, lsb)

    for name in ("dnl_peak_lsb", "inl_peak_lsb", "inl_edge_lsb", "inl_first_lsb", "inl_last_lsb"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"transition_first_lsb = {levels[0] / lsb:.4f}")
    print(f"transition_last_lsb = {levels[-1] / lsb:.4f}")
    print(f"th_span_v = {span:.5f}")
    print(f"th_cm_v = {common_mode:.5f}")
    print(f"th_gain = {span / FULLSCALE:.4f}")
    print(f"lsb_array_mv = {lsb * 1e3:.3f}")
    print(f"preamp_gain = {gains[15]:.3f}")
    print(f"settled_fraction = {settled:.4f}")
    print(f"comparator_offset_peak_mv = {np.max(np.abs(offsets)) * 1e3:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"linearity_post: {error}", file=sys.stderr)
        sys.exit(1)
