"""Sparo behavioural model."""

import math

import numpy as np
from scipy import optimize

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_REF = 27.0

# Capacitor arrays, in unit cells
# The counts follow spice/sparo_scnet.spice. Only ratios enter Vref, so the unit's corner drops out.
UNIT_FF = 2.14
C1_FIXED, C1_STEP = 301, 10
C2_FIXED, C2_STEP = 56, 3
C3_FIXED, C3_STEP = 114, 1
HOLD_FF = 30000.0

# Capacitance at X besides the arrays (switches, the OTA's input and wiring), an estimate in fF
X_PARASITIC_FF = 200.0

PTAT_MAX = 7
CTAT_MAX = 7
VALUE_MAX = 63
PTAT_MID = 3.5
CTAT_MID = 3.5
MID_CODES = (4, 4, 32)
TARGET_VREF = 0.400


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
        raise ValueError(f"{name} is not a finite number: {value!r}")
    return float(value)


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


def capacitances(ptat_code, ctat_code, value_code):
    """C1, C2 and C3 in fF for three codes, which may be real-valued."""
    return (UNIT_FF * (C1_FIXED + C1_STEP * ptat_code),
            UNIT_FF * (C2_FIXED + C2_STEP * ctat_code),
            UNIT_FF * (C3_FIXED + C3_STEP * value_code))


def ideal_vref(vgs_a, vgs_b, codes):
    """Charge balance at X with an ideal amplifier: C3 Vref = C1 (VGS_A - VGS_B) + C2 VGS_A."""
    c1, c2, c3 = capacitances(*codes)
    return (c1 * (vgs_a - vgs_b) + c2 * vgs_a) / c3


def transfer(vgs_a, vgs_b, codes, residual_fc, vx0, gain, parasitic_ff):
    """Charge balance at X with a finite gain and a residual charge.

    X is auto-zeroed at vx0 and then moves by -(Vout - vx0)/gain, so the total capacitance at X
    takes part of the charge. residual_fc is the charge that the auto-zero switch and its
    neighbours leave on X, in fC.
    """
    c1, c2, c3 = capacitances(*codes)
    c_x = c1 + c2 + c3 + parasitic_ff
    charge = c1 * (vgs_a - vgs_b) + c2 * vgs_a - residual_fc + c_x * vx0 / gain
    return charge / (c3 + c_x / gain)


def residual_charge(vgs_a, vgs_b, codes, vx0, vout, gain, parasitic_ff):
    """Charge left on X by the frame, in fC, from one frame's readings and the amplifier's gain.

    X ends (vout - vx0)/gain below its auto-zero level, so the residual also takes up the
    amplifier's small offset between the auto-zero and the end of the frame.
    """
    c1, c2, c3 = capacitances(*codes)
    c_x = c1 + c2 + c3 + parasitic_ff
    return c1 * (vgs_a - vgs_b) + c2 * vgs_a - c_x * (vout - vx0) / gain - c3 * vout


class VgsLaw:
    """Gate-source voltage of a core leg against temperature.

    VGS(T) = VGS0 - alpha (T - T0) + c T ln(T / T0), in kelvin. alpha carries the threshold drift
    together with the log of the current ratio, and c = n k/q (p + m - 2) carries the mobility
    exponent m and the bias current's own law T^p.
    """

    def __init__(self, temps_c, vgs):
        temps = np.asarray(temps_c, dtype=float)
        values = np.asarray(vgs, dtype=float)
        if temps.size < 4 or temps.size != values.size or not np.all(np.isfinite(values)):
            raise ValueError("need at least four temperatures, each with one finite VGS")
        start = (float(np.mean(values)), 1e-3, 0.0)
        (self.vgs0, self.alpha, self.curvature), _ = optimize.curve_fit(self.law, temps, values, p0=start)
        self.worst_fit_uv = 1e6 * float(np.max(np.abs(self(temps) - values)))

    @staticmethod
    def law(temp_c, vgs0, alpha, curvature):
        kelvin = np.asarray(temp_c, dtype=float) + KELVIN
        t0 = T_REF + KELVIN
        return vgs0 - alpha * (kelvin - t0) + curvature * kelvin * np.log(kelvin / t0)

    def __call__(self, temp_c):
        return self.law(temp_c, self.vgs0, self.alpha, self.curvature)


