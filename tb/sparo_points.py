"""Sparo whole-circuit points for command benches."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Codes and temperatures from which the trim codes are computed
MID_CODES = (4, 4, 32)
TRIM_TEMPS = (0.0, 70.0)

# Frame timing of the point decks
# Each point reads the hold ends of frames 0 to 5 and gives a figure only when the last two lie
# within SETTLE_LIMIT_UV of each other. The whole-circuit run stops past the sixth hold end even at
# the latest start of frame 0, about 16 us after enable.
HOLD_ENDS = 6
STOP_TIME = "118u"
SETTLE_LIMIT_UV = 10.0

# Kernel points
# The drift and trim readings depend on the core, the capacitors, the OTA and their bias, so they
# run on the kernel with its bias, the OTA's bias and the phase generator, driven by sources that
# repeat the sequencer's frames. The model testbench reads the whole circuit at tt. Frame 0 opens
# at KERNEL_FIRST_US. Boost is on from frame 0 to the end of the hold of frame 1, and kick until
# cycle 3 of frame 0, as the sequencer gives them. Driven this way the end of boost still moves the
# hold end of frame 2 by about 0.25 mV at slow_cold, so these points read one hold end more than
# the whole circuit.
KERNEL_FIRST_US = 8.0
KERNEL_HOLD_ENDS = HOLD_ENDS + 1

POINT_DECK = """Sparo whole-circuit point
.include {header}
.include {netlist}
.include {top}
.include {drive}
.param ptat_code={ptat}
.param ctat_code={ctat}
.param value_code={value}

vsupply vdd 0 {{vdd}}

* Start the hold and X near their final values
.ic v(vref)={vref_preset} v(xdut.x)={x_preset}
.csparam vhalf={{vdd/2}}
.csparam tclk={{tclk}}

.control
set num_threads=1
save v(vref) v(xdut.ph) v(xdut.p1e) v(xdut.core_a) v(xdut.core_b)
* A 10 ns step cap moved Vref by 1 uV against 5 ns and ran 16 % faster
tran 10n {stop} uic

* Read the last two hold ends
let last = {hold_ends}
let before = last - 1
meas tran vref_end find v(vref) when v(xdut.ph)=$&vhalf fall=$&last
meas tran vref_before find v(vref) when v(xdut.ph)=$&vhalf fall=$&before
let vref_step_uv = 1e6*abs(vref_end - vref_before)

* Read the core 10 ns before the clock edge that ends the last sample
meas tran p1e_end when v(xdut.p1e)=$&vhalf fall=$&before
let t_edge = 0.5u + floor((p1e_end - 0.5u)/tclk)*tclk
let t_core = t_edge - 10n
meas tran vgs_a find v(xdut.core_a) at=$&t_core
meas tran vgs_b find v(xdut.core_b) at=$&t_core
print vref_end vref_step_uv vgs_a vgs_b
.endc
.end
"""


# Kernel, its bias, the OTA's bias and the phase generator, as the kernel decks instantiate them
KERNEL_BLOCKS = """xbias vdd 0 en pbias pcasc bias_ok sparo_bias
xotabias vdd 0 en obias ocasc sparo_otabias
xphases vdd 0 sample hold core_on p1 p1b p1e p1eb p2 p2b ph phb leg_on sparo_phases
xkernel vdd 0 en kick leg_on {boost} obias ocasc pbias pcasc p1 p1e p1eb p2 ph
+ {selects}
+ core_a core_b x out vref sparo_kernel
"""

KERNEL_DECK = """Sparo kernel point
.include {header}
.include {netlist}
vsupply vdd 0 {{vdd}}
ven en_drive 0 pwl(0 0 0.5u 0 0.505u {{vdd}})
ren en_drive en 1k
vhigh high 0 {{vdd}}

