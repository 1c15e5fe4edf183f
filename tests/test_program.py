import re

from fri5t import program


def source_times(text, name):
    body = text.split(f"V{name} ", 1)[1].split("\nR", 1)[0].split("\nV", 1)[0]
    return [float(value) * 1e-9 for value in re.findall(r"([0-9.]+)n", body)]


def test_fine_steps_cover_each_judged_read_and_nothing_else():
    ops = program.access()
    judged = program.FINE["access"]
    times = source_times(program.fine_steps(ops, judged), "fine")
    slots, _ = program.cycles(ops)
    for index, slot in enumerate(slots):
        begin = program.cycle_start(index) + program.FINE_FROM
        end = program.cycle_start(index) + program.FINE_TO
        inside = [time for time in times if begin - 1e-13 <= time <= end + 1e-13]
        if index in judged:
            assert len(inside) == round((program.FINE_TO - program.FINE_FROM) / program.FINE_GAP) + 1
            gaps = [later - earlier for earlier, later in zip(inside, inside[1:])]
            assert max(gaps) <= program.FINE_GAP * 1.001
        else:
            assert not inside


def test_address_changes_just_after_the_edge_before_its_cycle():
    ops = program.access()
    text = program.stimulus(ops)
    changes = source_times(text, "a0")[1::2]
    starts = [program.cycle_start(index) for index in range(len(ops))]
    for change in changes:
        before = [start for start in starts if start < change]
        assert before and abs(change - before[-1] - program.LAUNCH) < 1e-12