def smooth(temps_c, values):
    """Polynomial through the readings of a few temperatures, at most quadratic."""
    temps = np.asarray(temps_c, dtype=float)
    readings = np.asarray(values, dtype=float)
    if temps.size < 2 or temps.size != readings.size or not np.all(np.isfinite(readings)):
        raise ValueError("need at least two temperatures, each with one finite reading")
    return np.poly1d(np.polyfit(temps, readings, min(2, temps.size - 1)))


class SparoModel:
    """Vref of Sparo from block simulations at one corner.

    core holds rows of the core sweep (temp, vgs_a, vgs_b), and amplifier rows of the OTA's DC gain
    (temp, gain). frames holds the kernel's open-hold frames (temp, vx0, vout) and held the settled
    hold ends of the same kernel with the hold loop closed (temp, vref), both read with codes_run.
    """

    def __init__(self, core, amplifier, frames, held, codes_run=MID_CODES, parasitic_ff=X_PARASITIC_FF):
        self.codes_run = tuple(codes_run)
        self.parasitic_ff = _finite("parasitic_ff", parasitic_ff)
        self.vgs_a = VgsLaw([row["temp"] for row in core], [row["vgs_a"] for row in core])
        self.vgs_b = VgsLaw([row["temp"] for row in core], [row["vgs_b"] for row in core])

        # Amplifier gain, auto-zero level and residual charge of each frame
        for row in amplifier:
            if not _finite("gain", row["gain"]) > 1:
                raise ValueError(f"amplifier gain below one at {row['temp']:g} C: {row['gain']}")
        self.gain = smooth([_finite("temp", row["temp"]) for row in amplifier], [row["gain"] for row in amplifier])
        temps = [_finite("temp", frame["temp"]) for frame in frames]
        residuals = [residual_charge(self.vgs_a(frame["temp"]), self.vgs_b(frame["temp"]), self.codes_run,
                                     frame["vx0"], frame["vout"], self.gain(frame["temp"]), self.parasitic_ff)
                     for frame in frames]
        self.vx0 = smooth(temps, [frame["vx0"] for frame in frames])
        self.residual_fc = smooth(temps, residuals)

        # Share of the transferred voltage that the hold loop leaves at its hold end
        # The OTA is still settling from the transfer when the hold closes, so the hold loop settles
        # short of the transferred voltage. The share is taken as the same for every code.
        held_temps = [_finite("temp", point["temp"]) for point in held]
        shares = [point["vref"] / self.transferred(point["temp"], self.codes_run) - 1.0 for point in held]
        self.hold_share = smooth(held_temps, shares)

    def transferred(self, temp_c, codes):
        return transfer(self.vgs_a(temp_c), self.vgs_b(temp_c), codes, self.residual_fc(temp_c),
                        self.vx0(temp_c), self.gain(temp_c), self.parasitic_ff)

    def vref(self, temp_c, codes):
        """Vref at a hold end, settled, in V."""
        return float(self.transferred(temp_c, codes) * (1.0 + self.hold_share(temp_c)))

    def point(self, temp_c, codes):
        """A reading as the whole-circuit points give it."""
        return {"temp": temp_c, "vgs_a": float(self.vgs_a(temp_c)), "vgs_b": float(self.vgs_b(temp_c)),
                "vref": self.vref(temp_c, codes)}


def _clamp_round(value, top):
    return int(min(max(round(value), 0), top))


