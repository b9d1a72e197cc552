#!/usr/bin/env python3
"""Sparo model bench."""

import json
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))

import blocks  # noqa: E402
import sparo_model  # noqa: E402
import sparo_points  # noqa: E402

FRAME_TEMPS = (0.0, 35.0, 70.0)
BOX_TEMPS = (0.0, 17.5, 35.0, 52.5, 70.0)
OPEN_FRAMES = 6
HELD_FRAMES = 9
HELD_PRESET = 0.400

# Settling limits of the block readings
# Both are small shares of the agreement row's 1.5 mV. The held reading is the model's Vref itself,
# and the open frames set only the gain and residual charge, whose error the held reading takes up.
HELD_LIMIT_UV = 10.0
CORE_LIMIT_UV = 2.0
OPEN_LIMIT_UV = 50.0

# Corner at which the model is set against the whole circuit
COMPARE_CORNER = "tt"


def run_blocks(settings, folder):
    """Simulate the core sweep and the kernel's frames, all at once, one thread each."""
    header_text = pathlib.Path(settings["SIGNOFF_HEADER"]).read_text()
    netlist = settings["SIGNOFF_NETLIST"]
    codes = sparo_model.MID_CODES
    runs = []

    # Sweep the core over temperature
    header = folder / "header_sweep.spice"
    header.write_text(header_text)
    runs.append(("core", None, blocks.start(folder, "core", blocks.core_sweep_deck(header, netlist, codes))))

    # Run the OTA and the open and closed frames at each temperature
    for temp in FRAME_TEMPS:
        header = folder / f"header_{temp:g}C.spice"
        header.write_text(sparo_points.header_at(header_text, temp))
        runs.append(("ota", temp, blocks.start(folder, f"ota_{temp:g}C", blocks.ota_deck(header))))
        deck = blocks.frame_deck(header, netlist, codes, OPEN_FRAMES)
        runs.append(("open", temp, blocks.start(folder, f"open_{temp:g}C", deck)))
        deck = blocks.frame_deck(header, netlist, codes, HELD_FRAMES, vref_preset=HELD_PRESET)
        runs.append(("held", temp, blocks.start(folder, f"held_{temp:g}C", deck)))

    # Collect and check every reading
    core, amplifier, frames, held, failures = None, [], [], [], []
    for kind, temp, run in runs:
        try:
            text = blocks.finish(*run)
            if kind == "core":
                core = blocks.parse_sweep(text, blocks.SWEEP_TEMPS)
                worst = max(row["step_uv"] for row in core)
                print(f"done core sweep: worst step {worst:.2f} uV", flush=True)
                if not worst <= CORE_LIMIT_UV:
                    failures.append(f"core sweep not settled: a leg moved by {worst:.2f} uV over its last "
                                    f"{blocks.SWEEP_STOP_US - blocks.SWEEP_BEFORE_US:g} us (at most {CORE_LIMIT_UV:g})")
                continue
            if kind == "ota":
                amplifier.append({"temp": temp, "gain": blocks.parse_gain(text)})
                print(f"done ota at {temp:g} C: gain {amplifier[-1]['gain']:.0f}", flush=True)
                continue
            if kind == "open":
                reading = blocks.parse_frames(text, OPEN_FRAMES)
                limit = OPEN_LIMIT_UV
            else:
                reading = blocks.parse_held(text, HELD_FRAMES)
                limit = HELD_LIMIT_UV
        except (RuntimeError, ValueError) as error:
            failures.append(str(error))
            continue
        reading["temp"] = temp
        print(f"done {kind} at {temp:g} C: step {reading['step_uv']:.2f} uV", flush=True)
        if not reading["step_uv"] <= limit:
            failures.append(f"{kind} frames at {temp:g} C not settled: the last two differ by "
                            f"{reading['step_uv']:.2f} uV (at most {limit:g})")
            continue
        (frames if kind == "open" else held).append(reading)
    if failures:
        raise RuntimeError("; ".join(failures))
    return core, amplifier, frames, held


