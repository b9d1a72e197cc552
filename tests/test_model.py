"""Tests of the model's arithmetic."""

import math

import pytest

import sparo_model

SLOPE_CTAT = -1.2e-3
C2_MID = sparo_model.capacitances(0, 3.5, 0)[1]


def points_for(slope_ptat, slope_ctat=SLOPE_CTAT, vgs_a=0.33, delta=0.05):
    """Two readings whose Vref follows the equation exactly at mid codes."""
    cold = {"temp": 0.0, "vgs_a": vgs_a, "vgs_b": vgs_a - delta}
    hot = {"temp": 70.0, "vgs_a": vgs_a + 70 * slope_ctat, "vgs_b": vgs_a + 70 * slope_ctat - delta - 70 * slope_ptat}
    for point in (cold, hot):
        point["vref"] = sparo_model.ideal_vref(point["vgs_a"], point["vgs_b"], (4, 4, 32))
    return cold, hot


def slope_for_ptat_code(code):
    # Slope of the core's difference that makes the coarse code exactly this, with C2 at mid
    c1 = sparo_model.capacitances(code, 0, 0)[0]
    return -C2_MID * SLOPE_CTAT / c1


def test_coarse_code_known_answer():
    cold, hot = points_for(slope_for_ptat_code(2.0))
    codes = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    assert codes["ptat_real"] == pytest.approx(2.0, abs=1e-9)
    assert codes["ptat"] == 2
    # With the coarse code exact, the fine code stays at mid
    assert codes["ctat_real"] == pytest.approx(3.5, abs=1e-9)


def test_fine_code_cancels_the_slope():
    cold, hot = points_for(slope_for_ptat_code(4.3))
    codes = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    assert codes["ptat"] == 4
    c1, c2, _ = sparo_model.capacitances(codes["ptat"], codes["ctat_real"], 0)
    slope_ptat = slope_for_ptat_code(4.3)
    assert c1 * slope_ptat + c2 * SLOPE_CTAT == pytest.approx(0, abs=1e-9)
    # Rounding C1 down leaves less PTAT slope, so C2 shrinks too
    assert codes["ctat_real"] < 3.5


def test_value_code_gives_target():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    codes = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    vgs_a = (cold["vgs_a"] + hot["vgs_a"]) / 2
    vgs_b = (cold["vgs_b"] + hot["vgs_b"]) / 2
    vref = sparo_model.ideal_vref(vgs_a, vgs_b, (codes["ptat"], codes["ctat"], codes["value_real"]))
    assert vref == pytest.approx(0.400, abs=1e-9)


def test_circuit_gain_moves_value_code():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    plain = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    for point in (cold, hot):
        point["vref"] *= 0.98
    low = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    assert low["gain"] == pytest.approx(0.98)
    # A circuit that reads low needs a smaller C3
    assert low["value_real"] < plain["value_real"]


def test_swapped_points_fail():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    with pytest.raises(ValueError):
        sparo_model.codes_from_points(hot, cold, (4, 4, 32))


def test_wrong_slope_sign_fails():
    cold, hot = points_for(-slope_for_ptat_code(3.0))
    with pytest.raises(ValueError):
        sparo_model.codes_from_points(cold, hot, (4, 4, 32))


def test_missing_and_garbled_points_fail():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    del cold["vgs_b"]
    with pytest.raises(ValueError):
        sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    cold, hot = points_for(slope_for_ptat_code(3.0))
    hot["vref"] = math.nan
    with pytest.raises(ValueError):
        sparo_model.codes_from_points(cold, hot, (4, 4, 32))


def test_codes_clamp_at_range_ends():
    cold, hot = points_for(slope_for_ptat_code(9.0))
    codes = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    assert codes["ptat_real"] == pytest.approx(9.0)
    assert codes["ptat"] == 7


def test_trim_margin_picks_least_distance():
    base = {"ptat_real": 3.5, "ctat_real": 3.5, "value_real": 31.5}
    assert sparo_model.trim_margin(base) == pytest.approx(3.5)
    assert sparo_model.trim_margin(dict(base, ptat_real=6.2)) == pytest.approx(0.8)
    assert sparo_model.trim_margin(dict(base, ctat_real=0.3)) == pytest.approx(0.3)
    assert sparo_model.trim_margin(dict(base, value_real=62.0)) == pytest.approx(1.0)
    # Outside the range reads negative
    assert sparo_model.trim_margin(dict(base, value_real=-2.0)) == pytest.approx(-2.0)


