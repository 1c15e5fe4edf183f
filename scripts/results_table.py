"""Type out the README's result tables from a signoff run's spec/values.csv."""

import csv
import sys
from collections import defaultdict

CORNERS = ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]


def load(path):
    values = defaultdict(list)
    units = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split()[0]
            values[(row["row"], corner)].append(float(row["value"]))
            units[row["row"]] = row["unit"]
    return values, units


def number(value):
    return f"{value:.4g}"


def main(path):
    values, units = load(path)
    rows = list(dict.fromkeys(name for name, _ in values))
    print("| Row | Unit | " + " | ".join(CORNERS) + " |")
    print("|---|---|" + "---|" * len(CORNERS))
    for name in rows:
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            if not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(number(found[0]))
            else:
                cells.append(f"{number(min(found))} to {number(max(found))}")
        print(f"| {name} | {units[name]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fri5t/spec/values.csv")
