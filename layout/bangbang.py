# Layout of the bang-bang block, drawn from circuit/bangbang.sp with IHP's PCells.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bangbang.py
#
# Every transistor is a comb: even strips down to a lower bus, odd strips up to an upper bus,
# gates joined by a poly bar under the upper strips. Each terminal rises on Metal2 into the
# channel above its row, where every net has one Metal3 track. Nets that leave a channel
# reach a Metal4 trunk in the field on the right.

import os
import re
import sys

import pya

SCHEMATIC = "circuit/bangbang.sp"
OUTPUT = "build/layout/bangbang.gds"
CELL = "bangbang"
LIBRARY = "SG13_dev"
GRID = 0.005

SUPPLIES = {"VDDA", "VSSA", "VDDP", "VSSP"}
SUBSTRATE = "VSSA"

# Logic and analog rows, bottom to top above the array. Each inner list is one well (or the
# substrate), with one bulk net. ("NAME", n) draws n fingers of NAME; the fingers of a name
# must add up to its ng.
ROWS = [
    dict(name="logic", taps="below", groups=[
        ["XM_INVERTER_N", "XM_DECISION_N", "XM_NAND_N_ON",
         "XM_NAND_N_EN", "XM_NAND_N_BB_EN", "XM_BUFFER_N", "XM_DRIVER_N", "XM_CANCEL_N"],
        ["XM_INVERTER_P", "XM_DECISION_P", "XM_HOLD_CHARGE"],
        ["XM_NAND_P_ON", "XM_NAND_P_EN", "XM_NAND_P_BB_EN", "XM_BUFFER_P", "XM_DRIVER_P",
         "XM_CANCEL_P", "XM_REPLICA"],
    ]),
    dict(name="comparator", taps="below", groups=[
        ["XM_PAIR_DUMMY_LEFT", ("XM_INPUT_ENV", 2), ("XM_INPUT_FB", 2), ("XM_INPUT_FB", 2),
         ("XM_INPUT_ENV", 2), ("XM_INPUT_ENV", 2), ("XM_INPUT_FB", 2), ("XM_INPUT_FB", 2),
         ("XM_INPUT_ENV", 2), "XM_PAIR_DUMMY_RIGHT"],
        ["XM_SECOND_ENV", "XM_SECOND_FB"],
        ["XM_SECOND_DIODE", "XM_SECOND_MIRROR", "XM_THIRD", "XM_HYSTERESIS_SWITCH", "XM_REPLICA_REF",
         "XM_REPLICA_SINK"],
    ]),
    dict(name="offset", taps="below", groups=[
        ["XM_HOLD_GATE", "XM_HOLD_SWITCH", "XM_HOLD_SINK", ("XM_OFFSET_REF", 2), ("XM_OFFSET_SINK", 2),
         ("XM_OFFSET_SINK", 2), ("XM_OFFSET_REF", 2), "XM_HOLD_DISCHARGE"],
    ]),
    dict(name="mirrors", taps="below", groups=[
        ["XM_OFFSET_DIODE", "XM_OFFSET_MIRROR", "XM_BIAS_DIODE", "XM_REPLICA_FEED", "XM_TAIL",
         "XM_SECOND_TAIL", "XM_THIRD_LOAD"],
    ]),
    dict(name="decouple", taps="both", groups=[["XM_DECOUPLE"]]),
]

# Resistor lines, bottom to top. A name given twice is drawn as two halves in series, joined
# at their right ends, so that the four divider resistors share one centroid.
RESISTOR_LINES = [
    "XR_ENV_TOP", "XR_FB_TOP", "XR_ENV_BOTTOM", "XR_FB_BOTTOM",
    "XR_FB_BOTTOM", "XR_ENV_BOTTOM", "XR_FB_TOP", "XR_ENV_TOP",
    "XR_LOAD_ENV", "XR_LOAD_FB", "XR_LOAD_FB", "XR_LOAD_ENV",
    "XR_HYSTERESIS", "XR_OFFSET", "XR_DECOUPLE",
]

ARRAY_ROWS = "abcdef"
ARRAY_COLUMNS = 6
# The VBP spine runs 2 um outside the array and the hold plates keep 2 um from it, so only their border counts.
HOLD_BORDER = 0.6

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
# cut: (size, space, lower enclosure, upper enclosure)
CUTS = {
    "Via1": (0.19, 0.22, 0.1, 0.1),
    "Via2": (0.19, 0.22, 0.1, 0.1),
    "Via3": (0.19, 0.22, 0.1, 0.1),
    "Via4": (0.19, 0.22, 0.1, 0.1),
    "TopVia1": (0.42, 0.42, 0.1, 0.61),
}

STUB = 0.3
TRACK = {"signal": 0.3, "supply": 0.6}
TRUNK = {"signal": 0.5, "supply": 2.0}

