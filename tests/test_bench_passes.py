import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import passes  # noqa: E402
from gruvane_measure import MeasureError  # noqa: E402


def running(tmp_path, script, name="held"):
    """A pass whose process is a short Python script standing in for ngspice, with the logs of a real pass."""
    out, err = open(tmp_path / f"{name}.log", "w"), open(tmp_path / f"{name}.notes.log", "w")
    process = subprocess.Popen([sys.executable, "-u", "-c", script], cwd=tmp_path, stdout=out, stderr=err)
    return passes.Pass(tmp_path, name, process, (out, err))


@pytest.fixture(autouse=True)
def quick_polls(monkeypatch):
    monkeypatch.setattr(passes, "EARLY_POLL", 0.05)


def test_value_read_while_the_pass_runs(tmp_path):
    run = running(tmp_path, "import time\nprint('vref_op_v = 0.07')\nprint('cm_out_v = 0.26275')\ntime.sleep(3)")
    assert passes.early(run, "cm_out_v") == 0.26275
    assert run.process.poll() is None
    assert "cm_out_v" in passes.finish(run)


def test_half_written_line_is_waited_for(tmp_path):
    script = "import sys, time\nsys.stdout.write('cm_out_v = 0.2')\nsys.stdout.flush()\ntime.sleep(1)\nprint('5')"
    run = running(tmp_path, script)
    assert passes.early(run, "cm_out_v") == 0.25
    passes.finish(run)


def test_pass_that_ends_without_the_value_fails(tmp_path):
    run = running(tmp_path, "print('vref_op_v = 0.07')")
    with pytest.raises(MeasureError, match="no value of cm_out_v"):
        passes.early(run, "cm_out_v")


def test_failed_pass_fails_before_its_value_is_asked_for(tmp_path):
    run = running(tmp_path, "import sys\nprint('cm_out_v = 0.26')\nsys.exit(1)")
    run.process.wait()
    with pytest.raises(MeasureError, match="exit code 1"):
        passes.early(run, "cm_out_v")


def test_stopped_pass_leaves_no_process(tmp_path):
    run = running(tmp_path, "import time\ntime.sleep(30)")
    passes.stop(run)
    assert run.process.returncode is not None