def test_trim_margin_missing_fails():
    with pytest.raises(KeyError):
        sparo_model.trim_margin({"ptat_real": 3.5, "ctat_real": 3.5})
    with pytest.raises(ValueError):
        sparo_model.trim_margin({"ptat_real": 3.5, "ctat_real": "3.5", "value_real": 30})


def test_box_known_answer():
    temps = [0, 17.5, 35, 52.5, 70]
    vrefs = [0.400 + 0.0014 * t / 70 for t in temps]
    expected = 1e6 * 0.0014 / (sum(vrefs) / 5 * 70)
    assert sparo_model.box_tc_ppm(temps, vrefs) == pytest.approx(expected, rel=1e-9)
    assert sparo_model.box_tc_ppm(temps, vrefs) == pytest.approx(49.91, abs=0.01)


def test_box_takes_the_spread_in_either_order():
    temps = [0, 17.5, 35, 52.5, 70]
    bowed = [0.4000, 0.4006, 0.4010, 0.4007, 0.4001]
    figure = sparo_model.box_tc_ppm(temps, bowed)
    assert figure == pytest.approx(1e6 * 0.0010 / (sum(bowed) / 5 * 70), rel=1e-9)
    assert sparo_model.box_tc_ppm(temps[::-1], bowed[::-1]) == pytest.approx(figure)
    falling = [0.4010, 0.4007, 0.4004, 0.4002, 0.4000]
    assert sparo_model.box_tc_ppm(temps, falling) > 0


def test_box_bad_input_fails():
    with pytest.raises(ValueError):
        sparo_model.box_tc_ppm([0, 70], [0.4])
    with pytest.raises(ValueError):
        sparo_model.box_tc_ppm([27, 27], [0.4, 0.41])
    with pytest.raises(ValueError):
        sparo_model.box_tc_ppm([0, 70], [0.4, math.inf])


def test_measured_slope_outside_the_equation_is_cancelled():
    cold, hot = points_for(slope_for_ptat_code(3.0))
    # A drift the equation does not hold, 20 uV/K upwards, such as charge injection
    extra = 20e-6
    hot["vref"] += 70 * extra
    codes = sparo_model.codes_from_points(cold, hot, (4, 4, 32))
    plain = sparo_model.codes_from_points(*points_for(slope_for_ptat_code(3.0)), (4, 4, 32))
    # The PTAT weight must fall to take the extra rise back
    assert codes["ptat_real"] < plain["ptat_real"]

    # The measured slope plus what the new codes change must be zero
    slope_ptat = slope_for_ptat_code(3.0)
    c1_run, c2_run, c3_run = sparo_model.capacitances(4, 4, 32)
    c1, c2, _ = sparo_model.capacitances(codes["ptat"], codes["ctat_real"], 0)
    run_slope = (c1_run * slope_ptat + c2_run * SLOPE_CTAT) / c3_run
    new_slope = (c1 * slope_ptat + c2 * SLOPE_CTAT) / c3_run
    measured = run_slope + extra
    assert measured + codes["gain"] * (new_slope - run_slope) == pytest.approx(0, abs=1e-9)


# Charge balance and the amplifier

MID = (4, 4, 32)


def test_ideal_vref_known_answer():
    # C1 = 341 Cu, C2 = 68 Cu and C3 = 146 Cu at mid codes
    assert sparo_model.ideal_vref(0.400, 0.300, MID) == pytest.approx((341 * 0.1 + 68 * 0.4) / 146, abs=1e-9)
    assert sparo_model.ideal_vref(0.400, 0.300, MID) == pytest.approx(0.419863, abs=1e-6)