# Tracks and trunks run in groups, from the comparator's inputs to the nets that swing, with
# supplies between the groups. A net named nowhere here counts as swinging.
QUIET = ["ENV", "FB", "env_mid", "hysteresis", "env_input", "fb_mid"]
BIAS = ["tail", "first_env", "first_fb", "second_tail", "IBIAS", "IOFS", "offset_ref", "replica_ref",
        "decouple", "VBP", "cancel"]
# The hold-off timer's capacitor covers the trunks of both its nets, so hold runs next to the
# analog supplies and apart from the bias nets.
GROUPS = [QUIET, ["VSSA", "VDDA"], ["hold"], BIAS, ["VSSP", "VDDP"]]


def group(net):
    for index, members in enumerate(GROUPS):
        if net in members:
            return index, members.index(net)
    return len(GROUPS), 0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def microns(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0) * 1e6


def spice_length(value):
    return f"{round(value, 4):g}u"


class Device:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    @property
    def width(self):
        return microns(self.params["w"])

    @property
    def length(self):
        return microns(self.params["l"])

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))

    @property
    def copies(self):
        return int(self.params.get("m", "1"))


def read_schematic(path):
    lines = []
    for raw in open(path).read().splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    circuits, current = {}, None
    for line in lines:
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = {"ports": [w for w in words[2:] if "=" not in w], "devices": {}}
            circuits[words[1]] = current
        elif key == ".ends":
            current = None
        elif current is not None and key.startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            current["devices"][words[0]] = Device(words[0], nodes[:-1], nodes[-1], params)
    return circuits


class Canvas:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.pin = {name: self.layout.layer(*number) for name, number in PINS.items()}
        self.variants = {}

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.top.shapes(self.layer[layer]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))

    def label(self, layer, net, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
        self.top.shapes(self.pin[layer]).insert(box)
        self.top.shapes(self.pin[layer]).insert(pya.DText(net, box.center().x, box.center().y))

    def pcell(self, name, params, trans):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            cell = self.layout.create_cell(name, LIBRARY, params)
            if cell is None:
                raise RuntimeError(f"PCell {name} of {LIBRARY} not found")
            self.variants[key] = cell
        cell = self.variants[key]
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def shapes(self, cell, layer, trans=pya.DTrans()):
        return [trans * shape.dbbox() for shape in cell.each_shape(self.layer[layer])]

    def cuts(self, cut, x, y, columns=1, rows=1):
        size, space, lower, upper = CUTS[cut]
        if columns > 3 and rows > 3:
            space = max(space, 0.29)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        x0, y0 = snap(x - width / 2), snap(y - height / 2)
        for column in range(columns):
            for row in range(rows):
                cx, cy = x0 + column * (size + space), y0 + row * (size + space)
                self.box(cut, cx, cy, cx + size, cy + size)
        return width, height, lower, upper

    def via(self, cut, x, y, columns=1, rows=1):
        width, height, lower, upper = self.cuts(cut, x, y, columns, rows)
        below = METALS[list(CUTS).index(cut)]
        above = METALS[list(CUTS).index(cut) + 1]
        self.box(below, x - width / 2 - lower, y - height / 2 - lower, x + width / 2 + lower, y + height / 2 + lower)
        grow = upper if above != "TopMetal1" else max(upper, (1.64 - width) / 2)
        self.box(above, x - width / 2 - grow, y - height / 2 - grow, x + width / 2 + grow, y + height / 2 + grow)

    def stack(self, x, y, low, high, columns=1, rows=1):
        cuts = list(CUTS)
        for index in range(METALS.index(low), METALS.index(high)):
            self.via(cuts[index], x, y, columns, rows)


class Stub:
    def __init__(self, net, x, y, layer="Metal1"):
        self.net, self.x, self.y, self.layer = net, snap(x), snap(y), layer


class Comb:
    """One transistor: even strips to the lower bus, odd strips to the upper bus."""

    def __init__(self, canvas, model, finger, length, fingers, x, y, bus=0.5):
        kind = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}[model]
        params = {"w": spice_length(finger * fingers), "l": spice_length(length), "ng": str(fingers)}
        trans = pya.DTrans(pya.DVector(x, y))
        cell = canvas.pcell(kind, params, trans)
        strips = sorted(canvas.shapes(cell, "Metal1", trans), key=lambda b: b.left)
        gates = sorted(canvas.shapes(cell, "GatPoly", trans), key=lambda b: b.left)
        activ = pya.DBox()
        for shape in canvas.shapes(cell, "Activ", trans):
            activ += shape
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{kind} {params}: {len(strips)} strips and {len(gates)} gates")
        self.kind, self.activ, self.strips, self.finger = kind, activ, strips, finger
        self.x, self.y = x, y
        top = y + finger
        lower = strips[0::2]
        upper = strips[1::2]
        self.lower_bus = (y - 0.3 - bus, y - 0.3)
        self.upper_bus = (top + 0.85, top + 0.85 + bus)
        for strip in lower:
            canvas.box("Metal1", strip.left, self.lower_bus[1], strip.right, y)
        for strip in upper:
            canvas.box("Metal1", strip.left, top, strip.right, self.upper_bus[0])
        canvas.box("Metal1", lower[0].left, self.lower_bus[0], lower[-1].right, self.lower_bus[1])
        canvas.box("Metal1", upper[0].left, self.upper_bus[0], upper[-1].right, self.upper_bus[1])
        self.gate_x = snap(strips[0].center().x)
        self.gate_y = snap(top + 0.39)
        canvas.box("GatPoly", self.gate_x - 0.15, top + 0.18, gates[-1].right, top + 0.6)
        canvas.box("Cont", self.gate_x - 0.08, self.gate_y - 0.08, self.gate_x + 0.08, self.gate_y + 0.08)
        canvas.box("Metal1", self.gate_x - 0.195, self.gate_y - 0.17, self.gate_x + 0.195, self.gate_y + 0.17)
        self.lower_x = (lower[0].left, lower[-1].right)
        self.upper_x = (upper[0].left, upper[-1].right)
        self.upper_stub_x = snap(upper[-1].center().x)
        self.top = self.upper_bus[1]


