"""Figures of the macro testbenches, taken from the waveforms that each deck writes.

Run by signoff after each deck, as `python3 -m fri5t.benches BENCH`, with the
run folder in SIGNOFF_DIR and the supply in SIGNOFF_VDD. A figure that cannot
be measured is printed as a failing value, never left out.
"""

import os
import pathlib
import sys

import numpy as np

from fri5t import program
from fri5t.waveform import MeasureError, crossing, logic_at, read_wrdata, settled, value_at, worst

BITS = range(program.BITS)
WORDS = range(program.WORDS)
FAILED = {"ns": 99.0, "count": 9999, "ua": 9999.0, "v": -9.0}

# data is sampled late in the cycle, after the latch has settled
SAMPLE_AFTER = 9e-9


def tick_zero(time, clock, vdd, index):
    """Tick 0 of cycle index at the sequencer's clock pin."""
    start = program.cycle_start(index)
    return crossing(time, clock, vdd / 2, "rise", start - 0.2e-9, start + 1.2e-9)


def check_word_lines(time, lines, clock, vdd, slots):
    """Errors of the decoder: the addressed line must open and no other may."""
    errors = 0
    for index, slot in enumerate(slots):
        begin = tick_zero(time, clock, vdd, index)
        window = (time > begin) & (time < begin + program.CYCLE)
        for word in WORDS:
            high = float(np.max(lines[word][window])) > vdd / 2
            wanted = slot is not None and slot[1] == word
            errors += int(high != wanted)
    return errors


def march(folder, vdd):
    names = ["v(clk)"] + [f"v(q{bit})" for bit in BITS] + [f"v(xmacro.wl{word})" for word in WORDS]
    time, data = read_wrdata(folder / "march.dat", names)
    clock = data["v(clk)"]
    slots, _ = program.cycles(program.march())
    correct = total = 0
    for index, slot in enumerate(slots):
        if slot is None or slot[0] != "read":
            continue
        when = tick_zero(time, clock, vdd, index) + SAMPLE_AFTER
        for bit in BITS:
            total += 1
            correct += int(logic_at(time, data[f"v(q{bit})"], when, vdd) == slot[2][bit])
    lines = [data[f"v(xmacro.wl{word})"] for word in WORDS]
    return {"bits_correct": correct, "bit_errors": total - correct,
            "word_line_errors": check_word_lines(time, lines, clock, vdd, slots)}


def access(folder, vdd):
    names = ["v(clk)", "v(q15)", "v(xmacro.wl0)", "v(xmacro.wl1)", "v(xmacro.sae)", "v(xmacro.bl15)"]
    time, data = read_wrdata(folder / "access.dat", names)
    clock, output, sense = data["v(clk)"], data["v(q15)"], data["v(xmacro.sae)"]
    slots, _ = program.cycles(program.access())
    figures, times, steps = {}, [], []

    # Q is valid once it stays on its side of mid-supply, so a dip on a repeated value counts
    for index, bit, before in program.ACCESS_READS:
        word = slots[index][1]
        label = f"{('zero', 'one')[bit]}_after_{('zero', 'one')[before]}"
        start = tick_zero(time, clock, vdd, index)
        end = start + program.CYCLE
        valid = settled(time, output, vdd / 2, bit, start, end)
        times.append(valid - start)
        figures[f"read_{label}_ns"] = times[-1] * 1e9
        window = (time > start) & (time < end)
        # the step that the stimulus holds fine while the latch resolves
        edge = program.cycle_start(index)
        fine = (time >= edge + program.FINE_FROM) & (time <= edge + program.FINE_TO)
        steps.append(float(np.max(np.diff(time[fine]))))

        if bit == before:
            extreme = np.min if bit else np.max
            figures[f"q_{label}_extreme_v"] = float(extreme(output[window]))
        if bit == before:
            continue
        opened = crossing(time, data[f"v(xmacro.wl{word})"], vdd / 2, "rise", start, end)
        enabled = crossing(time, sense, vdd / 2, "rise", start, end)
        figures[f"wl_far_{label}_ns"] = (opened - start) * 1e9
        figures[f"sae_far_{label}_ns"] = (enabled - start) * 1e9
        figures[f"bl_at_sae_{label}_v"] = value_at(time, data["v(xmacro.bl15)"], enabled)
        # counted to the settled time, as the margin bench counts it
        figures[f"sae_to_q_{label}_ns"] = (max(valid, enabled) - enabled) * 1e9
        if bit:
            # the highest the bit line reaches before DIS grounds it again
            figures["bl_ceiling_v"] = float(np.max(data["v(xmacro.bl15)"][(time > start) & (time < start + 2 * program.TICK)]))
    figures["fine_step_max_ps"] = max(steps) * 1e12
    figures["read_access_ns"] = worst(times, "max") * 1e9
    if max(steps) > program.FINE_STEP * 1.01:
        raise MeasureError(f"the step reached {max(steps) * 1e12:.1f} ps while the latch resolved")
    return figures


