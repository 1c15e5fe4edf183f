#!/usr/bin/env python3
"""Sense margin of the far column after trim, for one corner and one mismatch sample."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fri5t import program, trim  # noqa: E402
from fri5t.waveform import MeasureError, crossing, logic_at, parse_figures, read_wrdata, value_at  # noqa: E402

FAR = 15
ONE_WORD, ZERO_WORD = 0, 1
CALIBRATION_VDD, CALIBRATION_TEMP = 1.8, 25
SAMPLE_AFTER = 9e-9
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.3, 0.9, 0.01
FAILED_MV = -999.0

# strobe gates of one nearer column, measured at tt and 1.8 V from charge over swing
COLUMN_LOADS = {"read": 17.3e-15, "dis": 0.82e-15, "sae": 6.1e-15, "wen": 3.8e-15}
OTHER_COLUMNS = 15

# row wire, as fri5t_macro places it
STROBE_WIRE = {"read": 150e-15, "dis": 18e-15, "sae": 18e-15, "wen": 18e-15}
WORD_LINE_WIRE = 15e-15
BIT_LINE_WIRE = 9e-15

SAVED = ["v(clk)", "v(sae)", "v(bl15)", "v(q15)"]
SENSE_NODE = f"v(xcolumn{FAR}.xsense.sense)"


class SimulationError(RuntimeError):
    pass


def calibration_header(text):
    """The corner's header with its temperature and supply set to 25 C and 1.8 V."""
    lines, temps, supplies = [], 0, 0
    for line in text.splitlines():
        if re.match(r"\s*\.temp\b", line, re.IGNORECASE):
            line, temps = f".temp {CALIBRATION_TEMP}", temps + 1
        elif re.match(r"\s*\.param\b", line, re.IGNORECASE):
            line, count = re.subn(r"(?i)(?<![\w.])vdd\s*=\s*[^\s]+", f"vdd={CALIBRATION_VDD}", line)
            supplies += count
        lines.append(line)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"the header sets .temp {temps} times and vdd {supplies} times, once each is needed")
    return "\n".join(lines) + "\n"


def reads(codes):
    """Two writes of a 1 and a 0 into the far column, then a read of each at every code."""
    one, zero = program.checkerboard(ONE_WORD), program.checkerboard(ZERO_WORD)
    assert one[FAR] == 1 and zero[FAR] == 0
    ops = [("write", ONE_WORD, one), ("write", ZERO_WORD, zero)]
    slots = [None, None]
    for code in codes:
        ops += [("read", ONE_WORD, one), ("read", ZERO_WORD, zero)]
        slots += [code, code]
    return ops, slots


def trim_sources(slots, default):
    """TRIM levels that change with the address, before the cycle starts."""
    lines = []
    for pin in range(2):
        levels = [trim.code_pins(default if code is None else code)[pin] for code in slots]
        pairs = [(0.0, levels[0])]
        for index in range(1, len(levels)):
            if levels[index] != levels[index - 1]:
                when = program.cycle_start(index) - program.SETUP
                pairs += [(when, levels[index - 1]), (when + program.EDGE, levels[index])]
        points = " ".join(f"{time * 1e9:.2f}n {'{vdd}' if level else '0'}" for time, level in pairs)
        lines.append(f"Vtrim{pin} trim{pin}_src 0 PWL({points})")
    return "\n".join(lines) + "\n"


def stimulus(ops, slots, default):
    text = program.stimulus(ops).replace("\n+", " ")

    # only the far column's data pin is wired
    kept = []
    for line in text.splitlines():
        match = re.match(r"Vd(\d+) ", line)
        if not match or int(match.group(1)) == FAR:
            kept.append(line)
    return "\n".join(kept) + "\n" + trim_sources(slots, default)