* Sequencer outputs
vkick kick_drive 0 pwl(0 {{vdd}} {kick_end}u {{vdd}} {kick_fall}u 0)
rkick kick_drive kick 1k
vboost boost_drive 0 pwl(0 0 {boost_start}u 0 {boost_rise}u {{vdd}} {boost_end}u {{vdd}} {boost_fall}u 0)
rboost boost_drive boost 1k
vcore_on core_on_drive 0 pulse(0 {{vdd}} {core_on_start}u 5n 5n 2.995u 16u)
rcore_on core_on_drive core_on 1k
vsample sample_drive 0 pulse(0 {{vdd}} {sample_start}u 5n 5n 1.995u 16u)
rsample sample_drive sample 1k
vhold hold_drive 0 pulse(0 {{vdd}} {hold_start}u 5n 5n 10.995u 16u)
rhold hold_drive hold 1k

""" + KERNEL_BLOCKS.replace("{boost}", "boost") + """
* Start the hold and X near their final values
.ic v(vref)={vref_preset} v(x)={x_preset}
.csparam vhalf={{vdd/2}}

.control
set num_threads=1
save vref ph core_a core_b
tran 5n {stop}u uic

* Read the last two hold ends
let last = {hold_ends}
let before = last - 1
meas tran vref_end find v(vref) when v(ph)=$&vhalf fall=$&last
meas tran vref_before find v(vref) when v(ph)=$&vhalf fall=$&before
let vref_step_uv = 1e6*abs(vref_end - vref_before)

* Read the core 10 ns before the end of the sample of the frame before the last
meas tran vgs_a find v(core_a) at={core_time}u
meas tran vgs_b find v(core_b) at={core_time}u
print vref_end vref_step_uv vgs_a vgs_b
.endc
.end
"""

def environment():
    """Return the sign-off settings that a command bench is given, failing on any missing."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError("not run by signoff, missing " + " ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not pathlib.Path(settings[name]).is_file():
            raise RuntimeError(f"{name} names no file: {settings[name]}")
    return settings