def supply(folder, vdd):
    names = ["v(clk)", "i(vdd)", "i(vwll)"] + [f"v(q{bit})" for bit in BITS]
    time, data = read_wrdata(folder / "supply.dat", names)
    slots, _ = program.cycles(program.supply())
    reads = [index for index, slot in enumerate(slots) if slot[0] == "read"]
    begin, end = program.cycle_start(reads[0]), program.cycle_start(reads[-1] + 1)
    if end > time[-1]:
        raise MeasureError("the run ends before the last read")
    window = (time >= begin) & (time <= end)
    errors = 0
    for index in reads:
        when = tick_zero(time, data["v(clk)"], vdd, index) + SAMPLE_AFTER
        errors += sum(int(logic_at(time, data[f"v(q{bit})"], when, vdd) != slots[index][2][bit])
                      for bit in BITS)
    figures = {"read_errors": errors}
    for name, key in (("read_current_ua", "i(vdd)"), ("vwll_current_ua", "i(vwll)")):
        charge = np.trapezoid(-data[key][window], time[window])
        figures[name] = charge / (time[window][-1] - time[window][0]) * 1e6
    if errors:
        figures["read_current_ua"] = FAILED["ua"]
    return figures


def standby(folder, vdd):
    names = ["i(vdd)", "i(vwll)", "i(vseq)", "i(vone)", "i(vzero)"]
    time, data = read_wrdata(folder / "standby.dat", names)
    windows = program.stopped_windows(program.standby())
    figures = {}
    for (begin, end), label, cell in zip(windows, ("ones", "zeros"), ("i(vone)", "i(vzero)")):
        # the second half of each stop, once the nodes have settled, up to a cycle before its end,
        # since the clock restarts half a cycle early and its edges' charge would otherwise count
        settled = (time >= (begin + end) / 2) & (time <= end - program.CYCLE)
        if end > time[-1] or np.count_nonzero(settled) < 2:
            raise MeasureError(f"the run ends before the {label} stop")
        span = time[settled][-1] - time[settled][0]
        drawn = np.trapezoid(-data["i(vdd)"][settled], time[settled]) / span
        sourced = np.trapezoid(-data["i(vwll)"][settled], time[settled]) / span

        # the sequencer is part of the macro, though the benches feed it apart
        sequencer = np.trapezoid(-data["i(vseq)"][settled], time[settled]) / span

        # VWLL sinks what flows from VDD through the word-line drivers, which VDD's figure holds
        # already, so only a current that VWLL sources adds to it
        total = drawn + sequencer + max(sourced, 0.0)
        cell_current = np.trapezoid(-data[cell][settled], time[settled]) / span
        array = cell_current * program.WORDS * program.BITS
        figures[f"vdd_{label}_ua"] = drawn * 1e6
        figures[f"vwll_sourced_{label}_ua"] = sourced * 1e6
        figures[f"sequencer_{label}_ua"] = sequencer * 1e6
        figures[f"standby_{label}_ua"] = total * 1e6
        figures[f"array_{label}_ua"] = array * 1e6
        figures[f"periphery_{label}_ua"] = (total - sequencer - array) * 1e6
    figures["standby_ua"] = worst([figures["standby_ones_ua"], figures["standby_zeros_ua"]], "max")
    return figures


BENCHES = {"march": (march, {"bits_correct": "count", "bit_errors": "count", "word_line_errors": "count"}),
           "access": (access, {"read_access_ns": "ns"}),
           "supply": (supply, {"read_current_ua": "ua"}),
           "standby": (standby, {"standby_ua": "ua"})}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print("usage: python3 -m fri5t.benches " + "|".join(BENCHES), file=sys.stderr)
        return 2
    measure, required = BENCHES[argv[0]]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        figures = measure(folder, vdd)
    except MeasureError as error:
        print(f"measure failed: {error}")
        figures = {}
    status = 0
    for name, unit in required.items():
        if name not in figures:
            # bits_correct fails low, every other figure fails high
            figures[name] = 0 if name == "bits_correct" else FAILED[unit]
            status = 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return status


if __name__ == "__main__":
    sys.exit(main())
