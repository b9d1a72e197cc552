"""Sparo block simulations for the model."""

import math
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import sparo_points  # noqa: E402

# Frame timing of the kernel bench
# Frame k opens at FIRST_FRAME_US + 16 k us. kick stays high through the sample and transfer of
# frame 0 and falls one cycle before the sequencer's does. Leg A's gates are held from the end of
# that sample on either way, and moving the fall to the sequencer's edge moved the hold end by 2 uV.
FIRST_FRAME_US = 8.0
SWEEP_TEMPS = (0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 60.0, 70.0)

# Supply, enable and a high level for the select inputs
PREAMBLE = """.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven en_drive 0 pwl(0 0 0.5u 0 0.505u {{vdd}})
ren en_drive en 1k
vhigh high 0 {{vdd}}
"""

# Core pair over temperature
# Leg A runs continuously on gates that follow the shared bias (kick high), and the phases stay
# in the sample state. Each temperature starts the bias from zero and reads the legs once it has
# settled, because a DC sweep of the self-biased loop does not converge at every corner.
CORE_DECK = """Sparo core pair over temperature
""" + PREAMBLE + """xbias vdd 0 en pbias pcasc bias_ok sparo_bias
xotabias vdd 0 en obias ocasc sparo_otabias
xkernel vdd 0 en high high 0 obias ocasc pbias pcasc high high 0 0 0
+ {selects}
+ core_a core_b x out vref sparo_kernel
rvref vref 0 1g

* Mirrored unit current
xunit_source unit_source pbias vdd vdd sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xunit_casc unit_drain pcasc unit_source vdd sg13_lv_pmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
vunit unit_drain unit_load 0
xunit_load unit_load unit_load 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.control
set num_threads=1
save core_a core_b vunit#branch
foreach temp_c {temps}
  option temp=$temp_c
  tran 20n {stop}u uic
  meas tran vgs_a find v(core_a) at={stop}u
  meas tran vgs_b find v(core_b) at={stop}u
  meas tran vgs_a_before find v(core_a) at={before}u
  meas tran vgs_b_before find v(core_b) at={before}u
  meas tran unit find i(vunit) at={stop}u
  let unit_pa = 1e12*unit
  let vgs_a_uv = 1e6*vgs_a
  let vgs_b_uv = 1e6*vgs_b
  let step_nv = 1e9*max(abs(vgs_a - vgs_a_before), abs(vgs_b - vgs_b_before))
  echo "sweep $temp_c $&vgs_a_uv $&vgs_b_uv $&unit_pa $&step_nv"
  destroy all
end
.endc
.end
"""

# Kernel frames
# The phase generator runs from sequencer-like sources. With the hold open (ph never closes) the OTA
# drives C3 alone, and out at the end of cycle 14 is the frame's transferred voltage. With the hold
# loop closed from frame 1 on, Vref is read where ph falls, as the whole-circuit points read it.
# Every node starts from zero, as in the whole-circuit points. Started from the powered-down
# operating point instead, the kernel settles to a hold end 7.5 mV higher at 0 C.
FRAME_DECK = """Sparo kernel frames
""" + PREAMBLE + """rlow low 0 1k

* Sequencer outputs
vkick kick_drive 0 pwl(0 {{vdd}} {kick_end}u {{vdd}} {kick_fall}u 0)
rkick kick_drive kick 1k
vcore_on core_on_drive 0 pulse(0 {{vdd}} {core_on_start}u 5n 5n 2.995u 16u)
rcore_on core_on_drive core_on 1k
vsample sample_drive 0 pulse(0 {{vdd}} {sample_start}u 5n 5n 1.995u 16u)
rsample sample_drive sample 1k
{hold_source}

""" + sparo_points.KERNEL_BLOCKS.replace("{boost}", "low") + """rvref vref 0 1g
{preset}

.csparam vhalf={{vdd/2}}
.control
set num_threads=1
save core_a core_b x out vref ph
tran 5n {stop}u uic
{reads}
.endc
.end
"""

OPEN_HOLD = "rhold hold 0 1k"
CLOSED_HOLD = """vhold hold_drive 0 pulse(0 {{vdd}} {hold_start}u 5n 5n 10.995u 16u)
rhold hold_drive hold 1k"""

OPEN_READS = """let frame_open = {frame_open}u
meas tran vgs_a_{k} find v(core_a) at=$&frame_open+1.99u
meas tran vgs_b_{k} find v(core_b) at=$&frame_open+1.99u
meas tran vx0_{k} find v(x) at=$&frame_open+1.99u
meas tran vx1_{k} find v(x) at=$&frame_open+15u
meas tran vout_{k} find v(out) at=$&frame_open+15u
print vgs_a_{k} vgs_b_{k} vx0_{k} vx1_{k} vout_{k}
"""

CLOSED_READS = """meas tran vref_{k} find v(vref) when v(ph)=$&vhalf fall={fall}
print vref_{k}
"""

# Amplifier gain
# The OTA testbench runs as it stands, on the OTA's schematic, since the drawn kernel has no separate
# OTA. Its gain with out at 0.4 V is the one the hold end sees.
OTA_BENCH = ROOT / "tb" / "ota.spice"

