import math
from pathlib import Path

import pytest

from gruvane_measure import MeasureError
from gruvane_measure.wrdata import check_log, read_table

FIXTURES = Path(__file__).resolve().parent / "fixtures" / "measure"


def test_rc_step_table():
    table = read_table(FIXTURES / "rc_step.txt")
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert all(column.size == 67 for column in table.values())
    assert table["time"][-1] == pytest.approx(4e-9)
    assert table["v(in)"][-1] == 1.0

    # 0.1 ns ramp into 1 kohm and 1 pF, read 2.9 ns after the ramp ends
    tau, ramp = 1e-9, 0.1e-9
    expected = 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-(4e-9 - 1e-9) / tau)
    assert table["v(out)"][-1] == pytest.approx(expected, abs=1e-3)


def _write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_missing_table(tmp_path):
    with pytest.raises(MeasureError, match="wrdata file"):
        read_table(tmp_path / "absent.txt")


def test_names_without_rows(tmp_path):
    with pytest.raises(MeasureError, match="no rows"):
        read_table(_write(tmp_path, " time v(xp)\n"))


def test_empty_table(tmp_path):
    with pytest.raises(MeasureError, match="empty"):
        read_table(_write(tmp_path, "\n"))


def test_garbled_number(tmp_path):
    text = " time v(xp)\n 0.0 1.0\n 1e-9 1.0x3\n"
    with pytest.raises(MeasureError, match="line 3: not a number"):
        read_table(_write(tmp_path, text))


def test_short_row(tmp_path):
    text = " time v(xp) v(xn)\n 0.0 1.0 0.5\n 1e-9 1.0\n"
    with pytest.raises(MeasureError, match="line 3: 2 values for 3 columns"):
        read_table(_write(tmp_path, text))


def test_long_row(tmp_path):
    text = " time v(xp)\n 0.0 1.0\n 1e-9 1.0 2.0\n"
    with pytest.raises(MeasureError, match="3 values for 2 columns"):
        read_table(_write(tmp_path, text))


def test_repeated_name(tmp_path):
    text = " time v(xp) v(xp)\n 0.0 1.0 2.0\n"
    with pytest.raises(MeasureError, match="repeated column v\\(xp\\)"):
        read_table(_write(tmp_path, text))


def test_not_finite(tmp_path):
    text = " time v(xp)\n 0.0 nan\n"
    with pytest.raises(MeasureError, match="not finite"):
        read_table(_write(tmp_path, text))


def test_clean_log_passes():
    check_log(FIXTURES / "rc_step.log")


def test_transient_op_fallback_fails():
    with pytest.raises(MeasureError, match="transient one"):
        check_log(FIXTURES / "op_fallback.log")


def test_fallback_wording(tmp_path):
    clean = (FIXTURES / "rc_step.log").read_text()
    for line in ["Note: Transient op started", "starting transient operating point"]:
        path = tmp_path / "run.log"
        path.write_text(clean + line + "\n")
        with pytest.raises(MeasureError):
            check_log(path)


def test_both_steppings_failed(tmp_path):
    # the fallback log with its transient op lines taken out
    lines = (FIXTURES / "op_fallback.log").read_text().splitlines()
    kept = [line for line in lines if "Transient op" not in line]
    path = tmp_path / "run.log"
    path.write_text("\n".join(kept))
    with pytest.raises(MeasureError, match="stepping both failed"):
        check_log(path)


def test_source_stepping_before_gmin_passes(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Warning: source stepping failed\nWarning: Dynamic gmin stepping failed\n")
    check_log(path)


def test_missing_log(tmp_path):
    with pytest.raises(MeasureError, match="ngspice log"):
        check_log(tmp_path / "absent.log")


def test_empty_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        check_log(path)
