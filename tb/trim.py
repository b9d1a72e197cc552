#!/usr/bin/env python3
"""Sparo trim range bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import sparo_model  # noqa: E402
import sparo_points  # noqa: E402


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "trim"

    # Read both ends of the range with mid codes
    cold, hot = sparo_points.run_trim_points(settings, folder, "trim")

    # Find this sample's ideal codes and their distance from the range ends
    codes = sparo_model.codes_from_points(cold, hot, sparo_points.MID_CODES)
    print(f"ptat_real = {codes['ptat_real']:.3f}")
    print(f"ctat_real = {codes['ctat_real']:.3f}")
    print(f"value_real = {codes['value_real']:.3f}")
    print(f"step_max_uv = {max(cold['step_uv'], hot['step_uv']):.2f}")
    print(f"runs = {len(sparo_points.TRIM_TEMPS)}")
    print(f"margin_lsb = {sparo_model.trim_margin(codes):.3f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "trim")