def codes_from_points(cold, hot, codes_run=MID_CODES, target=TARGET_VREF):
    """Trim codes from two temperature points read with codes_run.

    cold and hot are dicts with temp, vgs_a, vgs_b and vref. Returns the real-valued codes and the
    integer codes to apply.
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

    # Scale of the circuit against the ideal charge balance
    gains = [point["vref"] / ideal_vref(point["vgs_a"], point["vgs_b"], codes_run) for point in (cold, hot)]
    gain = sum(gains) / len(gains)

    # Slope of Vref that the ideal balance leaves out, in C3-weighted volts per kelvin
    # It is taken as the same for every code.
    c1_run, c2_run, c3_run = capacitances(*codes_run)
    slope_vref = (hot["vref"] - cold["vref"]) / span
    excess = slope_vref * c3_run / gain

    # Coarse code with the fine array at mid range, then the fine code
    c2_mid = capacitances(0, CTAT_MID, 0)[1]
    c1_ideal = c1_run - (excess + (c2_mid - c2_run) * slope_ctat) / slope_ptat
    ptat_real = (c1_ideal / UNIT_FF - C1_FIXED) / C1_STEP
    ptat = _clamp_round(ptat_real, PTAT_MAX)
    c1 = capacitances(ptat, 0, 0)[0]
    c2_ideal = c2_run - (excess + (c1 - c1_run) * slope_ptat) / slope_ctat
    ctat_real = (c2_ideal / UNIT_FF - C2_FIXED) / C2_STEP
    ctat = _clamp_round(ctat_real, CTAT_MAX)

    # Size C3 for the target at mid temperature
    vgs_a = (cold["vgs_a"] + hot["vgs_a"]) / 2
    vgs_b = (cold["vgs_b"] + hot["vgs_b"]) / 2
    c2 = capacitances(0, ctat, 0)[1]
    c3 = gain * (c1 * (vgs_a - vgs_b) + c2 * vgs_a) / target
    value_real = (c3 / UNIT_FF - C3_FIXED) / C3_STEP
    value = _clamp_round(value_real, VALUE_MAX)

    return {
        "ptat_real": ptat_real, "ctat_real": ctat_real, "value_real": value_real,
        "ptat": ptat, "ctat": ctat, "value": value, "gain": gain,
    }


def predicted_vref(point, codes_run, codes_new):
    """Scale a reading taken with codes_run to what codes_new should give."""
    old = ideal_vref(point["vgs_a"], point["vgs_b"], codes_run)
    new = ideal_vref(point["vgs_a"], point["vgs_b"], codes_new)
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


# Noise estimate
# ngspice has no periodic noise analysis, so the frame's noise is put together from .noise runs of
# each phase and the kT/C of the sampled nodes. It is an estimate.

def sampled_ktc_uv(temp_c, capacitance_ff):
    """rms of kT/C noise on a capacitance, in uV."""
    if capacitance_ff <= 0:
        raise ValueError("capacitance must be positive")
    return 1e6 * math.sqrt(BOLTZMANN * (temp_c + KELVIN) / (capacitance_ff * 1e-15))


def charge_ktc_uv(temp_c, capacitance_ff, feedback_ff):
    """rms of the charge kT/C noise sampled on a node, transferred onto a feedback capacitance, in uV."""
    if capacitance_ff <= 0 or feedback_ff <= 0:
        raise ValueError("capacitances must be positive")
    charge = math.sqrt(BOLTZMANN * (temp_c + KELVIN) * capacitance_ff * 1e-15)
    return 1e6 * charge / (feedback_ff * 1e-15)


def total_uv(parts):
    """Root-sum-square of independent contributions."""
    values = list(parts.values())
    if not values:
        raise ValueError("no contributions")
    for name, value in parts.items():
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"contribution {name} is not a positive number: {value}")
    return math.sqrt(sum(value * value for value in values))


def noise_parts(temp_c, codes, parasitic_ff, core_a_v, core_b_v, ota_input_v):
    """Contributions to Vref's noise a frame, in uVrms, from the .noise results in V rms."""
    c1, c2, c3 = capacitances(*codes)
    c_x = c1 + c2 + c3 + parasitic_ff
    return {
        "core_a": 1e6 * core_a_v * (c1 + c2) / c3,
        "core_b": 1e6 * core_b_v * c1 / c3,
        "ota": 1e6 * ota_input_v * c_x / c3,
        "ktc_x": charge_ktc_uv(temp_c, c_x, c3),
        "ktc_hold": sampled_ktc_uv(temp_c, HOLD_FF),
    }
