#!/usr/bin/env python3
"""Sparo sequencer logic bench."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ("rtl/sparo_seq.sv", "tb/seq_bench.sv")
TOP = "seq_bench"
NAMES = ("failures", "unknown_outputs")
FIGURE = re.compile(r"^\s*(" + "|".join(NAMES) + r")\s*=(.*)$")
COUNT = re.compile(r"^\s*(\d+)\s*$")


def parse_figures(text):
    """Return the two counts of the bench log, failing on a missing, repeated or garbled one."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        count = COUNT.match(value)
        if not count:
            raise ValueError(f"unparsed {name}: {value.strip()!r}")
        figures[name] = int(count.group(1))
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError("missing " + " ".join(missing))
    return figures


def run_failure(returncode, text):
    """Return why the simulation did not finish cleanly, or None."""
    for line in text.splitlines():
        if line.startswith("timeout"):
            return line.strip()
        if line.startswith(("FATAL", "ERROR", "VVP error")):
            return "vvp stopped: " + line.strip()
    if returncode != 0:
        return f"vvp exited with code {returncode}"
    if "$finish called" not in text:
        return "vvp ended without reaching $finish"
    return None


def fail(reason):
    print(f"seq bench failed: {reason}", flush=True)
    return 1


def main():
    # Check the tools and sources
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            return fail(f"{tool} not found on PATH")
    sources = [ROOT / name for name in SOURCES]
    for source in sources:
        if not source.is_file():
            return fail(f"missing source {source}")

    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seq_bench").resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    image = run_dir / "seq_bench.vvp"
    image.unlink(missing_ok=True)

    # Compile the sequencer with its bench
    print(f"compiling {' '.join(SOURCES)} into {run_dir}", flush=True)
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
    compile_command += [str(source) for source in sources]
    compiled = subprocess.run(compile_command, capture_output=True, text=True)
    (run_dir / "compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.stdout or compiled.stderr:
        print((compiled.stdout + compiled.stderr).rstrip(), flush=True)
    if compiled.returncode != 0 or not image.is_file():
        return fail(f"iverilog exited with code {compiled.returncode}")

    # Run and echo the progress lines
    # The bench's own figure lines are held back, so that only the checked
    # figures below reach the sign-off log.
    print("running vvp", flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], cwd=run_dir, stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    text = run.stdout
    (run_dir / "vvp.log").write_text(text)
    for line in text.splitlines():
        if not FIGURE.match(line):
            print("  " + line, flush=True)

    # Judge the run, then read the figures
    reason = run_failure(run.returncode, text)
    if reason:
        return fail(reason)
    try:
        figures = parse_figures(text)
    except ValueError as error:
        return fail(str(error))
    for name in NAMES:
        print(f"{name} = {figures[name]}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
