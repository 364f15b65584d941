# TIA core layout
import os
import re
import sys

import klayout.db as db

SCHEMATIC = "cells/tia.sp"
OUTPUT = "build/gds/tia.gds"
LIBRARY = "SG13_dev"

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m4pin": (50, 2), "m4text": (50, 25),
    "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}

# Lanes and spacings in um
LANE = 0.6             # source and gate connectors sit this far outside the active
UNIT_GAP = 1.8         # active to active between units in a row
RESISTOR_GAP = 3.2      # room for the lower end to leave beside the body
RING_MARGIN = 1.2      # ring inner edge to the nearest device shape
RING_WIDTH = 0.5
BAND_GAP = 1.0         # ring to first track
TRACK_WIDTH = 0.4
SUPPLY_WIDTH = 1.2
TRACK_SPACE = 0.8
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 3.0
SIGNAL_SPACE = 2.0     # between two signal tracks, to keep Miller and cross coupling low
SIGNAL_PITCH = 6.0     # between two signal trunks
CONNECTOR = 0.3
VIA = 0.19
SUPPLIES = ("vssa", "vdda")
# Rail-to-rail control inputs. The nets that they drive are found from the schematic.
CONTROLS = ("range",)
# Signal nets by stage, input side first
SIGNALS = {"inp": 0, "inn": 0, "fastp": 0, "fastn": 0, "slowp": 0, "slown": 0,
           "firstp": 1, "firstn": 1, "gmfp": 1, "gmfn": 1,
           "outp": 2, "outn": 2, "fbp": 2, "fbn": 2}

TWINS = [
    ("M1p", "M1n"), ("P1p", "P1n"), ("R1p", "R1n"), ("M2p", "M2n"), ("R2p", "R2n"),
    ("Mfp", "Mfn"), ("Rsp", "Rsn"), ("M3a", "M3b"), ("M4a", "M4b"), ("M5p", "M5n"),
    ("Rfastp", "Rfastn"), ("Cfastp", "Cfastn"), ("Rslowp", "Rslown"), ("Sfastpn", "Sfastnn"),
    ("Sfastpp", "Sfastnp"), ("Sslowpn", "Sslownn"), ("Sslowpp", "Sslownp"),
    ("Mcp", "Mcn"), ("Mdp", "Mdn"), ("Rcp", "Rcn"),
]


def log(text):
    print(f"tia layout: {text}", flush=True)