def main():
    settings = sparo_points.environment()
    corner = settings["SIGNOFF_CORNER"]
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "model"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"model at {corner}: core sweep and kernel frames at {', '.join(f'{t:g}' for t in FRAME_TEMPS)} C",
          flush=True)

    # Fit the model to the block runs and keep its readings for the long records
    core, amplifier, frames, held = run_blocks(settings, folder)
    model = sparo_model.SparoModel(core, amplifier, frames, held)
    readings = {"corner": corner, "core": core, "amplifier": amplifier, "frames": frames, "held": held}
    (folder / "readings.json").write_text(json.dumps(readings, indent=1))
    steps = [reading["step_uv"] for reading in frames + held]

    # Compute this corner's codes from two model points with mid codes
    cold = model.point(blocks.SWEEP_TEMPS[0], sparo_model.MID_CODES)
    hot = model.point(blocks.SWEEP_TEMPS[-1], sparo_model.MID_CODES)
    codes = sparo_model.codes_from_points(cold, hot)
    chosen = (codes["ptat"], codes["ctat"], codes["value"])
    predicted = [model.vref(temp, chosen) for temp in BOX_TEMPS]

    # Report the model's own figures
    print(f"model parameters at {corner}, from the block runs:")
    print(f"  VGS_A fit worst {model.vgs_a.worst_fit_uv:.2f} uV, VGS_B fit worst {model.vgs_b.worst_fit_uv:.2f} uV")
    for temp in FRAME_TEMPS:
        print(f"  {temp:g} C: gain {model.gain(temp):.0f}, residual {model.residual_fc(temp):+.3f} fC, "
              f"auto-zero level {1000 * model.vx0(temp):.2f} mV, hold share {100 * model.hold_share(temp):+.3f} %")
    print(f"model codes {chosen}, real {codes['ptat_real']:.2f} {codes['ctat_real']:.2f} {codes['value_real']:.2f}")
    print(f"model_ptat_code = {codes['ptat']}")
    print(f"model_ctat_code = {codes['ctat']}")
    print(f"model_value_code = {codes['value']}")
    print(f"model_trim_margin_lsb = {sparo_model.trim_margin(codes):.3f}")
    for temp, vref in zip(BOX_TEMPS, predicted):
        print(f"model_vref_{int(round(temp * 10)):03d}_mv = {1000 * vref:.4f}")
    print(f"model_tc_ppm = {sparo_model.box_tc_ppm(BOX_TEMPS, predicted):.3f}")
    print(f"model_unit_na = {sparo_model.smooth([r['temp'] for r in core], [r['unit_na'] for r in core])(27.0):.2f}")
    print(f"block_step_max_uv = {max(steps):.2f}")
    if corner != COMPARE_CORNER:
        print(f"no whole-circuit comparison at {corner}: it runs at {COMPARE_CORNER}, where its row is")
        return

    # Read the whole circuit at five temperatures with the model's codes
    points = [{"name": f"box_{temp:g}C", "temp": temp, "codes": chosen, "vref_preset": vref}
              for temp, vref in zip(BOX_TEMPS, predicted)]
    readings = sparo_points.run_points(settings, folder, points)
    errors = []
    for temp, vref, reading in zip(BOX_TEMPS, predicted, readings):
        error = 1000 * (vref - reading["vref"])
        errors.append(abs(error))
        print(f"{temp:g} C: model {1000 * vref:.3f} mV, transistors {1000 * reading['vref']:.3f} mV, "
              f"difference {error:+.3f} mV")
        print(f"transistor_vref_{int(round(temp * 10)):03d}_mv = {1000 * reading['vref']:.4f}")
    print(f"point_step_max_uv = {max(reading['step_uv'] for reading in readings):.2f}")
    print(f"vref_error_mv = {max(errors):.4f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "model")
