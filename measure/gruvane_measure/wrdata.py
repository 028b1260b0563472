import re
from pathlib import Path

import numpy as np

from . import MeasureError

# ngspice words for an operating point that fell back to a transient one
FALLBACK = re.compile(r"transient op", re.IGNORECASE)
GMIN_FAILED = re.compile(r"gmin stepping failed", re.IGNORECASE)
SOURCE_FAILED = re.compile(r"source stepping failed", re.IGNORECASE)


def _read_text(path, what):
    path = Path(path)
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{what} {path}: {error.strerror or error}") from None


def read_table(path):
    lines = [line.split() for line in _read_text(path, "wrdata file").splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise MeasureError(f"wrdata file {path}: empty")
    names = lines[0]
    if len(set(names)) != len(names):
        repeated = sorted({name for name in names if names.count(name) > 1})
        raise MeasureError(f"wrdata file {path}: repeated column {', '.join(repeated)}")
    rows = lines[1:]
    if not rows:
        raise MeasureError(f"wrdata file {path}: no rows under the names")

    data = np.empty((len(rows), len(names)))
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(names):
            raise MeasureError(
                f"wrdata file {path}, line {number}: {len(fields)} values for {len(names)} columns")
        try:
            data[number - 2] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"wrdata file {path}, line {number}: not a number in {fields}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"wrdata file {path}: holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def column(table, name, path):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def check_log(path):
    text = _read_text(path, "ngspice log")
    if not text.strip():
        raise MeasureError(f"ngspice log {path}: empty")
    fallback = FALLBACK.search(text)
    if fallback:
        line = text[:fallback.start()].count("\n") + 1
        raise MeasureError(f"ngspice log {path}, line {line}: operating point fell back to a transient one")
    gmin = GMIN_FAILED.search(text)
    if gmin and SOURCE_FAILED.search(text, gmin.end()):
        raise MeasureError(f"ngspice log {path}: gmin and source stepping both failed")
