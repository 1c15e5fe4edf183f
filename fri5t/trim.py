"""Choice of the sense amplifier's trim code and the read margin it leaves.

TRIM0 adds one unit and TRIM1 two units of pull-up to the sense node, so the
trip rises with the code: code 0 has the lowest trip and code 3 the highest.
"""

import math

import numpy as np

CODES = 4
DEFAULT_CODE = 1


class TrimError(RuntimeError):
    """No code reads the known pattern back correctly."""


def code_pins(code):
    """Levels of TRIM0 and TRIM1, as 0 or 1, for a code."""
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ValueError(f"no trim code {code!r}")
    return int(code) & 1, (int(code) >> 1) & 1


def _bits(values, what):
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{what} is not a list of bits") from error
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{what} is not a flat, non-empty list of bits")
    if array.dtype == bool:
        return array.astype(int)
    if not np.issubdtype(array.dtype, np.integer):
        raise ValueError(f"{what} holds values that are not bits")
    if np.any((array != 0) & (array != 1)):
        raise ValueError(f"{what} holds values that are not bits")
    return array.astype(int)


def passing_codes(reads):
    """Codes whose read-back bits equal the written bits.

    reads holds one (written, read) pair for each code, code 0 first, each a
    sequence of 0 and 1 of the same length.
    """
    try:
        pairs = list(reads)
    except TypeError as error:
        raise ValueError("reads is not a sequence of (written, read) pairs") from error
    if len(pairs) != CODES:
        raise ValueError(f"reads has {len(pairs)} entries, one for each of {CODES} codes is needed")
    passing = []
    for code, pair in enumerate(pairs):
        try:
            written, read = pair
        except (TypeError, ValueError) as error:
            raise ValueError(f"code {code} is not a (written, read) pair") from error
        written = _bits(written, f"written bits of code {code}")
        read = _bits(read, f"read bits of code {code}")
        if written.size != read.size:
            raise ValueError(f"code {code} has {written.size} bits written and {read.size} read")
        if np.array_equal(written, read):
            passing.append(code)
    return passing


def choose_code(reads):
    """The trim code to use, from reads of a known pattern at every code.

    Rule: among the codes that read the whole pattern back correctly, the one
    with the lowest trip, which is the lowest code. A low trip gives the slow
    1 (a bit line that levels off near 0.8 V at cold, slow corners) the most
    margin, while a 0 sits within a few tens of mV of ground and keeps
    hundreds of mV at any code. Raises TrimError when no code passes and
    ValueError when reads is malformed.
    """
    passing = passing_codes(reads)
    if not passing:
        raise TrimError("no trim code reads the known pattern back")
    return min(passing)


def margin_mv(bl_one_v, bl_zero_v, trip_v):
    """The worse of the margin of a 1 above the trip and of a 0 below it, in mV."""
    values = []
    for name, value in (("bl_one_v", bl_one_v), ("bl_zero_v", bl_zero_v), ("trip_v", trip_v)):
        if isinstance(value, bool):
            raise ValueError(f"{name} is not a voltage")
        try:
            value = float(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} is not a voltage") from error
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite")
        values.append(value)
    one, zero, trip = values
    return min(one - trip, trip - zero) * 1e3
