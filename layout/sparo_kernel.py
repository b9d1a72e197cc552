# Sparo kernel layout

import fnmatch
import math
import os
import re
import sys
from collections import defaultdict
from itertools import chain, zip_longest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT), str(KIT / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

TOP = "sparo_kernel"
NETLIST = ROOT / "spice/sparo_kernel.spice"
GDS = ROOT / "build/layout/sparo_kernel.gds"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
          "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "ThickGateOx": (44, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
PCELLS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV",
          "cap_cmim": "cmim"}

# Rows of transistors from the bottom up, left to right; a tuple of patterns is interleaved
ROWS = [
    ("value switches", [("xscnet.xsw_c3_b*", "xscnet.xtie_c3_b*")]),
    ("trim switches", [("xscnet.xsw_c1_b?", "xscnet.xtie_c1_b*"), ("xscnet.xsw_c2_b?", "xscnet.xtie_c2_b*")]),
    ("phase switches", ["xscnet.xsw_c1_a", "xscnet.xsw_c1_b", "xscnet.xsw_c2_a", "xscnet.xsw_c2_gnd",
                        "xscnet.xsw_c3_reset", "xscnet.xsw_c3_fb", "xscnet.xsw_hold", "xscnet.xsw_az",
                        "xscnet.xsw_az_dummy"]),
    ("ota input", ["xota.xin", "xota.xregulate", "xota.xcasc", "xota.xboost_gate_n",
                   "xota.xboost_inv_n"]),
    ("ota load", ["xota.xload_source", "xota.xload_casc", "xota.xboost_casc", "xota.xregulate_source",
                  "xota.xregulate_casc"]),
    ("ota boost", ["xota.xboost_source", "xota.xboost_gate_p", "xota.xboost_gate_off",
                   "xota.xboost_inv_p"]),
    ("core units", ["xcore.xunit_*", "xcore.xswitch_a", "xcore.xswitch_b", "xcore.xtrack_*_n"]),
    ("core legs", ["xcore.xsource_a", "xcore.xcasc_a", "xcore.xsource_b", "xcore.xcasc_b", "xcore.xtrack_*_p"]),
    ("thick nmos", ["xcore.xkick_inv_n", "xcore.xhold_nand_n?", "xcore.xhold_inv_n", "xcore.xdelay*_n",
                    "xota.xen_inv_n", "xota.xen_off"]),
    ("thick pmos", ["xcore.xkick_inv_p", "xcore.xhold_nand_p?", "xcore.xhold_inv_p", "xcore.xdelay*_p",
                    "xota.xen_inv_p"]),
]
UNITS = "xcore.xunit_*"
ARRAY = "xscnet.xc[123]_*"
CAPACITORS = [(["xcore.xhold_*", "xota.xdecouple_*"], 4), (["xscnet.xc_hold*"], 3)]  # patterns, cells in a row

PITCH = 0.5  # routing grid of Metal2 to Metal4
WIDTH = 0.24
TRACKS = 5  # bottom-plate tracks under a row of unit capacitors
QUIET = {"obias", "ocasc"}  # bias nets with an empty track or column on each side
MIM_AREA = 1.30  # MIM.f, which a 1.14 um square misses by 0.0004 um2


def fail(message):
    sys.exit(f"sparo_kernel.py: {message}")


def grid(value):
    return int(round(value * 200)) * 5


# Netlist

def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnumk]?)", text.strip().lower())
    if not found:
        fail(f"cannot read the value '{text}'")
    return float(found[1]) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}.get(found[2], 1)


def read_spice(path, found=None):
    found = {} if found is None else found
    current = None
    lines = [line.split("$")[0] for line in path.read_text().splitlines() if not line.lstrip().startswith("*")]
    for line in re.sub(r"\n\+", " ", "\n".join(lines)).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            read_spice(path.parent / words[1].strip("'\""), found)
        elif keyword == ".subckt":
            current = found[words[1].lower()] = {"ports": words[2:], "elements": []}
        elif keyword == ".ends":
            current = None
        elif current is not None and not keyword.startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            current["elements"].append((keyword, nodes[:-1], nodes[-1].lower(), values))
    return found


