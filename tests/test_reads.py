import numpy as np
import pytest

from fri5t import program, trim
from fri5t.reads import (CALIBRATION, FAR, JUDGED, cycle_windows, envelope_source, label, lowest_after, max_step,
                         operations, predicted_reads)
from fri5t.waveform import MeasureError


# programs

def test_judged_reads_cover_every_transition():
    assert {(bit, before) for word, bit, before in JUDGED} == {(1, 1), (0, 1), (0, 0), (1, 0)}


def test_each_read_follows_the_one_before():
    for reads in (JUDGED, CALIBRATION):
        # Q is preset high, as after a read of 1
        assert reads[0][2] == 1
        for previous, current in zip(reads, reads[1:]):
            assert current[2] == previous[1]


def test_words_hold_the_bit_that_is_read():
    for word, bit, before in JUDGED + CALIBRATION:
        assert program.checkerboard(word)[FAR] == bit


def test_operations_are_reads_of_checkerboard_words():
    ops = operations(JUDGED)
    assert [op[0] for op in ops] == ["read"] * len(JUDGED)
    assert ops[1] == ("read", JUDGED[1][0], program.checkerboard(JUDGED[1][0]))


def test_labels():
    assert label(1, 0) == "one_after_zero"
    assert label(0, 0) == "zero_after_zero"


# calibration from levels and trips

def test_predicted_reads_feed_the_trim_rule():
    pairs = predicted_reads(0.80, 0.05, [0.60, 0.70, 0.82, 0.85])
    assert pairs[0] == ([1, 0], [1, 0])
    assert pairs[2] == ([1, 0], [0, 0])
    assert trim.choose_code(pairs) == 0


def test_a_one_under_the_lowest_trip_fails_every_code():
    pairs = predicted_reads(0.55, 0.05, [0.60, 0.62, 0.63, 0.64])
    with pytest.raises(trim.TrimError):
        trim.choose_code(pairs)


def test_a_high_zero_moves_the_code_up():
    pairs = predicted_reads(0.95, 0.61, [0.60, 0.62, 0.63, 0.64])
    assert trim.choose_code(pairs) == 1


def test_predicted_reads_reject_nan():
    with pytest.raises(ValueError):
        predicted_reads(float("nan"), 0.05, [0.6] * 4)


# step control

def test_cycle_windows_follow_the_cycles():
    windows = cycle_windows(3, 2.5e-9, 3.5e-9)
    assert len(windows) == 3
    assert windows[1][0] == pytest.approx(program.cycle_start(1) + 2.5e-9)
    assert windows[2][1] - windows[2][0] == pytest.approx(1e-9)


def test_cycle_windows_stay_inside_a_cycle():
    with pytest.raises(ValueError):
        cycle_windows(2, 2e-9, program.CYCLE + 1e-9)
    with pytest.raises(ValueError):
        cycle_windows(2, 3e-9, 2e-9)


def test_envelope_is_high_inside_each_window():
    text = envelope_source("opening", "opening", [(10e-9, 11e-9), (20e-9, 21e-9)], 50e-12)
    assert text.startswith("Vopening opening 0 PWL(0 0 ")
    values = text.split("PWL(")[1].rstrip(")\n").replace("\n+", " ").split()
    points = [(float(values[index].rstrip("p")), int(values[index + 1])) for index in range(2, len(values), 2)]
    assert points[:4] == [(9950.0, 0), (10000.0, 1), (11000.0, 1), (11050.0, 0)]
    assert len(points) == 8


def test_envelope_rejects_overlapping_windows():
    with pytest.raises(ValueError):
        envelope_source("opening", "opening", [(10e-9, 11e-9), (11.02e-9, 12e-9)], 50e-12)


def test_max_step_finds_the_longest_overlapping_interval():
    time = np.array([0, 1, 2, 2.5, 3, 5, 6]) * 1e-9
    assert max_step(time, 2.2e-9, 2.9e-9) == pytest.approx(0.5e-9)
    assert max_step(time, 2.2e-9, 3.1e-9) == pytest.approx(2e-9)
    assert max_step(time, 0.5e-9, 0.6e-9) == pytest.approx(1e-9)


def test_max_step_needs_the_whole_span():
    with pytest.raises(MeasureError):
        max_step(np.array([0, 1e-9]), 0.5e-9, 2e-9)


def test_lowest_after_sees_a_dip():
    time = np.linspace(0, 10e-9, 1001)
    value = 1.8 - 0.5 * np.exp(-((time - 4e-9) / 0.2e-9) ** 2)
    assert lowest_after(time, value, 3e-9, 9e-9) == pytest.approx(1.3, abs=1e-3)
    assert lowest_after(time, value, 6e-9, 9e-9) == pytest.approx(1.8, abs=1e-3)
