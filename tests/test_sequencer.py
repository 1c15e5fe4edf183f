from fri5t import sequencer

GOOD = """\
cycles = 1212, stops = 27, checks = 13843
failures = 0
"""


def test_good_output_is_read():
    assert sequencer.parse(GOOD, "failures") == 0
    assert sequencer.parse(GOOD.replace("failures = 0", "failures = 37"), "failures") == 37


def test_mismatch_lines_do_not_count():
    text = "mismatch at 36.000 ns (rise, half tick 0): dis read wlen wen sae = 01101, expected 01100\n" + GOOD
    assert sequencer.parse(text, "failures") == 0


def test_truncated_output_fails():
    assert sequencer.parse(GOOD.splitlines()[0] + "\n", "failures") is None
    assert sequencer.parse("", "failures") is None
    assert sequencer.parse("failures = 0\nunknown output at 3.500 ns (rise)\n", "failures") is None


def test_garbled_output_fails():
    for text in ("failures = \n", "failures = x\n", "failures = 12ab\n", "failures = -1\n",
                 "failures: 0\n", "failures = 0 failures = 0\n", "failures = 3\nfailures = 0\n"):
        assert sequencer.parse(text, "failures") is None


def test_other_figure_is_not_taken():
    assert sequencer.parse("reset_unknown_outputs = 0\n", "failures") is None
    assert sequencer.parse("scenarios = 32, samples = 1336\nreset_unknown_outputs = 4\n",
                           "reset_unknown_outputs") == 4


def test_missing_simulator_prints_failing_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sequencer.main() != 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == [f"failures = {sequencer.FAILED}", f"reset_unknown_outputs = {sequencer.FAILED}"]
