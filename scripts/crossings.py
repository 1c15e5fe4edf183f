"""Run each block's shortest bench and access where the specification's ranges cross outside the
corners, and write doc/crossings.rst from what the runs printed."""

import argparse
import re
import tomllib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/fri5t.toml"

# each crossing is a corner's process with the temperature or supply of the opposite end
CROSSINGS = [
    ("ss_cold", {"temp": 85}, "ss, 85 C, 1.62 V"),
    ("fs_cold", {"temp": 85, "vdd": 1.98}, "fs, 85 C, 1.98 V"),
    ("ff_hot", {"temp": 0, "vdd": 1.62}, "ff, 0 C, 1.62 V"),
    ("sf_hot", {"temp": 0}, "sf, 0 C, 1.98 V"),
]

# bench, the block that it judges, and the printed figures that the table shows
BENCHES = [
    ("cell", "fri5t_bitcell", ["trip_v", "write0_ns", "write1_margin_mv", "restore_margin_ns", "bl_read1_v"]),
    ("hold", "fri5t_column", ["q0_max_v"]),
    ("hold_active", "fri5t_bitcell under bit-line activity", ["q0_active_v"]),
    ("strobes", "fri5t_seq, fri5t_ctrl, fri5t_decoder", ["read_wl_rise_ns", "sae_rise_ns", "other_wl_max_v"]),
    ("margin", "fri5t_sense and the far column's read path",
     ["sense_margin_mv", "untrimmed_margin_mv", "read_access_ns", "code"]),
    ("access", "whole macro", ["read_access_ns", "sae_far_zero_after_one_ns", "bl_at_sae_one_after_zero_v"]),
]

def row_limits():
    """Limits of every row by its figure, from the configuration and the locked file it includes."""
    limits = {}
    for path in ("signoff/fri5t.limits.toml", CONFIG):
        with open(ROOT / path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                if not row.get("stretch"):
                    limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return limits


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(?:\s|$)")


def run(folder, corner, at, bench):
    out = folder / f"{corner}_{bench}"
    # the nominal die on one thread, since the mismatch samples belong to the corners' own rows
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "-j", "1", "--out", str(out)]
    for name, value in at.items():
        command += ["--at", f"{name}={value}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / f"{corner}_{bench}.log").write_text(result.stdout + result.stderr + f"exit {result.returncode}\n")
    return result.returncode, out


def collected(folder, corner, bench):
    """Exit code and folder of a run already made, from its log."""
    log = folder / f"{corner}_{bench}.log"
    if not log.exists():
        return 1, folder / f"{corner}_{bench}"
    text = log.read_text()
    match = re.search(r"^exit (-?\d+)$", text, re.MULTILINE)
    if match:
        return int(match.group(1)), folder / f"{corner}_{bench}"

    # logs written before the exit code was kept count as failed where a run did
    failed = re.search(r"exit code|failed|not measured", text)
    return int(bool(failed)), folder / f"{corner}_{bench}"


def printed(out):
    """Every figure that the bench's runs printed, from their logs."""
    figures = {}
    for log in sorted(out.glob("spec/*/*/*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def rows(out):
    """Judged rows of the run, from its table."""
    table = out / "spec" / "table.md"
    found = []
    if not table.exists():
        return found
    for line in table.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) >= 8:
            found.append({"row": cells[0], "limit": cells[1], "worst": cells[2], "unit": cells[3],
                          "status": cells[7]})
    return found


def outcome(returncode, out, bench, wanted, limits):
    figures = printed(out)
    missing = [name for name in wanted if name not in figures]
    judged = rows(out)
    missed = [row for row in judged if row["status"].startswith("missed") and "stretch" not in row["status"]]

    # rows that sample mismatch are not judged on the nominal die, so their limits are applied here
    if not judged:
        for name, value in figures.items():
            for row, low, high in limits.get(f"{bench}.{name}", []):
                ok = (low is None or value >= low) and (high is None or value <= high)
                bound = f"at least {low}" if low is not None else f"at most {high}"
                judged.append({"row": row, "limit": bound, "worst": f"{value:.5g}", "unit": "",
                               "status": "met" if ok else "missed"})
                if not ok:
                    missed.append(judged[-1])
    if returncode != 0 and not judged:
        status = f"failed to run (exit {returncode})"
    elif missing:
        status = "figures missing: " + ", ".join(missing)
    elif missed:
        status = "missed: " + ", ".join(row["row"] for row in missed)
    else:
        status = "met" if judged else "ran, no row of its own"
    return figures, judged, status


def write(path, results):
    lines = [
        ".. generated by scripts/crossings.py (make crossings) from the runs it lists",
        "",
        "Crossings of the specification's ranges",
        "=======================================",
        "",
        "The five corners hold each process at one end of the temperature and supply ranges. These runs",
        "take the process of a corner to the other end of one or both ranges, where no corner goes, and",
        "simulate each block's shortest bench and ``access`` on the schematic, nominal die only, with VWLL at",
        "the corner's offset. A row's status is the sign-off command's judgement against the row's own",
        "limit. The rows that sample mismatch (``margin``'s) are held here to their limits on the nominal",
        "die, and benches without rows are shown with their main figures only.",
        "",
    ]
    for label, entries in results:
        lines += [label, "-" * len(label), "", ".. list-table::", "   :header-rows: 1", "",
                  "   * - Bench", "     - Block", "     - Figures", "     - Rows", "     - Status"]
        for bench, block, wanted, figures, judged, status in entries:
            shown = ", ".join(f"{name} = {figures[name]:.4g}" for name in wanted if name in figures) or "none"
            judged_text = ", ".join(f"{row['row']} {row['worst']} {row['unit']} ({row['limit']})"
                                    for row in judged) or "none"
            lines += [f"   * - ``{bench}``", f"     - {block}", f"     - {shown}", f"     - {judged_text}",
                      f"     - {status}"]
        lines.append("")
    path.write_text("\n".join(lines))


def main(argv=None):
    arguments = argparse.ArgumentParser(prog="python3 scripts/crossings.py")
    arguments.add_argument("--out", default="build/crossings", help="folder of the runs")
    arguments.add_argument("--jobs", type=int, default=2, help="runs at once, each on one thread")
    arguments.add_argument("--doc", default="doc/crossings.rst")
    arguments.add_argument("--collect", action="store_true", help="write the document from the runs already made")
    options = arguments.parse_args(argv)
    folder = (ROOT / options.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    jobs = [(corner, at, label, bench, block, wanted)
            for corner, at, label in CROSSINGS for bench, block, wanted in BENCHES]
    if options.collect:
        done = [collected(folder, job[0], job[3]) for job in jobs]
    else:
        with ThreadPoolExecutor(options.jobs) as pool:
            done = list(pool.map(lambda job: run(folder, job[0], job[1], job[3]), jobs))

    limits = row_limits()
    results, failures = [], 0
    for (corner, at, label, bench, block, wanted), (returncode, out) in zip(jobs, done):
        figures, judged, status = outcome(returncode, out, bench, wanted, limits)
        failures += status not in ("met", "ran, no row of its own")
        if not results or results[-1][0] != label:
            results.append((label, []))
        results[-1][1].append((bench, block, wanted, figures, judged, status))
        print(f"{label}: {bench}: {status}")
    write(ROOT / options.doc, results)

    # the record is the product here, so a missed crossing is listed, and the target still fails
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
