"""Output-power spread of the real-number model's sweeps over supply and temperature, and its parameter files."""

import math
import re

from . import model_fit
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


def merge_params(low, high):
    """One corner's parameters for both ranges: the low range's run whole, and the high range's output stage.

    Both runs fit the ring, the converter and the integrator at the same corner, and the low range's are kept."""
    for params, range_name in ((low, "lo"), (high, "hi")):
        missing = [name for name in model_fit.output_names(range_name) if name not in params]
        if missing:
            raise MeasureError(f"the {range_name} range's parameters have no {missing[0]}")
    shared = [name for name in low if not name.startswith("out_")]
    missing = [name for name in shared if name not in high]
    if missing:
        raise MeasureError(f"the hi range's parameters have no {missing[0]}")
    kept = {name: value for name, value in low.items() if not name.startswith("out_hi_")}
    return kept | {name: high[name] for name in model_fit.output_names("hi")}


def held_bias(params, vddpa, temp):
    """Held bias in V of one calibration by the model's laws."""
    times = model_fit.ring_times(params, vddpa, temp)
    return model_fit.held_bias(params, model_fit.iref_ua(params, vddpa, temp), times["t1"], vddpa, temp)
