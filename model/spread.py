#!/usr/bin/env python3
"""Sparo mismatch spread from the model."""

import argparse
import json
import math
import pathlib
import re
import sys

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sparo_model  # noqa: E402

SAMPLES = 100
SEED = 7
TRIM_TEMPS = (0.0, 70.0)
BOX_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
FIGURE = re.compile(r"^\s*(vref_end|vgs_a|vgs_b)\s*=\s*(\S+)\s*$")

# Unit capacitor mismatch
# The kit's MIM model draws each instance with a relative sigma of 1 % over the square root of its
# area in square micrometres. The unit cell is 1.145 um by 1.14 um.
UNIT_SIGMA = 0.01 / math.sqrt(1.145 * 1.14)

# Unit counts of each array part, in the order of the codes' bits
C1_PARTS = (sparo_model.C1_FIXED, 10, 20, 40)
C2_PARTS = (sparo_model.C2_FIXED, 3, 6, 12)
C3_PARTS = (sparo_model.C3_FIXED, 1, 2, 4, 8, 16, 32)


def read_samples(trim_dir):
    """Return VGS_A and VGS_B at both trim temperatures for every mismatch sample of a trim run."""
    rows = []
    for sample in sorted(trim_dir.glob("*_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1])):
        row = []
        for temp in TRIM_TEMPS:
            log = sample / "trim" / f"trim_{temp:g}C" / "point.log"
            if not log.is_file():
                sys.exit(f"missing point log: {log}")
            found = {}
            for line in log.read_text(errors="replace").splitlines():
                match = FIGURE.match(line)
                if match:
                    found[match.group(1)] = float(match.group(2))
            if set(found) != {"vref_end", "vgs_a", "vgs_b"}:
                sys.exit(f"{log} lacks a figure")
            row += [found["vgs_a"], found["vgs_b"]]
        rows.append(row)
    if len(rows) < 5:
        sys.exit(f"need at least five mismatch samples in {trim_dir}, found {len(rows)}")
    return np.array(rows)


def part_values(parts, random):
    """Draw the unit counts of each array part with its mismatch."""
    return [count * (1 + random.normal(0, UNIT_SIGMA / math.sqrt(count))) for count in parts]


def capacitances(draw, codes):
    """C1, C2 and C3 in units for codes, from one draw of every array part."""
    c1_parts, c2_parts, c3_parts = draw
    ptat, ctat, value = codes
    c1 = c1_parts[0] + sum(part for bit, part in enumerate(c1_parts[1:]) if ptat >> bit & 1)
    c2 = c2_parts[0] + sum(part for bit, part in enumerate(c2_parts[1:]) if ctat >> bit & 1)
    c3 = c3_parts[0] + sum(part for bit, part in enumerate(c3_parts[1:]) if value >> bit & 1)
    return c1, c2, c3


def balance(vgs_a, vgs_b, caps):
    c1, c2, c3 = caps
    return (c1 * (vgs_a - vgs_b) + c2 * vgs_a) / c3


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("readings", type=pathlib.Path, help="readings.json of the model testbench at tt")
    parser.add_argument("trim", type=pathlib.Path, help="signoff's trim testbench folder with its mismatch samples")
    parser.add_argument("out", type=pathlib.Path, help="folder for the CSV and the plot")
    arguments = parser.parse_args()

    # Fit the model at tt
    readings = json.loads(arguments.readings.read_text())
    if readings.get("corner") != "tt":
        sys.exit("the readings must come from the model testbench at tt")
    model = sparo_model.SparoModel(readings["core"], readings["amplifier"], readings["frames"], readings["held"])

    # Estimate the core pair's mismatch from the transistor samples
    # Each sample gives VGS_A and VGS_B at 0 and 70 C. Their covariance about the samples' mean
    # carries the offsets, their drift with temperature and the coupling of the two legs.
    samples = read_samples(arguments.trim)
    covariance = np.cov(samples, rowvar=False)
    print(f"core mismatch from {len(samples)} transistor samples: sigma VGS_A {1e3 * math.sqrt(covariance[0, 0]):.2f} mV, "
          f"VGS_B {1e3 * math.sqrt(covariance[1, 1]):.2f} mV at 0 C", flush=True)

    # Draw every sample from the model
    random = np.random.default_rng(SEED)
    offsets = random.multivariate_normal(np.zeros(4), covariance, size=SAMPLES)
    mid = sparo_model.MID_CODES
    rows = []
    for offset in offsets:
        draw = (part_values(C1_PARTS, random), part_values(C2_PARTS, random), part_values(C3_PARTS, random))

        def point(temp, codes):
            share = (temp - TRIM_TEMPS[0]) / (TRIM_TEMPS[1] - TRIM_TEMPS[0])
            vgs_a = float(model.vgs_a(temp)) + offset[0] + share * (offset[2] - offset[0])
            vgs_b = float(model.vgs_b(temp)) + offset[1] + share * (offset[3] - offset[1])
            nominal = sparo_model.ideal_vref(float(model.vgs_a(temp)), float(model.vgs_b(temp)), codes)
            scale = balance(vgs_a, vgs_b, capacitances(draw, codes)) / nominal
            return {"temp": temp, "vgs_a": vgs_a, "vgs_b": vgs_b, "vref": model.vref(temp, codes) * scale}

        # Trim as the trim procedure does, from two points with mid codes
        codes = sparo_model.codes_from_points(point(TRIM_TEMPS[0], mid), point(TRIM_TEMPS[1], mid))
        chosen = (codes["ptat"], codes["ctat"], codes["value"])
        trimmed = [point(temp, chosen)["vref"] for temp in BOX_TEMPS]
        rows.append({"untrimmed_mv": 1e3 * point(35.0, mid)["vref"], "margin_lsb": sparo_model.trim_margin(codes),
                     "trimmed_mv": 1e3 * trimmed[2], "tc_ppm": sparo_model.box_tc_ppm(BOX_TEMPS, trimmed),
                     "codes": chosen})

    # Write the samples and their summary
    arguments.out.mkdir(parents=True, exist_ok=True)
    lines = ["# Generated by model/spread.py from the model at tt: 100 draws of the core pair's mismatch,",
             f"# estimated from {len(samples)} transistor samples of the trim testbench, and of the kit's MIM unit mismatch.",
             "sample,untrimmed_35c_mv,margin_lsb,ptat_code,ctat_code,value_code,trimmed_35c_mv,tc_ppm"]
    for index, row in enumerate(rows, 1):
        lines.append(f"{index},{row['untrimmed_mv']:.3f},{row['margin_lsb']:.3f},{row['codes'][0]},{row['codes'][1]},"
                     f"{row['codes'][2]},{row['trimmed_mv']:.3f},{row['tc_ppm']:.2f}")
    (arguments.out / "mismatch_spread.csv").write_text("\n".join(lines) + "\n")
    untrimmed = np.array([row["untrimmed_mv"] for row in rows])
    trimmed = np.array([row["trimmed_mv"] for row in rows])
    drift = np.array([row["tc_ppm"] for row in rows])
    margins = np.array([row["margin_lsb"] for row in rows])
    print(f"untrimmed Vref at 35 C: mean {untrimmed.mean():.2f} mV, sigma {untrimmed.std(ddof=1):.2f} mV, "
          f"from {untrimmed.min():.2f} to {untrimmed.max():.2f} mV")
    print(f"trim margin: least {margins.min():.3f} LSB, {int(np.sum(margins < 0.5))} of {SAMPLES} below 0.5 LSB")
    print(f"trimmed Vref at 35 C: from {trimmed.min():.2f} to {trimmed.max():.2f} mV")
    print(f"trimmed drift: mean {drift.mean():.1f} ppm/C, greatest {drift.max():.1f} ppm/C, "
          f"{int(np.sum(drift > 60))} of {SAMPLES} above 60")

    # Plot both spreads
    figure, axes = plt.subplots(1, 2, figsize=(7.2, 2.6))
    axes[0].hist(untrimmed, bins=20, label="untrimmed, mid codes")
    axes[0].hist(trimmed, bins=20, label="trimmed")
    axes[0].set_xlabel("Vref at 35 C (mV)")
    axes[0].legend(fontsize=7)
    axes[1].hist(drift, bins=20)
    axes[1].set_xlabel("Drift after trim (ppm/C)")
    for axis in axes:
        axis.set_ylabel("Samples")
        axis.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out / "mismatch_spread.png", dpi=110)


if __name__ == "__main__":
    main()
