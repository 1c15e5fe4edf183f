#!/usr/bin/env python3
"""Sense margin and read access of the far column after trim, for one corner and one mismatch sample."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from fri5t import program, prune, reads, trim  # noqa: E402
from fri5t.reads import FAR, label  # noqa: E402
from fri5t.benches import tick_zero  # noqa: E402
from fri5t.waveform import MeasureError, crossing, logic_at, parse_figures, read_wrdata, settled, value_at  # noqa: E402

CALIBRATION_VDD, CALIBRATION_TEMP = 1.8, 25
SAMPLE_AFTER = 9e-9
# trip search: a coarse sweep, then a fine one around its crossing
SWEEP_START, SWEEP_STOP, SWEEP_STEP = 0.3, 1.0, 0.02
FINE_SPAN, FINE_SWEEP_STEP = SWEEP_STEP, 0.001
FAILED_MV = -999.0
FAILED_NS = 99.0

# strobe loads of one nearer column, from charge over swing at tt and 1.8 V (strobe_load bench of
# signoff/column.toml), on its schematic and on its extraction with the wire inside the column
COLUMN_LOADS = {"schematic": {"read": 17.1e-15, "dis": 0.84e-15, "sae": 6.1e-15, "wen": 3.8e-15},
                "extracted": {"read": 29.0e-15, "dis": 2.39e-15, "sae": 9.57e-15, "wen": 5.47e-15}}
OTHER_COLUMNS = 15

# row wire, as fri5t_macro places it
STROBE_WIRE = {"read": 18e-15, "dis": 18e-15, "sae": 18e-15, "wen": 18e-15}
WORD_LINE_WIRE = 15e-15

# Q carries a register's D pin (1.68 fF in the typical Liberty) and 10 fF of wire
Q_LOAD = 11.68e-15

# sequencer outputs that the read path uses, and the nodes that they reach in the read path
SEQUENCER_OUTPUTS = {"dis": "dis_in", "read": "read_in", "wlen": "wlen", "wen": "wen_in", "sae": "sae_in",
                     "addr0": "addr0", "addr1": "addr1", "addr2": "addr2", "addr3": "addr3",
                     f"data{FAR}": f"data{FAR}"}
SEQUENCER_INPUTS = {"clk": "clk", "rst_n": "rst_n", "en": "en", "we": "we", "a0": "a0", "a1": "a1", "a2": "a2",
                    "a3": "a3", f"d{FAR}": f"d{FAR}", "VPWR": "vseq", "VGND": "0"}
SEQUENCER_READS = "fri5t_seq_reads"
SEQUENCER_LOGIC = "fri5t_seq_logic"
SEQUENCER_PORTS = "fri5t_seq_ports"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"

# The read run replays the logic run's waveforms at the inputs of the sequencer's port buffers and clock
# gate, rebuilt by straight lines within this much. The logic run draws its mismatch from its own seed.
REPLAY_TOLERANCE = 10e-3
LOGIC_SEED_OFFSET = 1000

# The logic run reads word 0 once, and later cycles repeat that cycle, since the sequencer is back in
# its idle state at the edge that ends a cycle. While reset holds the sequencer idle, its address
# registers load a pulse on every address pin, which gives the edges that later cycles take.
LOGIC_READS = reads.CALIBRATION[:1]
REQUEST_PINS = ["en", "we", "a0", "a1", "a2", "a3", f"d{FAR}"]

# The logic run leaves out the hold buffers on the request pins and drives the registers' side of
# them, so its requests change half a tick after the edge, clear of the clock buffer's latency.
LOGIC_LAUNCH = program.TICK / 2
PULSE_ON = program.FIRST_EDGE + LOGIC_LAUNCH
PULSE_OFF = program.FIRST_EDGE + program.TICK + LOGIC_LAUNCH
RISE_TEMPLATE = program.FIRST_EDGE + program.TICK
LOGIC_MARGIN = 0.1e-9
FALL_TEMPLATE = program.FIRST_EDGE + 2 * program.TICK

# step control: coarse outside the sense windows, 10 ps inside
COARSE_STEP = 100e-12
FINE_STEP = 10e-12
FORCING_FREQUENCY = 17e9
LATCH_CLOSE = 0.25e-9

# SAE follows the clock edge of tick 1, so the fine step starts just ahead of that edge and holds
# until the latch has closed at the slowest corner
OPENING = (2.55e-9, 4.9e-9)
OPENING_RAMP = 50e-12

# The timed reads hold the fine step from before the word line opens, since the dip of a repeated 1
# moved by 50 mV when the word line opened on the coarse step. Their logic runs on the fine step too,
# because edges replayed from a coarse logic run were up to 45 ps off and made a 1 about 10 ps late.
# The trim pair needs only the bit line at SAE, which the coarse runs give within 2 mV.
DEVELOPING = (1.0e-9, 4.9e-9)

# the calibration needs the bit line at SAE of its second read, and no more
CALIBRATION_STOP = program.CYCLE + 3.5e-9

SAVED = ["v(clk)", "v(sae)", "v(bl15)", "v(q15)"]

# devices whose mismatch draw must agree between the transient and the trip decks, by gate net
FINGERPRINT = {"xsense.xmin": ("nfet", "BL"), "xsense.xmdetp": ("pfet", "xsense.sense"),
               "xcell0.xma": ("nfet", "WL0"), "xcell15.xma": ("nfet", "WL15"), "xcell1.xmf": ("pfet", "xcell1.x")}

# Paths inside the far column. The drawn column's extraction is flat, with each inner net of the
# schematic named by its path joined with underscores and its devices numbered afresh, so
# devices are found there by their type and gate net.
COLUMN = {"flat": False, "bitcell": True, "devices": {}}


def inside(path):
    return f"xcolumn{FAR}." + program.column_net(path, schematic=not COLUMN["flat"])


def read_column(text):
    ports, body = prune.subckt_body(text, "fri5t_column")
    instances = [line.split() for line in body if line.split()[:1] and line.split()[0][0] in "Xx"]
    COLUMN["flat"] = not any(words[0].lower() == "xcell0" for words in instances)
    COLUMN["bitcell"] = re.search(r"^\.subckt\s+fri5t_bitcell\s", text, re.MULTILINE | re.IGNORECASE) is not None
    COLUMN["devices"] = {}
    for path, (kind, gate) in FINGERPRINT.items():
        if not COLUMN["flat"]:
            COLUMN["devices"][path] = (inside(path), kind)
            continue
        found = [words[0].lower() for words in instances
                 if len(words) > 5 and words[5].startswith(f"sky130_fd_pr__{kind}_01v8") and words[2].lower() == gate.replace(".", "_").lower()]
        if not found:
            raise MeasureError(f"no {kind} with its gate on {gate} in the extracted column")
        COLUMN["devices"][path] = (f"xcolumn{FAR}.{found[0]}", kind)


class SimulationError(RuntimeError):
    pass


def cpu_seconds(*who):
    usage = [resource.getrusage(kind) for kind in who or (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(use.ru_utime + use.ru_stime for use in usage)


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


def sequencer(folder, netlist):
    """The library's sequencer cut for the read path: whole, and as its logic and its port stage.

    Cells that serve only the unused data outputs are left out of every cut. The logic ends at the
    inputs of the port buffers and the clock gate, which the port stage takes from the bench.
    """
    text = netlist.read_text()
    ports, body = prune.subckt_body(text, "fri5t_seq")
    pins, orders = prune.pin_lists(text, "fri5t_seq", (Path(os.environ["PDK_ROOT"]) / LIBERTY).read_text())
    outputs = list(SEQUENCER_OUTPUTS)
    handed, kinds = [], {}
    for output in outputs:
        for net in prune.driver_inputs(text, "fri5t_seq", [output], pins, orders):
            if net in ports:
                continue
            kind = output if output.startswith(("addr", "data")) else None
            if net in kinds and kinds[net] != kind:
                raise prune.PruneError(f"net {net} feeds both {kinds[net] or 'a strobe'} and {kind or 'a strobe'}")
            if net not in kinds:
                handed.append(net)
            kinds[net] = kind
    ends = {pin: prune.buffer_chain_end(text, "fri5t_seq", pin, pins, orders, is_buffer) for pin in REQUEST_PINS}
    requests = [net for pin, net in ends.items() if net != pin]
    cuts = {SEQUENCER_READS: prune.prune(text, "fri5t_seq", SEQUENCER_READS, outputs, pins, orders),
            SEQUENCER_LOGIC: prune.prune(text, "fri5t_seq", SEQUENCER_LOGIC, handed, pins, orders, cut=requests),
            SEQUENCER_PORTS: prune.prune(text, "fri5t_seq", SEQUENCER_PORTS, outputs, pins, orders, cut=handed)}
    paths = {}
    for name, (pruned, dropped) in cuts.items():
        paths[name] = folder / f"{name}.spice"
        paths[name].write_text(pruned)
    return paths, ports, handed, kinds, ends, cuts[SEQUENCER_READS][1]


def is_buffer(cell):
    return re.fullmatch(r"sky130_fd_sc_hd__(clk)?buf_\d+", cell) is not None


def register_levels(kind, read_list):
    """The level that a register output holds in each cycle of a read program, None for a strobe."""
    if kind is None:
        return None
    words = [word for word, bit, before in read_list]
    if kind.startswith("addr"):
        return [(word >> int(kind[4:])) & 1 for word in words]
    # reads write nothing, so the data register keeps the stimulus's idle word
    return [0] * len(words)


def instance(name, ports, nodes, cell):
    """An instance line that ties every port missing from nodes to ground."""
    pins = [nodes.get(port, "0") for port in ports]
    rows = [" ".join(pins[index:index + 24]) for index in range(0, len(pins), 24)]
    return f"{name} " + "\n+ ".join(rows) + f" {cell}"


def handed_node(net):
    return f"seq_{net}"


def column_line():
    word_lines = " ".join(f"wl{word}" for word in range(program.WORDS))
    return (f"Xcolumn{FAR} bl{FAR} {word_lines} read dis sae wen data{FAR} trim0 trim1 q{FAR} vdd 0 fri5t_column\n"
            f"Cq{FAR} q{FAR} 0 {Q_LOAD * 1e15:.2f}f\n")


def bench_drivers(requests=None):
    """Clock, reset and request drivers, each request onto the node that requests gives it or its pin."""
    lines = ["Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4",
             "Vrst rst_src 0 PWL(0 0 5n 0 5.1n {vdd})",
             "Xrst rst_src 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_2"]
    for name in REQUEST_PINS:
        node = (requests or {}).get(name, name)
        lines.append(f"X{name} {name}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2")
    return lines


def whole_sequencer(ports):
    """The bench drivers and the sequencer cut to the read path, in transistors."""
    nodes = dict(SEQUENCER_INPUTS, **SEQUENCER_OUTPUTS)
    return (["* bench drivers"] + bench_drivers()
            + ["", "* sequencer, unused data inputs tied low and their outputs grounded",
               instance("Xseq", ports, nodes, SEQUENCER_READS)])


def replay_plan(handed, kinds, read_list, stop):
    """The pieces of the logic run that rebuild each handed net through a read program."""
    return {net: reads.replay_pieces(register_levels(kinds[net], read_list), len(LOGIC_READS), len(read_list),
                                     stop, RISE_TEMPLATE, FALL_TEMPLATE) for net in handed}


def replayed_sequencer(ports, handed, waveforms, plan):
    """The clock driver and the sequencer's port stage, fed with the logic run's waveforms."""
    lines = ["* bench clock", "Xclk clk_src 0 0 vbench vbench clk sky130_fd_sc_hd__clkbuf_4", "",
             "* the sequencer's logic, replayed from its own run"]
    for net in handed:
        time, value = reads.replay_points(*reads.splice(*waveforms[net], plan[net]), REPLAY_TOLERANCE)
        lines.append(reads.replay_source(f"seq_{net}", handed_node(net), time, value).rstrip("\n"))
    nodes = dict(SEQUENCER_OUTPUTS, clk="clk", VPWR="vseq", VGND="0")
    nodes.update({net: handed_node(net) for net in handed})
    lines += ["", "* port buffers and clock gate", instance("Xseq", ports + handed, nodes, SEQUENCER_PORTS)]
    return lines


def read_path(code, sequencer_lines):
    word_lines = " ".join(f"wl{word}" for word in range(program.WORDS))
    pin0, pin1 = trim.code_pins(code)
    lines = [
        "* far column first, so that the trip deck draws the same mismatch for it",
        column_line().rstrip("\n"),
        "",
        "* supplies, the sequencer and the bench cells apart from the macro",
        "Vdd vdd 0 {vdd}",
        "Vwll vwll 0 {vwll}",
        "Vseq vseq 0 {vdd}",
        "Vbench vbench 0 {vdd}",
        f"Vtrim0 trim0 0 {'{vdd}' if pin0 else 0}",
        f"Vtrim1 trim1 0 {'{vdd}' if pin1 else 0}",
        "",
    ]
    lines += sequencer_lines
    lines += ["", "* strobe buffers", "Xctrl read_in dis_in sae_in wen_in read dis sae wen vdd 0 fri5t_ctrl"]
    for strobe in ("read", "dis", "sae", "wen"):
        load = STROBE_WIRE[strobe] + OTHER_COLUMNS * COLUMN_LOADS["extracted" if COLUMN["flat"] else "schematic"][strobe]
        lines.append(f"C{strobe} {strobe} 0 {load * 1e15:.1f}f")
    lines += [
        "",
        "* decoder and word lines",
        f"Xdecoder addr0 addr1 addr2 addr3 wlen read wen dis {word_lines} vdd vwll 0 fri5t_decoder",
    ]
    lines += [f"Cwl{word} wl{word} 0 {WORD_LINE_WIRE * 1e15:.0f}f" for word in range(program.WORDS)]
    lines += ["", "* the nearer columns' cells on the two word lines that open, their bit lines grounded"]
    if not COLUMN["bitcell"]:
        lines.append(f".include {ROOT / 'cells/fri5t_bitcell.spice'}")
    for word in (reads.ONE_WORD, reads.ZERO_WORD):
        for column in range(OTHER_COLUMNS):
            lines.append(f"Xrow{word}_{column} 0 wl{word} read vdd 0 fri5t_bitcell")
    return "\n".join(lines) + "\n"


def presets():
    """Array contents as a checkerboard, and Q latched high as after a read of 1."""
    nodes = []
    for word in range(program.WORDS):
        nodes.append((inside(f"xcell{word}.q"), inside(f"xcell{word}.x"), program.checkerboard(word)[FAR]))
    for word in (reads.ONE_WORD, reads.ZERO_WORD):
        nodes += [(f"xrow{word}_{column}.q", f"xrow{word}_{column}.x", program.checkerboard(word)[column])
                  for column in range(OTHER_COLUMNS)]
    values = []
    for q, x, bit in nodes:
        high, low = ("{vdd}", "0") if bit else ("0", "{vdd}")
        values += [f"v({q})={high}", f"v({x})={low}"]
    values += [f"v(q{FAR})={{vdd}}", f"v({inside('xsense.latch_n')})=0", f"v({inside('xsense.latch')})={{vdd}}"]
    return "".join(".ic " + " ".join(values[index:index + 4]) + "\n" for index in range(0, len(values), 4))


def stimulus(ops, clock_only=False):
    text = program.stimulus(ops).replace("\n+", " ")

    # only the far column's data pin is driven, and the replayed read path takes the clock alone
    kept = []
    for line in text.splitlines():
        match = re.match(r"Vd(\d+) ", line)
        if clock_only and not line.startswith(("Vclk ", ".param")):
            continue
        if not match or int(match.group(1)) == FAR:
            kept.append(line)
    return "\n".join(kept) + "\n"


def judged_stop(ops):
    # the last read is judged to the end of its cycle, which the clock pin reaches a little late
    return program.cycle_start(len(ops)) + 1e-9


def fingerprint_lines():
    lines = []
    for path, kind in COLUMN["devices"].values():
        lines.append(f"print @m.{path}.msky130_fd_pr__{kind}_01v8[delvto]")
    return "\n".join(lines) + "\n"


def parse_fingerprint(log):
    found = {}
    for match in re.finditer(r"^@m\.(\S+?)\.msky130\S+\[delvto\]\s*=\s*(\S+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    missing = [path for path, kind in COLUMN["devices"].values() if path not in found]
    if missing:
        raise MeasureError("no mismatch draw printed for " + ", ".join(missing))
    return found


def step_forcing(count, span):
    omega = 2 * math.pi * FORCING_FREQUENCY
    windows = reads.cycle_windows(count, *span)
    return ("\n* ngspice has no step limit that changes with time. Two 17 GHz sines in quadrature on dummy\n"
            "* capacitors hold the step under 10 ps while the sense amplifier decides, and the saved steps are checked.\n"
            "* Their envelope is a source of its own, since one gated by SAE stalled a run at a kink of the gate.\n"
            + reads.envelope_source("opening", "opening", windows, OPENING_RAMP)
            + f"Bsine sine 0 V = v(opening) * sin({omega:.8g} * time)\n"
            f"Bcosine cosine 0 V = v(opening) * cos({omega:.8g} * time)\n"
            "Csine sine 0 10p\nCcosine cosine 0 10p\n")


def transient_deck(title, header, netlist, sequencer_path, sequencer_lines, read_list, code, stop, fine,
                   clock_only, span):
    ops = reads.operations(read_list)
    if fine:
        step, forcing = f"tran 10p {stop * 1e9:.3f}n 0 {FINE_STEP * 1e12:.0f}p\n", ""
    else:
        step, forcing = f"tran 10p {stop * 1e9:.3f}n 0 {COARSE_STEP * 1e12:.0f}p\n", step_forcing(len(ops), span)
    return (f"{title}\n.include {header}\n.include {netlist}\n.include {sequencer_path}\n"
            f".include {ROOT / 'benches/vwll.sp'}\n\n"
            + read_path(code, sequencer_lines) + forcing + "\n* stimulus\n" + stimulus(ops, clock_only)
            + presets() + f"\n.save {' '.join(SAVED)}\n\n.control\nset num_threads=1\n{step}"
            + fingerprint_lines()
            + f"set wr_singlescale\nset wr_vecnames\nwrdata {{name}}.dat {' '.join(SAVED)}\n.endc\n.end\n")


def logic_deck(title, header, netlist, logic_path, ports, handed, ends, read_list, stop, step):
    """The sequencer's logic alone through a read program, saving the nets that the read run replays."""
    requests = [net for pin, net in ends.items() if net != pin]
    driven = {pin: f"request_{pin}" for pin, net in ends.items() if net != pin}
    nodes = dict(SEQUENCER_INPUTS)
    nodes.update({net: handed_node(net) for net in handed})
    nodes.update({pin: "0" for pin in driven})
    nodes.update({ends[pin]: node for pin, node in driven.items()})
    saved = ["v(clk)"] + [f"v({handed_node(net)})" for net in handed]
    lines = [title, f".include {header}", f".include {netlist}", f".include {logic_path}", "",
             "* supplies", "Vseq vseq 0 {vdd}", "Vbench vbench 0 {vdd}", "", "* bench drivers"]
    lines += bench_drivers(driven)
    lines += ["", "* sequencer logic, with neither its request pins' hold buffers nor its port stage",
              instance("Xseq", ports + handed + [net for net in requests if net not in handed], nodes,
                       SEQUENCER_LOGIC)]
    return ("\n".join(lines) + "\n\n* stimulus, with the address pulse in reset\n" + logic_stimulus(read_list)
            + f"\n.save {' '.join(saved)}\n\n.control\nset num_threads=1\n"
            + f"tran 10p {stop * 1e9:.3f}n 0 {step * 1e12:.0f}p\n"
            + f"set wr_singlescale\nset wr_vecnames\nwrdata {{name}}.dat {' '.join(saved)}\n.endc\n.end\n")


