"""Sparo trim codes and drift figure."""

import math

# Capacitor arrays, in fF
# The unit counts follow spice/sparo_scnet.spice.
UNIT_FF = 2.14
C1_FIXED_FF = 301 * UNIT_FF
C1_STEP_FF = 10 * UNIT_FF
C2_FIXED_FF = 56 * UNIT_FF
C2_STEP_FF = 3 * UNIT_FF
C3_FIXED_FF = 114 * UNIT_FF
C3_STEP_FF = UNIT_FF

PTAT_MAX = 7
CTAT_MAX = 7
VALUE_MAX = 63
PTAT_MID = 3.5
CTAT_MID = 3.5

TARGET_VREF = 0.400


def capacitances(ptat_code, ctat_code, value_code):
    """Return C1, C2 and C3 in fF for three (possibly real-valued) codes."""
    return (C1_FIXED_FF + C1_STEP_FF * ptat_code,
            C2_FIXED_FF + C2_STEP_FF * ctat_code,
            C3_FIXED_FF + C3_STEP_FF * value_code)


def equation_vref(vgs_a, vgs_b, ptat_code, ctat_code, value_code):
    """Vref of the charge-transfer equation, in the unit of the gate-source voltages."""
    c1, c2, c3 = capacitances(ptat_code, ctat_code, value_code)
    return (c1 * (vgs_a - vgs_b) + c2 * vgs_a) / c3


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _clamp_round(value, top):
    return int(min(max(round(value), 0), top))


def ideal_codes(cold, hot, codes_run, target=TARGET_VREF):
    """Compute the ideal codes from two temperature points.

    cold and hot are dicts with temp, vgs_a, vgs_b and vref, read with the codes codes_run
    (ptat, ctat, value). Returns the real-valued codes and the integer codes to apply.
    """
    for point in (cold, hot):
        for key in ("temp", "vgs_a", "vgs_b", "vref"):
            if key not in point:
                raise ValueError(f"point lacks {key}")
            _finite(key, point[key])
    span = hot["temp"] - cold["temp"]
    if span <= 0:
        raise ValueError("the hot point must be hotter than the cold one")

    # Slopes of the two voltages that the arrays weigh
    slope_ptat = ((hot["vgs_a"] - hot["vgs_b"]) - (cold["vgs_a"] - cold["vgs_b"])) / span
    slope_ctat = (hot["vgs_a"] - cold["vgs_a"]) / span
    if slope_ptat <= 0 or slope_ctat >= 0:
        raise ValueError(f"slopes have the wrong sign: ptat {slope_ptat}, ctat {slope_ctat}")

    # Scale of the equation against what the circuit gave
    gains = [point["vref"] / equation_vref(point["vgs_a"], point["vgs_b"], *codes_run)
             for point in (cold, hot)]
    gain = sum(gains) / len(gains)

    # Slope of Vref to cancel, in C3-weighted volts per kelvin
    # The measured slope holds what the equation leaves out (charge injection, parasitic
    # capacitance), and that part is taken as the same for every code.
    c1_run, c2_run, c3_run = capacitances(*codes_run)
    slope_vref = (hot["vref"] - cold["vref"]) / span
    excess = slope_vref * c3_run / gain

    # Coarse code with the fine array at mid range, then the fine code
    c2_mid = C2_FIXED_FF + C2_STEP_FF * CTAT_MID
    c1_ideal = c1_run - (excess + (c2_mid - c2_run) * slope_ctat) / slope_ptat
    ptat_real = (c1_ideal - C1_FIXED_FF) / C1_STEP_FF
    ptat = _clamp_round(ptat_real, PTAT_MAX)
    c1 = C1_FIXED_FF + C1_STEP_FF * ptat
    c2_ideal = c2_run - (excess + (c1 - c1_run) * slope_ptat) / slope_ctat
    ctat_real = (c2_ideal - C2_FIXED_FF) / C2_STEP_FF
    ctat = _clamp_round(ctat_real, CTAT_MAX)

    # Size C3 for the target at mid temperature
    vgs_a = (cold["vgs_a"] + hot["vgs_a"]) / 2
    vgs_b = (cold["vgs_b"] + hot["vgs_b"]) / 2
    c2 = C2_FIXED_FF + C2_STEP_FF * ctat
    c3 = gain * (c1 * (vgs_a - vgs_b) + c2 * vgs_a) / target
    value_real = (c3 - C3_FIXED_FF) / C3_STEP_FF
    value = _clamp_round(value_real, VALUE_MAX)

    return {
        "ptat_real": ptat_real, "ctat_real": ctat_real, "value_real": value_real,
        "ptat": ptat, "ctat": ctat, "value": value, "gain": gain,
    }


def predicted_vref(point, codes_run, codes_new):
    """Scale a reading taken with codes_run to what codes_new should give."""
    old = equation_vref(point["vgs_a"], point["vgs_b"], *codes_run)
    new = equation_vref(point["vgs_a"], point["vgs_b"], *codes_new)
    return point["vref"] * new / old


def trim_margin(codes):
    """Least distance of the real-valued codes from the ends of their ranges, in LSB."""
    distances = []
    for key, top in (("ptat_real", PTAT_MAX), ("ctat_real", CTAT_MAX), ("value_real", VALUE_MAX)):
        value = _finite(key, codes[key])
        distances.extend([value, top - value])
    return min(distances)


def box_tc_ppm(temps, vrefs):
    """Box-method drift: the spread of Vref over the span, per degree, against its mean."""
    if len(temps) != len(vrefs) or len(temps) < 2:
        raise ValueError("need at least two temperatures, each with one Vref")
    temps = [_finite("temp", t) for t in temps]
    vrefs = [_finite("vref", v) for v in vrefs]
    span = max(temps) - min(temps)
    mean = sum(vrefs) / len(vrefs)
    if span <= 0 or mean <= 0:
        raise ValueError("temperature span and mean Vref must be positive")
    return 1e6 * (max(vrefs) - min(vrefs)) / (mean * span)