class Device:
    def __init__(self, name, model, nets, values):
        self.name, self.model, self.nets = name, model, nets
        self.w = number(values.get("w", "0")) * 1e6
        self.l = number(values.get("l", "0")) * 1e6
        self.ng = round(number(values.get("ng", "1")))
        self.m = round(number(values.get("m", "1")))


def flatten():
    subcircuits = read_spice(NETLIST)
    if TOP not in subcircuits:
        fail(f"{NETLIST.relative_to(ROOT)} has no .subckt {TOP}")
    top, devices = subcircuits[TOP], []
    for name, nodes, model, _ in top["elements"]:
        if model not in subcircuits:
            fail(f"{name} instantiates {model}, which no included file defines")
        block = subcircuits[model]
        outer = dict(zip(block["ports"], nodes))
        for element, inner, kind, values in block["elements"]:
            if kind not in PCELLS:
                fail(f"{name}.{element} is a {kind}, which has no PCell in this script")
            devices.append(Device(f"{name}.{element}", kind, [outer.get(net, f"{name}.{net}") for net in inner], values))
    return top["ports"], devices


def pick(devices, patterns, taken):
    def matching(pattern):
        found = [device for device in devices if device.name not in taken and fnmatch.fnmatchcase(device.name, pattern)]
        taken.update(device.name for device in found)
        return found

    chosen = []
    for pattern in patterns:
        if isinstance(pattern, tuple):
            lists = [matching(one) for one in pattern]
            chosen += [device for device in chain(*zip_longest(*lists)) if device]
        else:
            chosen += matching(pattern)
    return chosen


# Drawing

class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.target = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1, cell=None):
        box = db.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        (cell or self.target).shapes(self.index[layer]).insert(box)

    def label(self, metal, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[metal][0], 25)).insert(db.Text(text, grid(x), grid(y)))

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
            if self.variants[key] is None:
                fail(f"the kit's library SG13_dev has no PCell {name}")
        return self.variants[key]

    def place(self, cell, x, y, parent=None):
        (parent or self.target).insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))

    def boxes(self, cell, layer):
        found = {shape.bbox() for shape in cell.shapes(self.index[layer]).each()}
        return sorted((box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000) for box in found)

    def wire(self, metal, x0, y0, x1, y1, cell=None):
        # Reach 0.145 um past each end, so a via there has its end cap
        if y0 == y1:
            self.box(metal, min(x0, x1) - 0.145, y0 - WIDTH / 2, max(x0, x1) + 0.145, y0 + WIDTH / 2, cell)
        else:
            self.box(metal, x0 - WIDTH / 2, min(y0, y1) - 0.145, x0 + WIDTH / 2, max(y0, y1) + 0.145, cell)

    def via(self, low, x, y, cell=None):
        self.box(f"Via{low}", x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)

    def stack(self, x, y, low, high, cell=None):
        # Lay the pads along x, so stacks in a column of unit capacitors keep their spacing
        for level in range(low, high):
            self.via(level, x, y, cell)
            if level > low:
                self.box(METALS[level - 1], x - 0.31, y - 0.12, x + 0.31, y + 0.12, cell)


# Transistors

