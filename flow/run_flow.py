#!/usr/bin/env python3
"""Sparo sequencer flow bench."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "sparo_seq.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"
POWER_SCRIPT = FLOW / "power.tcl"
ACTIVITY_BENCH = FLOW / "activity_bench.sv"
RTL = ROOT / "rtl" / "sparo_seq.sv"
WORK = ROOT / "build" / "flow"
DEFAULT_RUN_DIR = ROOT / "build" / "flow_bench"

ORFS = pathlib.Path(os.environ.get("FLOW_HOME") or "/opt/orfs/flow")
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
STDCELL = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
CELL_MODELS = (STDCELL / "verilog" / "sg13g2_stdcell.v", STDCELL / "verilog" / "sg13g2_udp.v")
DRC_DECK = ORFS / "platforms" / "ihp-sg13g2" / "drc" / "sg13g2_minimal.lydrc"

PLATFORM = "ihp-sg13g2"
DESIGN = "sparo_seq"
VARIANT = "base"
CORES = 2
TIMING_CORNERS = {
    "slow": STDCELL / "lib" / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": STDCELL / "lib" / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
DERATES = {("early", "cell"): 0.95, ("early", "net"): 0.95, ("late", "cell"): 1.05, ("late", "net"): 1.05}
ACTIVITY_SCOPE = "activity_bench/dut"
TOOLS = ("make", "openroad", "yosys", "sta", "iverilog", "vvp", "klayout")

ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets",
                 "detailedroute__design__violations", "detailedroute__flow__errors__count")
FINISH_METRICS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                  "finish__timing__drv__max_fanout", "finish__flow__errors__count")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STEP = re.compile(r"^Running \S+, stage (\w+)$|synth\.sh \S+ \S+/(\w+)\.log$|\| tee \S+/(\w+)\.log$")
ELAPSED = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^srcs:( \S+)* ?$")
DRC_BOX = re.compile(rf"^bbox = \( ?{NUMBER}, {NUMBER} ?\) - \( ?{NUMBER}, {NUMBER} ?\) on Layer \S+$")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
BARE_DRIVERS = re.compile(r"^drivers without parasitics: (\d+)$")
TIME_UNIT = re.compile(r"^\s*time (\S+)$")
POWER_TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%$")
ANNOTATION = re.compile(r"^(\w+)\s+(\d+)$")
SPEF_WARNING = re.compile(r"Warning.*\.spef|STA-16\d\d")
VCD_WARNING = re.compile(r"STA-14[5-9]\d|vcd period .* differs")


class FlowError(Exception):
    pass


# Report readers

def read_report(path, what):
    """Return the text of a report, failing when it was never written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"{what} missing: {shown(path)}")
    return path.read_text(errors="replace")


def parse_route_drc(text):
    """Count the violations in a detailed router's DRC report; an empty report holds none."""
    count = 0
    expected = "type"
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if DRC_TYPE.match(line):
            if expected == "sources":
                raise FlowError(f"route DRC report line {number}: violation without sources")
            count += 1
            expected = "sources"
        elif DRC_SOURCES.match(line) and expected == "sources":
            expected = "box"
        elif DRC_BOX.match(line) and expected == "box":
            expected = "type"
        else:
            raise FlowError(f"route DRC report line {number} unparsed: {line[:80]!r}")
    if expected != "type":
        raise FlowError("route DRC report ends inside a violation")
    return count