def require(condition, message):
    if not condition:
        raise RuntimeError(message)


class Block:
    def __init__(self, canvas, circuits):
        self.canvas = canvas
        self.devices = circuits[CELL]["devices"]
        self.ports = circuits[CELL]["ports"]
        self.field_caps = []
        self.unit = circuits["bangbang_unit"]["devices"]
        self.drawn = set()
        self.tracks = {}        # net -> [y, x1, x2, width] for each channel
        self.trunk_points = {}  # net -> heights its trunk must also reach
        self.right = 0.0

    def device(self, name):
        require(name in self.devices, f"{name} is not in subcircuit {CELL}")
        self.drawn.add(name)
        return self.devices[name]

    # array
    def array(self, ox, oy):
        canvas = self.canvas
        source, switch = self.unit["XM_SOURCE"], self.unit["XM_SWITCH"]
        require(source.nodes[2] == "VDDP" and switch.nodes[2] == "MIDDLE", "unexpected unit wiring")
        instances = {}
        for name, device in self.devices.items():
            if device.model == "bangbang_unit":
                instances[name.split("_")[-1]] = device
                self.drawn.add(name)
        source_finger = source.width / source.fingers
        switch_finger = switch.width / switch.fingers
        finger = max(source_finger, switch_finger)
        pitch_s = self.pcell_width(source.model, source_finger, source.length, source.fingers)
        pitch_w = self.pcell_width(switch.model, switch_finger, switch.length, switch.fingers)
        x_source, activ_y = 1.6, 1.4
        x_switch = x_source + pitch_s + 1.0
        px = snap(x_switch + pitch_w + 0.8)
        # A narrow unit widens the pitch, so that the hold capacitors over the array clear the VBP spine.
        px = max(px, snap((self.hold_field()[0] + 2 * HOLD_BORDER) / ARRAY_COLUMNS + 0.01))
        top_bus_top = activ_y + finger + 0.85 + 0.8
        drive_y = top_bus_top + 0.5
        vbp_y = top_bus_top + 1.2
        py = snap(top_bus_top + 1.7)
        # VDDP stacks on the tap columns stay clear of the tree's Metal3 branches, which run
        # half a pitch above the leaves, and of the drive rails.
        leaf_local = activ_y - 0.3 - 0.4
        branch = (leaf_local + py / 2 - 1.8, leaf_local + py / 2 + 1.8)
        stack_ys = [snap((activ_y + 0.3 + branch[0]) / 2), snap((branch[1] + activ_y + finger) / 2)]
        require(activ_y + 0.3 < stack_ys[0] - 0.3 and stack_ys[1] + 0.3 < activ_y + finger,
                "no room for the VDDP stacks beside the BB tree")
        def trunks_clear(px):
            trunk_local = (x_switch + (pitch_w / 2) + px / 2) % px
            return abs(trunk_local - 0.7) > 3.5 and abs(trunk_local - px - 0.7) > 3.5

        for _ in range(40):
            if trunks_clear(px):
                break
            px = snap(px + 0.5)
        require(trunks_clear(px), "the BB tree's trunks would cross the tap columns")
        leaves = {}
        vdd_stacks = []
        for r, row in enumerate(ARRAY_ROWS):
            for c in range(ARRAY_COLUMNS):
                key = f"{row}{c + 1}"
                require(key in instances, f"array unit {key} is not in the schematic")
                unit = instances[key]
                active = unit.nodes[0] == "VBP"
                if active:
                    require(unit.nodes[1] == "drive" and unit.nodes[3] == "BB", f"{unit.name} wiring")
                else:
                    require(set(unit.nodes) == {"VDDP"}, f"{unit.name} is neither a unit nor a shorted dummy")
                x, y = ox + c * px, oy + r * py
                s = Comb(canvas, source.model, source_finger, source.length, source.fingers,
                         x + x_source, y + activ_y, bus=0.8)
                w = Comb(canvas, switch.model, switch_finger, switch.length, switch.fingers,
                         x + x_switch, y + activ_y, bus=0.8)
                # lower buses: VDDP to the tap column, and the upper buses share MIDDLE
                canvas.box("Metal1", x + 0.3, s.lower_bus[0], s.lower_x[1], s.lower_bus[1])
                canvas.box("Metal1", s.upper_x[0], y + activ_y + finger + 0.85, w.upper_x[1], y + top_bus_top)
                for comb in (s, w):
                    for strip in comb.strips[1::2]:
                        canvas.box("Metal1", strip.left, y + activ_y + comb.finger, strip.right, y + activ_y + finger + 0.85)
                if active:
                    canvas.box("Metal2", s.gate_x - 0.15, s.gate_y, s.gate_x + 0.15, y + vbp_y)
                    canvas.via("Via1", s.gate_x, s.gate_y)
                    canvas.box("Metal2", w.gate_x - 0.15, w.gate_y, w.gate_x + 0.15, y + drive_y)
                    canvas.via("Via1", w.gate_x, w.gate_y)
                    canvas.via("Via2", w.gate_x, y + drive_y)
                    leaf_x = snap((w.lower_x[0] + w.lower_x[1]) / 2)
                    leaf_y = snap((w.lower_bus[0] + w.lower_bus[1]) / 2)
                    for cut in ("Via1", "Via2", "Via3"):
                        canvas.via(cut, leaf_x, leaf_y, columns=3, rows=2)
                    leaves[(r, c)] = (leaf_x, leaf_y)
                else:
                    canvas.box("Metal1", s.lower_x[1], s.lower_bus[0], w.lower_x[0], s.lower_bus[1])
                    canvas.box("Metal1", x + 0.3, y + activ_y + finger + 0.85, s.upper_x[0], y + top_bus_top)
                    for comb in (s, w):
                        canvas.box("Metal1", comb.gate_x - 0.195, comb.gate_y, comb.gate_x + 0.195,
                                   y + activ_y + finger + 0.85)
                for stack_y in stack_ys:
                    vdd_stacks.append((x + 0.7, y + stack_y))
        # tap columns, the last one closing the ring
        for c in range(ARRAY_COLUMNS + 1):
            x = ox + c * px
            self.tap(x + 0.3, oy, x + 1.1, oy + len(ARRAY_ROWS) * py, "n", vertical=True)
            canvas.box("Metal1", x + 0.3, oy - 1.6, x + 1.1, oy)
        right = ox + ARRAY_COLUMNS * px
        top = oy + len(ARRAY_ROWS) * py
        canvas.box("NWell", ox - 0.4, oy - 0.7, right + 1.8, top + 0.7)
        canvas.box("ThickGateOx", ox - 0.3, oy - 0.5, right + 1.6, top + 0.5)
        canvas.label("Metal1", "VDDP", ox + 0.3, oy - 1.6, right + 1.1, oy - 0.6)
        # VBP and drive rails, one pair for each active row
        active_rows = sorted({r for r, _ in leaves})
        active_columns = sorted({c for _, c in leaves})
        vbp_spine, drive_spine = ox - 2.0, right + 2.2
        for r in active_rows:
            y = oy + r * py
            last = ox + active_columns[-1] * px + x_source + 0.15
            canvas.box("Metal2", vbp_spine - 0.2, y + vbp_y - 0.2, last + 0.2, y + vbp_y + 0.2)
            canvas.via("Via2", vbp_spine, y + vbp_y)
            first = ox + active_columns[0] * px + x_switch
            canvas.box("Metal3", first - 0.2, y + drive_y - 0.2, drive_spine + 0.2, y + drive_y + 0.2)
            canvas.via("Via2", drive_spine, y + drive_y)
        low = oy + active_rows[0] * py
        canvas.box("Metal3", vbp_spine - 0.2, low + vbp_y - 0.2, vbp_spine + 0.2, top + 1.0)
        canvas.via("Via2", vbp_spine, top + 1.0)
        canvas.box("Metal2", drive_spine - 0.15, low + drive_y, drive_spine + 0.15, top + 1.0)
        self.vbp_spine = vbp_spine
        stubs = [Stub("VBP", vbp_spine, top + 1.0, "Metal2"), Stub("drive", drive_spine, top + 1.0, "Metal2"),
                 Stub("VDDP", right + 0.7, top - 0.3)]
        # BB tree: every leaf sees the same length to the root
        root_x, root_y = self.tree(leaves)
        canvas.box("Metal4", root_x - 2.5, oy - 4.0, root_x + 2.5, root_y + 1.5)
        canvas.label("Metal4", "BB", root_x - 2.5, oy - 4.0, root_x + 2.5, oy - 3.0)
        self.array_box = pya.DBox(ox - 2.6, oy - 4.0, right + 2.6, top + 1.0)
        self.hold_caps(ox, oy, right, top, vdd_stacks)
        return stubs, top + 1.0

    def pcell_width(self, model, finger, length, fingers):
        kind = {"sg13_hv_pmos": "pmosHV", "sg13_hv_nmos": "nmosHV"}[model]
        params = {"w": spice_length(finger * fingers), "l": spice_length(length), "ng": str(fingers)}
        key = (kind, tuple(sorted(params.items())))
        if key not in self.canvas.variants:
            self.canvas.variants[key] = self.canvas.layout.create_cell(kind, LIBRARY, params)
        activ = pya.DBox()
        for shape in self.canvas.shapes(self.canvas.variants[key], "Activ"):
            activ += shape
        return activ.width()

    def tree(self, leaves):
        canvas = self.canvas
        rows = sorted({r for r, _ in leaves})
        columns = sorted({c for _, c in leaves})
        require(len(rows) == 4 and len(columns) == 4 and len(leaves) == 16, "the tree expects a 4 by 4 array")
        widths = {4: 1.0, 3: 1.5, 2: 2.0, 1: 3.0}

        def join(x, y, horizontal, vertical):
            n_x = max(1, int((vertical - 0.2) / 0.41))
            n_y = max(1, int((horizontal - 0.2) / 0.41))
            canvas.cuts("Via3", x, y, min(n_x, 3), min(n_y, 3))

        mids = {}
        for c in columns:
            for pair in (rows[:2], rows[2:]):
                (x, y1), (_, y2) = leaves[(pair[0], c)], leaves[(pair[1], c)]
                canvas.box("Metal4", x - widths[4] / 2, y1 - 0.4, x + widths[4] / 2, y2 + 0.4)
                mids[(pair[0], c)] = (x, snap((y1 + y2) / 2))
        halves = {}
        for pair in (rows[:2], rows[2:]):
            for cpair in (columns[:2], columns[2:]):
                (x1, y), (x2, _) = mids[(pair[0], cpair[0])], mids[(pair[0], cpair[1])]
                canvas.box("Metal3", x1 - widths[4] / 2, y - widths[3] / 2, x2 + widths[4] / 2, y + widths[3] / 2)
                join(x1, y, widths[3], widths[4])
                join(x2, y, widths[3], widths[4])
                halves[(pair[0], cpair[0])] = (snap((x1 + x2) / 2), y)
        quarters = []
        for cpair in (columns[:2], columns[2:]):
            (x, y1), (_, y2) = halves[(rows[0], cpair[0])], halves[(rows[2], cpair[0])]
            canvas.box("Metal4", x - widths[2] / 2, y1 - widths[3] / 2, x + widths[2] / 2, y2 + widths[3] / 2)
            join(x, y1, widths[3], widths[2])
            join(x, y2, widths[3], widths[2])
            quarters.append((x, snap((y1 + y2) / 2)))
        (x1, y), (x2, _) = quarters
        canvas.box("Metal3", x1 - widths[2] / 2, y - widths[1] / 2, x2 + widths[2] / 2, y + widths[1] / 2)
        join(x1, y, widths[1], widths[2])
        join(x2, y, widths[1], widths[2])
        root = (snap((x1 + x2) / 2), y)
        join(root[0], y, widths[1], 5.0)
        return root

    def hold_field(self):
        cap = self.devices["XC_HOLD"]
        columns = 1
        while columns * columns < cap.copies:
            columns += 1
        rows = (cap.copies + columns - 1) // columns
        gap = 2.0
        return columns * cap.width + (columns - 1) * gap, rows * cap.length + (rows - 1) * gap, columns, rows, gap

    def hold_caps(self, ox, oy, right, top, vdd_stacks):
        canvas = self.canvas
        cap = self.device("XC_HOLD")
        require(cap.nodes == ["VBP", "VDDP"], "XC_HOLD must sit between VBP and VDDP")
        w, l, count = cap.width, cap.length, cap.copies
        span_x, span_y, columns, rows, gap = self.hold_field()
        x0 = snap((ox + right) / 2 - span_x / 2)
        require(x0 - 0.6 >= self.vbp_spine + 2.0, "the hold capacitors reach the VBP spine")
        y0 = snap((oy + top) / 2 - span_y / 2)
        plates = []
        for k in range(count):
            i, j = k % columns, k // columns
            x, y = x0 + i * (w + gap), y0 + j * (l + gap)
            canvas.pcell("cmim", {"w": spice_length(w), "l": spice_length(l)}, pya.DTrans(pya.DVector(x, y)))
            plates.append(pya.DBox(x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6))
            # bridges reach over the plates' first rows of Vmim
            if i + 1 < columns and k + 1 < count:
                canvas.box("TopMetal1", x + w - 2.0, y + l / 2 - 5, x + w + gap + 2.0, y + l / 2 + 5)
            if i == 0 and k + columns < count:
                canvas.box("TopMetal1", x + w / 2 - 5, y + l - 2.0, x + w / 2 + 5, y + l + gap + 2.0)
        middle = y0 + (rows // 2) * (l + gap) + l / 2
        canvas.box("TopMetal1", self.vbp_spine - 1.0, middle - 1.5, x0 + 1.0, middle + 1.5)
        canvas.via("TopVia1", self.vbp_spine, middle)
        canvas.stack(self.vbp_spine, middle, "Metal3", "Metal5")
        for x, y in vdd_stacks:
            canvas.stack(x, y, "Metal1", "Metal4")
            if any(plate.enlarged(-0.4, -0.4).contains(pya.DPoint(x, y)) for plate in plates):
                canvas.via("Via4", x, y)

    # taps
    def tap(self, x1, y1, x2, y2, kind, vertical=False):
        canvas = self.canvas
        # Contacts start 0.2 um in, and the last one stays 0.07 um inside the Activ (Cnt.c).
        canvas.box("Activ", x1, y1, x2, y2)
        if kind == "p":
            canvas.box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
        if vertical:
            cx = snap((x1 + x2) / 2)
            count = int((y2 - y1 - 0.43) / 0.5) + 1
            for k in range(count):
                cy = y1 + 0.2 + k * 0.5
                canvas.box("Cont", cx - 0.08, cy, cx + 0.08, cy + 0.16)
            canvas.box("Metal1", x1, y1, x2, y2)
        else:
            cy = snap((y1 + y2) / 2)
            count = int((x2 - x1 - 0.43) / 0.5) + 1
            for k in range(count):
                cx = x1 + 0.2 + k * 0.5
                canvas.box("Cont", cx, cy - 0.08, cx + 0.16, cy + 0.08)
            canvas.box("Metal1", x1 + 0.1, cy - 0.18, x1 + 0.2 + (count - 1) * 0.5 + 0.26, cy + 0.18)
            return (x1 + 0.1, x1 + 0.2 + (count - 1) * 0.5 + 0.26, cy - 0.18, cy + 0.18)

    # rows of transistors
    def row(self, spec, y0):
        canvas = self.canvas
        stubs = []
        cursor = 3.0
        tallest = 0.0
        extents = []
        for members in spec["groups"]:
            entries = [(e, None) if isinstance(e, str) else e for e in members]
            devices = [self.device(name) for name, _ in entries]
            models = {d.model for d in devices}
            bulks = {d.nodes[3] for d in devices}
            require(len(models) == 1 and len(bulks) == 1, f"group {[d.name for d in devices]} mixes wells")
            model, bulk = models.pop(), bulks.pop()
            pmos = model == "sg13_hv_pmos"
            require(pmos or bulk == SUBSTRATE, f"NMOS bodies must be {SUBSTRATE}: {[d.name for d in devices]}")
            start = cursor
            drawn_fingers = {}
            combs = []
            for index, (name, fingers) in enumerate(entries):
                device = self.devices[name]
                finger = device.width / device.fingers
                count = fingers or device.fingers
                drawn_fingers[name] = drawn_fingers.get(name, 0) + count
                x = cursor + (1.8 if index == 0 else 1.0)
                comb = Comb(canvas, model, finger, device.length, count, x, y0)
                combs.append((device, comb))
                cursor = comb.activ.right + 0.8
                tallest = max(tallest, comb.top - y0)
            for name, count in drawn_fingers.items():
                require(count == self.devices[name].fingers,
                        f"{name}: {count} fingers drawn, {self.devices[name].fingers} in the schematic")
            end = cursor + 0.7
            kind = "n" if pmos else "p"
            mx1, mx2, my1, my2 = self.tap(start, y0 - 1.92, end, y0 - 1.3, kind)
            stubs.append(Stub(bulk, start + 0.3, (my1 + my2) / 2))
            if spec["taps"] == "both":
                top = max(comb.top for _, comb in combs)
                tx1, tx2, ty1, ty2 = self.tap(start, top + 0.5, end, top + 1.12, kind)
                stubs.append(Stub(bulk, tx2 - 0.3, (ty1 + ty2) / 2))
            for device, comb in combs:
                drain, gate, source = device.nodes[0], device.nodes[1], device.nodes[2]
                if source == bulk:
                    canvas.box("Metal1", comb.lower_x[0], my2 - 0.1, comb.lower_x[1], comb.lower_bus[1])
                else:
                    canvas.box("Metal1", comb.x - 0.795, comb.lower_bus[0], comb.lower_x[1], comb.lower_bus[1])
                    stubs.append(Stub(source, comb.x - 0.6, sum(comb.lower_bus) / 2))
                stubs.append(Stub(gate, comb.gate_x, comb.gate_y))
                stubs.append(Stub(drain, comb.upper_stub_x, sum(comb.upper_bus) / 2))
            top = max(comb.top for _, comb in combs) + (1.6 if spec["taps"] == "both" else 0.0)
            if pmos:
                canvas.box("NWell", start - 0.62, y0 - 1.92 - 0.62, end + 0.62, top + 0.62)
            extents.append((start, end))
            cursor = end + 4.0
        canvas.box("ThickGateOx", extents[0][0] - 1.0, y0 - 2.5, extents[-1][1] + 1.0, y0 + tallest + 2.0)
        self.right = max(self.right, extents[-1][1] + 1.0)
        return stubs, y0 + tallest + (2.3 if spec["taps"] == "both" else 0.7)

    # resistors
    def resistors(self, y0):
        canvas = self.canvas
        counts = {}
        for name in RESISTOR_LINES:
            counts[name] = counts.get(name, 0) + 1
        lines = []
        seen = {}
        y = y0
        for name in RESISTOR_LINES:
            device = self.device(name)
            require(device.model == "rppd" and device.nodes[2] == SUBSTRATE, f"{name} must be an rppd on {SUBSTRATE}")
            require(counts[name] in (1, 2), f"{name} may be drawn in one or two halves")
            half = seen.get(name, 0)
            seen[name] = half + 1
            lines.append(dict(name=name, device=device, half=half, count=counts[name],
                              length=device.length / counts[name], width=device.width, y=y))
            y += device.width + 1.2
        x_left = 2.0 + 0.8 * len(lines)
        stubs = []
        right_heads = []
        for index, line in enumerate(lines):
            w, l = line["width"], line["length"]
            trans = pya.DTrans(pya.DTrans.R270, pya.DVector(x_left, line["y"] + w))
            params = {"w": spice_length(w), "l": spice_length(l), "b": "0"}
            cell = canvas.pcell("rppd", params, trans)
            heads = sorted((b for b in canvas.shapes(cell, "Metal1", trans)), key=lambda b: b.left)
            require(len(heads) == 2, f"rppd {params} has {len(heads)} heads")
            cy = snap(line["y"] + w / 2)
            line["cy"] = cy
            line["head_right"] = heads[1].right
            x_stub = snap(x_left - 1.0 - 0.8 * index)
            canvas.box("Metal1", x_stub - 0.195, cy - 0.17, heads[0].right, cy + 0.17)
            node = line["device"].nodes[line["half"]] if line["count"] == 2 else line["device"].nodes[0]
            stubs.append(Stub(node, x_stub, cy))
            right_heads.append(heads[1])
        x_right = max(h.right for h in right_heads) + 1.0
        column = 0
        for index, line in enumerate(lines):
            if line["count"] == 2 and line["half"] == 1:
                continue
            x = snap(x_right + 0.8 * column)
            column += 1
            canvas.box("Metal1", right_heads[index].left, line["cy"] - 0.17, x + 0.195, line["cy"] + 0.17)
            if line["count"] == 1:
                stubs.append(Stub(line["device"].nodes[1], x, line["cy"]))
                continue
            partner = next(k for k, other in enumerate(lines) if other["name"] == line["name"] and other["half"] == 1)
            other = lines[partner]
            canvas.box("Metal1", right_heads[partner].left, other["cy"] - 0.17, x + 0.195, other["cy"] + 0.17)
            canvas.via("Via1", x, line["cy"])
            canvas.via("Via1", x, other["cy"])
            canvas.box("Metal2", x - 0.15, line["cy"], x + 0.15, other["cy"])
        self.right = max(self.right, x_right + 0.8 * column)
        return stubs, lines[-1]["y"] + lines[-1]["width"] + 0.8

    # wiring
    def channel(self, stubs, floor):
        canvas = self.canvas
        nets = sorted({s.net for s in stubs}, key=lambda n: (group(n), min(s.x for s in stubs if s.net == n)))
        xs = sorted(s.x for s in stubs)
        for a, b in zip(xs, xs[1:]):
            require(b - a >= 0.6, f"stubs too close at x = {a} and {b}")
        y = floor + 0.6
        previous = None
        for net in nets:
            if previous is not None and group(net)[0] != previous:
                y += 1.0
            previous = group(net)[0]
            width = TRACK["supply" if net in SUPPLIES else "signal"]
            yc = snap(y + width / 2)
            y += width + 0.6
            mine = [s for s in stubs if s.net == net]
            for stub in mine:
                canvas.box("Metal2", stub.x - STUB / 2, stub.y, stub.x + STUB / 2, yc)
                if stub.layer == "Metal1":
                    canvas.via("Via1", stub.x, stub.y)
                canvas.via("Via2", stub.x, yc)
            self.tracks.setdefault(net, []).append([yc, min(s.x for s in mine), max(s.x for s in mine), width])
        return snap(y + 0.5)

    def plan_trunks(self, x0):
        self.field_caps = [d for name, d in self.devices.items() if d.model == "cap_cmim" and name != "XC_HOLD"]
        nets = {net for net, tracks in self.tracks.items() if len(tracks) > 1 or net in self.ports}
        nets |= {net for cap in self.field_caps for net in cap.nodes}
        x = x0
        previous = None
        self.trunk_x = {}
        for net in sorted(nets, key=lambda n: (group(n), n)):
            if previous is not None and group(net)[0] != previous:
                x += 1.5
            previous = group(net)[0]
            width = TRUNK["supply" if net in SUPPLIES else "signal"]
            self.trunk_x[net] = snap(x + width / 2)
            x += width + (1.2 if net not in SUPPLIES else 0.8)
        return x

    def trunks(self, y_high):
        canvas = self.canvas
        positions = self.trunk_x
        for net, tracks in self.tracks.items():
            for track in tracks:
                yc, x1, x2, width = track
                if net in positions:
                    reach = TRUNK["supply" if net in SUPPLIES else "signal"] / 2
                    x2 = max(x2, positions[net] + reach)
                canvas.box("Metal3", x1 - 0.3, yc - width / 2, x2 + 0.3, yc + width / 2)
        for net, xc in positions.items():
            width = TRUNK["supply" if net in SUPPLIES else "signal"]
            ys = [t[0] for t in self.tracks.get(net, [])] + self.trunk_points.get(net, [])
            low, high = min(ys) - 0.5, max(ys) + 0.5
            labelled = net in self.ports and net != "VDDP"
            if labelled:
                high = y_high
            canvas.box("Metal4", xc - width / 2, low, xc + width / 2, high)
            for track in self.tracks.get(net, []):
                yc, _, _, track_width = track
                n = 2 if width >= 1.0 and track_width >= 0.6 else 1
                canvas.cuts("Via3", xc, yc, n, 1)
            if labelled:
                canvas.label("Metal4", net, xc - width / 2, high - 1.0, xc + width / 2, high)

    # capacitors other than the hold capacitor sit over the trunk field, one above the other
    def place_field_caps(self, y0):
        canvas = self.canvas
        self.plates = []
        y = y0
        for cap in self.field_caps:
            self.drawn.add(cap.name)
            require(cap.copies == 1, f"{cap.name}: m is not drawn over the trunk field")
            w, l = cap.width, cap.length
            x0 = snap(sum(self.trunk_x[net] for net in cap.nodes) / 2 - w / 2 - 0.6)
            canvas.pcell("cmim", {"w": spice_length(w), "l": spice_length(l)}, pya.DTrans(pya.DVector(x0 + 0.6, y + 0.6)))
            plate = pya.DBox(x0, y, x0 + w + 1.2, y + l + 1.2)
            top, bottom = cap.nodes
            self.trunk_points.setdefault(bottom, []).append(snap(plate.center().y))
            self.trunk_points.setdefault(top, []).append(snap(plate.top + 2.0))
            self.plates.append(plate)
            y = plate.top + 5.0

    def tie_field_caps(self):
        canvas = self.canvas
        for cap, plate in zip(self.field_caps, self.plates):
            top, bottom = cap.nodes
            for net in (top, bottom):
                xc = self.trunk_x[net]
                require(plate.left + 0.5 < xc < plate.right - 0.5, f"{cap.name} does not cover the trunk of {net}")
            canvas.via("Via4", self.trunk_x[bottom], snap(plate.center().y))
            xt, tab = self.trunk_x[top], snap(plate.top + 2.0)
            canvas.box("TopMetal1", xt - 1.0, plate.top - 1.0, xt + 1.0, tab + 1.0)
            canvas.via("TopVia1", xt, tab)
            canvas.via("Via4", xt, tab)


def draw():
    circuits = read_schematic(SCHEMATIC)
    require(CELL in circuits and "bangbang_unit" in circuits, f"{SCHEMATIC} lacks {CELL} or bangbang_unit")
    canvas = Canvas()
    block = Block(canvas, circuits)
    require({"BB", "VDDP", SUBSTRATE} <= set(block.ports), f"{CELL} must have ports BB, VDDP and {SUBSTRATE}")
    stubs, floor = block.array(0.0, 0.0)
    floor = block.channel(stubs, floor)
    for spec in ROWS:
        stubs, top = block.row(spec, floor + 3.0)
        floor = block.channel(stubs, top)
    stubs, top = block.resistors(floor + 1.0)
    floor = block.channel(stubs, top)
    field = max(block.right, block.array_box.right) + 2.0
    block.plan_trunks(field)
    block.place_field_caps(min(t[0] for t in block.tracks["VBP"]) + 1.0)
    missing = sorted(set(block.devices) - block.drawn)
    require(not missing, f"devices not drawn: {missing}")
    unconnected = [p for p in block.ports if p not in ("BB", "VDDP") and p not in block.tracks]
    require(not unconnected, f"ports that no device uses: {unconnected}")
    block.trunks(floor + 2.0)
    block.tie_field_caps()
    os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
    canvas.layout.write(OUTPUT)
    bbox = canvas.top.dbbox()
    print(f"wrote {OUTPUT}: {bbox.width():.1f} by {bbox.height():.1f} um, {bbox.area() / 1e6:.4f} mm2")


try:
    draw()
except Exception as error:
    print(f"layout/bangbang.py: {error}", file=sys.stderr)
    sys.exit(1)