def transistor(canvas, device):
    """The PCell in a cell of its own, with its gates, sources and drains joined, and the points where Metal3 leaves."""
    if device.m != 1:
        fail(f"{device.name} has m={device.m}; write it as separate instances")
    finger = device.w / device.ng
    if finger < 0.3 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        fail(f"{device.name} has fingers of {finger:.4g} um, which the PCell draws without contacts")
    pcell = canvas.pcell(PCELLS[device.model], {"w": f"{device.w:.4g}u", "l": f"{device.l:.4g}u", "ng": device.ng})
    cell = canvas.layout.create_cell("dev_" + device.name.replace(".", "_"))
    canvas.place(pcell, 0, 0, cell)

    # Find the contact strips and the gate fingers
    strips = sorted({round((box[0] + box[2]) / 2, 3) for box in canvas.boxes(pcell, "Metal1")})
    gates = canvas.boxes(pcell, "GatPoly")
    if len(strips) != device.ng + 1 or len(gates) != device.ng:
        fail(f"{device.name}: the PCell drew {len(strips)} strips and {len(gates)} gates for ng={device.ng}")
    active = max(finger, 0.3)
    centre = round((strips[-1] + 0.08) * 10) / 20
    xs, xg, xd = centre - PITCH, centre, centre + PITCH
    ys, yd, yg = -0.58, active - 0.155, active + 0.41

    # Join the gates above the channel
    for box in gates:
        canvas.box("GatPoly", box[0], box[3] - 0.05, box[2], active + 0.57, cell)
    canvas.box("GatPoly", min(gates[0][0], xg - 0.15), active + 0.25, max(gates[-1][2], xg + 0.15), active + 0.57, cell)
    canvas.box("Cont", xg - 0.08, yg - 0.08, xg + 0.08, yg + 0.08, cell)
    canvas.box("Metal1", xg - 0.15, yg - 0.16, xg + 0.15, yg + 0.16, cell)
    canvas.stack(xg, yg, 1, 3, cell)

    # Join the sources below the channel
    sources, drains = strips[0::2], strips[1::2]
    for x in sources:
        canvas.box("Metal1", x - 0.08, ys, x + 0.08, 0.1, cell)
    canvas.box("Metal1", min(sources[0], xs) - 0.145, ys - 0.12, max(sources[-1], xs) + 0.145, ys + 0.12, cell)
    canvas.stack(xs, ys, 1, 3, cell)

    # Join the drains on Metal2
    for x in drains:
        canvas.box("Metal1", x - 0.125, yd - 0.19, x + 0.125, yd + 0.19, cell)
        canvas.via(1, x, yd, cell)
    low = min(drains[0], xd) - 0.145
    canvas.box("Metal2", low, yd - 0.12, max(max(drains[-1], xd) + 0.145, low + 0.62), yd + 0.12, cell)
    canvas.via(2, xd, yd, cell)

    drain, gate, source, body = device.nets
    return cell, [(drain, xd, yd), (gate, xg, yg), (source, xs, ys)], body, active


class Row:
    def __init__(self, name, devices):
        self.name, self.devices = name, devices
        models = {device.model for device in devices}
        self.p_type = bool(models & {"sg13_lv_pmos", "sg13_hv_pmos"})
        self.thick = bool(models & {"sg13_hv_nmos", "sg13_hv_pmos"})
        if not devices:
            fail(f"the row '{name}' matched no device")
        if self.p_type and models & {"sg13_lv_nmos", "sg13_hv_nmos"}:
            fail(f"the row '{name}' mixes NMOS and PMOS")
        if self.thick and models & {"sg13_lv_nmos", "sg13_lv_pmos"}:
            fail(f"the row '{name}' mixes thin and thick oxide")


