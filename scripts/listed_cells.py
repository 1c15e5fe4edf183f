"""Fails when a netlist or bench instantiates a kit cell that signoff/fri5t.toml does not list.

A listed kit cell is simulated as its extraction from the kit's layout, and one left out would
silently fall back to the kit's SPICE, which has no junction areas and no wiring.
"""

import re
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from fri5t.prune import joined_lines  # noqa: E402

KIT_CELL = re.compile(r"sky130_fd_sc_hd__\w+")


def instantiated(path):
    cells = set()
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if words and words[0][0] in "Xx":
            names = [word for word in words[1:] if "=" not in word]
            if names and KIT_CELL.fullmatch(names[-1]):
                cells.add(names[-1])
    return cells


def main(config, paths):
    settings = tomllib.loads(Path(config).read_text())
    used = {}
    for path in paths:
        for cell in instantiated(path):
            used.setdefault(cell, path)
    if not used:
        print("no kit cell found in the netlists", file=sys.stderr)
        return 1

    # the library, and every command bench that names its own cells
    lists = {"[library]": settings["library"]["cells"]}
    for bench in settings.get("bench", []):
        if "cell" in bench:
            lists[f"bench {bench['name']}"] = bench["cell"]
    missing = 0
    for where, cells in lists.items():
        for cell in sorted(set(used) - set(cells)):
            print(f"{cell} is used in {used[cell]} but not listed in {where} of {config}", file=sys.stderr)
            missing += 1
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2:]))
