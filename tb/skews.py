#!/usr/bin/env python3
"""Sparo runs with the LV and HV device families at different corners."""

# The kit draws the LV and HV globals independently, and the bias's unit current follows
# VGS_hv - Vth_lv, so one family can sit at its slow or fast corner while the other is typical.
# signoff's corners move both families together, so these runs build their own headers from the
# kit's corner libraries. They run the bias and OTA testbenches and the main testbench on the
# extracted kernel at 0 and 70 C, typical passives and 1.2 V, outside CI.

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sparo_points  # noqa: E402

ROOT = sparo_points.ROOT
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
KERNEL = ROOT / "build/extracted/sparo_kernel_merged.spice"

# Skews as (LV corner, HV corner), one family apart first
ONE_FAMILY = [("ss", "tt"), ("ff", "tt"), ("tt", "ss"), ("tt", "ff")]
OPPOSITE = [("ss", "ff"), ("ff", "ss")]
TEMPS = (0.0, 70.0)

# Rows of the main and OTA testbenches, with their limits
LIMITS = {
    "main.vref_mv": (360.0, 440.0),
    "main.wake_us": (None, 50.0),
    "main.recovery_mv": (None, 1.0),
    "main.ready_error_pct": (None, 0.5),
    "main.adc_capture_error_pct": (None, 0.25),
    "main.settle_a_uv": (None, 20.0),
    "main.settle_x_uv": (None, 20.0),
    "main.vref_step_uv": (None, 50.0),
    "main.reset_delay_ns": (0.0, None),
    "ota.gm_ratio": (0.8, 1.25),
}
PRINTED = ["bias.ibias_na", "bias.startup_us", "bias.ota_unit_na", "ota.pm_deg", "ota.gain_vref_db"]

HEADER = """* LV {lv}, HV {hv}, {temp:g} C
.lib {models}/cornerMOSlv.lib mos_{lv}
.lib {models}/cornerMOShv.lib mos_{hv}
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.include {models}/sg13g2_bondpad.lib
.option method=gear reltol=1e-4
.temp {temp:g}
.param vdd=1.2
.param vdrive=1.2
"""


def absolute(text):
    """Return a testbench with its includes of ../spice and of tb made absolute."""
    text = text.replace(".include ../spice/", f".include {ROOT / 'spice'}/")
    return re.sub(r"^\.include (\w+\.spice)$", lambda m: f".include {ROOT / 'tb' / m.group(1)}", text,
                  flags=re.MULTILINE)


def block_deck(bench, header):
    """Return a block testbench behind the header, without the model libraries of its own."""
    lines = (ROOT / "tb" / f"{bench}.spice").read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".lib")]
    return f"{lines[0]}\n.include {header}\n" + absolute("\n".join(body)) + "\n"


def main_deck(header, folder):
    """Return the main testbench on the extracted kernel and the other blocks' schematics."""
    top = folder / "sparo_top.spice"
    top.write_text(sparo_points.top_level((ROOT / "spice/sparo.spice").read_text(), ROOT))
    body = (ROOT / "tb/frame_bench.spice").read_text().replace(".include ../spice/sparo.spice\n", "")
    blocks = "".join(f".include {ROOT / 'spice' / name}.spice\n"
                     for name in ("sparo_pins", "sparo_phases", "sparo_bias", "sparo_otabias"))
    return (f"Sparo main testbench on a skew\n.include {header}\n.param adc_loads=1\n{blocks}"
            f".include {KERNEL}\n.include {top}\n" + absolute(body) + "\n.end\n")


def figures_of(text, bench):
    """Return every 'name = number' line of a log as bench.name."""
    found = {}
    for line in text.splitlines():
        match = sparo_points.FIGURE.match(line)
        if match:
            try:
                found[f"{bench}.{match.group(1)}"] = float(match.group(2))
            except ValueError:
                pass
    return found


