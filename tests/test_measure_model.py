import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.model import (FIRST, SECOND, bandwidth, erbw, fit_interface, fit_network, fit_tanh, held_fit,
                                   held_level, inl_difference, integrated_noise, ladder_end, network_voltages,
                                   output_load, ramp_transitions, regeneration)


def test_tanh_fit_recovers_its_curve():
    x = np.linspace(-0.4, 0.4, 401)
    y = 17e-6 * np.tanh((x - 0.0123) / 0.11)
    fit = fit_tanh(x, y)
    assert fit["amplitude"] == pytest.approx(17e-6, rel=1e-6)
    assert fit["width"] == pytest.approx(0.11, rel=1e-6)
    assert fit["centre"] == pytest.approx(0.0123, abs=1e-8)


def test_tanh_fit_through_a_sample_on_its_crossing():
    x = np.linspace(-0.4, 0.4, 401)
    y = 106e-6 * np.tanh(x / 0.16)
    assert y[200] == 0
    fit = fit_tanh(x, y)
    assert fit["width"] == pytest.approx(0.16, rel=1e-6)
    assert fit["crossing"] == pytest.approx(0, abs=1e-9)


def test_tanh_fit_needs_one_crossing():
    x = np.linspace(-0.4, 0.4, 41)
    with pytest.raises(MeasureError):
        fit_tanh(x, np.cos(20 * x))


def test_interface_fit_recovers_shift():
    x = np.linspace(-0.4, 0.4, 401)
    top = 12e-6 * np.tanh((x - 0.31) / 0.14) - 6e-6
    bottom = 12e-6 * np.tanh((x + 0.31) / 0.14) + 6e-6
    fit = fit_interface(x, top, bottom, 0.31, -0.31)
    assert fit["amplitude"] == pytest.approx(12e-6, rel=1e-5)
    assert fit["width"] == pytest.approx(0.14, rel=1e-5)
    assert fit["shift"] == pytest.approx(6e-6, rel=1e-5)


def test_output_load_of_an_amplifier_that_is_on():
    x = np.linspace(-0.4, 0.4, 401)
    held = 20e-6 * np.tanh(x / 0.22)
    # outputs 0.1 V apart draw 0.1 V over 13.4 kohm more from the Norton current
    fit = output_load(held, held - 0.1 / 13.4e3, 0.1)
    assert fit["load"] == pytest.approx(13.4e3, rel=1e-9)
    assert fit["spread"] == pytest.approx(0, abs=1e-9)


def test_output_load_rejects_a_current_that_rises_or_a_short_sweep():
    held = np.linspace(-20e-6, 20e-6, 11)
    with pytest.raises(MeasureError):
        output_load(held, held + 1e-6, 0.1)
    with pytest.raises(MeasureError):
        output_load(held, held[:10] - 1e-6, 0.1)


def injected(stage, truth, nodes, amperes=10e-6):
    injections = [(node, amperes) for node in nodes]
    measured = []
    for node in nodes:
        currents = np.zeros(stage.size)
        currents[node] = amperes
        measured.append(network_voltages(stage, truth, currents))
    return injections, measured


@pytest.mark.parametrize("stage, truth, nodes, start", [
    (FIRST, (17.1e3, 25.8e3, 8.6e3), (1, 8, 17), (17e3, 26e3, 8.7e3)),
    (SECOND, (5.0e3, 7.45e3, 2.52e3), (1, 16, 31), (5e3, 7.5e3, 2.5e3)),
])
def test_network_fit_recovers_resistances(stage, truth, nodes, start):
    fit = fit_network(stage, *injected(stage, truth, nodes), start)
    assert [fit[name] for name in stage.resistors] == pytest.approx(truth, rel=1e-6)


def test_network_fit_from_a_distant_start():
    truth = (19.2e3, 28.8e3, 9.6e3)
    fit = fit_network(FIRST, *injected(FIRST, truth, (1, 8, 17)), (12e3, 20e3, 5e3))
    assert (fit["r_load"], fit["r_avg"], fit["r_term"]) == pytest.approx(truth, rel=1e-6)


def test_first_stage_termination_joins_the_interface_nodes():
    # averaging left open: preamplifier 16 and the top interface form a pair of loads joined by r_term
    r_load, r_term = 17e3, 8.7e3
    currents = np.zeros(18)
    currents[16] = 1e-6
    volts = network_voltages(FIRST, (r_load, 1e12, r_term), currents)
    assert volts[16] == pytest.approx(1e-6 * r_load * (r_load + r_term) / (2 * r_load + r_term), rel=1e-6)
    assert volts[17] == pytest.approx(1e-6 * r_load ** 2 / (2 * r_load + r_term), rel=1e-6)
    assert abs(volts[15]) < 1e-9 and abs(volts[0]) < 1e-9


def test_second_stage_loads_only_its_amplifier_nodes():
    # with 0.01 ohm links every node sits at one voltage, set by the 18 loads of the 16 amplifiers and two edges
    currents = np.zeros(33)
    currents[16] = 1e-6
    volts = network_voltages(SECOND, (5e3, 0.01, 0.01), currents)
    assert volts == pytest.approx(np.full(33, 1e-6 * 5e3 / 18), rel=1e-3)

    # interpolation left open: amplifier 16 and the top edge joined by the termination
    currents[:] = 0
    currents[32] = 1e-6
    volts = network_voltages(SECOND, (5e3, 1e12, 2.5e3), currents)
    assert volts[32] == pytest.approx(1e-6 * 5e3 * 7.5e3 / 12.5e3, rel=1e-6)
    assert volts[31] == pytest.approx(1e-6 * 5e3 * 5e3 / 12.5e3, rel=1e-6)
    assert abs(volts[29]) < 1e-9 and abs(volts[1]) < 1e-9


