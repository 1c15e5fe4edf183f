"""Read programs of the margin bench, and the pure steps that turn its waveforms into figures."""

import math

import numpy as np

from fri5t import program
from fri5t.waveform import MeasureError

FAR = 15
ONE_WORD, ZERO_WORD = 0, 1

# word read, bit that the far column reads, bit that Q held before
JUDGED = ((ONE_WORD, 1, 1), (ZERO_WORD, 0, 1), (ZERO_WORD, 0, 0), (ONE_WORD, 1, 0))
CALIBRATION = ((ONE_WORD, 1, 1), (ZERO_WORD, 0, 1))


def label(bit, before):
    names = ("zero", "one")
    return f"{names[bit]}_after_{names[before]}"


def operations(reads):
    return [("read", word, program.checkerboard(word)) for word, bit, before in reads]


def predicted_reads(bl_one, bl_zero, trips):
    """(written, read) pairs of a 1 and a 0 at every code, from bit-line levels and DC trips.

    A bit line above a code's trip makes the sense node fall and reads as 1.
    """
    pairs = []
    for trip in trips:
        for value in (bl_one, bl_zero, trip):
            if not math.isfinite(float(value)):
                raise ValueError("a level or trip is not finite")
        pairs.append(([1, 0], [int(bl_one > trip), int(bl_zero > trip)]))
    return pairs


def cycle_windows(count, begin, end):
    """The same span of each of count cycles, in stimulus time, from begin to end after the cycle starts."""
    if not 0 <= begin < end <= program.CYCLE:
        raise ValueError("a window must lie inside one cycle")
    return [(program.cycle_start(index) + begin, program.cycle_start(index) + end) for index in range(count)]


def envelope_source(name, node, windows, ramp):
    """A PWL source at 1 V inside the windows and 0 V outside, with ramps of the given length."""
    points = ["0 0"]
    for begin, end in windows:
        if begin - ramp <= 0:
            raise ValueError("a window starts before its ramp can")
        points += [f"{(begin - ramp) * 1e12:.1f}p 0", f"{begin * 1e12:.1f}p 1",
                   f"{end * 1e12:.1f}p 1", f"{(end + ramp) * 1e12:.1f}p 0"]
    times = [float(point.split()[0].rstrip("p")) for point in points[1:]]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise ValueError("windows overlap or are out of order")
    rows = [" ".join(points[index:index + 8]) for index in range(0, len(points), 8)]
    return f"V{name} {node} 0 PWL(" + "\n+ ".join(rows) + ")\n"


def max_step(time, after, before):
    """The longest interval between saved time points that overlaps (after, before)."""
    time = np.asarray(time, dtype=float)
    if time.size < 2 or time[0] > after or time[-1] < before:
        raise MeasureError(f"the run does not cover {after:g} to {before:g}")
    steps = np.diff(time)
    overlapping = (time[1:] > after) & (time[:-1] < before)
    return float(steps[overlapping].max())


def lowest_after(time, value, after, before):
    """The lowest value inside (after, before)."""
    inside = (np.asarray(time) > after) & (np.asarray(time) < before)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two samples between {after:g} and {before:g}")
    return float(np.min(np.asarray(value)[inside]))
