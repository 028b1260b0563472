import numpy as np

from . import MeasureError, as_number, as_vector
from .spectrum import code_error, ideal_codes, sfdr_dbc, sndr_db

BITS = 5


def rising_edges(times, v, threshold):
    times = as_vector(times, "times", minimum=2)
    v = as_vector(v, "clock")
    if v.size != times.size:
        raise MeasureError(f"clock: {v.size} points for {times.size} times")
    threshold = as_number(threshold, "threshold")
    above = v >= threshold
    starts = np.flatnonzero(~above[:-1] & above[1:])
    if starts.size == 0:
        raise MeasureError("clock: no rising edge")
    fraction = (threshold - v[starts]) / (v[starts + 1] - v[starts])
    return times[starts] + fraction * (times[starts + 1] - times[starts])


def read_codes(times, bits, at, low=0.0, high=1.0):
    times = as_vector(times, "times", minimum=2)
    if np.any(np.diff(times) < 0):
        raise MeasureError("times: not increasing")
    at = as_vector(at, "read times")
    if at.min() < times[0] or at.max() > times[-1]:
        raise MeasureError("read times: outside the simulated time")
    try:
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"code bits: not numbers ({error})") from None
    if bits.shape != (BITS, times.size):
        raise MeasureError(f"code bits: expected shape ({BITS}, {times.size}), got {bits.shape}")
    low = as_number(low, "low")
    high = as_number(high, "high")
    if high <= low:
        raise MeasureError("high must lie above low")

    codes = np.zeros(at.size, dtype=int)
    margin = 0.1 * (high - low)
    for weight, wave in enumerate(bits):
        level = np.interp(at, times, wave)
        one = np.abs(level - high) <= margin
        zero = np.abs(level - low) <= margin
        if not np.all(one | zero):
            where = at[~(one | zero)][0]
            raise MeasureError(f"code bit {weight}: undefined level at {where:.4g} s")
        codes += one.astype(int) << weight
    return codes


def reference_codes(vin_at, instants, gain, offset, lsb):
    instants = as_vector(instants, "sampling instants")
    gain = as_number(gain, "gain")
    offset = as_number(offset, "offset")
    if not callable(vin_at):
        raise MeasureError("vin_at: must map times to the differential input")
    vin = as_vector(vin_at(instants), "differential input")
    if vin.size != instants.size:
        raise MeasureError(f"vin_at: {vin.size} values for {instants.size} instants")
    return ideal_codes(gain * vin + offset, lsb, BITS)


def held_gain_offset(vin, held):
    vin = as_vector(vin, "input levels", minimum=2)
    held = as_vector(held, "held levels", minimum=2)
    if vin.size != held.size:
        raise MeasureError(f"{vin.size} input levels against {held.size} held levels")
    if np.ptp(vin) == 0:
        raise MeasureError("input levels: all equal")
    gain, offset = np.polyfit(vin, held, 1)
    return float(gain), float(offset)


def sampling_delay(slope, vin_at_edge, held, gain, offset):
    slope = as_number(slope, "ramp slope")
    if slope == 0:
        raise MeasureError("ramp slope: zero")
    gain = as_number(gain, "gain")
    if gain == 0:
        raise MeasureError("gain: zero")
    vin_at_edge = as_number(vin_at_edge, "input at the edge")
    held = as_number(held, "held level")
    offset = as_number(offset, "offset")
    return ((held - offset) / gain - vin_at_edge) / slope


def code_check(codes, reference):
    error = code_error(codes, reference)
    mismatches = int(np.count_nonzero(np.rint(codes) != np.rint(reference)))
    return {
        "code_error_lsb": error,
        "mismatches": mismatches,
        "exact": mismatches == 0,
    }


def convert_figures(times, code_bits, vin_at, edges, delay, gain, offset, lsb, cycles,
                    settle_cycles=8, record=32, latency=2, low=0.0, high=1.0):
    edges = as_vector(edges, "clock edges", minimum=2)
    period = float(np.median(np.diff(edges)))
    if period <= 0 or np.any(np.abs(np.diff(edges) - period) > 0.01 * period):
        raise MeasureError("clock edges: not evenly spaced")
    delay = as_number(delay, "sampling delay")
    # the tracking lag can exceed the switch delay, so the held value may match the input before the edge
    if not -period / 2 < delay < period / 2:
        raise MeasureError(f"sampling delay: {delay:.4g} s outside half a clock period")
    if int(settle_cycles) != settle_cycles or settle_cycles < 0:
        raise MeasureError(f"settle_cycles: {settle_cycles}")
    if int(record) != record or record < 1:
        raise MeasureError(f"record: {record}")
    if int(latency) != latency or latency < 0:
        raise MeasureError(f"latency: {latency}")
    samples = np.arange(int(settle_cycles), int(settle_cycles) + int(record))
    if samples[-1] >= edges.size:
        raise MeasureError(f"{edges.size} clock edges for samples up to {samples[-1]}")

    # each code is read half a period after the edge that ends its latency
    sampled = edges[samples]
    codes = read_codes(times, code_bits, sampled + (latency + 0.5) * period, low, high)
    reference = reference_codes(vin_at, sampled + delay, gain, offset, lsb)

    figures = code_check(codes, reference)
    figures["codes"] = codes
    figures["reference_codes"] = reference
    if cycles is not None:
        figures["sfdr_dbc"] = sfdr_dbc(codes, cycles)
        figures["sndr_db"] = sndr_db(codes, cycles)
        figures["reference_sfdr_dbc"] = sfdr_dbc(reference, cycles)
    return figures