def test_network_fit_rejects_a_wrong_shape():
    injections, measured = injected(SECOND, (5e3, 7.5e3, 2.5e3), (1, 31))
    with pytest.raises(MeasureError):
        fit_network(SECOND, injections, np.array(measured)[:, 1:], (5e3, 7.5e3, 2.5e3))
    with pytest.raises(MeasureError):
        fit_network(FIRST, injections, measured, (17e3, 26e3, 8.7e3))


def test_network_fit_rejects_a_missing_injection():
    injections, measured = injected(FIRST, (17e3, 26e3, 8.7e3), (1, 8))
    measured[1] = np.full(18, 1.5e-7)
    with pytest.raises(MeasureError):
        fit_network(FIRST, injections, measured, (17e3, 26e3, 8.7e3))


def test_network_fit_rejects_another_network():
    # every node loaded, which the second stage's network cannot reproduce
    injections = [(1, 10e-6), (16, 10e-6), (31, 10e-6)]
    g = np.diag(np.full(33, 1 / 5e3)) + np.diag(np.full(33, 2 / 7.5e3))
    g -= np.diag(np.full(32, 1 / 7.5e3), 1) + np.diag(np.full(32, 1 / 7.5e3), -1)
    measured = []
    for node, amperes in injections:
        currents = np.zeros(33)
        currents[node] = amperes
        measured.append(np.linalg.solve(g, currents))
    with pytest.raises(MeasureError):
        fit_network(SECOND, injections, measured, (5e3, 7.5e3, 2.5e3))


def test_held_fit_recovers_cubic():
    vin = np.array([0.4, -0.4, -0.4, 0.4, 0.2, -0.2, 0.0])
    fit = held_fit(vin, held_level(vin, 0.84, -0.06, 1e-3))
    assert fit["gain"] == pytest.approx(0.84)
    assert fit["cubic"] == pytest.approx(-0.06)
    assert fit["offset"] == pytest.approx(1e-3)


def test_ladder_end_of_half_segments():
    top, bottom = 0.5, 0.16
    taps = bottom + (0.5 + np.arange(16)) * (top - bottom) / 16
    fit = ladder_end(taps, top, bottom)
    assert fit["end"] == pytest.approx(0.5)
    assert fit["residual"] < 1e-12


def test_bandwidth_of_one_pole():
    frequency = np.logspace(6, 11, 501)
    response = 0.85 / np.abs(1 + 1j * frequency / 1.2e9)
    assert bandwidth(frequency, response) == pytest.approx(1.2e9, rel=1e-3)


def test_white_noise_to_a_stop():
    frequency = np.linspace(1e3, 1e9, 1001)
    density = np.full(frequency.size, 10e-9)
    assert integrated_noise(frequency, density, 1e8) == pytest.approx(10e-9 * np.sqrt(1e8 - 1e3), rel=1e-9)
    with pytest.raises(MeasureError):
        integrated_noise(frequency, density, 2e9)


def test_noise_stop_between_points():
    frequency = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    density = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    # the density at the stop is interpolated, 2 at 1.5 Hz
    assert integrated_noise(frequency, density, 1.5) == pytest.approx(1.5)


def test_regeneration_window():
    tau = 25e-12
    large_time, small_time = 300e-12, 300e-12 + tau * np.log(10)
    fit = regeneration(1e-4, small_time, 1e-3, large_time, 1e-9)
    assert fit["tau"] == pytest.approx(tau)
    assert fit["window"] == pytest.approx(1e-4 * np.exp(-(1e-9 - small_time) / tau))
    with pytest.raises(MeasureError):
        regeneration(1e-4, large_time, 1e-3, small_time, 1e-9)


def test_ramp_transitions_of_an_ideal_quantizer():
    vin = np.linspace(-0.45, 0.45, 9001)
    lsb = 0.025
    codes = np.clip(np.floor(vin / lsb) + 16, 0, 31)
    levels = ramp_transitions(vin, codes)
    assert levels == pytest.approx((np.arange(1, 32) - 16) * lsb, abs=1e-4)


def test_ramp_must_span_every_code():
    vin = np.linspace(-0.2, 0.2, 101)
    with pytest.raises(MeasureError):
        ramp_transitions(vin, np.clip(np.floor(vin / 0.025) + 16, 0, 31))


def test_inl_difference_is_pointwise():
    model = np.zeros(31)
    transistors = np.zeros(31)
    model[0], transistors[30] = 0.1, -0.1
    # both peaks are 0.1, but the curves differ by 0.1 at two transitions
    assert inl_difference(model, transistors) == pytest.approx(0.1)
    with pytest.raises(MeasureError):
        inl_difference(model, transistors[:30])


def test_erbw_interpolates_and_fails_without_a_fall():
    frequency = np.array([40e6, 290e6, 540e6, 790e6])
    assert erbw(frequency, [30.0, 29.5, 28.0, 26.0], 30.0) == pytest.approx(
        np.exp(np.log(540e6) + 0.5 * np.log(790e6 / 540e6)))
    with pytest.raises(MeasureError):
        erbw(frequency, [30.0, 29.5, 29.0, 28.0], 30.0)