def parse_metrics(text, names, what):
    """Return the named whole-number metrics of an ORFS metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} is not JSON: {error}") from None
    found = {}
    for name in names:
        if name not in metrics:
            raise FlowError(f"{what} lacks {name}")
        value = metrics[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < 0:
            raise FlowError(f"{what} gives {name} as {value!r}, not a count")
        found[name] = int(value)
    return found


def parse_klayout_drc(text, top=DESIGN):
    """Return {rule: count} of a KLayout report database, with every checked rule present."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC report unreadable: {error}") from None
    if database.tag != "report-database":
        raise FlowError("KLayout DRC report is not a report database")
    if (database.findtext("top-cell") or "").strip() != top:
        raise FlowError(f"KLayout DRC report is not of {top}")
    categories = database.find("categories")
    if categories is None:
        raise FlowError("KLayout DRC report has no rule list")
    rules = [(category.findtext("name") or "").strip() for category in categories.iter("category")]
    if not rules or "" in rules:
        raise FlowError("KLayout DRC report lists no rules")
    counts = dict.fromkeys(rules, 0)
    items = database.find("items")
    if items is None:
        raise FlowError("KLayout DRC report has no item list")
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip().strip("'")
        if rule not in counts:
            raise FlowError(f"KLayout DRC item of unknown rule {rule!r}")
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"KLayout DRC item of {rule} has multiplicity {multiplicity!r}")
        counts[rule] += int(multiplicity)
    return counts


def parse_timing_log(text):
    """Read one corner's sta log: slacks, bare drivers, constraint findings and electrical violators."""
    for line in text.splitlines():
        if SPEF_WARNING.search(line):
            raise FlowError(f"parasitics not read cleanly: {line.strip()[:100]}")
        if re.match(r"^\s*(Error|\[ERROR)", line):
            raise FlowError(f"sta stopped: {line.strip()[:100]}")
    units = [match.group(1) for match in map(TIME_UNIT.match, text.splitlines()) if match]
    if units != ["1ns"]:
        raise FlowError(f"time unit {units or 'missing'}, not 1ns")
    slacks = {}
    for line in text.splitlines():
        match = WORST_SLACK.match(line)
        if not match:
            continue
        side, value = match.groups()
        if side in slacks:
            raise FlowError(f"worst slack {side} printed twice")
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"worst slack {side} unparsed: {value!r}")
        slacks[side] = float(value)
    for side in ("max", "min"):
        if side not in slacks:
            raise FlowError(f"worst slack {side} missing")
    bare = [int(match.group(1)) for match in map(BARE_DRIVERS.match, text.splitlines()) if match]
    if len(bare) != 1:
        raise FlowError("parasitic annotation count missing")
    findings = section(text, "check_setup")
    electrical = section(text, "electrical")
    violators = [line for line in electrical if line.endswith("(VIOLATED)")]
    return {"setup": slacks["max"], "hold": slacks["min"], "bare_drivers": bare[0],
            "findings": [line for line in findings if line.strip()], "electrical": len(violators)}


def section(text, name):
    lines = text.splitlines()
    begin, end = f"{name} begin", f"{name} end"
    if lines.count(begin) != 1 or lines.count(end) != 1 or lines.index(begin) > lines.index(end):
        raise FlowError(f"{name} section missing from the sta log")
    return lines[lines.index(begin) + 1:lines.index(end)]


def parse_derates(text):
    """Return {(early|late, cell|net): factor} of the set_timing_derate lines in a written SDC."""
    derates = {}
    for line in text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in words] or ["cell", "net"]
        if len(sides) != 1 or not re.fullmatch(NUMBER, words[-1]) or "-cell_check" in words:
            raise FlowError(f"derate unparsed: {line}")
        for kind in kinds:
            derates[(sides[0], kind)] = float(words[-1])
    return derates


def parse_power_log(text):
    """Read the typical-corner power log: total power in watts and the activity annotation."""
    for line in text.splitlines():
        if SPEF_WARNING.search(line) or VCD_WARNING.search(line):
            raise FlowError(f"power inputs not read cleanly: {line.strip()[:100]}")
        if re.match(r"^\s*(Error|\[ERROR)", line):
            raise FlowError(f"sta stopped: {line.strip()[:100]}")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"^Annotated \d+ pin activities\.$", line)]
    if len(starts) != 1:
        raise FlowError("activity annotation missing from the power log")
    annotation = {}
    for line in lines[starts[0] + 1:]:
        match = ANNOTATION.match(line)
        if not match:
            break
        annotation[match.group(1)] = int(match.group(2))
    if annotation.get("vcd", 0) == 0 or "unannotated" not in annotation:
        raise FlowError(f"activity annotation unparsed: {annotation}")
    totals = [line for line in lines if line.startswith("Total ")]
    if len(totals) != 1:
        raise FlowError(f"{len(totals)} total power lines in the power log, not one")
    match = POWER_TOTAL.match(totals[0])
    if not match:
        raise FlowError(f"total power unparsed: {totals[0][:80]!r}")
    total = float(match.group(4))
    if not math.isfinite(total) or total <= 0:
        raise FlowError(f"total power {total} W")
    return {"total_w": total, "annotated": annotation["vcd"], "unannotated": annotation["unannotated"]}