def test_transfer_known_answer():
    # A residual of C3 times 10 mV lowers Vref by 10 mV with an ideal amplifier
    c3 = sparo_model.capacitances(*MID)[2]
    vref = sparo_model.transfer(0.400, 0.300, MID, c3 * 0.010, 0.0, 1e12, 200.0)
    assert vref == pytest.approx(0.409863, abs=1e-6)

    # A gain of 1000 adds the total capacitance at X over the gain to C3
    vref = sparo_model.transfer(0.400, 0.300, MID, 0.0, 0.0, 1000.0, 200.0)
    assert vref == pytest.approx(131.182 / 313.8277, abs=1e-6)


def test_residual_charge_inverts_transfer():
    for residual in (-2.0, 0.0, 1.5):
        vout = sparo_model.transfer(0.40, 0.31, (2, 5, 20), residual, 0.39, 5000.0, 200.0)
        found = sparo_model.residual_charge(0.40, 0.31, (2, 5, 20), 0.39, vout, 5000.0, 200.0)
        assert found == pytest.approx(residual, abs=1e-9)


def test_vgs_law_fit_recovers_its_parameters():
    temps = [0, 10, 20, 30, 40, 50, 60, 70]
    values = sparo_model.VgsLaw.law(temps, 0.41, 1.1e-3, 2e-5)
    law = sparo_model.VgsLaw(temps, values)
    assert law.vgs0 == pytest.approx(0.41, abs=1e-7)
    assert law.alpha == pytest.approx(1.1e-3, rel=1e-4)
    assert law.curvature == pytest.approx(2e-5, rel=1e-3)
    assert law.worst_fit_uv < 0.01


def test_vgs_law_refuses_short_or_garbled_input():
    with pytest.raises(ValueError):
        sparo_model.VgsLaw([0, 35, 70], [0.42, 0.38, 0.34])
    with pytest.raises(ValueError):
        sparo_model.VgsLaw([0, 20, 40, 70], [0.42, math.nan, 0.36, 0.34])


def synthetic_model(share=-0.002, residual=-1.5, gain=5000.0):
    """A model fitted to block readings made from its own equations."""
    vgs_a = sparo_model.VgsLaw.law
    temps = [0, 10, 20, 30, 40, 50, 60, 70]
    core = [{"temp": t, "vgs_a": float(vgs_a(t, 0.41, 1.1e-3, 0.0)), "vgs_b": float(vgs_a(t, 0.32, 1.25e-3, 0.0))}
            for t in temps]
    amplifier = [{"temp": t, "gain": gain} for t in (0, 35, 70)]
    frames, held = [], []
    for t in (0.0, 35.0, 70.0):
        a, b = float(vgs_a(t, 0.41, 1.1e-3, 0.0)), float(vgs_a(t, 0.32, 1.25e-3, 0.0))
        vout = sparo_model.transfer(a, b, MID, residual, 0.39, gain, sparo_model.X_PARASITIC_FF)
        frames.append({"temp": t, "vx0": 0.39, "vout": vout})
        held.append({"temp": t, "vref": vout * (1 + share)})
    return sparo_model.SparoModel(core, amplifier, frames, held)


def test_model_reproduces_its_own_readings():
    model = synthetic_model()
    assert model.residual_fc(35.0) == pytest.approx(-1.5, abs=1e-6)
    assert model.hold_share(35.0) == pytest.approx(-0.002, abs=1e-9)
    a = float(sparo_model.VgsLaw.law(20.0, 0.41, 1.1e-3, 0.0))
    b = float(sparo_model.VgsLaw.law(20.0, 0.32, 1.25e-3, 0.0))
    expected = sparo_model.transfer(a, b, (2, 3, 24), -1.5, 0.39, 5000.0, sparo_model.X_PARASITIC_FF) * 0.998
    assert model.vref(20.0, (2, 3, 24)) == pytest.approx(expected, abs=1e-7)


def test_model_hold_share_has_its_sign():
    # A hold loop that settles short of the transferred voltage gives a lower Vref
    low = synthetic_model(share=-0.01)
    high = synthetic_model(share=0.0)
    assert low.vref(35.0, MID) == pytest.approx(0.99 * high.vref(35.0, MID), rel=1e-9)


def test_model_refuses_a_gain_below_one():
    with pytest.raises(ValueError):
        synthetic_model(gain=0.5)
