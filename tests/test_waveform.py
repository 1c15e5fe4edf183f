import numpy as np
import pytest

from fri5t.waveform import MeasureError, crossing, delay, parse_figures, read_wrdata, settled, worst


def ramp(time, start, rise=100e-12, high=1.8, falling=False):
    level = np.clip((time - start) / rise, 0, 1) * high
    return high - level if falling else level


@pytest.fixture
def time():
    return np.linspace(0, 10e-9, 2001)


def test_known_delay(time):
    trigger = ramp(time, 1e-9)
    target = ramp(time, 1.5e-9)
    measured = delay(time, trigger, target, 0.9, 0.9)
    assert measured == pytest.approx(0.5e-9, rel=0.01)


def test_factor_of_two_is_seen(time):
    trigger = ramp(time, 1e-9)
    target = ramp(time, 2e-9)
    assert delay(time, trigger, target, 0.9, 0.9) == pytest.approx(1e-9, rel=0.01)
    assert delay(time, trigger, target, 0.9, 0.9) != pytest.approx(0.5e-9, rel=0.2)


def test_swapped_edge(time):
    # target falls at 1.5 ns and rises again at 3 ns
    target = ramp(time, 1.5e-9, falling=True) + ramp(time, 3e-9)
    trigger = ramp(time, 1e-9)
    assert delay(time, trigger, target, 0.9, 0.9, target_edge="fall") == pytest.approx(0.5e-9, rel=0.01)
    assert delay(time, trigger, target, 0.9, 0.9, target_edge="rise") == pytest.approx(2e-9, rel=0.01)


def test_no_crossing_raises(time):
    with pytest.raises(MeasureError):
        crossing(time, np.zeros_like(time), 0.9, "rise")


def test_bad_edge_name(time):
    with pytest.raises(ValueError):
        crossing(time, ramp(time, 1e-9), 0.9, "up")


@pytest.mark.parametrize("values", [[3.1, 4.2], [4.2, 3.1]])
def test_worst_maximum_either_order(values):
    assert worst(values, "max") == 4.2


@pytest.mark.parametrize("values", [[121.0, 180.0], [180.0, 121.0]])
def test_worst_minimum_either_order(values):
    assert worst(values, "min") == 121.0


def test_worst_rejects_nothing_and_nan():
    with pytest.raises(MeasureError):
        worst([], "max")
    with pytest.raises(MeasureError):
        worst([1.0, float("nan")], "max")


def write(path, text):
    path.write_text(text)
    return path


GOOD = """ time v(a) v(b)
 0.0 0.0 1.8
 1e-9 0.9 0.9
 2e-9 1.8 0.0
"""


def test_wrdata_reads(tmp_path):
    time, data = read_wrdata(write(tmp_path / "a.dat", GOOD), ["v(a)", "v(b)"])
    assert list(time) == [0.0, 1e-9, 2e-9]
    assert data["v(b)"][2] == 0.0


def test_wrdata_truncated_fails(tmp_path):
    path = write(tmp_path / "a.dat", GOOD + " 3e-9 1.8\n")
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_wrdata_garbled_fails(tmp_path):
    path = write(tmp_path / "a.dat", GOOD.replace("0.9 0.9", "0.9 nan"))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])
    path = write(tmp_path / "b.dat", GOOD.replace("0.9 0.9", "0.9 x9"))
    with pytest.raises(MeasureError):
        read_wrdata(path, ["v(a)"])


def test_wrdata_missing_vector_or_empty_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "a.dat", GOOD), ["v(c)"])
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path / "b.dat", ""), ["v(a)"])


LOG = """Note: Simulation executed from .control section
trip_v = 0.512
delay_ns = 0.41
"""


def test_figures_parse():
    assert parse_figures(LOG, ["trip_v", "delay_ns"]) == {"trip_v": 0.512, "delay_ns": 0.41}


def test_figures_truncated_or_garbled_fail():
    with pytest.raises(MeasureError):
        parse_figures(LOG.splitlines()[0], ["trip_v"])
    with pytest.raises(MeasureError):
        parse_figures(LOG.replace("0.512", "0.5.12"), ["trip_v"])
    with pytest.raises(MeasureError):
        parse_figures(LOG.replace("0.41", "nan"), ["delay_ns"])


def test_settled_after_a_change(time):
    rising = ramp(time, 2e-9)
    assert settled(time, rising, 0.9, 1, 1e-9, 9e-9) == pytest.approx(2.05e-9, rel=0.01)
    assert settled(time, ramp(time, 4e-9), 0.9, 1, 1e-9, 9e-9) == pytest.approx(4.05e-9, rel=0.01)


def test_settled_counts_a_dip(time):
    # a repeated 1 that dips through mid-supply at 2 ns and recovers at 3 ns
    dip = 1.8 - ramp(time, 2e-9) + ramp(time, 3e-9)
    assert settled(time, dip, 0.9, 1, 1e-9, 9e-9) == pytest.approx(3.05e-9, rel=0.01)


def test_settled_without_a_dip_is_the_start(time):
    shallow = 1.8 - 0.5 * ramp(time, 2e-9) / 1.8 + 0.5 * ramp(time, 3e-9) / 1.8
    assert settled(time, shallow, 0.9, 1, 1e-9, 9e-9) == pytest.approx(1e-9)


def test_settled_swapped_sense(time):
    falling = ramp(time, 2e-9, falling=True)
    assert settled(time, falling, 0.9, 0, 1e-9, 9e-9) == pytest.approx(2.05e-9, rel=0.01)
    with pytest.raises(MeasureError):
        settled(time, falling, 0.9, 1, 1e-9, 9e-9)


def test_settled_needs_samples(time):
    with pytest.raises(MeasureError):
        settled(time, ramp(time, 2e-9), 0.9, 1, 3e-9, 3e-9)