def logic_stimulus(read_list):
    """Clock and requests of a read program for the logic run, with every address pin pulsed high in reset."""
    words = [word for word, bit, before in read_list]
    if words[0] != 0:
        raise ValueError("the address pulse needs the first read at word 0")

    def source(pin, points):
        pairs = " ".join(f"{moment * 1e9:.3f}n {'{vdd}' if level else '0'}" for moment, level in points)
        return f"V{pin} {pin}_src 0 PWL({pairs})"

    def launch(index):
        return program.cycle_start(index - 1) + LOGIC_LAUNCH

    ops = reads.operations(read_list)
    lines = [program.clock(ops)]
    for bit in range(4):
        points = [(0.0, 0), (PULSE_ON, 0), (PULSE_ON + program.EDGE, 1), (PULSE_OFF, 1), (PULSE_OFF + program.EDGE, 0)]
        for index in range(1, len(words)):
            before, after = (words[index - 1] >> bit) & 1, (words[index] >> bit) & 1
            if before != after:
                points += [(launch(index), before), (launch(index) + program.EDGE, after)]
        lines.append(source(f"a{bit}", points))
    lines += [source("we", [(0.0, 0)]), source(f"d{FAR}", [(0.0, 0)])]
    ending = launch(len(words))
    lines.append(source("en", [(0.0, 0), (program.EN_RISE, 0), (program.EN_RISE + program.EDGE, 1),
                               (ending, 1), (ending + program.EDGE, 0)]))
    return "\n".join(lines) + "\n"


