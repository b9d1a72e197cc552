"""Tests of the readings of the frame testbench, on a stand-in with known waveforms."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
SPICEINIT = PDK / "libs.tech/ngspice/.spiceinit"
MODELS = PDK / "libs.tech/ngspice/models"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# Stand-in timing: frame 0 starts at 8.5 us, the bench's enable crosses half its swing at 1.0025 us
FRAME0_US = 8.5
ENABLE_US = 1.0025
SETTLED = 0.40002


def run_bench(folder, read1, read2, edit=None):
    """Run tb/frame_bench.spice on the stand-in and return what it prints."""
    body = (ROOT / "tb/frame_bench.spice").read_text()
    body = body.replace(".include ../spice/sparo.spice", f".include {CASES / 'sparo_standin.spice'}")
    for name in ("drive.spice", "adc.spice", "adc_host.spice"):
        body = body.replace(f".include {name}", f".include {ROOT / 'tb' / name}")
    deck = "\n".join([
        "* stand-in run",
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt",
        f".lib {MODELS / 'cornerCAP.lib'} cap_typ",
        ".param vdd=1.2",
        ".param vdrive=1.2",
        ".param adc_loads=1",
        body,
        f".param read1={read1}",
        f".param read2={read2}",
        ".end",
    ])
    if edit:
        deck = edit(deck)
    (folder / "main.spice").write_text(deck)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    print(f"running the frame testbench on the stand-in in {folder}")
    result = subprocess.run(["ngspice", "-b", "main.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {"connects": [], "reads": []}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
        parts = line.split()
        if parts[:1] == ["adc_connect"]:
            figures["connects"].append(float(parts[2]))
        if parts[:1] == ["recovery_read"]:
            figures["reads"].append(int(parts[1]))
    return figures


@pytest.fixture(scope="module")
def first_load_worse(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("first"), 0.4015, 0.4002)


def test_settled_value_and_its_step(first_load_worse):
    assert first_load_worse["vref_mv"] == pytest.approx(1000 * SETTLED, abs=1e-3)
    assert first_load_worse["vref_step_uv"] == pytest.approx(20.0, abs=0.5)


def test_wakeup_leaves_out_hold_ends_just_after_a_load(first_load_worse):
    # Frame 1 misses the band by 4 mV. Frames 3, 5 and 7 miss it too, but each follows a connection
    # by 15 us, so the circuit is awake at the hold end of frame 2.
    assert first_load_worse["wake_us"] == pytest.approx(FRAME0_US + 2 * 16 + 15 - ENABLE_US, abs=0.01)


def test_ready_error(first_load_worse):
    assert first_load_worse["ready_error_pct"] == pytest.approx(100 * (0.401 - SETTLED) / SETTLED, rel=1e-3)
    assert first_load_worse["ready_offset_us"] == pytest.approx(15.0, abs=0.02)


def test_loads_in_every_second_frame_from_ready(first_load_worse):
    # Connections 100 ns after the hold ends of frames 2, 4 and 6
    expected = [1000 * (FRAME0_US + 16 * frame + 15.1) for frame in (2, 4, 6)]
    assert first_load_worse["connects"] == pytest.approx(expected, abs=20)
    assert first_load_worse["aligned"] == 1


def test_recovery_reads_every_hold_end_30us_after_a_load(first_load_worse):
    # Falls 5, 7 and 9 follow a connection by 31.9 us, falls 10 and 11 the last one by more
    assert first_load_worse["reads"] == [5, 7, 9, 10, 11]
    assert first_load_worse["read_count"] == 5


def test_reset_after_rail(first_load_worse):
    # The rail passes 90 % at 1.95 us and reset_n half supply at 2.3025 us
    assert first_load_worse["reset_delay_ns"] == pytest.approx(352.5, abs=1)


def test_settling_over_last_100ns(first_load_worse):
    # The window ends 10 ns before the clock edge at 58.5 us
    assert first_load_worse["settle_a_uv"] == pytest.approx(10.0, abs=0.2)
    assert first_load_worse["settle_x_uv"] == pytest.approx(30.0, abs=0.5)


def test_adc_capture_against_ratio(first_load_worse):
    # The stand-in holds Vref stiff, so the ADC captures all of it, 31/30 of the ratio
    assert first_load_worse["adc_capture_error_pct"] == pytest.approx(100 / 30, rel=1e-3)


def test_recovery_against_the_settled_value(first_load_worse, tmp_path):
    # The worst read hold end sets the figure, in either order
    assert first_load_worse["recovery_mv"] == pytest.approx(1000 * (0.4015 - SETTLED), abs=1e-3)
    second = run_bench(tmp_path, 0.4006, 0.3990)
    assert second["recovery_mv"] == pytest.approx(1000 * (SETTLED - 0.3990), abs=1e-3)


def test_unsettled_value_gives_no_figure(tmp_path):
    # The last hold end moves 60 uV from the one before, more than the settling share
    figures = run_bench(tmp_path, 0.4015, 0.4002,
                        edit=lambda deck: deck.replace("\n.end", "\n.param settled=0.4001\n.end"))
    assert figures["vref_step_uv"] == pytest.approx(60.0, abs=0.5)
    for name in ("vref_mv", "wake_us", "ready_error_pct", "recovery_mv"):
        assert name not in figures


def test_dead_circuit_gives_no_figure(tmp_path):
    # A 1 mohm short leaves about 0.4 mV on vref, settled but dead
    figures = run_bench(tmp_path, 0.4015, 0.4002,
                        edit=lambda deck: deck.replace("\n.end", "\nrdead vref 0 1m\n.end"))
    assert "vref_mv" not in figures
    assert "wake_us" not in figures


def test_missing_hold_end_fails(tmp_path):
    # Stop after the hold end of frame 2, so the settled value cannot be read
    figures = run_bench(tmp_path, 0.4015, 0.4002,
                        edit=lambda deck: deck.replace(".param tstop={16u*falls + 22u}", ".param tstop=60u"))
    assert "vref_mv" not in figures
    assert "recovery_mv" not in figures
