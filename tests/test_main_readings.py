"""Tests of the readings of the main testbench, on a stand-in with known waveforms."""

import os
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SPICEINIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def run_main(folder, hold_end6, hold_end8, edit=None):
    """Run tb/main.spice on the stand-in and return what it prints."""
    deck = (ROOT / "tb/main.spice").read_text()
    deck = deck.replace(".include ../spice/sparo.spice", f".include {CASES / 'sparo_standin.spice'}")
    deck = deck.replace(".include drive.spice", f".include {ROOT / 'tb/drive.spice'}")
    deck = deck.replace(".include adc.spice", f".include {ROOT / 'tb/adc.spice'}")
    deck = deck.replace(".options", f".param hold_end6={hold_end6}\n.param hold_end8={hold_end8}\n.options", 1)
    if edit:
        deck = edit(deck)
    (folder / "main.spice").write_text(deck)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    print(f"running the main testbench on the stand-in in {folder}")
    result = subprocess.run(["ngspice", "-b", "main.spice"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


@pytest.fixture(scope="module")
def first_load_worse(tmp_path_factory):
    return run_main(tmp_path_factory.mktemp("first"), 0.4015, 0.4002)


def test_value_from_hold_ends_three_and_four(first_load_worse):
    assert first_load_worse["vref_mv"] == pytest.approx(400.5, abs=0.01)


def test_wakeup_at_last_entry_into_band(first_load_worse):
    # Hold end 2 misses the band by 2.5 mV, so the circuit is awake at hold end 3 (51.5 us)
    assert first_load_worse["wake_us"] == pytest.approx(50.5, abs=0.01)


def test_ready_error_and_cycle(first_load_worse):
    assert first_load_worse["ready_error_pct"] == pytest.approx(100 * 0.5 / 400.5, rel=1e-3)
    assert first_load_worse["ready_cycle"] == pytest.approx(32.0, abs=0.01)


def test_reset_after_rail(first_load_worse):
    # The rail passes 90 % at 1.95 us and reset_n half supply at 2.3025 us
    assert first_load_worse["reset_delay_ns"] == pytest.approx(352.5, abs=1)


def test_settling_over_last_100ns(first_load_worse):
    # The window ends 10 ns before the clock edge at 53.5 us
    assert first_load_worse["settle_a_uv"] == pytest.approx(10.0, abs=0.2)
    assert first_load_worse["settle_x_uv"] == pytest.approx(30.0, abs=0.5)


def test_edge_step_up_to_p1e(first_load_worse):
    # From 53.49 us to 2 ns before p1e falls at 53.5025 us
    assert first_load_worse["edge_a_uv"] == pytest.approx(100 * 0.0105, abs=0.1)
    assert first_load_worse["edge_x_uv"] == pytest.approx(300 * 0.0105, abs=0.3)


def test_adc_capture_against_ratio(first_load_worse):
    # The stand-in holds Vref stiff, so the ADC captures all of it, 31/30 of the ratio
    assert first_load_worse["adc_capture_error_pct"] == pytest.approx(100 / 30, rel=1e-3)


def test_recovery_worst_in_both_orders(first_load_worse, tmp_path):
    assert first_load_worse["recovery_mv"] == pytest.approx(1.0, abs=0.01)
    second = run_main(tmp_path, 0.4002, 0.3990)
    assert second["recovery_mv"] == pytest.approx(1.5, abs=0.01)


def test_missing_hold_end_prints_nothing(tmp_path):
    # Stop before the fourth hold end, so the value cannot be read
    figures = run_main(tmp_path, 0.4015, 0.4002,
                       edit=lambda deck: deck.replace(".param tstop={tcycle0+129u}", ".param tstop=60u"))
    assert "vref_mv" not in figures
    assert "recovery_mv" not in figures
