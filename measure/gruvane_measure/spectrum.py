import numpy as np

from . import MeasureError, as_number, as_vector


def _cycles(cycles, n):
    if cycles is None or isinstance(cycles, bool):
        raise MeasureError("cycles: missing")
    try:
        whole = float(cycles) == int(cycles)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"cycles: not a number ({cycles!r})") from None
    if not whole:
        raise MeasureError(f"cycles: {cycles} is not a whole number, so the record is not coherent")
    cycles = int(cycles)
    if not 0 < cycles < n / 2:
        raise MeasureError(f"cycles: {cycles} outside 1 .. {(n - 1) // 2} for {n} samples")
    return cycles


def coherent_bins(codes, cycles):
    codes = as_vector(codes, "codes", minimum=4)
    _cycles(cycles, codes.size)
    n = codes.size
    power = np.abs(np.fft.rfft(codes)) ** 2 / n ** 2
    # one-sided: every bin but dc and nyquist holds its mirror image too
    last = power.size - 1 if n % 2 == 0 else power.size
    power[1:last] *= 2
    return power


def _signal_and_rest(codes, cycles):
    power = coherent_bins(codes, cycles)
    cycles = int(cycles)
    rest = np.delete(power, [0, cycles])
    if power[cycles] <= 0:
        raise MeasureError("no power in the signal bin")
    return power[cycles], rest


def sfdr_dbc(codes, cycles):
    signal, rest = _signal_and_rest(codes, cycles)
    spur = rest.max()
    if spur <= 0:
        raise MeasureError("no power outside the signal bin")
    return float(10 * np.log10(signal / spur))


def sndr_db(codes, cycles):
    signal, rest = _signal_and_rest(codes, cycles)
    if rest.sum() <= 0:
        raise MeasureError("no power outside the signal bin")
    return float(10 * np.log10(signal / rest.sum()))


def ideal_codes(v, lsb, bits=5):
    v = as_vector(v, "v")
    lsb = as_number(lsb, "lsb", positive=True)
    middle = 2 ** (bits - 1)
    return np.clip(np.floor(v / lsb) + middle, 0, 2 ** bits - 1).astype(int)


def sine(n, cycles, amplitude, phase, offset=0.0):
    try:
        length = int(n)
    except (TypeError, ValueError, OverflowError):
        raise MeasureError(f"n: not a number ({n!r})") from None
    if length != n or length < 4:
        raise MeasureError(f"n: {n} is not a record length")
    n = length
    cycles = _cycles(cycles, n)
    amplitude = as_number(amplitude, "amplitude")
    phase = as_number(phase, "phase")
    offset = as_number(offset, "offset")
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(n) / n + phase)


def _whole(values, name):
    values = as_vector(values, name)
    rounded = np.rint(values)
    if np.any(np.abs(values - rounded) > 1e-6):
        raise MeasureError(f"{name}: not whole numbers")
    return rounded.astype(int)


def code_error(codes, reference_codes):
    codes = _whole(codes, "codes")
    reference = _whole(reference_codes, "reference codes")
    if codes.size != reference.size:
        raise MeasureError(f"{codes.size} codes against {reference.size} reference codes")
    return int(np.max(np.abs(codes - reference)))


def dbfs_amplitude_lsb(dbfs, bits=5):
    return 2 ** (bits - 1) * 10 ** (dbfs / 20)


def ideal_sfdr_dbc(n, cycles, amplitude_lsb, phase, bits=5):
    return sfdr_dbc(ideal_codes(sine(n, cycles, amplitude_lsb, phase), 1.0, bits), cycles)


def ideal_sndr_db(n, cycles, amplitude_lsb, phase, bits=5):
    return sndr_db(ideal_codes(sine(n, cycles, amplitude_lsb, phase), 1.0, bits), cycles)