def reseeded(text, offset):
    """A header whose mismatch seed is moved by offset, so that another deck draws apart from it."""
    found = re.findall(r"(?i)\bseed\s*=\s*(\d+)", text)
    if len(found) != 1:
        raise SimulationError(f"the header sets the seed {len(found)} times, once is needed")
    return re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={int(found[0]) + offset}", text)


def logic_waveforms(folder, name, header_text, netlist, paths, ports, handed, ends, read_list, stop, step):
    """Run the sequencer's logic and return the waveform of every net that it hands to the port stage."""
    path = folder / f"header_{name}.spice"
    path.write_text(reseeded(header_text, LOGIC_SEED_OFFSET))
    text = logic_deck(f"fri5t margin: sequencer logic, {name}", path.name, netlist, paths[SEQUENCER_LOGIC],
                      ports, handed, ends, read_list, stop, step)
    run(folder, name, text)
    names = [f"v({handed_node(net)})" for net in handed]
    time, data = read_wrdata(folder / f"{name}.dat", names)
    return {net: (time, data[f"v({handed_node(net)})"]) for net in handed}


def trip_deck(title, header, netlist, vdd):
    lines = [title, f".include {header}", f".include {netlist}", f".include {ROOT / 'benches/vwll.sp'}", "",
             column_line().rstrip("\n"), "", "* idle column, sense enabled, bit line forced",
             "Vdd vdd 0 {vdd}", "Vwll vwll 0 {vwll}"]
    lines += [f"Vwl{word} wl{word} vwll 0" for word in range(program.WORDS)]
    lines += ["Vread read 0 0", "Vdis dis 0 0", "Vwen wen 0 0", f"Vdata data{FAR} 0 0", "Vsae sae 0 {vdd}",
              "Vtrim0 trim0 0 0", "Vtrim1 trim1 0 0", f"Vbl bl{FAR} 0 0", "",
              "* Nodes between off devices stalled the sweep in gmin stepping at most points. A teraohm to",
              "* ground at every node ends that and moves no trip by a tenth of a millivolt.",
              ".option rshunt=1e12", "", ".control", "set num_threads=1"]
    for code in range(trim.CODES):
        pin0, pin1 = trim.code_pins(code)
        lines += [f"alter vtrim0 dc = {pin0 * vdd}", f"alter vtrim1 dc = {pin1 * vdd}",
                  f"dc vbl {SWEEP_START} {SWEEP_STOP} {SWEEP_STEP}",
                  f"meas dc coarse{code} when v({inside('xsense.sense')})={vdd / 2} fall=1",
                  f"let low = coarse{code} - {FINE_SPAN}", f"let high = coarse{code} + {FINE_SPAN}",
                  f"dc vbl $&low $&high {FINE_SWEEP_STEP}",
                  f"meas dc trip{code}_v when v({inside('xsense.sense')})={vdd / 2} fall=1"]
    return "\n".join(lines) + "\n" + fingerprint_lines() + ".endc\n.end\n"


