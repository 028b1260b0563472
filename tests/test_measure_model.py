import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.model import (bandwidth, erbw, fit_interface, fit_network, fit_tanh, held_fit, held_level,
                                   inl_difference, integrated_noise, ladder_end, network_voltages, ramp_transitions,
                                   regeneration)


def test_tanh_fit_recovers_its_curve():
    x = np.linspace(-0.4, 0.4, 401)
    y = 17e-6 * np.tanh((x - 0.0123) / 0.11)
    fit = fit_tanh(x, y)
    assert fit["amplitude"] == pytest.approx(17e-6, rel=1e-6)
    assert fit["width"] == pytest.approx(0.11, rel=1e-6)
    assert fit["centre"] == pytest.approx(0.0123, abs=1e-8)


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


def test_network_fit_recovers_resistances():
    truth = (17.3e3, 12.9e3, 8.8e3)
    injections = [(1, 10e-6), (16, 10e-6), (31, 10e-6)]
    measured = []
    for node, amperes in injections:
        currents = np.zeros(33)
        currents[node] = amperes
        measured.append(network_voltages(*truth, currents)[1:32])
    fit = fit_network(injections, measured)
    assert (fit["r_load"], fit["r_interp"], fit["r_term"]) == pytest.approx(truth, rel=1e-6)


def test_network_of_one_preamplifier_alone():
    # with no interpolation the load takes the whole current
    currents = np.zeros(33)
    currents[15] = 1e-6
    volts = network_voltages(17e3, 1e12, 1e12, currents)
    assert volts[15] == pytest.approx(17e-3, rel=1e-6)


def test_network_fit_rejects_a_wrong_shape():
    with pytest.raises(MeasureError):
        fit_network([(1, 1e-6), (31, 1e-6)], np.zeros((2, 30)))


def test_network_fit_rejects_a_missing_injection():
    currents = np.zeros(33)
    currents[1] = 10e-6
    first = network_voltages(17e3, 13e3, 8.7e3, currents)[1:32]
    with pytest.raises(MeasureError):
        fit_network([(1, 10e-6), (16, 10e-6)], [first, np.full(31, 1.5e-7)])


def test_network_fit_rejects_another_network():
    # every node loaded, which the model's network cannot reproduce
    injections = [(1, 10e-6), (16, 10e-6), (31, 10e-6)]
    measured = []
    for node, amperes in injections:
        g = np.diag(np.full(31, 1 / 17e3)) + np.diag(np.full(31, 2 / 13e3))
        g -= np.diag(np.full(30, 1 / 13e3), 1) + np.diag(np.full(30, 1 / 13e3), -1)
        currents = np.zeros(31)
        currents[node - 1] = amperes
        measured.append(np.linalg.solve(g, currents))
    with pytest.raises(MeasureError):
        fit_network(injections, measured)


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
