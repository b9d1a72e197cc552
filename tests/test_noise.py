"""Tests of the noise estimate's arithmetic."""

import math

import pytest

import noise
import sparo_model


def test_hold_ktc_known_answer():
    # kT/C of 30 pF at 27 C is 11.75 uV
    assert sparo_model.sampled_ktc_uv(27.0, 30000.0) == pytest.approx(11.75, abs=0.01)


def test_charge_ktc_known_answer():
    # The charge sampled on 1.45 pF, moved onto 331 fF, is 234 uV
    assert sparo_model.charge_ktc_uv(27.0, 1450.0, 331.0) == pytest.approx(234.2, abs=0.2)
    # A larger feedback capacitance lowers it in proportion
    assert sparo_model.charge_ktc_uv(27.0, 1450.0, 662.0) == pytest.approx(117.1, abs=0.1)


def test_total_is_root_sum_square_in_any_order():
    assert sparo_model.total_uv({"a": 3.0, "b": 4.0}) == pytest.approx(5.0)
    assert sparo_model.total_uv({"b": 4.0, "a": 3.0}) == pytest.approx(5.0)


def test_bad_contributions_fail():
    with pytest.raises(ValueError):
        sparo_model.total_uv({})
    with pytest.raises(ValueError):
        sparo_model.total_uv({"a": math.nan})
    with pytest.raises(ValueError):
        sparo_model.sampled_ktc_uv(27.0, 0.0)


def test_selects_at_mid_codes():
    # Codes 4, 4 and 32 set the top bit of each code, and the inverted selects follow on the next line
    levels, inverted = noise.selects((4, 4, 32)).split("\n+ ")
    assert levels.split() == ["high", "0", "0", "high", "0", "0", "high", "0", "0", "0", "0", "0"]
    assert inverted.split() == ["0" if level == "high" else "high" for level in levels.split()]


def test_selects_reject_codes_out_of_range():
    with pytest.raises(ValueError):
        noise.selects((8, 4, 32))
    with pytest.raises(ValueError):
        noise.selects((4, 4, 64))