def value(text):
    """SPICE number in um (or plain for counts)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"unparsed value {text!r}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise ValueError(f"unparsed unit in {text!r}")
    return float(match.group(1)) * scale[suffix]


def read_devices(path):
    """Devices of the tia subcircuit, keyed by name without the leading X."""
    lines = []
    inside = False
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.lower().startswith(".subckt tia "):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    devices = {}
    for line in lines:
        words = line.split()
        name = words[0][1:]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            drain, gate, source, bulk = nodes
            devices[name] = {
                "kind": "nmos" if model.endswith("nmos") else "pmos",
                "nets": {"d": drain, "g": gate, "s": source, "b": bulk},
                "w": value(params["w"]), "l": value(params["l"]), "ng": int(params.get("ng", "1")),
            }
        elif model == "rppd":
            devices[name] = {
                "kind": "rppd", "nets": {"a": nodes[0], "b": nodes[1]},
                "w": value(params["w"]), "l": value(params["l"]),
            }
        elif model == "cap_cmim":
            devices[name] = {
                "kind": "cmim", "nets": {"top": nodes[0], "bottom": nodes[1]},
                "w": value(params["w"]), "l": value(params["l"]),
            }
        elif model == "cparasitic":
            continue
        else:
            raise ValueError(f"{path}: no drawing for model {model} of X{name}")
    return devices


def control_nets(devices):
    """Control inputs and every net driven from them through an inverter to the supplies."""
    found = set(CONTROLS)
    grown = True
    while grown:
        grown = False
        for device in devices.values():
            nets = device["nets"]
            if device["kind"] in ("nmos", "pmos") and nets["g"] in found and nets["s"] in SUPPLIES \
                    and nets["d"] not in found and nets["d"] not in SUPPLIES:
                found.add(nets["d"])
                grown = True
    return found


def snap(number):
    """Round to the 5 nm drawing grid."""
    return round(number / 0.005) * 0.005


def microns(number):
    return f"{round(number, 3):g}u"


class Layout:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tia")
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pcells = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(v) for v in (x0, y0, x1, y1))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} not made")
            self.pcells[key] = cell
        return self.pcells[key]

    def shapes_of(self, cell, layer):
        found = set()
        for shape in cell.each_shape(self.index[layer]):
            if shape.is_box() or shape.is_polygon():
                box = shape.dbbox()
                found.add((box.left, box.bottom, box.right, box.top))
        return sorted(found)

    def place(self, cell, x, y, mirror=False):
        rotation = db.DTrans.M90 if mirror else db.DTrans.R0
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, snap(x), snap(y))))


class Frame:
    """Drawing of one unit, mirrored about a vertical axis when that is given."""

    def __init__(self, canvas, axis=None):
        self.canvas = canvas
        self.axis = axis

    def x(self, number):
        return number if self.axis is None else 2 * self.axis - number

    def box(self, layer, x0, y0, x1, y1):
        self.canvas.box(layer, self.x(x0), y0, self.x(x1), y1)

    def square(self, layer, x, y, size):
        self.canvas.square(layer, self.x(x), y, size)

    def place(self, cell, x, y):
        self.canvas.place(cell, self.x(x), y, mirror=self.axis is not None)

    def extent(self, x0, y0, x1, y1):
        return (min(self.x(x0), self.x(x1)), y0, max(self.x(x0), self.x(x1)), y1)


class Unit:
    """One PCell instance with its terminals, as placed in a row."""

    def __init__(self, device, kind, params, nets):
        self.device = device
        self.kind = kind
        self.params = params
        self.nets = nets
        self.flip = False


def mos_unit(name, device, fingers, finger_width, nets=None):
    params = {"w": microns(finger_width * fingers), "l": microns(device["l"]), "ng": str(fingers)}
    return Unit(name, device["kind"], params, nets or device["nets"])


def whole(devices, name):
    device = devices[name]
    if device["kind"] in ("nmos", "pmos"):
        return [mos_unit(name, device, device["ng"], device["w"] / device["ng"])]
    return [Unit(name, device["kind"], {"w": microns(device["w"]), "l": microns(device["l"])},
                 device["nets"])]


def finger_width(device):
    width = device["w"] / device["ng"]
    if width < 0.3 or abs(width * 100 - round(width * 100)) > 1e-6:
        raise ValueError(f"finger width {width:.4f} um gets no contacts")
    return width


def halves(devices, name):
    """Two equal halves of a device for both ends of a row, the right one drawn as the mirror
    image of the left (one if ng is odd)."""
    device = devices[name]
    width = finger_width(device)
    half_width = device["w"] / 2
    if device["ng"] == 1 and half_width >= 1.0 and abs(half_width * 100 - round(half_width * 100)) < 1e-6:
        left, right = mos_unit(name, device, 1, half_width), mos_unit(name, device, 1, half_width)
    elif device["ng"] % 2:
        return [mos_unit(name, device, device["ng"], width)], []
    else:
        half = device["ng"] // 2
        left, right = mos_unit(name, device, half, width), mos_unit(name, device, half, width)
    right.flip = True
    return [left], [right]


def pair_units(devices, first, second):
    """Unit fingers and count for an ABBA pattern of two equal devices."""
    a, b = devices[first], devices[second]
    if (a["w"], a["l"], a["ng"]) != (b["w"], b["l"], b["ng"]):
        raise ValueError(f"{first} and {second} differ in size")
    width = finger_width(a)
    if a["ng"] % 4 == 0:
        return 2, a["ng"] // 2, width
    if a["ng"] % 2 == 0:
        return 1, a["ng"], width
    # A single finger is split along its width into two parallel units.
    half = a["w"] / 2
    if a["ng"] == 1 and half >= 1.0 and abs(half * 100 - round(half * 100)) < 1e-6:
        return 1, 2, half
    return a["ng"], 1, width


def interdigitated(devices, first, second):
    fingers, count, width = pair_units(devices, first, second)
    pattern = "AB" if count == 1 else "ABBA" * (count // 2) if count % 2 == 0 else "AB" * count
    units = []
    for letter in pattern:
        name = first if letter == "A" else second
        units.append(mos_unit(name, devices[name], fingers, width))
    return units


def common_centroid(devices, first, second, tie):
    units = interdigitated(devices, first, second)
    device = devices[first]
    dummy_nets = {"d": tie, "g": tie, "s": tie, "b": tie}
    fingers = int(units[0].params["ng"])
    width = value(units[0].params["w"]) / fingers
    left = mos_unit(first, device, fingers, width, dummy_nets)
    right = mos_unit(first, device, fingers, width, dummy_nets)
    return [left] + units + [right]


def mirrored(devices, units):
    twin = {}
    for a, b in TWINS:
        twin[a], twin[b] = b, a
    result = []
    for unit in reversed(units):
        name = twin.get(unit.device, unit.device)
        if name == unit.device:
            images = [Unit(name, unit.kind, unit.params, unit.nets)]
        else:
            images = whole(devices, name)

        # draw each image mirrored, so that its lanes meet the same neighbours as its twin's
        for image in images:
            image.flip = True
        result.extend(images)
    return result


def floorplan(devices):
    """Rows from bottom to top, each a list of units left to right."""
    tail1_left, tail1_right = halves(devices, "M1t")
    tail2_left, tail2_right = halves(devices, "M2t")
    switches_n = whole(devices, "Sslowpn") + whole(devices, "Sfastpn")
    switches_p = whole(devices, "Sslowpp") + whole(devices, "Sfastpp")
    detector = whole(devices, "Mdp")
    loads_p = whole(devices, "P1p") + whole(devices, "M5p")
    resistors = (whole(devices, "Rcp") + whole(devices, "Rslowp") + whole(devices, "Rfastp") + whole(devices, "Cfastp")
                 + whole(devices, "R1p") + whole(devices, "R2p") + whole(devices, "Rsp"))
    gmf_left, gmf_right = halves(devices, "Mft")
    clamp = whole(devices, "Mcp")

    # Rows follow the signal so that each net spans few bands. The range inverter's nmos has no
    # twin, so it goes in the top row, where no differential pair runs. At the end of the switch
    # row its gate connector ran beside one input's connector and not the other's.
    return [
        ("nmos", clamp + tail1_left + common_centroid(devices, "M1p", "M1n", "vssa") + tail1_right
         + mirrored(devices, clamp)),
        ("nmos", switches_n + tail2_left + gmf_left + interdigitated(devices, "Mfp", "Mfn")
         + interdigitated(devices, "M2p", "M2n") + gmf_right + tail2_right + mirrored(devices, switches_n)),
        ("pmos", detector + switches_p + whole(devices, "Mb") + whole(devices, "Mip") + whole(devices, "Mq")
         + mirrored(devices, detector + switches_p)),
        ("rppd", resistors + whole(devices, "Rq") + whole(devices, "Rr") + mirrored(devices, resistors)),
        ("pmos", loads_p + whole(devices, "Mrp") + interdigitated(devices, "M4a", "M4b") + mirrored(devices, loads_p)),
        ("nmos", whole(devices, "Ccm") + interdigitated(devices, "M3a", "M3b") + whole(devices, "M3t")
         + whole(devices, "Mrn") + whole(devices, "Min") + whole(devices, "Cq")),
    ]


class Drawer:
    def __init__(self, canvas):
        self.canvas = canvas
        self.connectors = []   # (net, x, y_from, row) to be finished on the row's band
        self.stubs = []        # (net, layer, x0, x1, y_from, row) for M5 and TopMetal1

    def via_stack(self, x, y, lowest, highest):
        """Vias from metal `lowest` up to metal `highest` at one point, with landing pads."""
        c = self.canvas
        for level in range(lowest, highest):
            c.square(f"via{level}", x, y, VIA)
            if level + 1 < highest:
                c.box(f"m{level + 1}", x - 0.15, y - 0.15, x + 0.15, y + 0.35)

    def mos(self, unit, x, y, row):
        """Place a MOS unit with its active's lower-left at (x, y); return its extent."""
        cell = self.canvas.pcell(unit.kind, unit.params)
        active = max(self.canvas.shapes_of(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        height = active[3] - active[1]
        x0, x1 = x, x + active[2] - active[0]
        c = Frame(self.canvas, (x0 + x1) / 2 if unit.flip else None)
        ox, oy = snap(x - active[0]), snap(y - active[1])
        c.place(cell, ox, oy)
        if height < 0.95:
            raise ValueError(f"{unit.device}: fingers of {height} um are too short for two straps")

        strips = [(b[0] + ox, b[2] + ox) for b in self.canvas.shapes_of(cell, "m1") if b[3] - b[1] > 0.2]
        strips = sorted(set(strips))
        polys = sorted(set((b[0] + ox, b[2] + ox) for b in self.canvas.shapes_of(cell, "poly")))
        sources = [(s[0] + s[1]) / 2 for s in strips[0::2]]
        drains = [(s[0] + s[1]) / 2 for s in strips[1::2]]

        # strap the sources and drains
        source_y, drain_y = y + 0.2, y + height - 0.2
        source_lane, gate_lane = x0 - LANE, x1 + LANE
        for centre in sources:
            c.box("m1", centre - 0.105, source_y - 0.145, centre + 0.105, source_y + 0.145)
            c.square("via1", centre, source_y, VIA)
        for centre in drains:
            c.box("m1", centre - 0.105, drain_y - 0.145, centre + 0.105, drain_y + 0.145)
            c.square("via1", centre, drain_y, VIA)
        c.box("m2", source_lane - 0.15, source_y - 0.15, sources[-1] + 0.15, source_y + 0.15)
        c.box("m2", min(drains[0] - 0.15, drains[-1] - 0.35), drain_y - 0.15, drains[-1] + 0.15, drain_y + 0.15)

        # join the gates over the finger ends
        bar_y0 = y + height + 0.18
        c.box("poly", polys[0][0] - 0.1, bar_y0 - 0.05, polys[-1][1] + 0.1, bar_y0 + 0.3)
        for left, right in polys:
            c.square("cont", (left + right) / 2, bar_y0 + 0.15, 0.16)
        gate_y = bar_y0 + 0.15
        c.box("m1", (polys[0][0] + polys[0][1]) / 2 - 0.13, gate_y - 0.13, gate_lane + 0.15, gate_y + 0.13)
        c.box("m1", gate_lane - 0.15, gate_y - 0.15, gate_lane + 0.15, gate_y + 0.15)
        c.square("via1", gate_lane, gate_y, VIA)
        c.box("m2", gate_lane - 0.15, gate_y - 0.15, gate_lane + 0.15, gate_y + 0.35)

        # start the connectors on Metal2
        for net, lane_x, lane_y in ((unit.nets["s"], source_lane, source_y),
                                    (unit.nets["d"], drains[-1], drain_y),
                                    (unit.nets["g"], gate_lane, gate_y)):
            c.square("via2", lane_x, lane_y, VIA)
            self.connectors.append((net, c.x(lane_x), lane_y, row))
        top = gate_y + 0.15
        return c.extent(source_lane - 0.15, y - 0.31, gate_lane + 0.15, top)

    def resistor(self, unit, x, y, row):
        params = dict(unit.params, b="0")
        cell = self.canvas.pcell("rppd", params)
        heads = sorted(self.canvas.shapes_of(cell, "m1"), key=lambda b: b[1])
        width = value(unit.params["w"])
        c = Frame(self.canvas, x + width / 2 if unit.flip else None)
        ox, oy = snap(x), snap(y + 0.43)
        c.place(cell, ox, oy)
        # The lower end jogs away from the axis on Metal2 before it rises. A connector over the body
        # would couple both ends and put a capacitor across the shunt resistor.
        outward = unit.flip or x + width / 2 < 0
        aside = x - RESISTOR_GAP / 2 if outward else x + width + RESISTOR_GAP / 2
        ends = ((unit.nets["a"], x + 0.17, aside, oy + (heads[0][1] + heads[0][3]) / 2),
                (unit.nets["b"], x + width - 0.17, x + width - 0.17, oy + (heads[-1][1] + heads[-1][3]) / 2))
        for net, end_x, lane_x, end_y in ends:
            c.square("via1", end_x, end_y, VIA)
            c.box("m2", min(end_x, lane_x) - 0.15, end_y - 0.15, max(end_x, lane_x) + 0.15, end_y + 0.35)
            c.square("via2", lane_x, end_y, VIA)
            self.connectors.append((net, c.x(lane_x), end_y, row))
        bbox = cell.dbbox()
        return c.extent(min(x + bbox.left, aside - 0.15), oy + bbox.bottom,
                        max(x + bbox.right, aside + 0.15), oy + bbox.top)

    def capacitor(self, unit, x, y, row):
        cell = self.canvas.pcell("cmim", unit.params)
        plate = self.canvas.shapes_of(cell, "m5")[0]
        top = self.canvas.shapes_of(cell, "tm1")[0]
        ox, oy = snap(x - plate[0]), snap(y - plate[1])
        x0, y0, x1, y1 = plate[0] + ox, plate[1] + oy, plate[2] + ox, plate[3] + oy
        c = Frame(self.canvas, (x0 + x1) / 2 if unit.flip else None)
        c.place(cell, ox, oy)
        # The bottom plate leaves on Metal5 at the left, or the right when mirrored. The top plate
        # leaves on TopMetal1 at its full width, because any narrower lead makes a notch under the
        # 1.64 um rule.
        for net, layer, lead0, lead1, y_from in ((unit.nets["bottom"], "m5", x0, x0 + 0.6, y1),
                                                 (unit.nets["top"], "tm1", top[0] + ox, top[2] + ox,
                                                  top[3] + oy - 0.5)):
            lead0, lead1 = sorted((c.x(lead0), c.x(lead1)))
            self.stubs.append((net, layer, lead0, lead1, y_from, row))
        return (x0, y0, x1, y1)


def draw_row(drawer, units, y, row):
    """Place a row centred on the cell axis; return its device extent."""
    widths = []
    c = drawer.canvas
    for unit in units:
        if unit.kind in ("nmos", "pmos"):
            cell = c.pcell(unit.kind, unit.params)
            active = max(c.shapes_of(cell, "activ"), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
            widths.append(active[2] - active[0] + UNIT_GAP)
        elif unit.kind == "rppd":
            widths.append(value(unit.params["w"]) + RESISTOR_GAP)
        else:
            widths.append(value(unit.params["w"]) + 1.2 + UNIT_GAP)
    x = snap(-sum(widths) / 2 + UNIT_GAP / 2)
    extent = [1e9, 1e9, -1e9, -1e9]
    for unit, width in zip(units, widths):
        if unit.kind in ("nmos", "pmos"):
            box = drawer.mos(unit, x, y, row)
        elif unit.kind == "rppd":
            box = drawer.resistor(unit, x, y, row)
        else:
            box = drawer.capacitor(unit, x + 0.6, y, row)
        extent = [min(extent[0], box[0]), min(extent[1], box[1]), max(extent[2], box[2]), max(extent[3], box[3])]
        x = snap(x + width)
    return extent


def draw_ring(canvas, kind, x0, y0, x1, y1):
    """Tap ring whose inner edge is (x0, y0, x1, y1); return the points for its supply vias."""
    w = RING_WIDTH
    outer = (x0 - w, y0 - w, x1 + w, y1 + w)
    for layer, grow in (("activ", 0.0), ("m1", 0.0)):
        canvas.box(layer, outer[0] - grow, outer[1] - grow, x0 + grow, outer[3] + grow)
        canvas.box(layer, x1 - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        canvas.box(layer, x0, outer[1] - grow, x1, y0 + grow)
        canvas.box(layer, x0, y1 - grow, x1, outer[3] + grow)
    if kind == "ptap":
        canvas.box("psd", outer[0] - 0.1, outer[1] - 0.1, x0 + 0.1, outer[3] + 0.1)
        canvas.box("psd", x1 - 0.1, outer[1] - 0.1, outer[2] + 0.1, outer[3] + 0.1)
        canvas.box("psd", x0, outer[1] - 0.1, x1, y0 + 0.1)
        canvas.box("psd", x0, y1 - 0.1, x1, outer[3] + 0.1)

    # contact the ring every 0.5 um
    pitch = 0.5
    for ya in (y0 - w / 2, y1 + w / 2):
        count = int((x1 - x0 + w) / pitch)
        start = (x0 + x1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            canvas.square("cont", start + n * pitch, ya, 0.16)
    for xa in (x0 - w / 2, x1 + w / 2):
        count = int((y1 - y0 - w) / pitch)
        start = (y0 + y1) / 2 - (count - 1) * pitch / 2
        for n in range(count):
            canvas.square("cont", xa, start + n * pitch, 0.16)
    return [(x0 - w / 2, y1 + w / 2), (x1 + w / 2, y1 + w / 2)]


def spread(nets, shields=(), controls=()):
    """Control nets first, then supplies, then signal nets in stage order, with quiet nets and
    the shields placed between stages before they go between nets of one stage."""
    first = sorted(net for net in nets if net in controls)
    supplies = [net for net in SUPPLIES if net in nets and net not in shields]
    signals = sorted((net for net in nets if net in SIGNALS), key=lambda net: (SIGNALS[net], net))
    quiet = sorted(net for net in nets if net not in supplies and net not in SIGNALS and net not in first)

    # rank the gaps between signals, stage boundaries first
    gaps = sorted(range(len(signals) - 1),
                  key=lambda i: (SIGNALS[signals[i]] == SIGNALS[signals[i + 1]], i))
    between = {}
    for index, net in zip(gaps, quiet):
        between[index] = net
    order = first + supplies
    for index, net in enumerate(signals):
        order.append(net)
        if index in between:
            order.append(between[index])
    order.extend(quiet[len(between):])
    return order


def gap(previous, net, normal, wide):
    return wide if previous in SIGNALS and net in SIGNALS else normal


def main():
    devices = read_devices(SCHEMATIC)
    log(f"read {len(devices)} devices from {SCHEMATIC}")
    canvas = Layout()
    drawer = Drawer(canvas)
    rows = floorplan(devices)
    controls = control_nets(devices)
    log(f"control nets: {', '.join(sorted(controls))}")

    placed = set(unit.device for _, units in rows for unit in units)
    missing = set(devices) - placed
    if missing:
        raise ValueError(f"devices with no place: {sorted(missing)}")

    # place rows, rings and bands from the bottom up
    y = 0.0
    bands = []
    for row, (kind, units) in enumerate(rows):
        extent = draw_row(drawer, units, y + RING_WIDTH + RING_MARGIN, row)
        x0, y0 = extent[0] - RING_MARGIN, y + RING_WIDTH
        x1, y1 = extent[2] + RING_MARGIN, extent[3] + RING_MARGIN
        tap = "ntap" if kind == "pmos" else "ptap"
        supply = "vdda" if tap == "ntap" else "vssa"
        for tap_x, tap_y in draw_ring(canvas, tap, x0, y0, x1, y1):
            drawer.via_stack(tap_x, tap_y, 1, 3)
            drawer.connectors.append((supply, tap_x, tap_y, row))
        if kind == "pmos":
            canvas.box("nwell", x0 - RING_WIDTH - 0.4, y0 - RING_WIDTH - 0.4,
                       x1 + RING_WIDTH + 0.4, y1 + RING_WIDTH + 0.4)
        band_y = y1 + RING_WIDTH + BAND_GAP
        nets = spread(set(c[0] for c in drawer.connectors if c[3] == row)
                      | set(s[0] for s in drawer.stubs if s[5] == row), controls=controls)
        tracks = {}
        previous = None
        for net in nets:
            width = SUPPLY_WIDTH if net in SUPPLIES else TRACK_WIDTH
            if previous is not None:
                band_y += gap(previous, net, TRACK_SPACE, SIGNAL_SPACE)
            tracks[net] = (band_y + width / 2, width)
            band_y += width
            previous = net
        band_y += TRACK_SPACE
        bands.append({"tracks": tracks, "x0": x0 - RING_WIDTH, "x1": x1 + RING_WIDTH})
        log(f"row {row} ({kind}): {len(units)} units, {len(tracks)} tracks, {x1 - x0:.1f} um wide")
        y = band_y + 1.0

    # run the Metal3 connectors up to their tracks
    spans = {}
    for net, x, y_from, row in drawer.connectors:
        track_y, _ = bands[row]["tracks"][net]
        canvas.box("m3", x - CONNECTOR / 2, y_from - 0.15, x + CONNECTOR / 2, track_y + 0.15)
        canvas.square("via3", x, track_y, VIA)
        spans.setdefault((row, net), []).append(x)

    # lead the capacitor plates to their tracks
    for net, layer, lx0, lx1, y_from, row in drawer.stubs:
        track_y, width = bands[row]["tracks"][net]
        centre = (lx0 + lx1) / 2
        if layer == "m5":
            canvas.box("m5", lx0, y_from - 0.1, lx1, track_y + 0.3)
            canvas.square("via4", centre, track_y, VIA)
        else:
            canvas.box("tm1", lx0, y_from, lx1, track_y + 1.0)
            canvas.square("topvia1", centre, track_y, 0.42)
            canvas.square("m5", centre, track_y, 1.0)
            for dx in (-0.25, 0.25):
                canvas.square("via4", centre + dx, track_y, VIA)
                spans.setdefault((row, net), []).append(centre + dx)
        spans.setdefault((row, net), []).append(centre)

    # join the bands of a net with Metal5 trunks
    # A control net gets a trunk on each side, outside all others, and its tracks run
    # across the cell to both. Every other trunk is then crossed alike by the control
    # tracks, and no signal track or trunk runs beside them.
    rows_of = {}
    for row, net in spans:
        rows_of.setdefault(net, []).append(row)
    left = min(b["x0"] for b in bands) - 1.5
    right = max(b["x1"] for b in bands) + 1.5
    trunks = {}
    sides = {"left": [], "right": []}
    for net in sorted(rows_of):
        if len(rows_of[net]) < 2 or net in controls:
            continue
        xs = [x for (row, name), values in spans.items() if name == net for x in values]
        sides["left" if sum(xs) / len(xs) < 0 else "right"].append(net)
    reach = max(-left, right)
    for side, nets in sides.items():
        offset = 0.0
        previous = None
        for net in spread(nets, shields=SUPPLIES):
            if previous is not None:
                offset += gap(previous, net, TRUNK_PITCH, SIGNAL_PITCH)
            trunks[net] = [left - offset if side == "left" else right + offset]
            previous = net
        reach = max(reach, -left + offset if side == "left" else right + offset)

    # place the control trunks in mirror pairs
    offset = SIGNAL_PITCH
    for net in sorted(net for net in rows_of if net in controls and len(rows_of[net]) > 1):
        trunks[net] = [-(reach + offset), reach + offset]
        offset += TRUNK_PITCH
    for net, xs in trunks.items():
        ys = [bands[row]["tracks"][net][0] for row in rows_of[net]]
        for x in xs:
            canvas.box("m5", x - TRUNK_WIDTH / 2, min(ys) - 0.3, x + TRUNK_WIDTH / 2, max(ys) + 0.3)
            for track_y in ys:
                canvas.square("via4", x, track_y, VIA)

    # stretch each track to its trunks
    extents = {}
    for (row, net), xs in spans.items():
        ends = list(xs) + trunks.get(net, [])
        extents[row, net] = [min(ends) - 0.3, max(ends) + 0.3]

    # run the supply tracks as far as the control tracks below them, to shield them
    for (row, net), extent in extents.items():
        if net in SUPPLIES:
            for (other_row, other), (x0, x1) in list(extents.items()):
                if other_row == row and other in controls:
                    extent[0], extent[1] = min(extent[0], x0), max(extent[1], x1)

    # draw and label the Metal4 tracks
    labelled = set()
    for (row, net), (x0, x1) in sorted(extents.items()):
        track_y, width = bands[row]["tracks"][net]
        canvas.box("m4", x0, track_y - width / 2, x1, track_y + width / 2)
        if net not in labelled:
            labelled.add(net)
            label_x = snap((x0 + x1) / 2)
            canvas.box("m4pin", label_x - 0.2, track_y - width / 2, label_x + 0.2, track_y + width / 2)
            for layer in ("m4pin", "m4text"):
                canvas.top.shapes(canvas.index[layer]).insert(db.DText(net, db.DTrans(label_x, track_y)))

    ports = "inp inn outp outn fbp fbn firstp firstn gmfp gmfn cmout cmgate range nbias pbias vdda vssa".split()
    unlabelled = [port for port in ports if port not in labelled]
    if unlabelled:
        raise ValueError(f"ports with no track: {unlabelled}")

    box = canvas.top.dbbox()
    log(f"cell {box.width():.1f} um x {box.height():.1f} um, {len(trunks)} trunks")
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    log(f"wrote {OUTPUT}")


try:
    main()
except (ValueError, RuntimeError, OSError, KeyError) as error:
    print(f"tia layout: error: {error}", file=sys.stderr, flush=True)
    sys.exit(1)