def trips(folder, name, header, netlist, vdd):
    """DC trip of the far column's sense amplifier at every code, and its mismatch draw."""
    log = run(folder, name, trip_deck(f"fri5t margin: trip sweeps, {name}", header, netlist, vdd))
    values = parse_figures(log, [f"trip{code}_v" for code in range(trim.CODES)])
    return [values[f"trip{code}_v"] for code in range(trim.CODES)], parse_fingerprint(log)


# CPU seconds of every ngspice run, printed with the figures
RUN_CPU = {}


def run(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text.replace("{name}", name))
    spent = cpu_seconds(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    RUN_CPU[name] = cpu_seconds(resource.RUSAGE_CHILDREN) - spent
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.search(r"^\s*error\b|aborted|timestep too small|singular matrix", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def bit_line_levels(folder, name, read_list, vdd):
    """The bit line at SAE of the lowest 1 and the highest 0 of a run."""
    time, data = read_wrdata(folder / f"{name}.dat", SAVED)
    levels = {1: [], 0: []}
    for index, (word, bit, before) in enumerate(read_list):
        start = tick_zero(time, data["v(clk)"], vdd, index)
        enabled = crossing(time, data["v(sae)"], vdd / 2, "rise", start, start + program.CYCLE)
        levels[bit].append(value_at(time, data["v(bl15)"], enabled))
    return min(levels[1]), max(levels[0])


def judge_reads(folder, name, read_list, vdd):
    """Figures of each read of a transient run."""
    time, data = read_wrdata(folder / f"{name}.dat", SAVED)
    clock, strobe, output, line = data["v(clk)"], data["v(sae)"], data["v(q15)"], data["v(bl15)"]
    figures, access, errors = {}, [], 0
    levels = {1: [], 0: []}
    steps = []
    for index, (word, bit, before) in enumerate(read_list):
        name_of = label(bit, before)
        start = tick_zero(time, clock, vdd, index)
        end = start + program.CYCLE
        if time[-1] < end:
            raise MeasureError(f"the run ends before read {index} does")
        enabled = crossing(time, strobe, vdd / 2, "rise", start, end)
        closed = crossing(time, strobe, vdd / 2, "fall", enabled, end) + LATCH_CLOSE
        levels[bit].append(value_at(time, line, enabled))
        figures[f"sae_{name_of}_ns"] = (enabled - start) * 1e9
        figures[f"bl_at_sae_{name_of}_v"] = levels[bit][-1]

        # a fine step from SAE until the latch closes, or the timing below means little
        steps.append(reads.max_step(time, enabled, closed))

        errors += int(logic_at(time, output, start + SAMPLE_AFTER, vdd) != bit)
        try:
            valid = settled(time, output, vdd / 2, bit, start, end)
        except MeasureError:
            # Q ends the cycle on the wrong side, so the read never resolved
            figures[f"read_{name_of}_ns"] = FAILED_NS
            access.append(FAILED_NS * 1e-9)
            continue
        access.append(valid - start)
        figures[f"read_{name_of}_ns"] = access[-1] * 1e9
        if bit:
            figures[f"sae_to_q_{name_of}_ns"] = (max(valid, enabled) - enabled) * 1e9
        if bit and before:
            figures[f"q_{name_of}_low_v"] = reads.lowest_after(time, output, enabled, end)
        if bit and not before:
            window = (time > start) & (time < start + 2 * program.TICK)
            figures["bl_ceiling_v"] = float(line[window].max())
    figures["max_fine_step_ps"] = max(steps) * 1e12
    return figures, access, errors, min(levels[1]), max(levels[0])


def reads_at(folder, name, title, header_text, header, netlist, cut, read_list, code, stop, fine, whole, timed):
    """A read program on the read path, with the whole sequencer or replayed from the sequencer's logic.

    The logic of timed reads runs on the fine step, and their read run holds it from before the word line
    opens. The trim pair runs both on the coarse step with the fine one from just before SAE.
    """
    paths, ports, handed, kinds, ends = cut
    if whole:
        lines = whole_sequencer(ports)
        sequencer_path = paths[SEQUENCER_READS]
    else:
        first = [word for word, bit, before in read_list[:len(LOGIC_READS)]]
        if first != [word for word, bit, before in LOGIC_READS][:len(first)]:
            raise ValueError("a replayed program must begin with the logic run's reads")
        plan = replay_plan(handed, kinds, read_list, stop)
        logic_stop = max(reads.source_end(pieces) for pieces in plan.values()) + LOGIC_MARGIN
        waveforms = logic_waveforms(folder, f"{name}_logic", header_text, netlist, paths, ports, handed, ends,
                                    LOGIC_READS, logic_stop, FINE_STEP if fine or timed else COARSE_STEP)
        lines = replayed_sequencer(ports, handed, waveforms, plan)
        sequencer_path = paths[SEQUENCER_PORTS]
    text = transient_deck(title, header, netlist, sequencer_path, lines, read_list, code, stop, fine,
                          clock_only=not whole, span=DEVELOPING if timed else OPENING)
    return run(folder, name, text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="sense margin and read access of the far column")
    parser.add_argument("--fine", action="store_true", help="a 10 ps step throughout, to check the coarse one")
    parser.add_argument("--whole", action="store_true",
                        help="the whole sequencer in the read run in place of its replayed logic, to check the replay")
    args = parser.parse_args(argv)
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder.mkdir(parents=True, exist_ok=True)
    read_column(netlist.read_text())
    status = 0
    figures = {}
    try:
        paths, ports, handed, kinds, ends, dropped = sequencer(folder, netlist)
        cut = (paths, ports, handed, kinds, ends)
        figures["sequencer_cells_left_out"] = dropped
        figures["sequencer_nets_replayed"] = len(handed)

        # trim code at 1.8 V and 25 C
        spent = cpu_seconds(resource.RUSAGE_CHILDREN)
        calibration = folder / "header_calibration.spice"
        calibration.write_text(calibration_header(header.read_text()))
        calibration_trips, drawn = trips(folder, "calibration_trips", calibration.name, str(netlist),
                                         CALIBRATION_VDD)
        log = reads_at(folder, "calibration", "fri5t margin: a read pair at 1.8 V and 25 C",
                       calibration.read_text(), calibration.name, str(netlist), cut, reads.CALIBRATION,
                       trim.DEFAULT_CODE, program.cycle_start(0) + CALIBRATION_STOP, args.fine, args.whole,
                       timed=False)
        if parse_fingerprint(log) != drawn:
            raise SimulationError("the calibration deck drew other mismatch for the far column than its trip deck")
        one, zero = bit_line_levels(folder, "calibration", reads.CALIBRATION, CALIBRATION_VDD)
        pairs = reads.predicted_reads(one, zero, calibration_trips)
        code = trim.choose_code(pairs)
        figures.update({"calibration_bl_one_v": one, "calibration_bl_zero_v": zero})
        for index, (written, read) in enumerate(pairs):
            figures[f"calibration_code{index}_errors"] = sum(int(w != r) for w, r in zip(written, read))
            figures[f"calibration_trip{index}_v"] = calibration_trips[index]

        figures["calibration_cpu_s"] = cpu_seconds(resource.RUSAGE_CHILDREN) - spent

        # reads at the corner with that code
        spent = cpu_seconds(resource.RUSAGE_CHILDREN)
        corner_trips, drawn = trips(folder, "corner_trips", str(header), str(netlist), vdd)
        log = reads_at(folder, "corner", "fri5t margin: four reads at the corner", header.read_text(), str(header),
                       str(netlist), cut, reads.JUDGED, code, judged_stop(reads.operations(reads.JUDGED)), args.fine,
                       args.whole, timed=True)
        if parse_fingerprint(log) != drawn:
            raise SimulationError("the corner deck drew other mismatch for the far column than its trip deck")
        judged, access, errors, one, zero = judge_reads(folder, "corner", reads.JUDGED, vdd)
        figures["corner_cpu_s"] = cpu_seconds(resource.RUSAGE_CHILDREN) - spent
        figures.update(judged)
        coarse = judged["max_fine_step_ps"] > FINE_STEP * 1.001e12
        figures.update({
            "read_access_ns": max(access) * 1e9,
            "sense_margin_mv": trim.margin_mv(one, zero, corner_trips[code]),
            "untrimmed_margin_mv": trim.margin_mv(one, zero, corner_trips[trim.DEFAULT_CODE]),
            "bl_one_v": one,
            "bl_zero_v": zero,
            "trip_v": corner_trips[code],
            "code": code,
            "corner_read_errors": errors,
        })
        figures.update({f"trip{index}_v": value for index, value in enumerate(corner_trips)})
        if errors:
            # a word read wrongly at the corner leaves no margin, whatever the levels say
            figures["sense_margin_mv"] = FAILED_MV
            figures["untrimmed_margin_mv"] = FAILED_MV
            status = 1
        if coarse:
            # a step over 10 ps while the latch decides leaves the timing and the dip untrustworthy
            print(f"margin failed: a step of {judged['max_fine_step_ps']:.1f} ps between SAE and the latch closing")
            figures.update({"read_access_ns": FAILED_NS, "sense_margin_mv": FAILED_MV, "untrimmed_margin_mv": FAILED_MV})
        if figures["read_access_ns"] >= FAILED_NS or coarse:
            status = 1
    except (SimulationError, MeasureError, prune.PruneError, trim.TrimError, ValueError) as error:
        print(f"margin failed: {error}")
        figures.setdefault("sense_margin_mv", FAILED_MV)
        figures.setdefault("untrimmed_margin_mv", FAILED_MV)
        figures.setdefault("read_access_ns", FAILED_NS)
        status = 1
    figures.update({f"cpu_{name}_s": value for name, value in RUN_CPU.items()})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
