"""Reading ngspice output and timing edges of sampled waveforms."""

import math
import re

import numpy as np


class MeasureError(RuntimeError):
    """A waveform or log that cannot give the figure asked for."""


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_wrdata(path, names):
    """Load a file written by `wrdata` with wr_singlescale and wr_vecnames set.

    Returns the time axis and a dict of the named vectors. Every row must be
    complete and numeric, time must rise, and every name must be present.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [word.lower() for word in lines[0]]
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: no vector names in the first line")
    columns = {}
    for name in names:
        key = name.lower()
        if key not in header:
            raise MeasureError(f"{path}: no vector {name}")
        columns[name] = header.index(key)
    rows = lines[1:]
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two samples")
    try:
        data = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a sample is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, index] for name, index in columns.items()}


def parse_figures(text, names):
    """Pick `name = value` lines out of an ngspice log.

    Each name must appear with a finite number. A line that names a figure
    with anything else fails, and so does a log cut short before ngspice's
    closing lines.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{match.group(1)}: not a number ({match.group(2)})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{match.group(1)}: not finite")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError("missing from the log: " + ", ".join(missing))
    return figures


def crossing(time, value, level, edge, after=0.0, before=math.inf):
    """Time of the first crossing of level on the given edge inside (after, before).

    The crossing is interpolated linearly between samples. Edge is "rise" or
    "fall". A waveform that never crosses there raises.
    """
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be rise or fall, not {edge!r}")
    time = np.asarray(time, dtype=float)
    above = np.asarray(value, dtype=float) > level
    if edge == "rise":
        steps = np.flatnonzero(~above[:-1] & above[1:])
    else:
        steps = np.flatnonzero(above[:-1] & ~above[1:])
    for index in steps:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = value[index], value[index + 1]
        when = t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after < when < before:
            return float(when)
    raise MeasureError(f"no {edge} through {level:g} between {after:g} and {before:g}")


def settled(time, value, level, want, after, before):
    """Time from which value stays on the want side of level until before.

    want is 1 for above the level and 0 for below. The time is the last
    crossing into that side inside (after, before), interpolated, or after
    itself when the value is on that side throughout. A value on the wrong
    side at before raises, since it never settles there.
    """
    if want not in (0, 1):
        raise ValueError(f"want must be 0 or 1, not {want!r}")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    inside = (time > after) & (time < before)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {after:g} and {before:g}")
    right = value > level if want else value < level
    if not right[np.flatnonzero(inside)[-1]]:
        raise MeasureError(f"the value is not {'above' if want else 'below'} {level:g} by {before:g}")
    wrong = np.flatnonzero(inside & ~right)
    if wrong.size == 0:
        return float(after)
    index = wrong[-1]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return float(t0 if v1 == v0 else t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def delay(time, trigger, target, trigger_level, target_level,
          trigger_edge="rise", target_edge="rise", after=0.0, before=math.inf):
    """Delay from the trigger's crossing to the target's next crossing."""
    start = crossing(time, trigger, trigger_level, trigger_edge, after, before)
    end = crossing(time, target, target_level, target_edge, start, before)
    return end - start


def value_at(time, value, when):
    """Waveform value at one time, interpolated."""
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"{when:g} lies outside the waveform")
    return float(np.interp(when, time, value))


def logic_at(time, value, when, vdd):
    """Logic level at one time: 1 above 70% of vdd, 0 below 30%, else None."""
    level = value_at(time, value, when)
    if level > 0.7 * vdd:
        return 1
    if level < 0.3 * vdd:
        return 0
    return None


def worst(values, sense):
    """The worst of several figures: the largest for a maximum, the smallest for a minimum."""
    values = [float(value) for value in values]
    if not values:
        raise MeasureError("no figure to choose from")
    if any(not math.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise ValueError(f"sense must be max or min, not {sense!r}")
