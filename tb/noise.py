#!/usr/bin/env python3
"""Sparo noise estimate."""

import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))

import sparo_model  # noqa: E402
import sparo_points  # noqa: E402

BAND = ("10", "100k")

# Time from the end of the auto-zero to the hold end
AUTO_ZERO_DELAY = "13e-6"


# Bits of the PTAT, CTAT and value codes

KERNEL_DECK = """{title}
.include {header}
.include {netlist}

vsupply vdd 0 dc {{vdd}} ac 1
ven en 0 {{vdd}}
vkick kick 0 {{vdd}}
vleg_on leg_on 0 {{vdd}}
vboost boost 0 0

* Bias block
* Its levels are read at the end of a transient that starts with the block unpowered. Its supply
* and enable are set back to 0 V for the operating point, because its start-up and run detector
* give it more than one DC solution when enabled, and gmin stepping fails with the enable alone.
vbias_supply bias_vdd 0 dc 0 pwl(0 0 0.1u 0 0.2u {{vdd}})
vbias_en bias_en_drive 0 dc 0 pwl(0 0 1u 0 1.005u {{vdrive}})
rbias_en bias_en_drive bias_en 1k
xbias bias_vdd 0 bias_en bias_pbias bias_pcasc bias_ok sparo_bias
xwire_pbias bias_pbias bias_vdd cap_cmim w=3.6u l=3.6u
xwire_pcasc bias_pcasc bias_vdd cap_cmim w=3.6u l=3.6u
xotabias bias_vdd 0 bias_en bias_obias bias_ocasc sparo_otabias
xdecouple_obias bias_obias bias_vdd cap_cmim w=12.9u l=12.9u
xdecouple_ocasc bias_ocasc bias_vdd cap_cmim w=12.9u l=12.9u

* Shared and OTA bias of the kernel
* Ideal sources carry the levels that the bias blocks settled to in the transient, so the bias
* block's own noise is not counted. The values here are placeholders.
vpbias pbias 0 {{vdd-0.42}}
vpcasc pcasc 0 {{vdd-0.56}}
vobias obias 0 {{vdd-0.42}}
vocasc ocasc 0 {{vdd-0.6}}

* Kernel with C1 and C2 on core A, C3 reset and the auto-zero switch open
* kick and leg_on are high, so leg A runs on gates that follow the shared bias. The codes are at mid range.
vhigh high 0 {{vdd}}
xdut vdd 0 en kick leg_on boost obias ocasc pbias pcasc high 0 high 0 0
+ {selects}
+ core_a core_b x out vref sparo_kernel
rvref vref 0 1g

* Close the auto-zero loop for the operating point only
* cloop is a thousand times smaller than cinput, so x carries the whole input at every frequency in
* the band. Equal capacitors halved the signal at x and doubled the input-referred noise.
rloop out x 1g
cloop x 0 1m
vinput input 0 dc 0 ac 1
cinput input x 1
.options sparse
.csparam vdd_level={{vdd}}

.control
set num_threads=1

* Start the bias block
echo "{name}: bias transient, enable at 1 us"
tran 10n 30u

* Clear the readings first, since a failed measure keeps its old value
let pbias_before = -1
let pcasc_before = -1
let pbias_end = -1
let pcasc_end = -1
let ok_end = -1
let obias_end = -1
let ocasc_end = -1

* Read the bias levels 2 us before the end and at the end
meas tran pbias_before find v(bias_pbias) at=28u
meas tran pcasc_before find v(bias_pcasc) at=28u
meas tran pbias_end find v(bias_pbias) at=30u
meas tran pcasc_end find v(bias_pcasc) at=30u
meas tran ok_end find v(bias_ok) at=30u
meas tran obias_end find v(bias_obias) at=30u
meas tran ocasc_end find v(bias_ocasc) at=30u

* Check that the bias runs and has settled
let ok_found = (pbias_before gt 0) and (pcasc_before gt 0) and (pbias_end gt 0) and (pcasc_end gt 0)
let ok_running = (ok_end gt 0.5*vdd_level) and (pbias_end lt vdd_level - 0.1)
let ok_ota = (obias_end gt 0) and (obias_end lt vdd_level - 0.1) and (ocasc_end gt 0)
if ok_found and ok_running and ok_ota
  let pbias_step_uv = 1e6*abs(pbias_end - pbias_before)
  let pcasc_step_uv = 1e6*abs(pcasc_end - pcasc_before)
  print pbias_step_uv
  print pcasc_step_uv
else
  echo {name}: the bias block did not start and no figures
  quit 1
end
if (pbias_step_uv gt 1000) or (pcasc_step_uv gt 1000)
  echo {name}: the bias levels moved by more than 1 mV over the last 2 us and no figures
  quit 1
end
let pbias_mv = 1000*pbias_end
let pcasc_mv = 1000*pcasc_end
print pbias_mv
print pcasc_mv

* Move the kernel onto the measured levels and power the bias block down
alter vpbias dc = pbias_end
alter vpcasc dc = pcasc_end
alter vobias dc = obias_end
alter vocasc dc = ocasc_end
alter vbias_en dc = 0
alter vbias_supply dc = 0
destroy all
{analysis}
.endc
.end
"""

