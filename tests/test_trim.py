import math

import pytest

from fri5t.trim import CODES, DEFAULT_CODE, TrimError, choose_code, code_pins, margin_mv

PATTERN = [1, 0]


def reads_with(passing, pattern=PATTERN):
    """One (written, read) pair a code, correct at the passing codes and with bit 0 wrong elsewhere."""
    reads = []
    for code in range(CODES):
        read = list(pattern)
        if code not in passing:
            read[0] ^= 1
        reads.append((list(pattern), read))
    return reads


# margins

def test_margin_picks_the_one_when_it_is_worse():
    assert margin_mv(0.78, 0.03, 0.60) == pytest.approx(180.0, abs=1e-9)


def test_margin_picks_the_zero_when_it_is_worse():
    assert margin_mv(1.17, 0.42, 0.60) == pytest.approx(180.0, abs=1e-9)


def test_margin_unequal_values_in_both_orders():
    one_worse = margin_mv(0.72, 0.05, 0.60)
    zero_worse = margin_mv(1.15, 0.48, 0.60)
    assert one_worse == pytest.approx(120.0, abs=1e-9)
    assert zero_worse == pytest.approx(120.0, abs=1e-9)
    assert margin_mv(0.90, 0.05, 0.60) == pytest.approx(300.0, abs=1e-9)
    assert margin_mv(1.40, 0.20, 0.60) == pytest.approx(400.0, abs=1e-9)


def test_margin_is_negative_when_a_one_misses_the_trip():
    assert margin_mv(0.55, 0.02, 0.60) == pytest.approx(-50.0, abs=1e-9)


def test_margin_swapped_levels_fail_hard():
    assert margin_mv(0.02, 0.78, 0.60) < -500


@pytest.mark.parametrize("bad", [None, "0.8 V", math.nan, math.inf, True, [0.8]])
def test_margin_rejects_a_garbled_voltage(bad):
    with pytest.raises(ValueError):
        margin_mv(bad, 0.03, 0.6)
    with pytest.raises(ValueError):
        margin_mv(0.78, bad, 0.6)
    with pytest.raises(ValueError):
        margin_mv(0.78, 0.03, bad)


# code choice

def test_a_single_passing_code_is_chosen():
    for code in range(CODES):
        assert choose_code(reads_with({code})) == code


def test_tie_goes_to_the_lowest_trip():
    assert choose_code(reads_with({0, 1, 2, 3})) == 0
    assert choose_code(reads_with({1, 2, 3})) == 1
    assert choose_code(reads_with({2, 3})) == 2
    assert choose_code(reads_with({1, 3})) == 1


def test_a_failing_zero_also_fails_the_code():
    reads = reads_with({0, 1, 2, 3})
    reads[0] = ([1, 0], [1, 1])
    assert choose_code(reads) == 1


def test_no_passing_code_raises():
    with pytest.raises(TrimError):
        choose_code(reads_with(set()))


def test_booleans_are_bits():
    reads = [([True, False], [True, False])] * CODES
    assert choose_code(reads) == 0


@pytest.mark.parametrize("count", [0, 1, 3, 5])
def test_wrong_number_of_codes_raises(count):
    with pytest.raises(ValueError):
        choose_code(reads_with({0, 1, 2, 3})[:count] if count <= CODES
                    else reads_with({0, 1, 2, 3}) + [(PATTERN, PATTERN)])


@pytest.mark.parametrize("pair", [
    ([1, 0], [1]),
    ([1, 0], [1, 0, 0]),
    ([1, 0], [1, 2]),
    ([1, 0], ["1", "0"]),
    ([1, 0], [1.0, 0.5]),
    ([1, 0], None),
    ([], []),
    ([[1, 0]], [[1, 0]]),
    ([1, 0],),
    "10",
])
def test_garbled_reads_raise(pair):
    reads = reads_with({0, 1, 2, 3})
    reads[2] = pair
    with pytest.raises(ValueError):
        choose_code(reads)


def test_reads_that_are_not_a_sequence_raise():
    with pytest.raises(ValueError):
        choose_code(None)
    with pytest.raises(ValueError):
        choose_code(42)


# pins

def test_code_pins_are_binary_weighted():
    assert [code_pins(code) for code in range(CODES)] == [(0, 0), (1, 0), (0, 1), (1, 1)]
    assert code_pins(DEFAULT_CODE) == (1, 0)


@pytest.mark.parametrize("bad", [-1, CODES, 1.0, "1", True, None])
def test_code_pins_reject_a_bad_code(bad):
    with pytest.raises(ValueError):
        code_pins(bad)
