import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "measure"))

from gruvane_measure import MeasureError  # noqa: E402
from gruvane_measure.hold import held_movement, last_change, sample, settled_fraction, strobe_edges  # noqa: E402
from gruvane_measure.wrdata import check_log, column, read_table  # noqa: E402

TRANSITIONS = 31
STROBES = 4
READ_LEAD = 50e-12
# strobes 0 and 2 hold +fs and -fs, strobes 1 and 3 hold -2.5 and +2.5 LSB after the opposite full scale
FULL_SCALE = (0, 2)
NEAR_MIDDLE = (1, 3)
OUTPUTS = ("d15", "d16", "d17")

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    check_log(folder / "run.log")

    tran_path = folder / "tran.dat"
    tran = read_table(tran_path)
    times = column(tran, "time", tran_path)
    held = column(tran, "v(xp)", tran_path) - column(tran, "v(xn)", tran_path)
    strobes, threshold = strobe_edges(times, column(tran, "v(strobe)", tran_path), STROBES, tran_path)
    held_at = sample(times, held, strobes - READ_LEAD, "held sample")
    span = held_at[0] - held_at[2]
    if span <= 0:
        raise MeasureError(f"{tran_path}: held span {span:.4g} V is not positive")
    lsb = span / 32

    sweep_path = folder / "sweep.dat"
    sweep = read_table(sweep_path)
    x = column(sweep, "v-sweep", sweep_path)
    dc = [column(sweep, name, sweep_path) for name in OUTPUTS]
    fractions = []
    for k in NEAR_MIDDLE:
        at_strobe = [sample(times, column(tran, name, tran_path), [strobes[k]], name)[0] for name in OUTPUTS]
        fractions.append(settled_fraction(at_strobe, held_at[k], x, dc))

    movements, latest = [], []
    for k in FULL_SCALE:
        stop = strobes[k + 1] if k + 1 < STROBES else times[-1]
        changes = [last_change(times, column(tran, f"v(q{j})", tran_path), strobes[k], stop, threshold, f"q{j}")
                   for j in range(1, TRANSITIONS + 1)]
        changes = [when for when in changes if when is not None]
        if not changes:
            raise MeasureError(f"no comparator changed its decision after strobe {k}")
        decided = max(changes)
        latest.append(decided - strobes[k])
        movements.append(held_movement(times, held, strobes[k], decided) / lsb)

    print(f"settled_fraction = {min(fractions):.4f}")
    print(f"settled_fraction_after_plus_fs = {fractions[0]:.4f}")
    print(f"settled_fraction_after_minus_fs = {fractions[1]:.4f}")
    print(f"held_movement_lsb = {max(movements):.4f}")
    print(f"latest_decision_ns = {max(latest) * 1e9:.4f}")
    print(f"held_lsb_mv = {lsb * 1e3:.3f}")

if __name__ == "__main__":
    try:
        main()
    except (MeasureError, IndexError) as error:
        print(f"hold_phase_post: {error}", file=sys.stderr)
        sys.exit(1)