def draw_row(canvas, row, right, base):
    """The row ends at x=right and starts at y=base. Returns its pins (net, x, y) and the top of its devices."""
    well = "vdd" if row.p_type else "vss"
    built, active = [], 0.0
    for device in row.devices:
        cell, pins, body, height = transistor(canvas, device)
        if body != well:
            fail(f"{device.name} has its body on {body}, but the row '{row.name}' is tied to {well}")
        built.append((cell, pins))
        active = max(active, height)
    gap = 0.6
    length = sum(cell.dbbox().width() for cell, _ in built) + gap * (len(built) + 1) + 1.2
    left = right - length
    y0 = base + (4.0 if row.p_type else 3.0)

    # Place the devices
    pins, top, x = [], 0.0, left + 1.2 + gap
    for cell, device_pins in built:
        box = cell.dbbox()
        canvas.place(cell, x - box.left, y0)
        pins += [(net, x - box.left + px, y0 + py) for net, px, py in device_pins]
        top = max(top, y0 + box.top)
        x += box.width() + gap

    # Tie the well or the substrate every 10 um along the row
    tap = canvas.pcell("ntap1", {"w": "1u", "l": "1u"}) if row.p_type else canvas.pcell("ptap1", {})
    size = 1.0 if row.p_type else 0.78
    tap_y = y0 - 2.5
    count = max(2, math.ceil((length - 1.0) / 10) + 1)
    step = (length - 1.0 - size) / (count - 1)
    for index in range(count):
        canvas.place(tap, left + 0.3 + index * step, tap_y)
    rail = tap_y + size / 2
    canvas.box("Metal1", left + 0.3, rail - 0.25, left + 0.3 + (count - 1) * step + size, rail + 0.25)
    canvas.stack(left + 0.7, rail, 1, 3)
    pins.append((well, left + 0.7, rail))

    # Cover the row with one well
    # The deck grows a buried layer 1 um inside a wide well. The well reaches 1.3 um past the taps, so the
    # taps' own buried layer lies inside the grown one instead of leaving slivers under 1 um (NBL.a).
    if row.p_type:
        margin = 0.62 if row.thick else 0.31
        canvas.box("NWell", left - 1.0, tap_y - 1.3, right + 0.6, y0 + active + margin)
    if row.thick:
        canvas.box("ThickGateOx", left + 1.2, y0 - 0.62, right - 0.2, y0 + active + 0.9)
    return pins, top


# Capacitors

