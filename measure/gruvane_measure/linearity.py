import numpy as np

from . import MeasureError, as_number, as_vector

TRANSITIONS = 31
MIDDLE = 16


def _rows(y, columns, name):
    try:
        array = np.asarray(y, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from None
    if array.ndim != 2 or array.shape[1] != columns or array.shape[0] == 0:
        raise MeasureError(f"{name}: expected shape (rows, {columns}), got {array.shape}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def crossings(x, y):
    x = as_vector(x, "x", minimum=2)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x: not strictly increasing")
    y = _rows(y, x.size, "y")

    points = np.empty(y.shape[0])
    slopes = np.empty(y.shape[0])
    for row, values in enumerate(y):
        nonzero = np.flatnonzero(values)
        if nonzero.size < 2:
            raise MeasureError(f"row {row}: no crossing")
        signs = np.sign(values[nonzero])
        changes = np.flatnonzero(np.diff(signs))
        if changes.size != 1:
            kind = "no crossing" if changes.size == 0 else f"{changes.size} sign changes"
            raise MeasureError(f"row {row}: {kind}")
        below = nonzero[changes[0]]
        above = nonzero[changes[0] + 1]
        slope = (values[above] - values[below]) / (x[above] - x[below])
        if above == below + 1:
            points[row] = x[below] - values[below] / slope
        else:
            # samples that are exactly zero between the two signs
            points[row] = x[below + 1:above].mean()
        slopes[row] = slope
    return points, slopes


def transition_levels(x, outputs, offsets, settled=1.0):
    """Zero crossings of the DC sweep, each moved by its comparator offset over the gain at the strobe."""
    points, gains = crossings(x, outputs)
    offsets = as_vector(offsets, "offsets")
    if offsets.size != points.size:
        raise MeasureError(f"offsets: {offsets.size} values for {points.size} outputs")
    settled = as_number(settled, "settled fraction", positive=True)
    if settled > 1.2:
        raise MeasureError(f"settled fraction {settled:.3g} is above the DC output")
    return points + offsets / (gains * settled), gains


def _ideal_levels(lsb):
    """The 31 ideal transitions, (j - 16) LSB from mid-scale."""
    return (np.arange(1, TRANSITIONS + 1) - MIDDLE) * lsb


def inl_dnl(levels, lsb):
    levels = as_vector(levels, "levels")
    if levels.size != TRANSITIONS:
        raise MeasureError(f"levels: {levels.size} values, expected {TRANSITIONS}")
    lsb = as_number(lsb, "lsb", positive=True)
    inl = (levels - _ideal_levels(lsb)) / lsb
    dnl = np.diff(levels) / lsb - 1.0
    return inl, dnl


def summary(levels, lsb):
    inl, dnl = inl_dnl(levels, lsb)
    return {
        "dnl_peak_lsb": float(np.max(np.abs(dnl))),
        "inl_peak_lsb": float(np.max(np.abs(inl))),
        "inl_edge_lsb": float(max(abs(inl[0]), abs(inl[-1]))),
        "inl_first_lsb": float(inl[0]),
        "inl_last_lsb": float(inl[-1]),
    }


def first_stage_edge(points, lsb):
    """INL of the first stage's two outermost zero crossings, in LSB of the converter.

    The first stage's k-th output crosses zero at transition 2k - 1 (the second stage interpolates
    the even ones), so its 16 crossings are compared with the odd ideal transitions, with no fit.
    """
    points = as_vector(points, "first-stage crossings")
    if points.size != MIDDLE:
        raise MeasureError(f"first-stage crossings: {points.size} values, expected {MIDDLE}")
    lsb = as_number(lsb, "lsb", positive=True)
    inl = (points - _ideal_levels(lsb)[::2]) / lsb
    return {
        "first_stage_edge_lsb": float(max(abs(inl[0]), abs(inl[-1]))),
        "first_stage_inl_first_lsb": float(inl[0]),
        "first_stage_inl_last_lsb": float(inl[-1]),
    }