# Tool runs

def shown(path):
    path = pathlib.Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def tool_environment():
    """Keep HOME, KLayout's settings and temporary files in the work area; CI may run with an empty HOME."""
    home = WORK / "home"
    for folder in (home / "klayout", WORK / "tmp"):
        folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ)
    environment.update(HOME=str(home), KLAYOUT_HOME=str(home / "klayout"), TMPDIR=str(WORK / "tmp"),
                       NUM_CORES=str(CORES), OMP_NUM_THREADS="1", QT_QPA_PLATFORM="offscreen")
    return environment


def run_logged(command, log, environment, cwd=ROOT, progress=None):
    """Run a tool with its output in a log; return the log's text, or fail with its tail."""
    with open(log, "w") as stream:
        process = subprocess.Popen([str(part) for part in command], cwd=cwd, env=environment,
                                   stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True, errors="replace")
        for line in process.stdout:
            stream.write(line)
            if progress:
                progress(line.rstrip("\n"))
        code = process.wait()
    text = pathlib.Path(log).read_text(errors="replace")
    if code != 0:
        tail = "\n".join("  " + line for line in text.splitlines()[-15:])
        raise FlowError(f"{pathlib.Path(str(command[0])).name} exited with code {code}, see {shown(log)}\n{tail}")
    return text


def flow_progress(line):
    step = STEP.search(line)
    if step:
        print(f"  step {next(name for name in step.groups() if name)}", flush=True)
        return
    elapsed = ELAPSED.match(line)
    if elapsed:
        print(f"    done in {elapsed.group(1)}", flush=True)


def check_places(started):
    """Fail if the flow wrote into its own install or into the source tree."""
    for name in ("logs", "objects", "reports", "results"):
        stray = ORFS / name / PLATFORM / DESIGN
        if stray.exists():
            raise FlowError(f"the flow wrote {stray} outside WORK_HOME")
    for folder in (ORFS, FLOW):
        for entry in (folder, *folder.iterdir()):
            if entry.lstat().st_mtime >= started and entry.name != "__pycache__":
                raise FlowError(f"the flow changed {entry} during the run")


def run_orfs(run_dir, environment):
    """Run the stock flow in the work area."""
    started = time.time()
    command = ["make", "-C", ORFS, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}",
               f"NUM_CORES={CORES}", f"FLOW_HOME={ORFS}"]
    print(f"stock flow: make -C {ORFS} DESIGN_CONFIG={shown(CONFIG)}, work in {shown(WORK)}", flush=True)
    run_logged(command, run_dir / "make.log", environment, progress=flow_progress)
    check_places(started)


def flow_paths():
    return {kind: WORK / kind / PLATFORM / DESIGN / VARIANT for kind in ("logs", "reports", "results")}


