import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.hold import held_movement, last_change, sample, settled_fraction, strobe_edges
from gruvane_measure.wrdata import column
from gruvane_measure.linearity import transition_levels

TIMES = np.linspace(0, 4e-9, 401)


def test_sample_between_points():
    wave = 2 * TIMES
    assert sample(TIMES, wave, [1.005e-9, 3e-9]) == pytest.approx([2.01e-9, 6e-9])


def test_sample_outside_or_garbled_fails():
    with pytest.raises(MeasureError, match="outside"):
        sample(TIMES, TIMES, [5e-9])
    with pytest.raises(MeasureError, match="points"):
        sample(TIMES, TIMES[:-1], [1e-9])
    with pytest.raises(MeasureError, match="not finite"):
        sample(TIMES, np.where(TIMES > 2e-9, np.nan, 0.0), [1e-9])


def test_last_change_finds_the_latest_edge():
    wave = np.where((TIMES > 1e-9) & (TIMES < 2.5e-9), 1.2, 0.0)
    assert last_change(TIMES, wave, 0.5e-9, 3.5e-9, 0.6) == pytest.approx(2.5e-9, abs=1e-11)
    assert last_change(TIMES, wave, 0.5e-9, 2e-9, 0.6) == pytest.approx(1e-9, abs=1e-11)
    assert last_change(TIMES, wave, 3e-9, 3.9e-9, 0.6) is None
    with pytest.raises(MeasureError, match="ends before"):
        last_change(TIMES, wave, 2e-9, 1e-9, 0.6)


def test_settled_fraction_of_a_known_settling():
    x = np.linspace(-0.1, 0.1, 201)
    dc = np.array([1.6 * x, 1.6 * (x + 0.02), 1.6 * (x - 0.02)])
    held = 0.05
    at_strobe = np.array([0.9, 0.8, 0.95]) * np.array([1.6 * held, 1.6 * (held + 0.02), 1.6 * (held - 0.02)])
    assert settled_fraction(at_strobe, held, x, dc) == pytest.approx(0.8)
    assert settled_fraction(at_strobe[::-1], held, x, dc[::-1]) == pytest.approx(0.8)


def test_settled_fraction_rejects_bad_inputs():
    x = np.linspace(-0.1, 0.1, 201)
    dc = np.array([1.6 * x])
    with pytest.raises(MeasureError, match="outside the sweep"):
        settled_fraction([0.1], 0.2, x, dc)
    with pytest.raises(MeasureError, match="no DC signal"):
        settled_fraction([0.1], 0.0, x, dc)
    with pytest.raises(MeasureError, match="shape"):
        settled_fraction([0.1, 0.2], 0.05, x, dc)


def test_held_movement_takes_the_largest_departure_either_way():
    held = 0.3 - 0.02 * np.exp(-((TIMES - 2e-9) / 0.2e-9) ** 2)
    assert held_movement(TIMES, held, 1e-9, 3e-9) == pytest.approx(0.02, rel=1e-3)
    assert held_movement(TIMES, -held, 1e-9, 3e-9) == pytest.approx(0.02, rel=1e-3)
    assert held_movement(TIMES, held, 3e-9, 3.5e-9) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(MeasureError, match="outside"):
        held_movement(TIMES, held, 1e-9, 5e-9)


def test_offsets_referred_through_the_settled_gain():
    x = np.linspace(-0.2, 0.2, 401)
    centres = np.array([-0.05, 0.0, 0.05])
    outputs = 2.0 * (x[None, :] - centres[:, None])
    offsets = np.array([0.004, -0.002, 0.0])
    levels, gains = transition_levels(x, outputs, offsets, settled=0.5)
    assert levels == pytest.approx(centres + offsets / (2.0 * 0.5), abs=1e-9)
    assert transition_levels(x, outputs, offsets)[0] == pytest.approx(centres + offsets / 2.0, abs=1e-9)
    with pytest.raises(MeasureError, match="positive"):
        transition_levels(x, outputs, offsets, settled=0.0)
    with pytest.raises(MeasureError, match="above the DC output"):
        transition_levels(x, outputs, offsets, settled=2.0)


def test_strobe_edges_takes_the_first_count():
    strobe = np.where((TIMES % 1e-9) > 0.5e-9, 1.2, 0.0)
    edges, threshold = strobe_edges(TIMES, strobe, 2, "run")
    assert threshold == pytest.approx(0.6)
    assert edges == pytest.approx([0.505e-9, 1.505e-9], abs=1e-11)
    with pytest.raises(MeasureError, match="4 strobes, expected 5"):
        strobe_edges(TIMES, strobe, 5, "run")
    with pytest.raises(MeasureError, match="never rises"):
        strobe_edges(TIMES, np.zeros(TIMES.size), 1, "run")


def test_column_names_a_missing_column():
    table = {"time": TIMES}
    assert column(table, "time", "run.dat") is TIMES
    with pytest.raises(MeasureError, match="run.dat: no column v"):
        column(table, "v", "run.dat")