CORE_ANALYSIS = """
* Core noise
op
print v(core_a) v(core_b)
noise v({node}) vsupply dec 20 {start} {stop}
setplot noise2
let {figure} = onoise_total
print {figure}
"""

OTA_ANALYSIS = """
* OTA input noise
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
"""


def selects(codes):
    """Return the kernel's select and inverted select levels for (ptat, ctat, value) codes, on two lines."""
    levels = sparo_points.selects(tuple(codes)).split()
    half = len(levels) // 2
    return " ".join(levels[:half]) + "\n+ " + " ".join(levels[half:])


def run_deck(folder, name, text, figures):
    """Run one deck with a single thread and return its named figures."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(sparo_points.kit_spiceinit(), folder / ".spiceinit")
    (folder / f"{name}.spice").write_text(text)
    print(f"run {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.spice"], cwd=folder, capture_output=True, text=True,
                            env=sparo_points.ngspice_environment())
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"{name}: ngspice ended with {result.returncode}")
    if re.search(r"^\s*Error", log, re.MULTILINE):
        raise RuntimeError(f"{name}: ngspice reported an error, see {folder / name}.log")
    return sparo_points.parse_figures(result.stdout, figures)


def kernel_deck(name, title, analysis, common):
    """Return a deck that sets the bias levels by a transient and then runs one analysis."""
    return KERNEL_DECK.format(title=title, name=name, analysis=analysis, **common)


def main():
    settings = sparo_points.environment()
    folder = pathlib.Path(settings["SIGNOFF_DIR"]) / "noise"
    temp = float(settings["SIGNOFF_TEMP"])
    common = {"header": settings["SIGNOFF_HEADER"], "netlist": settings["SIGNOFF_NETLIST"],
              "selects": selects(sparo_points.MID_CODES)}
    band = {"start": BAND[0], "stop": BAND[1]}
    bias_figures = ("pbias_mv", "pcasc_mv")

    # Sample phase: node A onto C1 and C2
    analysis = CORE_ANALYSIS.format(node="core_a", figure="core_a_noise", **band)
    core_a = run_deck(folder, "core_a", kernel_deck("core_a", "Sparo core A noise", analysis, common), ("core_a_noise", *bias_figures))

    # Transfer phase: node B onto C1
    analysis = CORE_ANALYSIS.format(node="core_b", figure="core_b_noise", **band)
    core_b = run_deck(folder, "core_b", kernel_deck("core_b", "Sparo core B noise", analysis, common), ("core_b_noise", *bias_figures))

    # OTA input noise after the auto-zero
    analysis = OTA_ANALYSIS.format(delay=AUTO_ZERO_DELAY, **band)
    ota = run_deck(folder, "ota", kernel_deck("ota", "Sparo OTA noise", analysis, common), ("vx", "ota_input", *bias_figures))

    # Check that every deck found the same bias levels
    for name in bias_figures:
        values = {core_a[name], core_b[name], ota[name]}
        if len(values) != 1:
            raise RuntimeError(f"the decks disagree on {name}: {sorted(values)}")

    # Refer each part to Vref at mid codes
    codes = (sparo_model.PTAT_MID, sparo_model.CTAT_MID, 32)
    parts = sparo_model.noise_parts(temp, codes, sparo_model.X_PARASITIC_FF, core_a["core_a_noise"], core_b["core_b_noise"],
                                    ota["ota_input"])
    print(f"pbias_mv = {core_a['pbias_mv']:.2f}")
    print(f"pcasc_mv = {core_a['pcasc_mv']:.2f}")
    for name, value in parts.items():
        print(f"{name}_uv = {value:.2f}")
    print("runs = 3")
    print(f"vn_uvrms = {sparo_model.total_uv(parts):.2f}")


if __name__ == "__main__":
    sparo_points.run_bench(main, "noise")