def count_violations(run_dir, environment, timing):
    """Sum the flow's own violation counts, the kit deck's DRC and the electrical violators."""
    places = flow_paths()
    terms = []

    route_report = places["reports"] / "5_route_drc.rpt"
    route_drc = parse_route_drc(read_report(route_report, "route DRC report"))
    route = parse_metrics(read_report(places["logs"] / "5_2_route.json", "route metrics"),
                          ROUTE_METRICS, "route metrics")
    if route["detailedroute__route__drc_errors"] != route_drc:
        raise FlowError(f"route metrics give {route['detailedroute__route__drc_errors']} DRC errors, "
                        f"{shown(route_report)} lists {route_drc}")
    terms.append(("route DRC", route_drc, route_report))
    terms.append(("antenna nets", route["detailedroute__antenna__violating__nets"],
                  places["logs"] / "5_2_route.json"))
    terms.append(("placement after fill", route["detailedroute__design__violations"],
                  places["logs"] / "5_2_route.json"))

    finish = parse_metrics(read_report(places["logs"] / "6_report.json", "final metrics"),
                           FINISH_METRICS, "final metrics")
    for name in FINISH_METRICS[:3]:
        terms.append((f"flow {name.rsplit('__', 1)[1].replace('_', ' ')}", finish[name],
                      places["logs"] / "6_report.json"))
    for name, metrics in (("detailedroute__flow__errors__count", route),
                          ("finish__flow__errors__count", finish)):
        if metrics[name]:
            raise FlowError(f"the flow logged {metrics[name]} errors ({name})")

    # Run the kit's deck on the final GDS
    # Density and fill coverage are rules of the whole chip, which is filled at
    # the top level, so the deck's own switch leaves them out here.
    gds = places["results"] / "6_final.gds"
    read_report(gds, "final GDS")
    drc_report = run_dir / "6_drc.lyrdb"
    print(f"KLayout DRC: {DRC_DECK.name} on {shown(gds)}, density rules off", flush=True)
    log = run_logged(["klayout", "-b", "-r", DRC_DECK, "-rd", f"in_gds={gds}", "-rd", f"report_file={drc_report}",
                      "-rd", "densityRules=false", "-rd", "threads=1"], run_dir / "klayout_drc.log", environment)
    if not re.search(r"(?m)^Number of DRC errors: \d+$", log):
        raise FlowError(f"the deck did not finish, see {shown(run_dir / 'klayout_drc.log')}")
    rules = parse_klayout_drc(read_report(drc_report, "KLayout DRC report"))
    broken = {rule: count for rule, count in rules.items() if count}
    terms.append((f"KLayout DRC over {len(rules)} rules", sum(rules.values()), drc_report))
    for rule, count in broken.items():
        print(f"  rule {rule}: {count}", flush=True)

    for corner, figures in timing.items():
        terms.append((f"electrical at {corner}", figures["electrical"], run_dir / f"timing_{corner}.log"))

    for label, count, source in terms:
        print(f"  {label}: {count} from {shown(source)}", flush=True)
    return sum(count for _, count, _ in terms)


