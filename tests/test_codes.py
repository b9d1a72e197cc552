"""Tests of the trim codes and the box method."""

import math

import pytest

import sparo_codes

SLOPE_CTAT = -1.2e-3
C2_MID = sparo_codes.C2_FIXED_FF + sparo_codes.C2_STEP_FF * 3.5


def points_for(slope_ptat, slope_ctat=SLOPE_CTAT, vgs_a=0.33, delta=0.05):
    """Two readings whose Vref follows the equation exactly at mid codes."""
    cold = {"temp": 0.0, "vgs_a": vgs_a, "vgs_b": vgs_a - delta}
    hot = {"temp": 70.0, "vgs_a": vgs_a + 70 * slope_ctat, "vgs_b": vgs_a + 70 * slope_ctat - delta - 70 * slope_ptat}
    for point in (cold, hot):
        point["vref"] = sparo_codes.equation_vref(point["vgs_a"], point["vgs_b"], 4, 4, 32)
    return cold, hot


def slope_for_ptat_code(code):
    # Slope of the core's difference that makes the coarse code exactly this, with C2 at mid
    c1 = sparo_codes.C1_FIXED_FF + sparo_codes.C1_STEP_FF * code
    return -C2_MID * SLOPE_CTAT / c1


def test_coarse_code_known_answer():
    cold, hot = points_for(slope_for_ptat_code(2.0))
    codes = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    assert codes["ptat_real"] == pytest.approx(2.0, abs=1e-9)
    assert codes["ptat"] == 2
    # With the coarse code exact, the fine code stays at mid
    assert codes["ctat_real"] == pytest.approx(3.5, abs=1e-9)


def test_fine_code_cancels_the_slope():
    cold, hot = points_for(slope_for_ptat_code(4.3))
    codes = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    assert codes["ptat"] == 4
    c1, c2, _ = sparo_codes.capacitances(codes["ptat"], codes["ctat_real"], 0)
    slope_ptat = slope_for_ptat_code(4.3)
    assert c1 * slope_ptat + c2 * SLOPE_CTAT == pytest.approx(0, abs=1e-9)
    # Rounding C1 down leaves less PTAT slope, so C2 shrinks too
    assert codes["ctat_real"] < 3.5


def test_value_code_gives_target():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    codes = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    vgs_a = (cold["vgs_a"] + hot["vgs_a"]) / 2
    vgs_b = (cold["vgs_b"] + hot["vgs_b"]) / 2
    vref = sparo_codes.equation_vref(vgs_a, vgs_b, codes["ptat"], codes["ctat"], codes["value_real"])
    assert vref == pytest.approx(0.400, abs=1e-9)


def test_circuit_gain_moves_value_code():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    plain = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    for point in (cold, hot):
        point["vref"] *= 0.98
    low = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    assert low["gain"] == pytest.approx(0.98)
    # A circuit that reads low needs a smaller C3
    assert low["value_real"] < plain["value_real"]


def test_swapped_points_fail():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    with pytest.raises(ValueError):
        sparo_codes.ideal_codes(hot, cold, (4, 4, 32))


def test_wrong_slope_sign_fails():
    cold, hot = points_for(-slope_for_ptat_code(3.0))
    with pytest.raises(ValueError):
        sparo_codes.ideal_codes(cold, hot, (4, 4, 32))


def test_missing_and_garbled_points_fail():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    del cold["vgs_b"]
    with pytest.raises(ValueError):
        sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    cold, hot = points_for(slope_for_ptat_code(3.0))
    hot["vref"] = math.nan
    with pytest.raises(ValueError):
        sparo_codes.ideal_codes(cold, hot, (4, 4, 32))


def test_codes_clamp_at_range_ends():
    cold, hot = points_for(slope_for_ptat_code(9.0))
    codes = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    assert codes["ptat_real"] == pytest.approx(9.0)
    assert codes["ptat"] == 7


def test_trim_margin_picks_least_distance():
    base = {"ptat_real": 3.5, "ctat_real": 3.5, "value_real": 31.5}
    assert sparo_codes.trim_margin(base) == pytest.approx(3.5)
    assert sparo_codes.trim_margin(dict(base, ptat_real=6.2)) == pytest.approx(0.8)
    assert sparo_codes.trim_margin(dict(base, ctat_real=0.3)) == pytest.approx(0.3)
    assert sparo_codes.trim_margin(dict(base, value_real=62.0)) == pytest.approx(1.0)
    # Outside the range reads negative
    assert sparo_codes.trim_margin(dict(base, value_real=-2.0)) == pytest.approx(-2.0)


def test_trim_margin_missing_fails():
    with pytest.raises(KeyError):
        sparo_codes.trim_margin({"ptat_real": 3.5, "ctat_real": 3.5})
    with pytest.raises(ValueError):
        sparo_codes.trim_margin({"ptat_real": 3.5, "ctat_real": "3.5", "value_real": 30})


def test_box_known_answer():
    temps = [0, 17.5, 35, 52.5, 70]
    vrefs = [0.400 + 0.0014 * t / 70 for t in temps]
    expected = 1e6 * 0.0014 / (sum(vrefs) / 5 * 70)
    assert sparo_codes.box_tc_ppm(temps, vrefs) == pytest.approx(expected, rel=1e-9)
    assert sparo_codes.box_tc_ppm(temps, vrefs) == pytest.approx(49.91, abs=0.01)


def test_box_takes_the_spread_in_either_order():
    temps = [0, 17.5, 35, 52.5, 70]
    bowed = [0.4000, 0.4006, 0.4010, 0.4007, 0.4001]
    figure = sparo_codes.box_tc_ppm(temps, bowed)
    assert figure == pytest.approx(1e6 * 0.0010 / (sum(bowed) / 5 * 70), rel=1e-9)
    assert sparo_codes.box_tc_ppm(temps[::-1], bowed[::-1]) == pytest.approx(figure)
    falling = [0.4010, 0.4007, 0.4004, 0.4002, 0.4000]
    assert sparo_codes.box_tc_ppm(temps, falling) > 0


def test_box_bad_input_fails():
    with pytest.raises(ValueError):
        sparo_codes.box_tc_ppm([0, 70], [0.4])
    with pytest.raises(ValueError):
        sparo_codes.box_tc_ppm([27, 27], [0.4, 0.41])
    with pytest.raises(ValueError):
        sparo_codes.box_tc_ppm([0, 70], [0.4, math.inf])


def test_measured_slope_outside_the_equation_is_cancelled():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    # A drift the equation does not hold, 20 uV/K upwards, such as charge injection
    extra = 20e-6
    hot["vref"] += 70 * extra
    codes = sparo_codes.ideal_codes(cold, hot, (4, 4, 32))
    plain = sparo_codes.ideal_codes(*points_for(slope_for_ptat_code(3.0)), (4, 4, 32))
    # The PTAT weight must fall to take the extra rise back
    assert codes["ptat_real"] < plain["ptat_real"]

    # The measured slope plus what the new codes change must be zero
    slope_ptat = slope_for_ptat_code(3.0)
    c1_run, c2_run, c3_run = sparo_codes.capacitances(4, 4, 32)
    c1, c2, _ = sparo_codes.capacitances(codes["ptat"], codes["ctat_real"], 0)
    run_slope = (c1_run * slope_ptat + c2_run * SLOPE_CTAT) / c3_run
    new_slope = (c1 * slope_ptat + c2 * SLOPE_CTAT) / c3_run
    measured = run_slope + extra
    assert measured + codes["gain"] * (new_slope - run_slope) == pytest.approx(0, abs=1e-9)
