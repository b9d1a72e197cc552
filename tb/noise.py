#!/usr/bin/env python3
"""Sparo noise estimate."""

import math
import pathlib
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import sparo_codes
import sparo_points

BOLTZMANN = 1.380649e-23
BAND = ("10", "100k")

# Time from the end of the auto-zero to the hold end
AUTO_ZERO_DELAY = "13e-6"

# Capacitance at X besides the arrays, switches and wiring, in fF
X_PARASITIC_FF = 200.0
HOLD_FF = 30000.0

CORE_DECK = """Sparo core noise
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
vkick kick 0 {{vdd}}
vcore_on core_on 0 {{vdd}}
xbias vdd 0 en kick pbias pcasc sparo_bias
xcore vdd 0 en kick core_on pbias pcasc core_a core_b sparo_core
.options sparse

.control
set num_threads=1
op
print v(core_a) v(core_b)
noise v({node}) vsupply dec 20 {start} {stop}
setplot noise2
let {name} = onoise_total
print {name}
.endc
.end
"""

OTA_DECK = """Sparo OTA noise
.include {header}
.include {netlist}

vsupply vdd 0 {{vdd}}
ven en 0 {{vdd}}
vkick kick 0 {{vdd}}
vboost boost 0 0
xbias vdd 0 en kick pbias pcasc sparo_bias
vtrack track 0 {{vdd}}
vtrackb trackb 0 0
xota vdd 0 en boost track trackb pbias pcasc x out sparo_ota

* Close the auto-zero loop for the operating point only
rloop out x 1g
cloop x 0 1
vinput input 0 dc 0 ac 1
cinput input x 1
.options sparse

.control
set num_threads=1
op
let vx = v(x)
print vx
noise v(out) vinput dec 20 {start} {stop}

* Weight the input noise by the auto-zero, which subtracts the sample taken {delay} earlier
setplot noise1
let weight = 4*sin(pi*frequency*{delay})^2
let weighted = weight*inoise_spectrum^2
let area = integ(weighted)
let ota_input = sqrt(area[length(area)-1])
print ota_input
.endc
.end
"""


def sampled_ktc_uv(temp_c, capacitance_ff):
    """rms of kT/C noise on a capacitance, in uV."""
    if capacitance_ff <= 0:
        raise ValueError("capacitance must be positive")
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + 273.15) / (capacitance_ff * 1e-15))


def charge_ktc_uv(temp_c, capacitance_ff, feedback_ff):
    """rms of the charge kT/C noise sampled on a node, transferred onto a feedback capacitance, in uV."""
    if capacitance_ff <= 0 or feedback_ff <= 0:
        raise ValueError("capacitances must be positive")
    charge = math.sqrt(BOLTZMANN * (temp_c + 273.15) * capacitance_ff * 1e-15)
    return 1e6 * charge / (feedback_ff * 1e-15)


def total_uv(parts):
    """Root-sum-square of independent contributions."""
    values = list(parts.values())
    if not values:
        raise ValueError("no contributions")
    for name, value in parts.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"contribution {name} is not a positive number: {value}")
    return math.sqrt(sum(value * value for value in values))


def run_deck(folder, name, text, figures):
    """Run one deck with a single thread and return its named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sparo_points.kit_spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.spice").write_text(text)
    print(f"run {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                            env=sparo_points.ngspice_environment())
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice ended with {result.returncode}")
    return sparo_points.parse_figures(result.stdout, figures)


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "noise"
    temp = float(settings["SIGNOFF_TEMP"])
    common = {"header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"],
              "start": BAND[0], "stop": BAND[1]}

    # Capacitor values at mid codes
    c1, c2, c3 = sparo_codes.capacitances(sparo_codes.PTAT_MID, sparo_codes.CTAT_MID, 32)
    c_x = c1 + c2 + c3 + X_PARASITIC_FF

    # Sample phase: node A onto C1 and C2
    core_a = run_deck(folder, "core_a", CORE_DECK.format(node="core_a", name="core_a_noise", **common),
                      ("core_a_noise",))["core_a_noise"]

    # Transfer phase: node B onto C1
    core_b = run_deck(folder, "core_b", CORE_DECK.format(node="core_b", name="core_b_noise", **common),
                      ("core_b_noise",))["core_b_noise"]

    # OTA input noise after the auto-zero
    ota = run_deck(folder, "ota", OTA_DECK.format(delay=AUTO_ZERO_DELAY, **common), ("vx", "ota_input"))["ota_input"]

    parts = {
        "core_a": 1e6 * core_a * (c1 + c2) / c3,
        "core_b": 1e6 * core_b * c1 / c3,
        "ota": 1e6 * ota * c_x / c3,
        "ktc_x": charge_ktc_uv(temp, c_x, c3),
        "ktc_hold": sampled_ktc_uv(temp, HOLD_FF),
    }
    for name, value in parts.items():
        print(f"{name}_uv = {value:.2f}")
    print("runs = 3")
    print(f"vn_uvrms = {total_uv(parts):.2f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "noise")
