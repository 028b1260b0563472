import numpy as np

from . import MeasureError, as_number, as_vector
from .convert import rising_edges


def _waveform(times, wave, name):
    times = as_vector(times, "times", minimum=2)
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times: not strictly increasing")
    wave = as_vector(wave, name)
    if wave.size != times.size:
        raise MeasureError(f"{name}: {wave.size} points for {times.size} times")
    return times, wave


def sample(times, wave, at, name="waveform"):
    times, wave = _waveform(times, wave, name)
    at = as_vector(at, f"{name} read times")
    if at.min() < times[0] or at.max() > times[-1]:
        raise MeasureError(f"{name}: read time outside the simulated time")
    return np.interp(at, times, wave)


def last_change(times, wave, start, stop, threshold, name="output"):
    """Time of the last crossing of threshold within (start, stop), or None where there is none."""
    times, wave = _waveform(times, wave, name)
    start = as_number(start, "start")
    stop = as_number(stop, "stop")
    if stop <= start:
        raise MeasureError(f"{name}: window ends before it starts")
    inside = np.flatnonzero((times > start) & (times < stop))
    if inside.size < 2:
        raise MeasureError(f"{name}: fewer than two points between {start:.4g} and {stop:.4g} s")
    side = wave[inside] >= threshold
    flips = np.flatnonzero(side[1:] != side[:-1])
    if flips.size == 0:
        return None
    before, after = inside[flips[-1]], inside[flips[-1] + 1]
    fraction = (threshold - wave[before]) / (wave[after] - wave[before])
    return float(times[before] + fraction * (times[after] - times[before]))


def settled_fraction(at_strobe, held, sweep_x, sweep_outputs):
    """Smallest ratio of an output at the strobe to its DC value for the same held input."""
    at_strobe = as_vector(at_strobe, "outputs at the strobe")
    held = as_number(held, "held input")
    sweep_x = as_vector(sweep_x, "sweep input", minimum=2)
    if np.any(np.diff(sweep_x) <= 0):
        raise MeasureError("sweep input: not strictly increasing")
    if not sweep_x[0] <= held <= sweep_x[-1]:
        raise MeasureError(f"held input {held:.4g} V outside the sweep")
    try:
        outputs = np.asarray(sweep_outputs, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"sweep outputs: not numbers ({error})") from None
    if outputs.shape != (at_strobe.size, sweep_x.size):
        raise MeasureError(f"sweep outputs: expected shape ({at_strobe.size}, {sweep_x.size}), got {outputs.shape}")
    settled = np.array([np.interp(held, sweep_x, row) for row in outputs])
    if np.any(np.abs(settled) < 1e-6):
        raise MeasureError("an output has no DC signal at the held input")
    return float(np.min(at_strobe / settled))


def held_movement(times, held, start, stop):
    """Largest departure of the held sample from its value at start, up to stop."""
    times, held = _waveform(times, held, "held sample")
    start = as_number(start, "start")
    stop = as_number(stop, "stop")
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"held sample: window {start:.4g} to {stop:.4g} s outside the simulated time")
    inside = (times > start) & (times < stop)
    values = np.concatenate([np.interp([start, stop], times, held), held[inside]])
    return float(np.max(np.abs(values - values[0])))


def strobe_edges(times, strobe, count, path):
    """The first count rising strobe edges and the half-height threshold; a fast corner may fit one more."""
    times, strobe = _waveform(times, strobe, "strobe")
    threshold = 0.5 * float(np.max(strobe))
    if threshold <= 0.25:
        raise MeasureError(f"{path}: the strobe never rises")
    edges = rising_edges(times, strobe, threshold)
    if edges.size < count:
        raise MeasureError(f"{path}: {edges.size} strobes, expected {count}")
    return edges[:count], threshold
