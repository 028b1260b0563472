import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.linearity import crossings, first_stage_edge, inl_dnl, summary, transition_levels

LSB = 0.021


def ideal_levels():
    return (np.arange(1, 32) - 16) * LSB


def test_crossings_of_lines():
    x = np.linspace(-0.4, 0.4, 801)
    centres = np.array([-0.1234, 0.0, 0.05678])
    gains = np.array([2.0, 1.8, -3.0])
    y = gains[:, None] * (x[None, :] - centres[:, None])
    points, slopes = crossings(x, y)
    assert points == pytest.approx(centres, abs=1e-12)
    assert slopes == pytest.approx(gains, rel=1e-9)


def test_crossing_between_samples_of_a_curve():
    x = np.linspace(-0.3, 0.3, 61)
    y = np.tanh((x - 0.0137) / 0.05)[None, :]
    points, slopes = crossings(x, y)
    assert points[0] == pytest.approx(0.0137, abs=2e-5)
    assert slopes[0] == pytest.approx(20.0, rel=0.01)


def test_crossing_on_a_sample():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    points, slopes = crossings(x, [[-2.0, 0.0, 2.0, 4.0]])
    assert points[0] == pytest.approx(1.0)
    assert slopes[0] == pytest.approx(2.0)


def test_no_crossing_fails():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="row 1: no crossing"):
        crossings(x, [x - 0.5, x + 1.0])


def test_two_sign_changes_fail():
    x = np.linspace(-1, 1, 21)
    with pytest.raises(MeasureError, match="2 sign changes"):
        crossings(x, [x ** 2 - 0.25])


def test_crossings_shape_and_order():
    x = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="shape"):
        crossings(x, x - 0.5)
    with pytest.raises(MeasureError, match="shape"):
        crossings(x, [x[:-1] - 0.5])
    with pytest.raises(MeasureError, match="strictly increasing"):
        crossings(x[::-1], [x - 0.5])
    with pytest.raises(MeasureError, match="not finite"):
        crossings(x, [np.where(x > 0.8, np.nan, x - 0.5)])


def test_levels_move_by_offset_over_gain():
    x = np.linspace(-0.4, 0.4, 401)
    centres = ideal_levels()
    gains = np.full(31, 2.0)
    outputs = gains[:, None] * (x[None, :] - centres[:, None])
    offsets = np.zeros(31)
    offsets[4] = 0.004
    offsets[20] = -0.002
    levels, found = transition_levels(x, outputs, offsets)
    assert found == pytest.approx(gains)
    assert levels[4] - centres[4] == pytest.approx(0.002, abs=1e-12)
    assert levels[20] - centres[20] == pytest.approx(-0.001, abs=1e-12)
    assert np.delete(levels - centres, [4, 20]) == pytest.approx(0, abs=1e-12)


def test_levels_need_one_offset_per_output():
    x = np.linspace(-1, 1, 21)
    with pytest.raises(MeasureError, match="2 values for 1 outputs"):
        transition_levels(x, [x], [0.0, 0.0])
    with pytest.raises(MeasureError, match="not finite"):
        transition_levels(x, [x], [np.inf])


def test_inl_and_dnl():
    levels = ideal_levels()
    levels[10] += 0.25 * LSB
    levels[11] -= 0.1 * LSB
    inl, dnl = inl_dnl(levels, LSB)
    assert inl.size == 31 and dnl.size == 30
    assert inl[10] == pytest.approx(0.25)
    assert inl[11] == pytest.approx(-0.1)
    assert dnl[9] == pytest.approx(0.25)
    assert dnl[10] == pytest.approx(-0.35)
    assert dnl[11] == pytest.approx(0.1)
    assert np.delete(inl, [10, 11]) == pytest.approx(0, abs=1e-12)


def test_inl_is_not_fitted():
    inl, dnl = inl_dnl(ideal_levels() * 1.02 + 0.1 * LSB, LSB)
    assert inl[0] == pytest.approx(-15 * 0.02 + 0.1)
    assert inl[30] == pytest.approx(15 * 0.02 + 0.1)
    assert dnl == pytest.approx(np.full(30, 0.02))


def test_levels_count_and_lsb():
    with pytest.raises(MeasureError, match="expected 31"):
        inl_dnl(ideal_levels()[:30], LSB)
    with pytest.raises(MeasureError, match="positive"):
        inl_dnl(ideal_levels(), -LSB)
    with pytest.raises(MeasureError, match="lsb: missing"):
        inl_dnl(ideal_levels(), None)


@pytest.mark.parametrize("first, last", [(0.28, -0.12), (0.12, -0.28)])
def test_summary_picks_the_worst_edge(first, last):
    levels = ideal_levels()
    levels[0] += first * LSB
    levels[30] += last * LSB
    levels[15] += 0.05 * LSB
    figures = summary(levels, LSB)
    assert figures["inl_edge_lsb"] == pytest.approx(0.28)
    assert figures["inl_first_lsb"] == pytest.approx(first)
    assert figures["inl_last_lsb"] == pytest.approx(last)
    assert figures["inl_peak_lsb"] == pytest.approx(0.28)
    assert figures["dnl_peak_lsb"] == pytest.approx(0.28)


@pytest.mark.parametrize("index, step", [(3, 0.4), (26, -0.45)])
def test_summary_peaks_anywhere(index, step):
    levels = ideal_levels()
    levels[index] += step * LSB
    levels[8] -= 0.2 * LSB
    figures = summary(levels, LSB)
    assert figures["inl_peak_lsb"] == pytest.approx(abs(step))
    assert figures["dnl_peak_lsb"] == pytest.approx(abs(step))
    assert figures["inl_edge_lsb"] == pytest.approx(0, abs=1e-12)


def first_stage_ideal():
    return (2 * np.arange(1, 17) - 17) * LSB


@pytest.mark.parametrize("first, last", [(0.46, -0.07), (0.07, -0.46)])
def test_first_stage_edge_picks_the_worst_end(first, last):
    points = first_stage_ideal()
    points[0] += first * LSB
    points[15] += last * LSB
    points[7] += 0.6 * LSB
    figures = first_stage_edge(points, LSB)
    assert figures["first_stage_edge_lsb"] == pytest.approx(0.46)
    assert figures["first_stage_inl_first_lsb"] == pytest.approx(first)
    assert figures["first_stage_inl_last_lsb"] == pytest.approx(last)


def test_first_stage_crossings_sit_on_odd_transitions():
    # read on the first 16 transitions instead of the odd ones, the top end sits 15 LSB off
    assert first_stage_edge(first_stage_ideal(), LSB)["first_stage_edge_lsb"] == pytest.approx(0, abs=1e-12)
    assert first_stage_edge(ideal_levels()[::2], LSB)["first_stage_edge_lsb"] == pytest.approx(0, abs=1e-12)
    assert first_stage_edge(ideal_levels()[:16], LSB)["first_stage_edge_lsb"] == pytest.approx(15)
    assert first_stage_edge(first_stage_ideal() / 2, LSB)["first_stage_edge_lsb"] == pytest.approx(7.5)


def test_first_stage_edge_needs_16_crossings():
    with pytest.raises(MeasureError, match="expected 16"):
        first_stage_edge(first_stage_ideal()[:15], LSB)
    with pytest.raises(MeasureError, match="not finite"):
        first_stage_edge(np.where(np.arange(16) == 3, np.nan, first_stage_ideal()), LSB)
    with pytest.raises(MeasureError, match="positive"):
        first_stage_edge(first_stage_ideal(), 0.0)
