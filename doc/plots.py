#!/usr/bin/env python3
"""Sparo datasheet plots."""

import argparse
import json
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import sparo_model  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_hot")
BOX_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
NOISE_PARTS = ("core_a_uv", "core_b_uv", "ota_uv", "ktc_x_uv", "ktc_hold_uv")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
SIZE = (4.6, 3.0)


def log_of(records, run, bench, corner, name):
    """Return the text of one log of a signoff sim run under records, failing when it is missing."""
    path = records / run / "spec" / bench / corner / name
    if not path.is_file():
        sys.exit(f"missing log: {path} (run make records)")
    return path.read_text(errors="replace")


def figures_of(text, names):
    """Return the named 'name = value' figures of a log, failing on any that is missing."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        sys.exit("figures missing: " + " ".join(missing))
    return found


def lines_of(text, tag, fields):
    """Return the numbers of every echoed line that starts with tag."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if parts and parts[0] == tag:
            if len(parts) != fields + 1:
                sys.exit(f"garbled {tag} line: {line}")
            rows.append([float(part) for part in parts[1:]])
    if not rows:
        sys.exit(f"no {tag} lines")
    return rows


def temperature_plot(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    names = [f"model_vref_{int(round(t * 10)):03d}_mv" for t in BOX_TEMPS]
    for corner in CORNERS:
        figures = figures_of(log_of(records, f"model_{corner}", "model", corner, "command.log"),
                             names + ["model_ptat_code", "model_ctat_code", "model_value_code"])
        codes = f"{figures['model_ptat_code']:.0f}/{figures['model_ctat_code']:.0f}/{figures['model_value_code']:.0f}"
        axes.plot(BOX_TEMPS, [figures[name] for name in names], marker="o", label=f"{corner}, model, codes {codes}")
    transistors = figures_of(log_of(records, "model_tt", "model", "tt", "command.log"),
                             [f"transistor_vref_{int(round(t * 10)):03d}_mv" for t in BOX_TEMPS])
    axes.plot(BOX_TEMPS, list(transistors.values()), linestyle="none", marker="x", color="black",
              label="tt, transistors")
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Vref (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "vref_temperature.png", dpi=110)


def main_run(records):
    text = log_of(records, "main_tt", "main", "tt", "run.log")
    trace = lines_of(text, "trace", 2)
    holds = lines_of(text, "hold_end", 3)
    enable, ready = lines_of(text, "wake", 2)[0]
    connects = [time for _, time in lines_of(text, "adc_connect", 2)]
    return trace, holds, enable, ready, connects


def trace_plot(records, out, name, window, origin, markers, xlabel):
    """Plot Vref and its hold ends of the main run within window, with time counted from origin."""
    trace, holds, _, _, _ = main_run(records)
    start, stop = window
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([(t - origin) / 1e3 for t, _ in trace if start <= t <= stop],
              [v / 1e3 for t, v in trace if start <= t <= stop], label="Vref")
    axes.plot([(t - origin) / 1e3 for _, t, _ in holds if start <= t <= stop],
              [v / 1e3 for _, t, v in holds if start <= t <= stop], linestyle="none", marker="o", label="hold ends")
    for time, color, label in markers:
        axes.axvline((time - origin) / 1e3, color=color, linestyle="--", label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("Vref (mV)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / name, dpi=110)


def wakeup_plot(records, out):
    _, _, enable, ready, _ = main_run(records)
    trace_plot(records, out, "wakeup.png", (0.0, ready + 20e3), 0.0,
               [(enable, "gray", "en"), (ready, "green", "ready")], "Time (us)")


def recovery_plot(records, out):
    _, _, _, _, connects = main_run(records)
    start, stop = connects[0] - 20e3, connects[0] + 80e3
    markers = [(time, "red", "ADC connects" if index == 0 else None)
               for index, time in enumerate(connects) if start <= time <= stop]
    trace_plot(records, out, "recovery.png", (start, stop), connects[0], markers,
               "Time from the ADC's first connection (us)")


def codes_plot(records, out):
    path = records / "model_tt" / "spec" / "model" / "tt" / "model" / "readings.json"
    if not path.is_file():
        sys.exit(f"missing model readings: {path}")
    readings = json.loads(path.read_text())
    model = sparo_model.SparoModel(readings["core"], readings["amplifier"], readings["frames"], readings["held"])
    trimmed = figures_of(log_of(records, "model_tt", "model", "tt", "command.log"),
                         ["model_ptat_code", "model_ctat_code", "model_value_code"])
    base = [int(trimmed["model_ptat_code"]), int(trimmed["model_ctat_code"]), int(trimmed["model_value_code"])]
    figure, axes = plt.subplots(1, 3, figsize=(7.2, 2.6), sharey=False)
    table = ["# Generated by doc/plots.py from the tt model run of make records. Vref in mV from the model,",
             f"# one code stepped with the others at {base[0]} {base[1]} {base[2]}.",
             "code_name,code,vref_0c_mv,vref_35c_mv,vref_70c_mv"]
    for index, (name, top) in enumerate((("ptat_code", 7), ("ctat_code", 7), ("value_code", 63))):
        codes = list(range(top + 1))
        curves = []
        for temp in (0.0, 35.0, 70.0):
            values = []
            for code in codes:
                chosen = list(base)
                chosen[index] = code
                values.append(1000 * model.vref(temp, tuple(chosen)))
            curves.append(values)
            axes[index].plot(codes, values, marker="." if top > 7 else "o", markersize=3, label=f"{temp:g} C")
        table += [f"{name},{code},{cold:.4f},{mid:.4f},{hot:.4f}" for code, cold, mid, hot in zip(codes, *curves)]
        axes[index].set_xlabel(name)
        axes[index].grid(True, alpha=0.3)
    axes[0].set_ylabel("Vref (mV)")
    axes[2].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "vref_codes.png", dpi=110)
    (out / "vref_codes.csv").write_text("\n".join(table) + "\n")


def noise_plot(records, out):
    figure, axes = plt.subplots(figsize=SIZE)
    width = 0.8 / len(CORNERS)
    for offset, corner in enumerate(CORNERS):
        figures = figures_of(log_of(records, f"noise_{corner}", "noise", corner, "command.log"),
                             list(NOISE_PARTS) + ["vn_uvrms"])
        positions = [index + (offset - (len(CORNERS) - 1) / 2) * width for index in range(len(NOISE_PARTS) + 1)]
        values = [figures[name] for name in NOISE_PARTS] + [figures["vn_uvrms"]]
        axes.bar(positions, values, width, label=corner)
    axes.set_xticks(range(len(NOISE_PARTS) + 1))
    axes.set_xticklabels(["core A", "core B", "OTA", "kT/C at X", "kT/C hold", "total"], fontsize=7)
    axes.set_ylabel("Noise at Vref (uVrms, estimate)")
    axes.grid(True, axis="y", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out / "noise.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("records", type=pathlib.Path, help="folder of the signoff sim runs of make records")
    parser.add_argument("out", type=pathlib.Path, help="folder for the PNG files")
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    # Draw each plot from the printed figures
    for plot in (temperature_plot, wakeup_plot, recovery_plot, codes_plot, noise_plot):
        print(f"plot {plot.__name__}", flush=True)
        plot(arguments.records, arguments.out)


if __name__ == "__main__":
    main()
