import numpy as np


class MeasureError(ValueError):
    pass


def as_vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numbers ({error})") from None
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name}: {array.size} values, need at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def as_number(value, name, positive=False):
    if value is None:
        raise MeasureError(f"{name}: missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name}: not a number ({value!r})") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name}: not finite")
    if positive and number <= 0:
        raise MeasureError(f"{name}: must be positive, got {number}")
    return number
