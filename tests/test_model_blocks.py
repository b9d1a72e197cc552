"""Tests of the model's block-run readings."""

import pathlib

import pytest

import blocks

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_sweep_reads_every_temperature():
    rows = blocks.parse_sweep(read_case("model_sweep_ok.log"), blocks.SWEEP_TEMPS)
    assert [row["temp"] for row in rows] == list(blocks.SWEEP_TEMPS)
    assert rows[0]["vgs_a"] == pytest.approx(0.452857)
    assert rows[0]["vgs_b"] == pytest.approx(0.371337)
    assert rows[7]["unit_na"] == pytest.approx(66.8079)
    assert rows[7]["step_uv"] == pytest.approx(1.1)


def test_sweep_missing_temperature_fails():
    with pytest.raises(ValueError, match="not one at each"):
        blocks.parse_sweep(read_case("model_sweep_missing.log"), blocks.SWEEP_TEMPS)


def test_sweep_garbled_line_fails():
    with pytest.raises(ValueError):
        blocks.parse_sweep(read_case("model_sweep_garbled.log"), blocks.SWEEP_TEMPS)


def test_held_reads_the_last_hold_end_and_its_step():
    held = blocks.parse_held(read_case("model_held_ok.log"), 9)
    assert held["vref"] == pytest.approx(0.3978342)
    assert held["step_uv"] == pytest.approx(4.1, abs=0.01)


def test_held_missing_hold_end_fails():
    with pytest.raises(ValueError, match="vref_9"):
        blocks.parse_held(read_case("model_held_ok.log"), 10)


def test_gain_reads_the_ratio():
    assert blocks.parse_gain(read_case("model_ota_ok.log")) == pytest.approx(10 ** (76.09 / 20))


def test_gain_garbled_or_missing_fails():
    with pytest.raises(ValueError):
        blocks.parse_gain(read_case("model_ota_garbled.log"))
    with pytest.raises(ValueError):
        blocks.parse_gain(read_case("model_held_ok.log"))


def test_selects_refuse_a_code_out_of_range():
    assert blocks.selects((4, 4, 32)).split()[:3] == ["high", "0", "0"]
    with pytest.raises(ValueError):
        blocks.selects((8, 4, 32))