def header_at(header_text, temp):
    """Return the sign-off header with its one .temp line set to temp."""
    lines = header_text.splitlines()
    found = [i for i, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise ValueError(f"the header has {len(found)} .temp lines, not one")
    lines[found[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def top_level(text, root):
    """Return the top level without its block includes, with $ROOT set."""
    kept = [line for line in text.splitlines() if not line.strip().lower().startswith(".include")]
    if not any(line.strip().lower().startswith(".subckt sparo ") for line in kept):
        raise ValueError("the top level holds no subcircuit sparo")
    return "\n".join(kept).replace("$ROOT", str(root)) + "\n"


def parse_figures(log_text, names):
    """Return the named figures printed as 'name = number'; every one must be there."""
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise ValueError(f"unparsed figure line: {line.strip()}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("figures missing from the log: " + " ".join(missing))
    return found


def kit_spiceinit():
    """Return the kit's .spiceinit, which loads the device models' OSDI libraries."""
    spiceinit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise RuntimeError(f"no kit .spiceinit at {spiceinit}")
    return spiceinit


def ngspice_environment():
    """Return the environment for one single-thread ngspice run on the kit."""
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def prepare(settings, folder):
    """Write the files that every point of a run shares into folder."""
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_spiceinit()
    vvp = ROOT / "build/rtl/sparo_seq.vvp"
    if not vvp.is_file():
        raise RuntimeError(f"the sequencer is not built: {vvp} (run make rtl)")
    top = folder / "sparo_top.spice"
    top.write_text(top_level((ROOT / "spice/sparo.spice").read_text(), ROOT))
    return spiceinit, top


def whole_deck(point, header, netlist, top):
    """Return the whole-circuit point deck."""
    ptat, ctat, value = point["codes"]
    return POINT_DECK.format(
        header=header, netlist=netlist, top=top, drive=ROOT / "tb/drive.spice",
        ptat=ptat, ctat=ctat, value=value, vref_preset=f"{point['vref_preset']:.4f}",
        x_preset=f"{point.get('x_preset', 0.3):.4f}", stop=STOP_TIME, hold_ends=HOLD_ENDS)


def kernel_deck(point, header, netlist, top):
    """Return the kernel point deck, with the sequencer's frames from sources."""
    first = KERNEL_FIRST_US
    last_frame = KERNEL_HOLD_ENDS - 1
    times = {"kick_end": first + 3.0, "kick_fall": first + 3.005, "boost_start": first,
             "boost_rise": first + 0.005, "boost_end": first + 16 + 15.0, "boost_fall": first + 16 + 15.005,
             "core_on_start": first - 1.0, "sample_start": first, "hold_start": first + 4.0,
             "stop": first + 16 * last_frame + 15.2, "core_time": first + 16 * (last_frame - 1) + 1.99}
    return KERNEL_DECK.format(
        header=header, netlist=netlist, selects=selects(point["codes"]), hold_ends=KERNEL_HOLD_ENDS,
        vref_preset=f"{point['vref_preset']:.4f}", x_preset=f"{point.get('x_preset', 0.3):.4f}",
        **{name: f"{round(value, 6):g}" for name, value in times.items()})


def selects(codes):
    """Return the kernel's select and inverted select levels for codes (ptat, ctat, value)."""
    widths = tuple(zip(codes, (3, 3, 6)))
    for code, bits in widths:
        if not isinstance(code, int) or not 0 <= code < 2 ** bits:
            raise ValueError(f"code out of range: {code!r}")
    levels = []
    for inverted in (False, True):
        for code, bits in widths:
            for bit in reversed(range(bits)):
                on = (code >> bit) & 1
                levels.append("high" if on != inverted else "0")
    return " ".join(levels)


def run_points(settings, folder, points, deck=whole_deck):
    """Run every point as its own single-thread ngspice process and return their figures.

    points is a list of dicts with name, temp, codes (ptat, ctat, value) and vref_preset.
    """
    spiceinit, top = prepare(settings, folder)
    header_text = pathlib.Path(settings["SIGNOFF_HEADER"]).read_text()
    processes = []
    for point in points:
        point_folder = folder / point["name"]
        point_folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, point_folder / ".spiceinit")
        header = point_folder / "header.spice"
        header.write_text(header_at(header_text, point["temp"]))
        ptat, ctat, value = point["codes"]
        (point_folder / "point.spice").write_text(deck(point, header, settings["SIGNOFF_NETLIST"], top))
        log = open(point_folder / "point.log", "w")
        print(f"start {point['name']} at {point['temp']:g} C, codes {ptat} {ctat} {value}", flush=True)
        process = subprocess.Popen(["ngspice", "-b", "point.spice"], cwd=point_folder, stdout=log,
                                   stderr=subprocess.STDOUT, env=ngspice_environment())
        processes.append((point, process, log))

    results = []
    failures = []
    for point, process, log in processes:
        code = process.wait()
        log.close()
        text = (folder / point["name"] / "point.log").read_text(errors="replace")
        if code != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            failures.append(f"{point['name']}: ngspice ended with {code}")
            continue
        try:
            figures = parse_figures(text, ("vref_end", "vref_step_uv", "vgs_a", "vgs_b"))
        except ValueError as error:
            failures.append(f"{point['name']}: {error}")
            continue
        print(f"done {point['name']}: vref {1000 * figures['vref_end']:.3f} mV, "
              f"step {figures['vref_step_uv']:.1f} uV", flush=True)
        if not figures["vref_step_uv"] <= SETTLE_LIMIT_UV:
            failures.append(f"{point['name']}: not settled, the last two hold ends differ by "
                            f"{figures['vref_step_uv']:.1f} uV (at most {SETTLE_LIMIT_UV:g})")
            continue
        results.append({"temp": point["temp"], "vref": figures["vref_end"], "step_uv": figures["vref_step_uv"],
                        "vgs_a": figures["vgs_a"], "vgs_b": figures["vgs_b"]})
    if failures:
        raise RuntimeError("; ".join(failures))
    return results


def run_trim_points(settings, folder, bench):
    """Read the core and Vref of the kernel at both ends of the range with mid codes."""
    print(f"{bench} at {settings['SIGNOFF_CORNER']}: two kernel points with mid codes", flush=True)
    points = [{"name": f"trim_{temp:g}C", "temp": temp, "codes": MID_CODES, "vref_preset": 0.40}
              for temp in TRIM_TEMPS]
    cold, hot = run_points(settings, folder, points, deck=kernel_deck)
    return cold, hot


def run_bench(main, bench):
    """Run a bench's main function and exit non-zero with a message when it fails."""
    try:
        main()
    except (RuntimeError, ValueError, OSError) as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        sys.exit(1)
