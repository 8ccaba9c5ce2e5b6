"""Reader for the tables that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform is missing, garbled or does not support the measurement."""


def read(path, names):
    """Return {name: (time, value)} from a wrdata file written with the given vectors in order.

    wrdata writes a scale column before every vector, so a file of n vectors has 2n columns.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if len(values) != 2 * len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {2 * len(names)} for {len(names)} vectors")
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return {name: (table[:, 2 * index], table[:, 2 * index + 1]) for index, name in enumerate(names)}