def run_timing(run_dir, environment):
    """Time the routed netlist one corner at a time."""
    places = flow_paths()
    netlist = places["results"] / "6_final.v"
    spef = places["results"] / "6_final.spef"
    for path, what in ((netlist, "final netlist"), (spef, "final SPEF")):
        read_report(path, what)
    results = {}
    for corner, liberty in TIMING_CORNERS.items():
        log = run_dir / f"timing_{corner}.log"
        written = run_dir / f"timing_{corner}.sdc"
        print(f"sta at {corner}: {liberty.name}", flush=True)
        settings = dict(environment, SPARO_LIBERTY=str(liberty), SPARO_NETLIST=str(netlist),
                        SPARO_SPEF=str(spef), SPARO_SDC=str(SDC), SPARO_SDC_READ=str(written))
        text = run_logged(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", TIMING_SCRIPT], log, settings)
        figures = parse_timing_log(text)
        derates = parse_derates(read_report(written, "constraints written by sta"))
        if derates != DERATES:
            raise FlowError(f"derates at {corner} are {derates}, not 5 % early and late on cells and nets")
        if figures["bare_drivers"]:
            raise FlowError(f"{figures['bare_drivers']} drivers without parasitics at {corner}, see {shown(log)}")
        if figures["findings"]:
            listed = "\n".join("  " + line for line in figures["findings"][:10])
            raise FlowError(f"check_setup found problems at {corner}, see {shown(log)}\n{listed}")
        print(f"  setup {figures['setup']:.4f} ns, hold {figures['hold']:.4f} ns, "
              f"{figures['electrical']} electrical violators, from {shown(log)}", flush=True)
        results[corner] = figures
    return results


def run_power(run_dir, environment):
    """Simulate the routed netlist after ready and read its power at the typical corner."""
    places = flow_paths()
    netlist = places["results"] / "6_final.v"
    spef = places["results"] / "6_final.spef"
    image = run_dir / "activity.vvp"
    vcd = run_dir / "activity.vcd"
    for path in (image, vcd):
        path.unlink(missing_ok=True)

    print(f"activity: {shown(ACTIVITY_BENCH)} on {shown(netlist)} in Icarus", flush=True)
    run_logged(["iverilog", "-g2012", "-s", "activity_bench", "-o", image, ACTIVITY_BENCH, netlist, *CELL_MODELS],
               run_dir / "activity_compile.log", environment)
    text = run_logged(["vvp", "-n", image, f"+vcd={vcd}"], run_dir / "activity.log", environment, cwd=run_dir)
    if "ACTIVITY FAIL" in text or "ACTIVITY PASS" not in text or "$finish called" not in text:
        raise FlowError(f"the activity run did not pass, see {shown(run_dir / 'activity.log')}")
    window = re.search(r"(?m)^window closes at \d+ after (\d+) cycles$", text)
    if not window:
        raise FlowError(f"the activity window is missing from {shown(run_dir / 'activity.log')}")
    read_report(vcd, "activity VCD")

    log = run_dir / "power_typ.log"
    settings = dict(environment, SPARO_LIBERTY=str(TYPICAL_LIBERTY), SPARO_NETLIST=str(netlist),
                    SPARO_SPEF=str(spef), SPARO_SDC=str(SDC), SPARO_VCD=str(vcd), SPARO_SCOPE=ACTIVITY_SCOPE)
    print(f"sta power at typical: {TYPICAL_LIBERTY.name}", flush=True)
    figures = parse_power_log(run_logged(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", POWER_SCRIPT],
                                         log, settings))
    if figures["unannotated"]:
        raise FlowError(f"{figures['unannotated']} pins have no simulated activity, see {shown(log)}")
    print(f"  {figures['annotated']} pins annotated from a gate-level VCD of "
          f"{window.group(1)} cycles at 1 MHz after ready, from {shown(log)}", flush=True)
    return figures["total_w"] * 1e6


def fail(reason):
    print(f"flow bench failed: {reason}", flush=True)
    return 1


def main():
    started = time.time()
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        return fail("not on PATH: " + " ".join(missing))
    sources = (RTL, CONFIG, SDC, TIMING_SCRIPT, POWER_SCRIPT, ACTIVITY_BENCH, ORFS / "Makefile", DRC_DECK,
               TYPICAL_LIBERTY, *TIMING_CORNERS.values(), *CELL_MODELS)
    absent = [shown(path) for path in sources if not pathlib.Path(path).is_file()]
    if absent:
        return fail("missing " + " ".join(absent))
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_RUN_DIR).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    print(f"run folder {shown(run_dir)}", flush=True)

    # Start from an empty work area
    if WORK.exists():
        shutil.rmtree(WORK)
    environment = tool_environment()

    try:
        run_orfs(run_dir, environment)
        timing = run_timing(run_dir, environment)
        violations = count_violations(run_dir, environment, timing)
        power_uw = run_power(run_dir, environment)
    except FlowError as error:
        return fail(str(error))

    # Print the figures with their sources
    worst_setup = min(timing.values(), key=lambda figures: figures["setup"])
    worst_hold = min(timing.values(), key=lambda figures: figures["hold"])
    setup_corner = next(corner for corner, figures in timing.items() if figures is worst_setup)
    hold_corner = next(corner for corner, figures in timing.items() if figures is worst_hold)
    print(f"worst setup at {setup_corner}, worst hold at {hold_corner}, 5 % derate from {shown(SDC)}", flush=True)
    print("power from the routed netlist's simulated activity, typical Liberty and the final SPEF", flush=True)
    print(f"bench took {time.time() - started:.0f} s", flush=True)
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst_setup['setup']:.4f}")
    print(f"hold_slack_ns = {worst_hold['hold']:.4f}")
    print(f"power_uw = {power_uw:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
