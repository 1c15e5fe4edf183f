"""The sequencer's OpenROAD flow on sky130_fd_sc_hd and the figures of its routed layout."""

import hashlib
import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
BUILD = pathlib.Path("build/flow")
RESULTS = BUILD / "results/sky130hd/fri5t_seq/base"
LOGS = BUILD / "logs/sky130hd/fri5t_seq/base"
REPORTS = BUILD / "reports/sky130hd/fri5t_seq/base"
STAMP = BUILD / "inputs.sha256"
RUN_TIME = BUILD / "run_time_s"
CONFIG = "flow/config.mk"
SLACK_SCRIPT = "flow/slack.tcl"
CORNERS = ("slow", "fast")
FINAL_FILES = ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds")

FAILING = {"violations": 9999, "clock_period_ns": 99.0, "derate_pct": -1.0,
           "setup_slack_slow_ns": -99.0, "hold_slack_slow_ns": -99.0,
           "setup_slack_fast_ns": -99.0, "hold_slack_fast_ns": -99.0}

FLOAT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    """The flow failed, or one of its reports is missing or unreadable."""


# parsers

def parse_route_metrics(text):
    """Detailed-route DRC count from the flow's metrics of the routing step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict) or "detailedroute__route__drc_errors" not in metrics:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors")
    value = metrics["detailedroute__route__drc_errors"]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route DRC count {value!r} is not a count")
    return value


def parse_route_log(text):
    """The router's last count of violations, from the end of its last iteration."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("route log has no final count of violations")
    return int(counts[-1])


def parse_slack_report(text):
    """Figures of one corner's timing run (flow/slack.tcl)."""
    values = {}
    half_cycle = []
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name == "half_cycle_path":
            fields = value.split()
            if len(fields) != 3 or not re.fullmatch(FLOAT, fields[2]):
                raise FlowError(f"half-cycle path line is garbled: {line!r}")
            half_cycle.append((fields[0], fields[1], float(fields[2])))
        else:
            values[name] = value
    if values.get("complete") != "yes":
        raise FlowError("timing report is truncated")
    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        value = values.get(name, "")
        if not re.fullmatch(FLOAT, value):
            raise FlowError(f"{name} is missing or not a number: {value!r}")
        figures[name] = float(value)
    unrouted = values.get("unrouted_nets", "")
    if not re.fullmatch(r"\d+", unrouted):
        raise FlowError(f"unrouted_nets is missing or not a count: {unrouted!r}")
    figures["unrouted_nets"] = int(unrouted)
    figures["half_cycle"] = half_cycle
    return figures


def sdc_commands(text):
    """Commands of an SDC written by OpenSTA, with continued lines joined."""
    joined = re.sub(r"\\\n", " ", text)
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def parse_period(text):
    """Period of the single clock on a port or pin, in ns.

    A virtual clock has no source and must run at the same period, since it stands for a
    requester on the same clock.
    """
    primary, virtual = [], []
    for command in sdc_commands(text):
        if command.split()[0] != "create_clock":
            continue
        match = re.search(r"-period\s+(\S+)", command)
        if not match or not re.fullmatch(FLOAT, match.group(1)):
            raise FlowError(f"clock without a readable period: {command!r}")
        sourced = re.search(r"\[get_(?:ports|pins)\b", command)
        (primary if sourced else virtual).append(float(match.group(1)))
    if len(primary) != 1:
        raise FlowError(f"{len(primary)} primary clocks in the constraints, one expected")
    for period in virtual:
        if period != primary[0]:
            raise FlowError(f"a virtual clock of {period} ns beside the primary clock of {primary[0]} ns")
    return primary[0]