def centroid_plan(counts):
    """{(row, column): net}, point-symmetric about the centre, with at most TRACKS nets in a row."""
    total = sum(counts.values())
    columns = math.ceil(math.sqrt(total))
    rows = math.ceil(total / columns)
    left = dict(counts)
    if rows * columns > total:
        left[None] = rows * columns - total
    plan = {}
    centre = (rows // 2, columns // 2) if rows * columns % 2 else None
    odd = sorted((net for net, count in left.items() if count % 2), key=lambda net: (net is None, left[net], str(net)))
    if centre:
        plan[centre] = odd.pop(0)

    # Pair the other nets of odd size across the centre, one cell each
    shared = [(odd[index], odd[index + 1]) for index in range(0, len(odd), 2)]
    for net in [*plan.values(), *chain(*shared)]:
        left[net] -= 1
    pairs = {net: count // 2 for net, count in left.items() if count}

    def mirror(place):
        return rows - 1 - place[0], columns - 1 - place[1]

    # List the half rows from the centre out; each pairs with its mirror image
    halves = []
    for row in range(rows // 2 - (0 if rows % 2 else 1), -1, -1):
        if rows % 2 and row == rows // 2:
            halves.append([(row, column) for column in range(columns // 2 - 1, -1, -1)])
        else:
            halves.append([(row, column) for column in range(columns)])
    takes = [defaultdict(int) for _ in halves]
    rooms = [len(places) for places in halves]
    rooms[0] -= len(shared)
    used = [set(plan.values()) | set(chain(*shared)) if index == 0 else set() for index in range(len(halves))]

    # Put the bits in the rows nearest the centre, two nets at most to a row
    fixed = sorted(pairs, key=lambda net: (pairs[net], str(net)))[-(TRACKS - 2):]
    index = 0
    for net in sorted((net for net in pairs if net not in fixed), key=lambda net: (pairs[net], str(net))):
        while pairs[net]:
            if index >= len(halves):
                fail("the bits of the capacitor array do not fit beside its fixed parts")
            bits = used[index] - set(fixed) - {None}
            if not rooms[index] or (net not in bits and len(bits) >= 2):
                index += 1
                continue
            amount = min(pairs[net], rooms[index])
            takes[index][net] += amount
            pairs[net] -= amount
            rooms[index] -= amount
            used[index].add(net)

    # Share what is left of every row among the fixed parts, in proportion to what each still needs
    for index, room in enumerate(rooms):
        needed = sum(pairs[net] for net in fixed)
        shares = {net: room * pairs[net] / needed if needed else 0 for net in fixed}
        amounts = {net: min(pairs[net], math.floor(share)) for net, share in shares.items()}
        for net in sorted(fixed, key=lambda net: amounts[net] - shares[net]):
            if sum(amounts.values()) < room and amounts[net] < pairs[net]:
                amounts[net] += 1
        for net, amount in amounts.items():
            if amount:
                takes[index][net] += amount
                pairs[net] -= amount
                used[index].add(net)
        if len(used[index] - {None}) > TRACKS:
            fail("a row of the capacitor array would need more bottom-plate tracks than fit under it")

    # Spread each net evenly along its row
    for index, places in enumerate(halves):
        wanted = shared if index == 0 else []
        slots = sorted(((number + 0.5) / amount, str(net), net)
                       for net, amount in takes[index].items() for number in range(amount))
        for place, (one, other) in zip(places, wanted):
            plan[place], plan[mirror(place)] = one, other
        for place, (_, _, net) in zip(places[len(wanted):], slots):
            plan[place], plan[mirror(place)] = net, net
    if any(pairs.values()) or len(plan) != rows * columns:
        fail("the unit capacitors do not fill the array")
    return rows, columns, plan


def draw_array(canvas, units):
    """The unit capacitors with their top plates joined on TopMetal1. Returns the Metal2 pins and the array's top."""
    counts, first = defaultdict(int), units[0]
    for device in units:
        if (device.w, device.l) != (first.w, first.l) or device.nets[0] != first.nets[0]:
            fail(f"{device.name} is not a unit like {first.name}, with its top plate on {first.nets[0]}")
        counts[device.nets[1]] += device.m
    rows, columns, plan = centroid_plan(counts)

    # Widen the unit in 5 nm steps until the deck takes its area
    width, length = (round(value * 200) / 200 for value in (first.w, first.l))
    while width * length < MIM_AREA - 1e-9:
        width = round(width + 0.005, 3)
    if width != round(first.w, 3):
        print(f"sparo_kernel.py: unit capacitor drawn {width:.3f} x {length:.3f} um for MIM.f, "
              f"{(width / first.w - 1) * 100:.2f}% above the schematic's {first.w:.3f} um")
    unit = canvas.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    strip = max(length + 0.5, 1.64)
    pitch = math.ceil((width + 1.66) * 100) / 100
    rise = math.ceil(max(length + 1.66, strip + 1.64) * 100) / 100
    print(f"sparo_kernel.py: array of {rows} x {columns} unit capacitors at {pitch:.2f} x {rise:.2f} um "
          f"for {len(counts)} bottom plates")

    # Place the units, each with a stack from its bottom plate to its net's track
    pins, x0, y0 = [], 3.0, 2.4
    for row in range(rows):
        nets = sorted({net for (at, _), net in plan.items() if at == row and net}, key=str)
        track = {net: -0.45 + index * PITCH for index, net in enumerate(nets)}
        for column in range(columns):
            if (net := plan[row, column]) is not None:
                x, y = x0 + column * pitch, y0 + row * rise
                canvas.place(unit, x, y)
                canvas.stack(x - 0.3, y + track[net], 2, 5)
                pins.append((net, x - 0.3, y + track[net]))

    # Join the top plates by a strip along each row and a spine at the left
    # A sheet over the whole array would also cover the bottom plates' margins and add about 0.3 fF from
    # X to every unit, unevenly between the nets. The strips halve that.
    right = x0 + (columns - 1) * pitch + width + 0.06
    spine = (x0 - 2.3, x0 - 0.66)
    for row in range(rows):
        middle = y0 + row * rise + length / 2
        canvas.box("TopMetal1", spine[0], middle - strip / 2, right, middle + strip / 2)
    pad = ((spine[0] + spine[1]) / 2, y0 - 1.21)
    top = y0 + (rows - 1) * rise + length / 2 + strip / 2
    canvas.box("TopMetal1", spine[0], pad[1] - 0.82, spine[1], top)
    canvas.box("Metal5", pad[0] - 0.31, pad[1] - 0.31, pad[0] + 0.31, pad[1] + 0.31)
    canvas.box("TopVia1", pad[0] - 0.21, pad[1] - 0.21, pad[0] + 0.21, pad[1] + 0.21)
    canvas.stack(pad[0], pad[1], 2, 5)
    pins.append((first.nets[0], pad[0], pad[1]))
    return pins, y0 + (rows - 1) * rise + length + 0.6


def draw_capacitor(canvas, device, x, y, slot):
    """One cap_cmim with its MIM at (x, y), both plates brought to Metal2 at its left edge. Returns pins and corner."""
    if device.m != 1:
        fail(f"{device.name} has m={device.m}; write it as separate instances")
    width, length = (round(value * 200) / 200 for value in (device.w, device.l))
    cell = canvas.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    canvas.place(cell, x, y)
    plate = canvas.boxes(cell, "TopMetal1")[0]
    top_y, bottom_y, pad = y + 1.5 + slot, y + 2.0 + slot, x - 1.21
    if top_y - 0.82 < y + plate[1]:
        fail(f"{device.name}: the top-plate strap would leave a step below the plate")

    # Strap the top plate out past the bottom plate, down to Metal5
    canvas.box("TopMetal1", pad - 0.63, top_y - 0.82, x + plate[0] + 1.0, top_y + 0.82)
    canvas.box("Metal5", pad - 0.31, top_y - 0.31, pad + 0.31, top_y + 0.31)
    canvas.box("TopVia1", pad - 0.21, top_y - 0.21, pad + 0.21, top_y + 0.21)
    canvas.stack(pad, top_y, 2, 5)
    canvas.stack(x - 0.3, bottom_y, 2, 5)
    top_net, bottom_net = device.nets
    return [(top_net, pad, top_y), (bottom_net, x - 0.3, bottom_y)], x + width + 0.6, y + length + 0.6


# Routing

def trunk_columns(spans, first):
    """A Metal3 trunk for each net, sharing a column where the spans leave 1 um between them.

    A quiet net has a column to itself between two empty ones."""
    columns, ends = {}, []
    ordered = sorted(spans.items(), key=lambda item: (item[0] not in first, first.index(item[0]) if item[0] in first else 0,
                                                      item[1][0], str(item[0])))
    for net, (low, high) in ordered:
        if net in QUIET:
            ends += [math.inf, math.inf, math.inf]
            columns[net] = 0.5 + (len(ends) - 2) * PITCH
            continue
        free = len(ends) if net in first else next((index for index, end in enumerate(ends) if end + 1.0 < low), len(ends))
        ends[free:free + 1] = [high]
        columns[net] = 0.5 + free * PITCH
    return columns, len(ends)


def channel_tracks(nets, bottom):
    """Metal4 track heights of a row's channel, with an empty track on each side of a quiet net."""
    tracks, slot = {}, 0
    for net in sorted(nets):
        slot += net in QUIET
        tracks[net] = bottom + slot * PITCH
        slot += 1 + (net in QUIET)
    return tracks, slot


def main():
    ports, devices = flatten()
    print(f"sparo_kernel.py: {len(devices)} devices from {NETLIST.relative_to(ROOT)}")

    # Assign every device a place
    taken = set()
    rows = [Row(name, pick(devices, patterns, taken)) for name, patterns in ROWS]
    units = pick(devices, [ARRAY], taken)
    groups = [(pick(devices, patterns, taken), across) for patterns, across in CAPACITORS]
    if missing := [device.name for device in devices if device.name not in taken]:
        fail(f"no place in the layout for {', '.join(missing)}")

    # Check the core units' common centroid and add a shorted dummy at each end
    core = next(row for row in rows if row.name == "core units")
    cores = [device for device in core.devices if fnmatch.fnmatchcase(device.name, UNITS)]
    if (order := [device.nets[0] for device in cores]) != order[::-1]:
        fail(f"the core units are not in common centroid: {' '.join(order)}")
    values = {"w": f"{cores[0].w}u", "l": f"{cores[0].l}u"}
    dummies = [Device(f"xcore.xdummy_{side}", cores[0].model, ["vss"] * 4, values) for side in ("left", "right")]
    core.devices = [dummies[0], *cores, dummies[1], *(device for device in core.devices if device not in cores)]

    # Place the rows, right-aligned to the trunks at x=0, each under its channel of Metal4 tracks
    canvas = Canvas()
    base, channels = 0.0, []
    for row in rows:
        pins, top = draw_row(canvas, row, -1.0, base)
        tracks, slots = channel_tracks({net for net, _, _ in pins}, top + 1.1)
        channels.append((pins, tracks))
        base = top + 1.6 + slots * PITCH
        print(f"sparo_kernel.py: row {row.name}: {len(row.devices)} devices, {len(tracks)} tracks")

    # Draw the capacitors in a cell of their own: the array, then rows of hold capacitors
    side = canvas.target = canvas.layout.create_cell("capacitors")
    side_pins, y = draw_array(canvas, units)
    y += 2.0
    for group, across in groups:
        for start in range(0, len(group), across):
            x, height = 2.0, 0.0
            for slot, device in enumerate(group[start:start + across]):
                pins, x_end, y_end = draw_capacitor(canvas, device, x, y, slot * 2 * PITCH)
                side_pins += pins
                x, height = x_end + 3.0, max(height, y_end - y)
            y += height + 2.4
    canvas.target = canvas.top

    # Give a trunk to every net that leaves its row or its capacitor
    homes, spans = defaultdict(set), {}
    for index, (pins, _) in enumerate(channels):
        for net, _, _ in pins:
            homes[net].add(index)
    for net, x, y in side_pins:
        homes[net].add((x, y))
    heights = [(net, y) for _, tracks in channels for net, y in tracks.items() if len(homes[net]) > 1]
    for net, y in heights + [(net, y) for net, _, y in side_pins]:
        low, high = spans.get(net, (math.inf, -math.inf))
        spans[net] = min(low, y), max(high, y)
    # Keep the top plates' trunk at the edge of the strip, shielded by vss from the bottom plates' trunks
    trunks, count = trunk_columns(spans, [units[0].nets[0], "vss"])
    offset = (count + 2) * PITCH + 1.0
    canvas.place(side, offset, 0)
    print(f"sparo_kernel.py: {len(trunks)} trunks in {count} columns")

    # Route the rows: Metal3 up to the net's track, and the Metal4 track right to its trunk
    ends = {}
    for pins, tracks in channels:
        reach = defaultdict(list)
        for net, x, y in pins:
            canvas.wire("Metal3", x, y, x, tracks[net])
            canvas.via(3, x, tracks[net])
            reach[net].append(x)
        for net, xs in reach.items():
            high = trunks.get(net, max(xs))
            if net in trunks:
                canvas.via(3, high, tracks[net])
            canvas.wire("Metal4", min(xs), tracks[net], max(high, min(xs) + 0.35), tracks[net])
            ends.setdefault(net, ("Metal4", min(xs), tracks[net]))

    # Route the capacitors: Metal2 tracks left to their trunks
    lines = defaultdict(list)
    for net, x, y in side_pins:
        lines[net, y].append(x + offset)
    levels = sorted(y for _, y in lines)
    if any(upper - lower < PITCH - 1e-6 for lower, upper in zip(levels, levels[1:])):
        fail("two capacitor tracks come closer than the routing pitch")
    for (net, y), xs in lines.items():
        canvas.wire("Metal2", trunks[net], y, max(xs), y)
        canvas.via(2, trunks[net], y)
    for net, (low, high) in spans.items():
        canvas.wire("Metal3", trunks[net], low, trunks[net], high)
        ends[net] = ("Metal3", trunks[net], (low + high) / 2)

    # Label the ports on their trunks, or on their tracks
    for port in ports:
        if port not in ends:
            fail(f"the port {port} reaches no metal")
        metal, x, y = ends[port]
        canvas.label(metal, port, x, y)

    GDS.parent.mkdir(parents=True, exist_ok=True)
    canvas.layout.write(str(GDS))
    box = canvas.top.dbbox()
    print(f"sparo_kernel.py: wrote {GDS.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
