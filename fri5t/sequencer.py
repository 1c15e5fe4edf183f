"""Logic checks of the sequencer fri5t_seq, run with Icarus on the RTL and the mapped netlist.

Run as `python3 -m fri5t.sequencer`, with the run folder in SIGNOFF_DIR.
"""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
FAILED = 9999

RTL = ROOT / "rtl" / "fri5t_seq.sv"
NETLIST = ROOT / "build" / "seq" / "fri5t_seq.v"
CYCLE_BENCH = ROOT / "tb" / "fri5t_seq_tb.sv"
RESET_BENCH = ROOT / "tb" / "fri5t_seq_reset_tb.sv"

# name, bench, top module, design, extra defines, figure
RUNS = (
    ("cycle_rtl", CYCLE_BENCH, "fri5t_seq_tb", RTL, (), "failures"),
    ("reset_rtl", RESET_BENCH, "fri5t_seq_reset_tb", RTL, (), "reset_unknown_outputs"),
    ("reset_netlist", RESET_BENCH, "fri5t_seq_reset_tb", NETLIST, ("-DNETLIST",), "reset_unknown_outputs"),
)


class SimulationError(Exception):
    pass


def cell_models():
    verilog = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    return [verilog / "primitives.v", verilog / "sky130_fd_sc_hd.v"]


def parse(text, name):
    """The figure that a bench prints as its last line, or None if that line is missing or garbled."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        return None
    found = re.fullmatch(re.escape(name) + r" = (\d+)", lines[-1])
    if found is None:
        return None

    # a repeated figure is ambiguous
    if sum(line.startswith(name + " ") or line.startswith(name + "=") for line in lines) != 1:
        return None
    return int(found.group(1))


def execute(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise SimulationError(f"{command[0]}: {error}") from error
    log.write("$ " + " ".join(str(part) for part in command) + "\n")
    log.write(result.stdout)
    log.write(result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} exited with status {result.returncode}, see {log.name}")
    return result.stdout


def simulate(folder, name, bench, top, design, defines, figure):
    for source in (bench, design, *cell_models()):
        if not source.is_file():
            hint = " (make seq writes it)" if source == NETLIST else ""
            raise SimulationError(f"{source} is missing{hint}")
    image = folder / f"{name}.vvp"
    with open(folder / f"{name}.log", "w") as log:
        compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines,
                           "-s", top, "-o", str(image), str(bench), str(design)]
        execute(compile_command + [str(model) for model in cell_models()], log)
        output = execute(["vvp", "-n", str(image)], log)
    value = parse(output, figure)
    if value is None:
        raise SimulationError(f"{name} printed no final '{figure} = N' line")
    return value


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer"))
    folder.mkdir(parents=True, exist_ok=True)
    figures = {"failures": 0, "reset_unknown_outputs": 0}
    status = 0
    for name, bench, top, design, defines, figure in RUNS:
        try:
            value = simulate(folder, name, bench, top, design, defines, figure)
        except SimulationError as error:
            print(f"{name} failed: {error}", file=sys.stderr)
            value = FAILED
            status = 1
        figures[figure] = min(figures[figure] + value, FAILED)
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
