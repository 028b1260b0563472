import numpy as np
import pytest

from gruvane_measure import MeasureError
from gruvane_measure.convert import (code_check, convert_figures, held_gain_offset, read_codes, reference_codes,
                                     rising_edges, sampling_delay)
from gruvane_measure.spectrum import dbfs_amplitude_lsb, ideal_codes, ideal_sfdr_dbc

PERIOD = 4e-9
PIN_LSB = 0.025
GAIN = 0.85
OFFSET = 0.004
SETTLE = 8
RECORD = 32
LATENCY = 2
HIGH = 1.2
STEP = 10e-12


class Run:
    """Waveforms of a converter whose samples lag the clock edge by a fixed delay."""

    def __init__(self, vin_at, lag, gain=GAIN, offset=OFFSET, lsb=GAIN * PIN_LSB, swap=None):
        self.vin_at = vin_at
        self.edges = PERIOD * (1 + np.arange(SETTLE + RECORD + LATENCY + 2))
        self.times = np.arange(0, self.edges[-1] + PERIOD, STEP)
        self.sample_codes = ideal_codes(gain * vin_at(self.edges + lag) + offset, lsb)
        if swap:
            low, high = swap
            codes = self.sample_codes.copy()
            codes[self.sample_codes == low] = high
            codes[self.sample_codes == high] = low
            self.sample_codes = codes

        # each code leaves the encoder 0.2 ns after the edge that ends its latency
        shown = np.searchsorted(self.edges[LATENCY:] + 0.2e-9, self.times, side="right") - 1
        codes = np.where(shown >= 0, self.sample_codes[np.clip(shown, 0, None)], 0)
        self.bits = np.array([(codes >> bit & 1) * HIGH for bit in range(5)])

    def figures(self, delay, cycles=3, **changes):
        arguments = dict(times=self.times, code_bits=self.bits, vin_at=self.vin_at, edges=self.edges,
                         delay=delay, gain=GAIN, offset=OFFSET, lsb=GAIN * PIN_LSB, cycles=cycles,
                         settle_cycles=SETTLE, record=RECORD, latency=LATENCY, low=0.0, high=HIGH)
        arguments.update(changes)
        return convert_figures(**arguments)


def sine_at(frequency, amplitude, phase, start):
    return lambda t: amplitude * np.sin(2 * np.pi * frequency * (np.asarray(t) - start) + phase)


FREQUENCY = 3 / (RECORD * PERIOD)
AMPLITUDE = dbfs_amplitude_lsb(-0.5) * PIN_LSB
RECORD_START = PERIOD * (1 + SETTLE)


@pytest.fixture(scope="module")
def delayed():
    return Run(sine_at(FREQUENCY, AMPLITUDE, 0.3, RECORD_START), lag=0.5e-9)


def test_stimulus():
    assert FREQUENCY == pytest.approx(23.4375e6)
    assert AMPLITUDE == pytest.approx(0.3776, abs=1e-4)


def test_delay_applied_to_the_reference(delayed):
    figures = delayed.figures(delay=0.5e-9)
    assert figures["code_error_lsb"] == 0
    assert figures["exact"]
    assert list(figures["codes"]) == list(delayed.sample_codes[SETTLE:SETTLE + RECORD])
    assert figures["sfdr_dbc"] == pytest.approx(figures["reference_sfdr_dbc"])

    # the held record is the stimulus advanced by the delay, less the offset's effect
    phase = 0.3 + 2 * np.pi * FREQUENCY * 0.5e-9
    no_offset = Run(sine_at(FREQUENCY, AMPLITUDE, 0.3, RECORD_START), lag=0.5e-9, offset=0.0)
    sfdr = no_offset.figures(delay=0.5e-9, offset=0.0)["sfdr_dbc"]
    assert sfdr == pytest.approx(ideal_sfdr_dbc(RECORD, 3, dbfs_amplitude_lsb(-0.5), phase), abs=1e-9)


@pytest.mark.parametrize("phase, error", [(0.3, 1), (0.4, 2)])
def test_reference_at_the_edge_is_off(phase, error):
    # 0.5 ns moves the steepest part of the tone by 1.1 LSB, which costs one
    # or two codes depending on where the samples fall against the transitions
    run = Run(sine_at(FREQUENCY, AMPLITUDE, phase, RECORD_START), lag=0.5e-9)
    assert run.figures(delay=0.5e-9)["code_error_lsb"] == 0
    figures = run.figures(delay=0.0)
    assert figures["code_error_lsb"] == error
    assert figures["mismatches"] >= 2
    assert not figures["exact"]


def test_missing_delay_fails(delayed):
    with pytest.raises(MeasureError, match="sampling delay: missing"):
        delayed.figures(delay=None)
    for far in (-2.5e-9, 2.5e-9):
        with pytest.raises(MeasureError, match="outside half a clock period"):
            delayed.figures(delay=far)


@pytest.mark.parametrize("change", [
    dict(gain=-GAIN),
    dict(lsb=2 * GAIN * PIN_LSB),
    dict(lsb=0.5 * GAIN * PIN_LSB),
    dict(latency=LATENCY - 1),
    dict(latency=LATENCY + 1),
])
def test_wrong_reference_is_seen(delayed, change):
    assert delayed.figures(delay=0.5e-9, **change)["code_error_lsb"] >= 2