def run_all(runs, jobs):
    """Run every (folder, deck) with at most jobs single-thread ngspice processes at once."""
    spiceinit = sparo_points.kit_spiceinit()
    waiting, running, done = list(runs), [], {}
    while waiting or running:
        while waiting and len(running) < jobs:
            folder = waiting.pop(0)
            shutil.copy(spiceinit, folder / ".spiceinit")
            log = open(folder / "deck.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=sparo_points.ngspice_environment())
            print(f"start {folder.relative_to(folder.parent.parent)}", flush=True)
            running.append((folder, process, log))
        time.sleep(2)
        for entry in list(running):
            folder, process, log = entry
            if process.poll() is not None:
                log.close()
                running.remove(entry)
                done[folder] = process.returncode
                print(f"done {folder.relative_to(folder.parent.parent)}: exit {process.returncode}", flush=True)
    return done


def judged(name, value):
    """Return met or missed for a row with limits, and an empty word for a printed figure."""
    if name not in LIMITS:
        return ""
    low, high = LIMITS[name]
    ok = (low is None or value >= low) and (high is None or value <= high)
    return "met" if ok else "missed"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build/skews")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--report", action="store_true", help="read the logs of an earlier run only")
    parser.add_argument("--benches", default="main,bias,ota", help="the testbenches to run, by name")
    arguments = parser.parse_args()
    if not KERNEL.is_file():
        sys.exit(f"skews: no merged kernel netlist at {KERNEL} (run make extract)")
    if not (ROOT / "build/rtl/sparo_seq.vvp").is_file():
        sys.exit("skews: the sequencer is not built (run make rtl)")

    # Write every deck
    cases = [(lv, hv, temp) for lv, hv in ONE_FAMILY + OPPOSITE for temp in TEMPS]
    runs = []
    for lv, hv, temp in ([] if arguments.report else cases):
        case = arguments.out / f"lv_{lv}_hv_{hv}_{temp:g}C"
        case.mkdir(parents=True, exist_ok=True)
        header = case / "header.spice"
        header.write_text(HEADER.format(lv=lv, hv=hv, temp=temp, models=MODELS))
        for bench in arguments.benches.split(","):
            folder = case / bench
            folder.mkdir(exist_ok=True)
            deck = main_deck(header, folder) if bench == "main" else block_deck(bench, header)
            (folder / "deck.spice").write_text(deck)
            runs.append(folder)

    # Run the main testbenches first, since they take longest
    runs.sort(key=lambda folder: folder.name != "main")
    exits = run_all(runs, arguments.jobs)

    # Take the testbenches not run now from the logs of an earlier run
    for lv, hv, temp in cases:
        for bench in ("main", "bias", "ota"):
            folder = arguments.out / f"lv_{lv}_hv_{hv}_{temp:g}C" / bench
            if folder not in exits:
                if not (folder / "deck.log").is_file():
                    sys.exit(f"skews: no log of an earlier run in {folder}")
                exits[folder] = 0

    # Collect and judge
    names = list(LIMITS) + PRINTED
    rows, failures = [], []
    for lv, hv, temp in cases:
        case = arguments.out / f"lv_{lv}_hv_{hv}_{temp:g}C"
        figures = {}
        for bench in ("main", "bias", "ota"):
            folder = case / bench
            text = (folder / "deck.log").read_text(errors="replace")
            if exits[folder] != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
                failures.append(f"{case.name} {bench}: ngspice failed, see {folder / 'deck.log'}")
            figures.update(figures_of(text, bench))
        one_family = (lv, hv) in ONE_FAMILY
        for name in names:
            if name not in figures:
                failures.append(f"{case.name}: no figure {name}")
                continue
            verdict = judged(name, figures[name])
            if verdict == "missed" and one_family:
                failures.append(f"{case.name}: {name} = {figures[name]:.4g} missed")
            rows.append((f"LV {lv}, HV {hv}", f"{temp:g}", name, figures[name], verdict if one_family else "printed"))

    # Write the table, a case to a row, with a missed figure marked
    table = ["| Skew | Temp (C) | " + " | ".join(names) + " |", "| --- | --- | " + " | ".join("---" for _ in names) + " |"]
    cells = {}
    for skew, temp, name, value, verdict in rows:
        cells.setdefault((skew, temp), {})[name] = f"{value:.4g}" + (" missed" if verdict == "missed" else "")
    for (skew, temp), figures in cells.items():
        table.append(f"| {skew} | {temp} | " + " | ".join(figures.get(name, "no figure") for name in names) + " |")
    (arguments.out / "table.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    if failures:
        print("skews: " + "; ".join(failures), file=sys.stderr)
        sys.exit(1)
    print("skews: every one-family skew meets every row")


if __name__ == "__main__":
    main()
