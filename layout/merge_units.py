#!/usr/bin/env python3
"""Sparo kernel extraction with merged unit capacitors."""

# Magic writes each unit of the capacitor arrays as its own cap_cmim, and the kit's cap_cmim puts
# 55 mohm in series with every one. With 625 such units on X, the simulated Vref at tt and 35 C
# moved by 0.67 mV between step caps of 5 and 20 ns and wandered by up to 10 uV from frame to frame.
# Units that share both nets and their size are one capacitor of the summed area. The area term is
# exactly additive, the kit's perimeter term is 40 aF/m, and the mismatch of one instance scales with
# the inverse root of its area, as that of the sum of independent units does.

import argparse
import pathlib
import re
import sys

UNIT = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\s+l=(\S+)\s+w=(\S+)\s*$")


def merge(lines):
    """Return the netlist lines with parallel equal units merged, the unit count and the group count."""
    counts, kept = {}, []
    for line in lines:
        match = UNIT.match(line)
        if not match:
            kept.append(line)
            continue
        key = match.group(2, 3, 4, 5)
        if key not in counts:
            counts[key] = 0
            kept.append(key)
        counts[key] += 1

    # Write each group where its first unit stood
    written = []
    for index, entry in enumerate(kept):
        if not isinstance(entry, tuple):
            written.append(entry)
            continue
        plus, minus, length, width = entry
        count = counts[entry]
        note = f" $ {count} units of l={length}" if count > 1 else ""
        written.append(f"Xunits{index} {plus} {minus} cap_cmim l={scaled(length, count)} w={width}{note}")
    return written, sum(counts.values()), len(counts)


def scaled(length, count):
    """Return a length with its unit suffix, multiplied by count."""
    match = re.fullmatch(r"([0-9.eE+-]+)u", length)
    if not match:
        raise ValueError(f"unit capacitor length not in um: {length}")
    return f"{float(match.group(1)) * count:.6g}u"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=pathlib.Path)
    parser.add_argument("target", type=pathlib.Path)
    arguments = parser.parse_args()
    if not arguments.source.is_file():
        sys.exit(f"merge_units: no extracted netlist at {arguments.source}")
    lines = arguments.source.read_text().splitlines()
    if not any(line.lower().startswith(".subckt sparo_kernel ") for line in lines):
        sys.exit(f"merge_units: {arguments.source} holds no subcircuit sparo_kernel")

    # Merge and write
    written, units, merged = merge(lines)
    if units == 0:
        sys.exit("merge_units: no cap_cmim units found")
    header = "* sparo_kernel, extracted by Magic, unit capacitors merged by layout/merge_units.py"
    body = [line for line in written if not line.startswith("* sparo_kernel, extracted")]
    arguments.target.parent.mkdir(parents=True, exist_ok=True)
    arguments.target.write_text(header + "\n" + "\n".join(body) + "\n")
    print(f"merge_units: {units} cap_cmim units in {merged} capacitors, wrote {arguments.target}")


if __name__ == "__main__":
    main()