def parse_derate_pct(text):
    """The smallest derate, in percent, over cells and nets, early and late, clock and data paths.

    A global set_timing_derate without -cell_delay or -net_delay covers both, and one without
    -clock or -data covers both paths. Any of the sixteen cases left without a derate gives 0.
    """
    slots = {}
    for command in sdc_commands(text):
        words = command.split()
        if words[0] != "set_timing_derate":
            continue
        if "[" in command:
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(numbers) != 1 or not re.fullmatch(FLOAT, numbers[0]):
            raise FlowError(f"derate without a readable factor: {command!r}")
        factor = float(numbers[0])
        sides = [side for side in ("early", "late") if f"-{side}" in flags]
        if len(sides) != 1:
            raise FlowError(f"derate without one of -early or -late: {command!r}")
        if "-cell_check" in flags:
            continue
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        paths = [path for path in ("clock", "data") if f"-{path}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    slots[(kind, sides[0], path, edge)] = factor
    margins = []
    for kind in ("cell", "net"):
        for side in ("early", "late"):
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    factor = slots.get((kind, side, path, edge), 1.0)
                    margins.append(1.0 - factor if side == "early" else factor - 1.0)
    return round(max(0.0, min(margins)) * 100.0, 3)


# flow

def input_digest(environment):
    digest = hashlib.sha256()
    digest.update(f"{environment['FLOW_HOME']}\n{environment['PDK_ROOT']}\n".encode())
    paths = [pathlib.Path("rtl/fri5t_seq.sv"), pathlib.Path("/opt/signoff/sdc.tcl")]
    paths += sorted(pathlib.Path("flow").iterdir())
    for path in paths:
        digest.update(f"{path}\n".encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def finished_run_matches(digest):
    if not STAMP.is_file() or STAMP.read_text().strip() != digest:
        return False
    return all((RESULTS / name).is_file() for name in FINAL_FILES)


def make_command(environment, *targets):
    return ["make", "-f", f"{environment['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", *targets]


def run_flow(environment, digest):
    # A changed input restarts the run from an empty folder, because the flow's own
    # dependencies do not cover the SDC and the hooks of the later steps.
    if BUILD.exists():
        shutil.rmtree(BUILD)
    BUILD.mkdir(parents=True)
    started = time.monotonic()
    with open(BUILD / "flow.log", "w") as log:
        result = subprocess.run(make_command(environment), stdout=log, stderr=subprocess.STDOUT, env=environment)
    elapsed = time.monotonic() - started
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {BUILD / 'flow.log'}")
    missing = [name for name in FINAL_FILES if not (RESULTS / name).is_file()]
    if missing:
        raise FlowError(f"the flow finished without {', '.join(missing)}")
    RUN_TIME.write_text(f"{elapsed:.1f}\n")
    STAMP.write_text(digest + "\n")


def liberty_files(environment):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(make_command(environment, *[f"print-{name}" for name in names]) + ["-s"],
                            capture_output=True, text=True, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow's Liberty files could not be read: {result.stderr.strip()}")
    found = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    files = {}
    for corner, name in zip(CORNERS, names):
        paths = found.get(name, "").split()
        if len(paths) != 1:
            raise FlowError(f"{name} names {len(paths)} files, one expected")
        files[corner] = paths[0]
    return files


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise FlowError(f"report {path} is missing") from error


def time_corner(environment, corner, liberty):
    timing = BUILD / "sta"
    timing.mkdir(exist_ok=True)
    sdc = timing / f"{corner}.sdc"
    sdc.unlink(missing_ok=True)
    variables = dict(environment, SEQUENCER_RESULTS=str(RESULTS), SEQUENCER_LIBERTY=liberty,
                     SEQUENCER_SESSION_SDC=str(sdc))
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", SLACK_SCRIPT],
                            capture_output=True, text=True, env=variables)
    (timing / f"{corner}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the {corner} timing run stopped with status {result.returncode}")
    figures = parse_slack_report(result.stdout)
    constraints = read(sdc)
    figures["clock_period_ns"] = parse_period(constraints)
    figures["derate_pct"] = parse_derate_pct(constraints)
    return figures


def measure(environment, figures):
    drc = max(parse_route_metrics(read(LOGS / "5_2_route.json")), parse_route_log(read(LOGS / "5_2_route.log")))
    corners = {}
    for corner, liberty in liberty_files(environment).items():
        corners[corner] = time_corner(environment, corner, liberty)
    figures["violations"] = drc + max(corner["unrouted_nets"] for corner in corners.values())
    periods = {corner["clock_period_ns"] for corner in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"the corners were timed at different periods: {sorted(periods)}")
    figures["clock_period_ns"] = periods.pop()
    figures["derate_pct"] = min(corner["derate_pct"] for corner in corners.values())
    for corner, values in corners.items():
        figures[f"setup_slack_{corner}_ns"] = values["setup_slack_ns"]
        figures[f"hold_slack_{corner}_ns"] = values["hold_slack_ns"]
    return corners["slow"]["half_cycle"]


def flow_environment():
    environment = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not environment.get(name):
            raise FlowError(f"{name} is not set")
    environment["NUM_CORES"] = "2"
    return environment


def show(value):
    if isinstance(value, float) and math.isfinite(value):
        return f"{value:.4g}" if abs(value) >= 1e-3 or value == 0 else f"{value:.3e}"
    return str(value)


def main():
    os.chdir(ROOT)
    figures = {}
    half_cycle = []
    status = 0
    try:
        environment = flow_environment()
        digest = input_digest(environment)
        if finished_run_matches(digest):
            print(f"reusing the run in {BUILD}, whose inputs are unchanged", file=sys.stderr)
        else:
            run_flow(environment, digest)
        half_cycle = measure(environment, figures)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        status = 1
    for name, failing in FAILING.items():
        print(f"{name} = {show(figures.get(name, failing))}")
    if RUN_TIME.is_file() and status == 0:
        print(f"run_time_s = {RUN_TIME.read_text().strip()}")
    for start, end, slack in half_cycle:
        print(f"half-cycle path {start} -> {end}: slack {slack:.3f} ns at the slow corner", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())
