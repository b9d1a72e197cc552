#!/usr/bin/env python3
"""Sparo trim range bench."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sparo_codes
import sparo_points

MID_CODES = (4, 4, 32)
TRIM_TEMPS = (0.0, 70.0)


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "trim"

    # Read the core and Vref at both ends of the range with mid codes
    print(f"trim at {settings['SIGNOFF_CORNER']}: two points with mid codes", flush=True)
    points = [{"name": f"trim_{temp:g}C", "temp": temp, "codes": MID_CODES, "vref_preset": 0.40}
              for temp in TRIM_TEMPS]
    cold, hot = sparo_points.run_points(settings, folder, points)

    # Find this sample's ideal codes and their distance from the range ends
    codes = sparo_codes.ideal_codes(cold, hot, MID_CODES)
    print(f"ptat_real = {codes['ptat_real']:.3f}")
    print(f"ctat_real = {codes['ctat_real']:.3f}")
    print(f"value_real = {codes['value_real']:.3f}")
    print(f"runs = {len(TRIM_TEMPS)}")
    print(f"margin_lsb = {sparo_codes.trim_margin(codes):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        sys.exit(1)