def test_falling_edges_are_seen(delayed):
    falling = delayed.edges + PERIOD / 2
    with pytest.raises(MeasureError):
        delayed.figures(delay=0.5e-9, edges=falling[-3:])
    assert delayed.figures(delay=0.5e-9, edges=falling)["code_error_lsb"] >= 2


def test_ramp_with_two_codes_swapped():
    # one sample at each code centre, settle samples at the bottom code
    centres = (np.arange(RECORD) - 15.5) * PIN_LSB
    ramp = np.concatenate([np.full(SETTLE, centres[0]), centres, np.full(LATENCY + 2, centres[-1])])

    def ramp_at(t):
        return ramp[np.clip(np.rint((np.asarray(t) - PERIOD) / PERIOD).astype(int), 0, ramp.size - 1)]

    clean = Run(ramp_at, lag=0.5e-9, gain=GAIN, offset=0.0)
    figures = clean.figures(delay=0.5e-9, offset=0.0, cycles=None)
    assert list(figures["reference_codes"]) == list(range(32))
    assert figures["exact"] and figures["code_error_lsb"] == 0
    assert "sfdr_dbc" not in figures

    swapped = Run(ramp_at, lag=0.5e-9, gain=GAIN, offset=0.0, swap=(12, 13))
    figures = swapped.figures(delay=0.5e-9, offset=0.0, cycles=None)
    assert figures["code_error_lsb"] >= 1
    assert figures["mismatches"] == 2
    assert not figures["exact"]


def test_code_check():
    assert code_check([1, 2, 3], [1, 2, 3]) == {"code_error_lsb": 0, "mismatches": 0, "exact": True}
    assert code_check([1, 3, 2], [1, 2, 3]) == {"code_error_lsb": 1, "mismatches": 2, "exact": False}
    with pytest.raises(MeasureError):
        code_check([1, 2], [1, 2, 3])


def test_read_codes_levels():
    times = np.array([0.0, 1.0, 2.0])
    bits = np.array([[0.0, 1.2, 1.2], [1.2, 1.2, 0.0], [0.0, 0.0, 0.0], [0.0, 0.0, 1.2], [1.2, 1.2, 1.2]])
    assert list(read_codes(times, bits, [0.0, 1.0, 2.0], 0.0, 1.2)) == [18, 19, 25]
    undefined = bits.copy()
    undefined[2, 1] = 0.6
    with pytest.raises(MeasureError, match="code bit 2: undefined level"):
        read_codes(times, undefined, [1.0], 0.0, 1.2)
    with pytest.raises(MeasureError, match="shape"):
        read_codes(times, bits[:4], [1.0], 0.0, 1.2)
    with pytest.raises(MeasureError, match="outside the simulated time"):
        read_codes(times, bits, [2.5], 0.0, 1.2)


def test_rising_edges():
    steps = np.arange(401)
    times = steps * 0.05e-9
    clock = np.where(steps % 80 < 40, 0.0, 1.2)
    edges = rising_edges(times, clock, 0.6)
    assert edges[:3] == pytest.approx([1.975e-9, 5.975e-9, 9.975e-9], abs=1e-15)
    with pytest.raises(MeasureError, match="no rising edge"):
        rising_edges(times, np.zeros_like(times), 0.6)


def test_reference_codes_input():
    with pytest.raises(MeasureError, match="vin_at"):
        reference_codes(np.zeros(3), [0.0, 1.0], GAIN, 0.0, 0.02)
    with pytest.raises(MeasureError, match="gain: missing"):
        reference_codes(lambda t: t, [0.0, 1.0], None, 0.0, 0.02)
    with pytest.raises(MeasureError, match="not finite"):
        reference_codes(lambda t: np.full(2, np.nan), [0.0, 1.0], GAIN, 0.0, 0.02)


def test_held_gain_offset():
    vin = np.array([-0.3, -0.1, 0.1, 0.3])
    gain, offset = held_gain_offset(vin, 0.85 * vin - 0.006)
    assert gain == pytest.approx(0.85)
    assert offset == pytest.approx(-0.006)
    with pytest.raises(MeasureError, match="4 input levels against 3"):
        held_gain_offset(vin, vin[:3])
    with pytest.raises(MeasureError, match="all equal"):
        held_gain_offset(np.zeros(3), np.zeros(3))


def test_sampling_delay_of_a_ramp():
    # 0.1 V/ns through the T/H, held 0.5 ns after the edge
    slope, edge, gain, offset = 0.1e9, 2e-9, 0.85, 0.003
    vin_at_edge = slope * edge - 0.2
    held = gain * (slope * (edge + 0.5e-9) - 0.2) + offset
    assert sampling_delay(slope, vin_at_edge, held, gain, offset) == pytest.approx(0.5e-9, rel=1e-9)
    assert sampling_delay(-slope, -vin_at_edge, -held + 2 * offset, gain, offset) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError, match="held level: missing"):
        sampling_delay(slope, vin_at_edge, None, gain, offset)
