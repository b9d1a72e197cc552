#!/usr/bin/env python3
"""Sparo results table."""

import argparse
import csv
import pathlib
import sys
import tomllib

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")

# Benches that simulate the drawn kernel from its extracted netlist, beside the schematics of the
# other blocks, which signoff's values.csv names "schematic" as a whole
KERNEL_BENCHES = {"main", "wake", "powerup", "line", "pd", "active", "noise"}

# Benches whose points simulate the extracted kernel with its bias and phase generator alone
KERNEL_POINT_BENCHES = {"drift", "trim"}

# Sources of the benches that simulate no netlist of their own, or the model
OTHER_SOURCES = {"model": "model against the extracted kernel, other blocks schematic", "seq": "RTL in Icarus",
                 "flow": "routed sequencer of the stock flow"}


def rows_of(config):
    """Return the spec rows of a configuration and of the files it includes, in order."""
    data = tomllib.loads(config.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(config.parent.parent / data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    """Return the limit of a row as the README writes it."""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = ", ".join(parts)
    return text + " (stretch)" if row.get("stretch") else text


def figure_text(value):
    """Return a figure with four significant digits, and whole numbers from 1000 on."""
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def rst_row(fields):
    """Return one row of a list-table, an empty field as a bare dash."""
    lines = [f"   * - {fields[0]}"] + [f"     - {field}".rstrip() for field in fields[1:]]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=pathlib.Path, help="values.csv of a signoff run")
    parser.add_argument("--config", type=pathlib.Path, default=pathlib.Path("signoff/sparo.toml"))
    parser.add_argument("--pending", type=pathlib.Path, default=pathlib.Path("signoff/pending"))
    parser.add_argument("--rst", action="store_true", help="write a reStructuredText list-table")
    arguments = parser.parse_args()

    # Read the figures of the run
    if not arguments.values.is_file():
        sys.exit(f"no values file: {arguments.values}")
    figures = {}
    sources = {}
    with arguments.values.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            sys.exit(f"{arguments.values} has no row, where, value and netlist columns")
        for record in reader:
            # Take the corner alone from places such as "tt sample 3" and "slow_hot vdd=1.2"
            corner = record["where"].split()[0]
            figures.setdefault((record["row"], corner), []).append(float(record["value"]))
            sources.setdefault(record["row"], set()).add(record["netlist"])

    # Name the rows that are pending
    pending = set()
    for line in arguments.pending.read_text().splitlines():
        key = line.split(" ", 1)[0]
        if key.startswith("sparo:spec:"):
            pending.add(key.split(":")[2])

    # Write the table
    header = ["Row", "Limit", "Unit", *CORNERS, "Source"]
    if arguments.rst:
        print(".. list-table::\n   :header-rows: 1\n")
        print(rst_row(header))
    else:
        print("| " + " | ".join(header) + " |")
        print("| " + " | ".join("---" for _ in header) + " |")
    for row in rows_of(arguments.config):
        name = row["name"]
        cells = []
        for corner in CORNERS:
            values = figures.get((name, corner))
            if not values:
                cells.append("")
                continue
            worst = min(values) if "min" in row else max(values)
            cells.append(figure_text(worst) + (f" (worst of {len(values)})" if len(values) > 1 else ""))
        bench = row["figure"].split(".")[0]
        if name in pending and name not in sources:
            source = "no figure, see signoff/pending"
        elif bench in OTHER_SOURCES and name in sources:
            source = OTHER_SOURCES[bench]
        elif bench in KERNEL_BENCHES and sources.get(name) == {"schematic"}:
            source = "extracted kernel, other blocks schematic"
        elif bench in KERNEL_POINT_BENCHES and sources.get(name) == {"schematic"}:
            source = "extracted kernel with its bias blocks and phase generator, frames from sources"
        else:
            source = ", ".join(sorted(sources.get(name, {"no figure"})))
        fields = [name, limit_text(row), row.get("unit", ""), *cells, source]
        print(rst_row(fields) if arguments.rst else "| " + " | ".join(fields) + " |")


if __name__ == "__main__":
    main()
