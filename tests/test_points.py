"""Tests of the point plumbing of the command benches."""

import pathlib

import pytest

import sparo_points

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ("vref_end", "vgs_a", "vgs_b")


def test_figures_read_from_log():
    figures = sparo_points.parse_figures((CASES / "point_ok.log").read_text(), NAMES)
    assert figures == {"vref_end": pytest.approx(0.4012345), "vgs_a": pytest.approx(0.3312),
                       "vgs_b": pytest.approx(0.2803)}


def test_failed_measurement_fails():
    with pytest.raises(ValueError, match="vref_end"):
        sparo_points.parse_figures((CASES / "point_failed_meas.log").read_text(), NAMES)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="unparsed"):
        sparo_points.parse_figures((CASES / "point_garbled.log").read_text(), NAMES)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        sparo_points.parse_figures("", NAMES)


def test_header_temperature_set():
    text = sparo_points.header_at((CASES / "header.spice").read_text(), 52.5)
    assert ".temp 52.5" in text.splitlines()
    assert ".temp 27" not in text
    assert ".param vdd=1.2" in text


def test_header_without_or_with_two_temps_fails():
    text = (CASES / "header.spice").read_text()
    with pytest.raises(ValueError):
        sparo_points.header_at(text.replace(".temp 27\n", ""), 0)
    with pytest.raises(ValueError):
        sparo_points.header_at(text + ".temp 70\n", 0)


def test_top_level_drops_block_includes():
    text = ".include sparo_ota.spice\n.subckt sparo vdd vss\nx1 a b c\n.model m d_cosim sim_args=[\"$ROOT/b.vvp\"]\n.ends sparo\n"
    top = sparo_points.top_level(text, "/project")
    assert ".include" not in top
    assert "/project/b.vvp" in top
    with pytest.raises(ValueError):
        sparo_points.top_level(".subckt other a\n.ends\n", "/project")


def test_environment_must_come_from_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        sparo_points.environment()


def test_kernel_point_follows_the_sequencer_frames():
    # Frame 0 opens at 8 us: boost from there to the end of the hold of frame 1, hold from cycle 4
    point = {"name": "p", "temp": 0.0, "codes": (4, 4, 32), "vref_preset": 0.4}
    deck = sparo_points.kernel_deck(point, "header.spice", "cells.spice", "top.spice")
    assert "pwl(0 0 8u 0 8.005u {vdd} 39u {vdd} 39.005u 0)" in deck
    assert "pulse(0 {vdd} 12u 5n 5n 10.995u 16u)" in deck
    assert f"let last = {sparo_points.KERNEL_HOLD_ENDS}" in deck
    # The run stops just past the last hold end, and the core is read in the sample before it
    last = sparo_points.KERNEL_HOLD_ENDS - 1
    assert f"tran 5n {8 + 16 * last + 15.2:g}u uic" in deck
    assert f"at={8 + 16 * (last - 1) + 1.99:g}u" in deck


def test_kernel_point_refuses_a_code_out_of_range():
    point = {"name": "p", "temp": 0.0, "codes": (8, 4, 32), "vref_preset": 0.4}
    with pytest.raises(ValueError, match="out of range"):
        sparo_points.kernel_deck(point, "header.spice", "cells.spice", "top.spice")
