#!/usr/bin/env python3
"""Sparo drift bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import sparo_model  # noqa: E402
import sparo_points  # noqa: E402

MID_CODES = sparo_points.MID_CODES
TRIM_TEMPS = sparo_points.TRIM_TEMPS
BOX_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "drift"

    # Read both ends of the range with mid codes
    cold, hot = sparo_points.run_trim_points(settings, folder, "drift")

    # Compute this corner's codes
    codes = sparo_model.codes_from_points(cold, hot, MID_CODES)
    chosen = (codes["ptat"], codes["ctat"], codes["value"])
    print(f"codes {chosen}, real {codes['ptat_real']:.2f} {codes['ctat_real']:.2f} "
          f"{codes['value_real']:.2f}", flush=True)

    # Read the kernel's Vref at five temperatures with those codes
    presets = [sparo_model.predicted_vref(point, MID_CODES, chosen) for point in (cold, hot)]
    points = []
    for temp in BOX_TEMPS:
        share = (temp - TRIM_TEMPS[0]) / (TRIM_TEMPS[1] - TRIM_TEMPS[0])
        preset = presets[0] + share * (presets[1] - presets[0])
        points.append({"name": f"box_{temp:g}C", "temp": temp, "codes": chosen, "vref_preset": preset})
    readings = sparo_points.run_points(settings, folder, points, deck=sparo_points.kernel_deck)
    vrefs = [reading["vref"] for reading in readings]

    tc_ppm = sparo_model.box_tc_ppm(BOX_TEMPS, vrefs)
    print(f"ptat_code = {codes['ptat']}")
    print(f"ctat_code = {codes['ctat']}")
    print(f"value_code = {codes['value']}")
    for temp, vref in zip(BOX_TEMPS, vrefs):
        print(f"vref_{int(round(temp * 10)):03d}_mv = {1000 * vref:.4f}")
    steps = [point["step_uv"] for point in (cold, hot, *readings)]
    print(f"step_max_uv = {max(steps):.2f}")
    print(f"runs = {len(TRIM_TEMPS) + len(BOX_TEMPS)}")
    print(f"tc_ppm = {tc_ppm:.3f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "drift")