def read_path():
    word_lines = " ".join(f"wl{word}" for word in range(program.WORDS))
    lines = [
        "* supplies, the sequencer and the bench cells apart from the macro",
        "Vdd vdd 0 {vdd}",
        "Vwll vwll 0 {vwll}",
        "Vseq vseq 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        "",
        "* bench drivers",
        "Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4",
        "Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})",
        "Xrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2",
    ]
    for name in ["en", "we", "a0", "a1", "a2", "a3", f"d{FAR}", "trim0", "trim1"]:
        lines.append(f"X{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2")
    lines += [
        "",
        "* sequencer and strobes",
        "Xseq clk rst_n en we dis_in read_in wlen wen_in sae_in vseq 0 fri5t_seq",
        "Xctrl read_in dis_in sae_in wen_in read dis sae wen vdd 0 fri5t_ctrl",
    ]
    for strobe in ("read", "dis", "sae", "wen"):
        load = STROBE_WIRE[strobe] + OTHER_COLUMNS * COLUMN_LOADS[strobe]
        lines.append(f"C{strobe} {strobe} 0 {load * 1e15:.1f}f")
    lines += [
        "",
        "* decoder and word lines",
        f"Xdecoder a0 a1 a2 a3 wlen read wen dis {word_lines} vdd vwll 0 fri5t_decoder",
    ]
    lines += [f"Cwl{word} wl{word} 0 {WORD_LINE_WIRE * 1e15:.0f}f" for word in range(program.WORDS)]
    lines += [
        "",
        "* far column",
        f"Xcolumn{FAR} bl{FAR} {word_lines} read dis sae wen d{FAR} trim0 trim1 q{FAR} vdd 0 fri5t_column",
        f"Cbl{FAR} bl{FAR} 0 {BIT_LINE_WIRE * 1e15:.0f}f",
        f"Xregister 0 q{FAR} 0 0 vbench vbench register sky130_fd_sc_hd__dfxtp_1",
        f"Cq{FAR} q{FAR} 0 10f",
        "",
        "* the nearer columns' cells on the two word lines that open, their bit lines grounded",
    ]
    for word in (ONE_WORD, ZERO_WORD):
        for column in range(OTHER_COLUMNS):
            lines.append(f"Xrow{word}_{column} 0 wl{word} read vdd 0 fri5t_bitcell")
    lines += [
        "",
        "* forcing for the trip sweep, open during the transient",
        "Rforce_bl bl15 force_bl 1e15",
        "Vforce_bl force_bl 0 0",
        "Rforce_sae sae force_sae 1e15",
        "Vforce_sae force_sae 0 {vdd}",
        "Rforce_trim0 trim0 force_trim0 1e15",
        "Vforce_trim0 force_trim0 0 0",
        "Rforce_trim1 trim1 force_trim1 1e15",
        "Vforce_trim1 force_trim1 0 0",
    ]
    return "\n".join(lines) + "\n"


def deck(title, header, netlist, ops, slots, default, control):
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {ROOT / 'benches/vwll.sp'}\n\n"
            + read_path() + "\n* stimulus\n" + stimulus(ops, slots, default)
            + f"\n.save {' '.join(SAVED + [SENSE_NODE])}\n\n.control\nset num_threads=1\n{control}.endc\n.end\n")


def transient_control(name, ops):
    return (f"tran 100p {program.stop_time(ops) * 1e9:.3f}n\n"
            f"set wr_singlescale\nset wr_vecnames\nwrdata {name}.dat {' '.join(SAVED)}\n")