SWEEP_LINE = re.compile(r"^sweep\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
SWEEP_STOP_US = 90.0
SWEEP_BEFORE_US = 85.0


def selects(codes):
    """Return the kernel's select and inverted select levels for codes (ptat, ctat, value)."""
    return sparo_points.selects(codes)


def start(folder, name, text):
    """Write a deck into its own folder and start one single-thread ngspice on it."""
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    shutil.copy(sparo_points.kit_spiceinit(), run / ".spiceinit")
    (run / "deck.spice").write_text(text)
    log = open(run / "deck.log", "w")
    print(f"start {name}", flush=True)
    process = subprocess.Popen(["ngspice", "-b", "deck.spice"], cwd=run, stdout=log,
                               stderr=subprocess.STDOUT, env=sparo_points.ngspice_environment())
    return run, process, log


def finish(run, process, log):
    """Wait for a run and return its log, failing on any ngspice error."""
    code = process.wait()
    log.close()
    text = (run / "deck.log").read_text(errors="replace")
    if code != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise RuntimeError(f"{run.name}: ngspice ended with {code}")
    return text


def parse_sweep(text, temps):
    """Return the core sweep rows as dicts, one for each temperature asked for."""
    rows = []
    for line in text.splitlines():
        match = SWEEP_LINE.match(line.strip())
        if match:
            try:
                values = [float(group) for group in match.groups()]
            except ValueError as error:
                raise ValueError(f"unparsed sweep line: {line.strip()}") from error
            temp, vgs_a_uv, vgs_b_uv, unit_pa, step_nv = values
            rows.append({"temp": temp, "vgs_a": 1e-6 * vgs_a_uv, "vgs_b": 1e-6 * vgs_b_uv,
                         "unit_na": 1e-3 * unit_pa, "step_uv": 1e-3 * step_nv})
    if [round(row["temp"], 6) for row in rows] != [round(t, 6) for t in temps]:
        raise ValueError(f"the core sweep gave {len(rows)} rows, not one at each of {list(temps)}")
    for row in rows:
        if not (0.05 < row["vgs_b"] < row["vgs_a"] < 0.8 and row["unit_na"] > 10):
            raise ValueError(f"core levels out of range at {row['temp']:g} C: {row}")
    return rows


def core_sweep_deck(header, netlist, codes):
    temps = " ".join(f"{temp:g}" for temp in SWEEP_TEMPS)
    return CORE_DECK.format(header=header, netlist=netlist, selects=selects(codes), temps=temps,
                            stop=f"{SWEEP_STOP_US:g}", before=f"{SWEEP_BEFORE_US:g}")


def frame_deck(header, netlist, codes, frames, vref_preset=None):
    """Kernel frames with the hold open, or closed from frame 1 on when vref_preset is given."""
    stop = FIRST_FRAME_US + 16 * (frames - 1) + 15.2
    if vref_preset is None:
        hold_source, preset = OPEN_HOLD, ""
        reads = "".join(OPEN_READS.format(k=k, frame_open=FIRST_FRAME_US + 16 * k) for k in range(frames))
    else:
        hold_source = CLOSED_HOLD.format(hold_start=FIRST_FRAME_US + 16 + 4)
        preset = f".ic v(vref)={vref_preset:.5f}"
        reads = "".join(CLOSED_READS.format(k=k, fall=k) for k in range(1, frames))
    return FRAME_DECK.format(header=header, netlist=netlist, selects=selects(codes), hold_source=hold_source,
                             preset=preset, kick_end=FIRST_FRAME_US + 3.0, kick_fall=FIRST_FRAME_US + 3.005,
                             core_on_start=FIRST_FRAME_US - 1.0, sample_start=FIRST_FRAME_US,
                             stop=f"{stop:g}", reads=reads)


def ota_deck(header):
    """The OTA testbench behind the given header, with its includes made absolute."""
    lines = OTA_BENCH.read_text().splitlines()
    body = "\n".join(lines[1:]).replace(".include ../spice/", f".include {ROOT / 'spice'}/")
    return f"Sparo OTA gain for the model\n.include {header}\n{body}\n"


def parse_gain(text):
    """Return the OTA's DC gain with out at 0.4 V, as a ratio."""
    gain_db = sparo_points.parse_figures(text, ["gain_vref_db"])["gain_vref_db"]
    if not math.isfinite(gain_db):
        raise ValueError(f"the OTA testbench gave no finite gain: {gain_db}")
    return 10 ** (gain_db / 20)


def parse_frames(text, frames):
    """Return the open-hold readings of the last frame and the step of its out from the frame before."""
    keys = ("vgs_a", "vgs_b", "vx0", "vx1", "vout")
    figures = sparo_points.parse_figures(text, [f"{key}_{k}" for k in range(frames) for key in keys])
    last = frames - 1
    reading = {key: figures[f"{key}_{last}"] for key in keys}
    reading["step_uv"] = 1e6 * abs(figures[f"vout_{last}"] - figures[f"vout_{last - 1}"])
    return reading


def parse_held(text, frames):
    """Return the last hold end of a closed-loop run and its step from the hold end before."""
    figures = sparo_points.parse_figures(text, [f"vref_{k}" for k in range(1, frames)])
    last = frames - 1
    return {"vref": figures[f"vref_{last}"], "step_uv": 1e6 * abs(figures[f"vref_{last}"] - figures[f"vref_{last - 1}"]),
            "ends": [figures[f"vref_{k}"] for k in range(1, frames)]}
