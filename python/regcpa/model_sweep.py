"""Output-power spread of the real-number model's sweeps over supply and temperature."""

import math
import re

from .wrdata import MeasureError

POINT = re.compile(r"^point (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$")
COLUMNS = ("vddpa", "temp", "vhold_v", "pout_dbm", "drain_eff_pct", "tring_ns")


def read_points(text, expected):
    """The 'point' lines that the model prints in a sweep, as dicts; exactly expected of them."""
    points = []
    for line in text.splitlines():
        if not line.startswith("point "):
            continue
        match = POINT.match(line.strip())
        try:
            values = [float(word) for word in match.groups()] if match else None
        except ValueError:
            values = None
        if values is None or not all(map(math.isfinite, values)):
            raise MeasureError(f"garbled sweep line: {line.strip()[:80]}")
        points.append(dict(zip(COLUMNS, values)))
    if len(points) != expected:
        raise MeasureError(f"{len(points)} sweep points, expected {expected}")
    return points


def spread(points):
    """Highest minus lowest output power, with the points where they lie."""
    if not points:
        raise MeasureError("no sweep point to take a spread over")
    highest = max(points, key=lambda point: point["pout_dbm"])
    lowest = min(points, key=lambda point: point["pout_dbm"])
    return highest["pout_dbm"] - lowest["pout_dbm"], highest, lowest