def trip_control(vdd):
    lines = [f"alter rforce_{node} = 1e-3" for node in ("bl", "sae", "trim0", "trim1")]
    for code in range(trim.CODES):
        pin0, pin1 = trim.code_pins(code)
        lines += [f"alter vforce_trim0 dc = {pin0 * vdd}", f"alter vforce_trim1 dc = {pin1 * vdd}",
                  f"dc vforce_bl {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}",
                  f"meas dc trip{code}_v when {SENSE_NODE}={vdd / 2} fall=1"]
    return "\n".join(lines) + "\n"


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"^\s*error\b|aborted|timestep too small|singular matrix", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def read_bits(folder, name, slots, vdd):
    """Q bit of each read cycle, None where Q sits between the logic levels."""
    time, data = read_wrdata(folder / f"{name}.dat", SAVED)
    bits = {}
    for index in range(len(slots)):
        if slots[index] is None:
            continue
        start = crossing(time, data["v(clk)"], vdd / 2, "rise",
                         program.cycle_start(index) - 0.2e-9, program.cycle_start(index) + 1.2e-9)
        bits[index] = logic_at(time, data["v(q15)"], start + SAMPLE_AFTER, vdd)
    return time, data, bits


def calibrate(folder, header_text, netlist):
    header = folder / "header_calibration.spice"
    header.write_text(calibration_header(header_text))
    ops, slots = reads(range(trim.CODES))
    text = deck("fri5t margin: reads at every trim code, 1.8 V and 25 C", header.name, netlist,
                ops, slots, trim.DEFAULT_CODE, transient_control("calibration", ops))
    run(folder, "calibration", text)
    _, _, bits = read_bits(folder, "calibration", slots, CALIBRATION_VDD)
    pairs = []
    for code in range(trim.CODES):
        indices = [index for index in bits if slots[index] == code]
        written = [1, 0]
        read = [bits[index] if bits[index] is not None else 1 - want for index, want in zip(indices, written)]
        pairs.append((written, read))
    return trim.choose_code(pairs), pairs


def judge(folder, header, netlist, code, vdd):
    ops, slots = reads([code])
    control = transient_control("corner", ops) + trip_control(vdd)
    text = deck("fri5t margin: reads and trip sweeps at the corner", header, netlist,
                ops, slots, code, control)
    log = run(folder, "corner", text)
    trips = parse_figures(log, [f"trip{code}_v" for code in range(trim.CODES)])
    time, data, bits = read_bits(folder, "corner", slots, vdd)
    levels = {}
    for index, want in zip((2, 3), (1, 0)):
        start = program.cycle_start(index)
        enabled = crossing(time, data["v(sae)"], vdd / 2, "rise", start, start + program.CYCLE)
        levels[want] = value_at(time, data["v(bl15)"], enabled)
        if want == 1:
            window = (time > start) & (time < start + 2 * program.TICK)
            ceiling = float(data["v(bl15)"][window].max())
    errors = int(bits[2] != 1) + int(bits[3] != 0)
    return trips, levels, ceiling, errors


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    status = 0
    figures = {}
    try:
        code, pairs = calibrate(folder, header.read_text(), str(netlist))
        for index, (written, read) in enumerate(pairs):
            figures[f"calibration_code{index}_errors"] = sum(int(w != r) for w, r in zip(written, read))
        trips, levels, ceiling, errors = judge(folder, str(header), str(netlist), code, vdd)
        figures.update({
            "sense_margin_mv": trim.margin_mv(levels[1], levels[0], trips[f"trip{code}_v"]),
            "untrimmed_margin_mv": trim.margin_mv(levels[1], levels[0], trips[f"trip{trim.DEFAULT_CODE}_v"]),
            "bl_one_v": levels[1],
            "bl_zero_v": levels[0],
            "bl_ceiling_v": ceiling,
            "trip_v": trips[f"trip{code}_v"],
            "code": code,
            "corner_read_errors": errors,
        })
        figures.update(trips)
        if errors:
            # a word read wrongly at the corner leaves no margin, whatever the levels say
            figures["sense_margin_mv"] = FAILED_MV
            status = 1
    except (SimulationError, MeasureError, trim.TrimError, ValueError) as error:
        print(f"margin failed: {error}")
        figures.setdefault("sense_margin_mv", FAILED_MV)
        figures.setdefault("untrimmed_margin_mv", FAILED_MV)
        status = 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
