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


def test_access_reads_a_preset_array_after_a_latched_read():
    ops = program.access()
    assert all(op[0] == "read" for op in ops)
    contents = program.PRESETS["access"]
    held = program.LATCHED["access"][15]
    for index, bit, before in program.ACCESS_READS:
        assert contents[ops[index][1]][15] == bit
        assert before == (contents[ops[index - 1][1]][15] if index else held)


def test_access_presets_the_words_it_reads_and_the_far_column():
    text = program.preset(program.PRESETS["access"])
    assert "v(xmacro.xcolumn15.xcell7_q)=0" in text and "v(xmacro.xcolumn2.xcell1_q)={vdd}" in text
    assert "xcolumn3.xcell7_" not in text


def test_presets_name_the_schematic_nets_on_request():
    text = program.preset(program.PRESETS["access"], schematic=True)
    assert "v(xmacro.xcolumn15.xcell7.q)=0" in text and "xcell7_q" not in text


def test_latched_sets_q_and_both_latch_nodes():
    text = program.latched([1, 0])
    assert text.split() == [".ic", "v(q0)={vdd}", "v(xmacro.xcolumn0.xsense_latch)={vdd}",
                            "v(xmacro.xcolumn0.xsense_latch_n)=0", ".ic", "v(q1)=0",
                            "v(xmacro.xcolumn1.xsense_latch)=0", "v(xmacro.xcolumn1.xsense_latch_n)={vdd}"]


def test_access_stops_its_tail_after_the_last_read():
    ops = program.access()
    text = program.stimulus(ops, tail=program.TAILS["access"])
    assert f".param tstop={(program.cycle_start(len(ops)) + 1e-9) * 1e9:.3f}n" in text


def test_stimulus_without_data_drives_no_data_pin():
    text = program.stimulus(program.access(), data=False)
    assert "Vd0 " not in text and "Vd15 " not in text
    assert "Vd15 " in program.stimulus(program.access())
