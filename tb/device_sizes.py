"""MOS sizes against the model ranges."""

import re
from dataclasses import dataclass

# Valid L and W per finger in um, from the headers of the kit's LV and HV corner libraries
RANGES = {
    "sg13_lv_nmos": {"l": (0.13, 10.0), "w": (0.15, 10.0)},
    "sg13_lv_pmos": {"l": (0.13, 10.0), "w": (0.15, 10.0)},
    "sg13_hv_nmos": {"l": (0.45, 10.0), "w": (0.30, 10.0)},
    "sg13_hv_pmos": {"l": (0.40, 10.0), "w": (0.30, 10.0)},
}

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?m?")

# Relative slack so that 0.13u, stored as 1.3e-7, is not read as below 0.13 um
SLACK = 1e-9


class SizeError(ValueError):
    pass


@dataclass
class Device:
    name: str
    model: str
    line: int
    l_um: float
    w_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.w_um / self.fingers

    def problems(self):
        found = []
        for key, label, value in (("l", "l", self.l_um), ("w", "w per finger", self.finger_um)):
            low, high = RANGES[self.model][key]
            if not low * (1 - SLACK) <= value <= high * (1 + SLACK):
                found.append(f"{label} = {value:g} um outside {low:g} to {high:g} um")
        return found

    def __str__(self):
        return f"{self.name} ({self.model}, line {self.line}): " + ", ".join(self.problems())


def spice_value(text):
    """Return a SPICE number such as 4u, 500n, 1e-6 or 2meg as a float."""
    match = NUMBER.fullmatch(text.strip().lower())
    if match is None:
        raise ValueError(f"not a number: {text!r}")
    number, scale = match.groups()
    return float(number) * SCALES.get(scale, 1.0)


def logical_lines(text):
    """Yield (first line number, statement) with comments removed and + lines joined."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        if raw.lstrip().startswith("*"):
            continue

        # Cut inline comments
        line = re.split(r";|(?:^|\s)\$", raw, maxsplit=1)[0].strip()
        if not line:
            continue

        if line.startswith("+") and statements:
            statements[-1][1] += " " + line[1:]
        else:
            statements.append([number, line])
    return [tuple(statement) for statement in statements]


def mos_devices(text):
    """Return every kit MOS instance in a netlist. Raise SizeError on a size that cannot be read."""
    devices = []
    for number, statement in logical_lines(text):
        if statement[0].lower() not in "xm":
            continue

        # Split nodes and model from parameters
        tokens = re.sub(r"\s*=\s*", "=", statement).split()
        positional = [token for token in tokens if "=" not in token]
        model = positional[-1].lower()
        if model not in RANGES:
            continue
        parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)

        # Read the sizes
        name = tokens[0]
        sizes = {}
        for key in ("l", "w"):
            if key not in parameters:
                raise SizeError(f"{name} (line {number}) has no {key}")
            try:
                sizes[key] = spice_value(parameters[key]) * 1e6
            except ValueError:
                raise SizeError(f"{name} (line {number}) has an unreadable {key}: {parameters[key]}") from None
        try:
            fingers = spice_value(parameters.get("ng", "1"))
        except ValueError:
            raise SizeError(f"{name} (line {number}) has an unreadable ng: {parameters['ng']}") from None
        if fingers < 1 or fingers != int(fingers):
            raise SizeError(f"{name} (line {number}) has ng = {parameters['ng']}, not a whole number of fingers")

        devices.append(Device(name, model, number, sizes["l"], sizes["w"], int(fingers)))
    return devices


def out_of_range(text):
    """Return the MOS instances whose L or W per finger lies outside the model's range."""
    return [device for device in mos_devices(text) if device.problems()]
