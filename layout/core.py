import re
import sys
from pathlib import Path

import klayout.db as db

# DRAWN DEVICES
# Sizes come from the cells, so the drawing follows them and LVS catches any drift.
CELLS = ["cells/core.spice", "cells/cdsbank.spice", "cells/satcomp.spice"]
TOP = "core"
PITCH = 10.0  # pixel column pitch
LANE = (0.15, 0.45)  # lane at the column's edge, metal4 for the held nodes and metal1 for the sides
UNDER = {"xl_side": (3,), "vss": (4, 10), "xs_side": (11,)}  # metal2 trunks under the array, in slots

# Rows from the bottom up. A name ending in .1 or .2 is one finger of a device split in two, and a
# leading ~ mirrors a device. A flipped row shares its source and drain channel with the next row.
# Bank S is drawn as the mirror image of bank L about the middle of the column, so both held nodes see
# the same wiring.
ROWS = [
    ("p", ["XC.XSP1", "XC.XSP2", "tap", "XC.XRPT", "XC.XRP3", "XC.XRP4"]),
    ("p", ["XC.XPP", "XC.XRP1", "XC.XRP2", "tap", "~XC.XRN2", "~XC.XRN1", "~XC.XPN"]),
    ("n", ["XC.XSN1", "XC.XSN2", "tap", "XC.XCLR", "XC.XRN4", "XC.XRN3"]),
    ("n", ["XC.XNP", "XC.XT", "tap", "XDT", "~XC.XNN"]),
    ("n", ["XC.XIP.1", "XC.XIN.1", "tap", "XDI.1"]),  # input pair as a quad, the upper row turned half a turn
    ("n", ["~XC.XIN.2", "~XC.XIP.2", "tap", "~XDI.2"]),  # x_s's copy stays on its own side, clear of x_l
    ("n", ["XL.XHN", "XL.XCN", "XL.XON", "XVN", "~XS.XON", "~XS.XCN", "~XS.XHN"], "flipped"),
    ("p", ["XL.XHP", "XL.XCP", "XL.XOP", "XVP", "~XS.XOP", "~XS.XCP", "~XS.XHP"]),
    ("p", ["~XL.XLB", "tap", "XS.XLB"]),
]

# Vertical metal4 slots for nets that join several rows, mirrored about the middle slot wherever the
# banks run. The slots beside x_l and x_s carry only vss there. vth_s keeps to the left-hand edge only,
# because beside x_s it took the short capture's swing after it was sampled. xc_tail runs in the
# middle slot, between the supplies and clear of both latch nodes. Beside xc_lop alone its fall at
# the strobe shifted the comparator's offset by about -23 mV, and a second slot beside x_s kicked
# the held x_s.
SLOT = 0.66
NEAR = ["vth_s", "vth", "x_l", "x_s", "xl_side", "xs_side"]  # tracks nearest the devices
MATCHED = [("xc_dip", "xc_din")]  # tracks drawn to equal length in every channel, to balance the latch
PAIRS = {"x_l": "x_s", "x_s": "x_l", "xl_side": "xs_side", "xs_side": "xl_side"}
SLOTS = {
    "x_l": (2,), "x_s": (12,), "xl_side": (4,), "xs_side": (10,), "vss": (3, 11), "vdd": (6, 8),
    "cmp": (0,), "sat": (1,), "xc_tail": (7,), "xc_lop": (4,), "xc_dip": (5,), "xc_din": (9,),
    "xc_lon": (10,), "xc_sat_b": (13,), "dtail": (14,), "vth_s": (0,),
}

# Capacitor array from the bottom up: A and B are the coupling units of banks L and S, C and D their
# hold units, E the threshold sample's units. The run of A to D is mirrored about its middle, so each
# of those groups has its centroid there. No A unit touches a B unit, because the facing edges of
# their bottom plates would couple the two side nodes, and a side node that moves during the short
# capture would then move the held x_l. Of the orders of A to D with that property, this one left the
# least quadratic difference between the two banks' C_C/C_H ratios. The E pair sits at the foot, next
# to the rows, so vth_s passes no bank's plate on its way up.
# Within one 10 um column the array is one unit wide. Its lateral neighbours are the identical arrays
# of the next columns, at the same heights, so every unit sees the same metal on its left and right as
# its partners do, and those arrays serve as the ring's sides. A dummy unit on vss closes each end.
ORDER = "EEACADBBBBDACA"
GROUPS = {"A": ("XL", "XCC"), "B": ("XS", "XCC"), "C": ("XL", "XCH"), "D": ("XS", "XCH"), "E": ("", "XCV")}
CENTRE = PITCH / 2

# x_l drives the comparator's input and runs beside vth_s, so it carries more wiring than x_s. The
# lane of x_s runs on over the top dummy by so many um to bring the two banks' gains together.
BALANCE = {"x_s": 11.5}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "capm": (89, 44), "boundary": (235, 4),
    "m3.label": (70, 5), "m4.label": (71, 5),
}


# NETLIST
def read_subcircuits(paths):
    circuits = {}
    for path in paths:
        text = Path(path).read_text()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            line = line.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                current = {"ports": words[2:], "devices": []}
                circuits[words[1]] = current
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                params = dict(word.split("=") for word in words[1:] if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                current["devices"].append((words[0], nodes[:-1], nodes[-1], params))
    return circuits


def flatten(circuits, name, mapping, prefix, leaves):
    for device, nodes, model, params in circuits[name]["devices"]:
        nets = [mapping.get(node, f"{prefix}{node}" if prefix else node) for node in nodes]
        if model in circuits:
            inner = dict(zip(circuits[model]["ports"], nets))
            flatten(circuits, model, inner, f"{prefix}{device.lower()}_", leaves)
        else:
            path = f"{prefix.replace('_', '.').upper()}{device}" if prefix else device
            leaves[path] = (model, nets, {key: float(value) for key, value in params.items()})


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.axis = None  # a flipped row is mirrored about this height

    def box(self, layer, x0, y0, x1, y1):
        if self.axis is not None:
            y0, y1 = 2 * self.axis - y0, 2 * self.axis - y1
        grid = lambda value: int(round(value * 200)) * 5
        self.cell.shapes(self.index[layer]).insert(db.Box(grid(min(x0, x1)), grid(min(y0, y1)),
                                                          grid(max(x0, x1)), grid(max(y0, y1))))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer + ".label"]).insert(db.Text(text, db.Trans(int(round(x * 1000)), int(round(y * 1000)))))

    # contact stacks
    def via1(self, x, y):
        self.square("via1", x, y, 0.075)
        self.box("m1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("m2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("m2", x, y, 0.185)
        self.square("m3", x, y, 0.18)

    def via3(self, x, y, reach=0.18):
        self.square("via3", x, y, 0.1)
        self.box("m3", x - 0.18, y - reach, x + 0.18, y + reach)
        self.square("m4", x, y, 0.18)


def extension(width, area):
    """Diffusion beyond the gate: room for a contact, or the schematic's drain area where that is larger."""
    return max(0.315, round(area / width / 0.005) * 0.005)


def mos(drawing, x, y, width, length, reaches, net_source, net_gate, net_drain):
    """Gate vertical at x, diffusion bottom at y, reaches beyond the gate on the left and right. Returns the
    terminals as (net, x, y, side)."""
    offset = length / 2 + 0.155
    drawing.box("diff", x - length / 2 - reaches[0], y, x + length / 2 + reaches[1], y + width)
    contacts = max(1, int((width - 0.29) / 0.34 + 1e-9) + 1)
    centres = [y + width / 2 + (index - (contacts - 1) / 2) * 0.34 for index in range(contacts)]
    terminals = []
    for side, net in ((-1, net_source), (1, net_drain)):
        column = x + side * offset
        for centre in centres:
            drawing.square("licon", column, centre, 0.085)
        drawing.box("li", column - 0.085, centres[0] - 0.185, column + 0.085, centres[-1] + 0.185)
        for centre in sorted({centres[0], centres[-1]} if centres[-1] - centres[0] >= 0.36 else {centres[0]}):
            drawing.square("mcon", column, centre, 0.085)
        drawing.box("m1", column - 0.13, centres[0] - 0.2, column + 0.13, centres[-1] + 0.2)
        drawing.via1(column, centres[0])
        terminals.append((net, column, centres[0], "down"))

    gate_y = y + width + 0.4
    pad = max(length, 0.37) / 2
    drawing.box("poly", x - length / 2, y - 0.13, x + length / 2, gate_y)
    drawing.box("poly", x - pad, gate_y - 0.185, x + pad, gate_y + 0.185)
    drawing.square("licon", x, gate_y, 0.085)
    drawing.square("npc", x, gate_y, 0.225)
    drawing.box("li", x - 0.165, gate_y - 0.125, x + 0.165, gate_y + 0.125)
    drawing.square("mcon", x, gate_y, 0.085)
    drawing.box("m1", x - 0.16, gate_y - 0.18, x + 0.16, gate_y + 0.18)
    drawing.via1(x, gate_y)
    terminals.append((net_gate, x, gate_y, "up"))
    return terminals


def tap(drawing, x, y, kind, net):
    drawing.box("tap", x - 0.205, y, x + 0.205, y + 0.6)
    drawing.box("nsdm" if kind == "p" else "psdm", x - 0.33, y - 0.125, x + 0.33, y + 0.725)
    drawing.square("licon", x, y + 0.3, 0.085)
    drawing.box("li", x - 0.125, y + 0.095, x + 0.125, y + 0.505)
    drawing.square("mcon", x, y + 0.3, 0.085)
    drawing.box("m1", x - 0.13, y + 0.1, x + 0.13, y + 0.5)
    drawing.via1(x, y + 0.3)
    return (net, x, y + 0.3, "down")


# FLOORPLAN
def slot_x(net, index=0):
    return 0.38 + SLOT * SLOTS[net][index]


def channel(drawing, terminals, bottom, direction, tracks):
    """Stubs in metal2 from the terminals to metal3 tracks, one level per net, the held nodes nearest the
    devices. The two banks' nets share a level where they do not overlap, so both cross the same stubs."""
    nets = []
    for net, *_ in terminals:
        if net not in nets:
            nets.append(net)
    spans = {}
    for net in nets:
        xs = [x for name, x, _, _ in terminals if name == net]
        if net in SLOTS:
            xs += [slot_x(net, index) for index in range(len(SLOTS[net]))]
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if right - left < 0.8:
            left, right = (left + right) / 2 - 0.4, (left + right) / 2 + 0.4
        spans[net] = (left, right)

    for net, partner in MATCHED:
        if net in spans and partner in spans:
            short, long = sorted((net, partner), key=lambda name: spans[name][1] - spans[name][0])
            grow = (spans[long][1] - spans[long][0]) - (spans[short][1] - spans[short][0])
            left, right = spans[short]
            room = min(grow, left - 0.2)
            spans[short] = (left - room, min(PITCH - 0.2, right + grow - room))

    levels = []
    for net in [net for net in NEAR if net in nets] + [net for net in nets if net not in NEAR]:
        partner = PAIRS.get(net)
        shared = [level for level in levels if partner in level]
        if shared and (spans[net][0] > spans[partner][1] + 0.3 or spans[partner][0] > spans[net][1] + 0.3):
            shared[0].append(net)
        else:
            levels.append([net])
    if direction == "down":
        levels.reverse()
    ys = {net: bottom + 0.33 + index * SLOT for index, level in enumerate(levels) for net in level}

    for net in nets:
        left, right = spans[net]
        drawing.box("m3", left, ys[net] - 0.18, right, ys[net] + 0.18)
        tracks.setdefault(net, []).append((ys[net], left, right, True))
    for net, x, y, _ in terminals:
        drawing.box("m2", x - 0.07, min(y, ys[net]), x + 0.07, max(y, ys[net]))
        drawing.via2(x, ys[net])
    for net in nets:
        xs = sorted(x for name, x, _, _ in terminals if name == net)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                drawing.box("m2", left, ys[net] - 0.185, right, ys[net] + 0.185)
    return bottom + 0.33 + (len(levels) - 1) * SLOT + 0.18 if levels else bottom


def row_items(names, leaves):
    items = []
    for name in names:
        if name == "tap":
            items.append(None)
            continue
        mirrored, name = name.startswith("~"), name.lstrip("~")
        key = name.rsplit(".", 1)[0] if name[-2:] in (".1", ".2") else name
        model, nets, params = leaves[key]
        fingers = 2 if key != name else 1
        width = params["w"] / fingers
        reaches = (extension(width, params["as"] / fingers), extension(width, params["ad"] / fingers))
        items.append((model, nets, width, params["l"], reaches[::-1] if mirrored else reaches, mirrored))
    return items


def place(drawing, kind, items, diff_y):
    """One row centred in the column, diffusion bottom at diff_y. Returns its source and drain terminals,
    gate terminals and tap terminals."""
    spans, cursor, previous = [], 0.0, "start"
    for item in items:
        size = 0.41 if item is None else item[3] + sum(item[4])
        kind_here = "tap" if item is None else item[0].endswith("_lvt")
        if previous != "start":
            cursor += 0.4 if "tap" in (previous, kind_here) else 0.3 if previous == kind_here else 1.0
        spans.append(cursor)
        cursor += size
        previous = kind_here
    shift = round((PITCH - cursor) / 2 / 0.005) * 0.005
    assert shift >= 0.4, f"a row is {cursor:.2f} um wide"

    supply = "vdd" if kind == "p" else "vss"
    device_implant = "psdm" if kind == "p" else "nsdm"
    tap_implant = "nsdm" if kind == "p" else "psdm"
    widest = max(item[2] for item in items if item)
    terminals, taps = [], []
    for item, left in zip(items, spans):
        left += shift
        if item is None:
            taps.append(tap(drawing, left + 0.205, diff_y, kind, supply))
            drawing.box(tap_implant, left - 0.2, diff_y - 0.125, left + 0.61, diff_y + 0.725)
            continue
        model, nets, width, length, reaches, mirrored = item
        x = left + reaches[0] + length / 2
        right = left + length + sum(reaches)
        source, drain = (nets[0], nets[2]) if mirrored else (nets[2], nets[0])
        terminals += mos(drawing, x, diff_y, width, length, reaches, source, nets[1], drain)
        drawing.box(device_implant, left - 0.2, diff_y - 0.125, right + 0.2, diff_y + widest + 0.125)
        if model.endswith("_lvt"):
            drawing.box("lvtn", left - 0.18, diff_y - 0.18, right + 0.18, diff_y + width + 0.18)
    sides = [terminal for terminal in terminals if terminal[3] == "down"]
    gates = [terminal for terminal in terminals if terminal[3] == "up"]
    return sides, gates, taps


def height(nets):
    """Height of a channel of so many tracks."""
    return 0.33 + (len(nets) - 1) * SLOT + 0.18


def draw_rows(drawing, leaves, tracks):
    y = 0.0
    wells = []
    index = 0
    while index < len(ROWS):
        kind, names, *flag = ROWS[index]
        items = row_items(names, leaves)
        widest = max(item[2] for item in items if item)
        supply = "vdd" if kind == "p" else "vss"
        if not flag:
            row_bottom = y
            diff_y = y + height({supply} | {net for item in items if item for net in (item[1][0], item[1][2])}) + 0.6
            sides, gates, taps = place(drawing, kind, items, diff_y)
            channel(drawing, sides + taps, row_bottom, "down", tracks)
            y = channel(drawing, gates, diff_y + widest + 0.6, "up", tracks) + 0.4
            wells.append((kind, row_bottom, y))
            index += 1
            continue

        # A flipped row and the row above it face each other across one channel for their sources and
        # drains, which the two switches of each transmission gate share, so col, vcl and bus need no
        # vertical trunk. The flipped row is drawn upside down about the top of its diffusion.
        upper_kind, upper_names = ROWS[index + 1]
        upper = row_items(upper_names, leaves)
        top = y + height({supply} | {item[1][1] for item in items if item}) + 0.6 + 0.16 + 0.4 + widest
        drawing.axis = top
        sides, gates, taps = place(drawing, kind, items, top)
        drawing.axis = None
        flip = lambda terminals: [(net, x, 2 * top - y_, side) for net, x, y_, side in terminals]
        sides, gates, taps = flip(sides), flip(gates), flip(taps)
        channel(drawing, gates + taps, y, "down", tracks)
        wells.append((kind, y, top + 0.6))

        shared = {net for item in items + upper if item for net in (item[1][0], item[1][2])} | {"vdd" if upper_kind == "p" else "vss"}
        upper_diff = top + 0.6 + height(shared) + 0.6
        upper_widest = max(item[2] for item in upper if item)
        upper_sides, upper_gates, upper_taps = place(drawing, upper_kind, upper, upper_diff)
        channel(drawing, sides + upper_sides + upper_taps, top + 0.6, "down", tracks)
        y = channel(drawing, upper_gates, upper_diff + upper_widest + 0.6, "up", tracks) + 0.4
        wells.append((upper_kind, top + 0.6, y))
        index += 2

    # wells, one for each run of p rows
    bands = []
    for kind, bottom, top in wells:
        if kind == "p" and bands and bands[-1][1] == bottom:
            bands[-1][1] = top
        elif kind == "p":
            bands.append([bottom, top])
    for bottom, top in bands:
        drawing.box("nwell", 0.0, bottom + 0.2, PITCH, top - 0.2)
    return y


def draw_array(drawing, leaves, bottom, tracks):
    units = {}
    for name, (model, nets, params) in leaves.items():
        if model.startswith("sky130_fd_pr__cap_mim"):
            bank, _, device = name.rpartition(".")
            units.setdefault(bank + "." + re.sub(r"\d+$", "", device), []).append((name, nets, params))
    sizes = {(params["w"], params["l"]) for group in units.values() for _, _, params in group}
    assert len(sizes) == 1, f"unit capacitors differ: {sizes}"
    width, height = sizes.pop()
    left = (PITCH - width) / 2
    assert left >= 0.56, f"a {width} um unit leaves no room in the {PITCH} um pitch"

    sequence = ["dummy"]
    taken = {key: 0 for key in GROUPS}
    for letter in ORDER:
        bank, prefix = GROUPS[letter]
        group = units[f"{bank}.{prefix}"]
        sequence.append(group[taken[letter]][1])
        taken[letter] += 1
    assert all(taken[key] == len(units[f"{bank}.{prefix}"]) for key, (bank, prefix) in GROUPS.items()), "ORDER does not use every unit"
    sequence.append("dummy")

    # bottom plates: capm plus 0.14, and a strip below for the vias from metal2
    # Magic keeps unrelated metal3, here the next unit's via strip, 1.34 um from the capacitor
    step = height + 0.9 + 1.4
    base = bottom + 4.8
    jog = bottom + 2.5  # vth_s crosses under the held nodes' trunks here, 1.2 um below the first bottom plate
    x0, x1 = left, left + width
    band = lambda index: base + index * step + height + 0.14 + (step - height - 0.14 - 0.9) / 2  # free of metal3
    pads = {"x_l": [], "x_s": [], "vth_s": []}
    for index, nets in enumerate(sequence):
        y = base + index * step
        top_net, bottom_net = ("vss", "vss") if nets == "dummy" else nets
        drawing.box("capm", x0, y, x1, y + height)
        drawing.box("m3", x0 - 0.14, y - 0.9, x1 + 0.14, y + height + 0.14)
        if nets == "dummy":
            drawing.box("m3", 0.0, y - 0.9, PITCH, y + height + 0.14)
        for slot in UNDER[bottom_net]:
            drawing.via2(0.38 + SLOT * slot, y - 0.55)

        # Magic counts metal4 over a capacitor as wiring to its bottom plate, although the kit's model
        # already holds the plate's own fringe, so the top plate gets small pads at its two ends only
        if top_net == "vss":
            drawing.box("m4", 2.5, y - 0.75, 3.8, y + 1.0)
            drawing.square("via3", 3.6, y - 0.55, 0.1)
            for column in (2.9, 3.3):
                drawing.square("via3", column, y + 0.3, 0.1)
            continue
        if top_net == "vth_s":
            for end in (y + 0.3, y + height - 0.3):
                drawing.box("m4", CENTRE - 0.4, end - 0.165, CENTRE + 0.4, end + 0.165)
                for column in (CENTRE - 0.2, CENTRE + 0.2):
                    drawing.square("via3", column, end, 0.1)
            pads["vth_s"].append((index, y + 0.3, y + height - 0.3))
            continue
        mirror = (lambda x: x) if top_net == "x_l" else (lambda x: PITCH - x)
        for end in (y + 0.3, y + height - 0.3):
            drawing.box("m4", mirror(LANE[0]), end - 0.165, mirror(x0 + 0.805), end + 0.165)
            for column in (x0 + 0.24, x0 + 0.64):
                drawing.square("via3", mirror(column), end, 0.1)
        pads[top_net].append((index, y + 0.3, y + height - 0.3))
    top = base + (len(sequence) - 1) * step + height + 0.14

    # Guards: vss metal3 beside each edge lane, from one dummy to the other, between the lane and every
    # bottom plate. They leave the lane itself uncovered, which saved a tenth of its wiring.
    for mirror in (lambda x: x, lambda x: PITCH - x):
        drawing.box("m3", mirror(LANE[1] + 0.1), base - 0.9, mirror(x0 - 1.4), top)

    # A metal4 fence beside each lane, wherever it passes the other bank's coupling units or the
    # threshold units, stops the lane's sidewall reaching past the guard to their plates. It stays
    # clear of the own units to keep the held nodes' wiring down.
    for net, other, mirror in (("x_l", "xs_side", lambda x: x), ("x_s", "xl_side", lambda x: PITCH - x)):
        turns = [(band(0) - 0.18, band(0) + 0.18)] + [(end - 0.165, end + 0.165) for _, lower, upper in pads[net] for end in (lower, upper)]
        pieces = []
        for index, nets in enumerate(sequence):
            if nets == "dummy" or not {other, "vth_s"} & set(nets):
                continue
            y = base + index * step
            if pieces and pieces[-1][1] >= y - 1.9:
                pieces[-1] = (pieces[-1][0], y + height + 1.14)
            else:
                pieces.append((y - 1.9, y + height + 1.14))
        for low, high in turns:
            pieces = [part for start, stop in pieces for part in ((start, min(stop, low - 0.3)), (max(start, high + 0.3), stop))]
        for start, stop in pieces:
            if stop - start < 0.6:
                continue
            drawing.box("m4", mirror(LANE[1] + 0.3), start, mirror(LANE[1] + 0.65), stop)
            for y in (start + 0.2, stop - 0.2):
                drawing.square("via3", mirror(LANE[1] + 0.475), y, 0.1)

    # Bottom plates: metal2 trunks under the array. A bank's side trunk steps out into a metal1 lane
    # at the edge wherever it would pass under the other bank's coupling units, since under them it
    # couples one side node to the other. vss runs under every unit.
    low, high = bottom + 0.5, bottom + 1.5
    for x in (0.38 + SLOT * slot for slot in UNDER["vss"]):
        drawing.box("m2", x - 0.2, low - 0.185, x + 0.2, base + (len(sequence) - 1) * step - 0.35)
    for net, other, mirror in (("xl_side", "xs_side", lambda x: x), ("xs_side", "xl_side", lambda x: PITCH - x)):
        trunk = 0.38 + SLOT * UNDER[net][0]
        own = [index for index, nets in enumerate(sequence) if nets != "dummy" and nets[1] == net]
        lane = mirror(LANE[0] + 0.07)
        crossed = lambda index: sequence[index] != "dummy" and sequence[index][1] == other
        for index in range(max(own) + 1):
            beneath = band(index - 1) if index else high
            above = band(index) if index < max(own) else base + index * step - 0.35
            if not crossed(index):
                drawing.box("m2", trunk - 0.2, beneath - 0.15, trunk + 0.2, above + 0.15)
                continue
            drawing.box("m1", lane - 0.07, beneath, lane + 0.07, above)
            for end, neighbour in ((beneath, index - 1), (above, index + 1)):
                if not crossed(neighbour):
                    drawing.box("m2", min(lane, trunk) - 0.13, end - 0.15, max(lane, trunk) + 0.13, end + 0.15)
                    drawing.via1(lane, end)

    # joints to the metal4 slots of the rows: the side trunks change places with vss in metal3
    for net, slot in (("xl_side", 3), ("xs_side", 11)):
        trunk = 0.38 + SLOT * slot
        drawing.via2(trunk, high)
        drawing.box("m3", min(trunk, slot_x(net)) - 0.18, high - 0.18, max(trunk, slot_x(net)) + 0.18, high + 0.18)
        tracks.setdefault(net, []).append((high, slot_x(net) - 0.2, slot_x(net) + 0.2, True))
    for slot, target in zip(UNDER["vss"], range(len(UNDER["vss"]))):
        x, destination = 0.38 + SLOT * slot, slot_x("vss", min(target, len(SLOTS["vss"]) - 1))
        drawing.box("m2", min(x, destination) - 0.2, low - 0.185, max(x, destination) + 0.2, low + 0.185)
        drawing.via2(destination, low)
        tracks.setdefault("vss", []).append((low, destination - 0.2, destination + 0.2, True))

    # Top plates: each held node climbs over the first dummy on its own slot, then runs in a lane at
    # the column's edge past the other bank's units, from one of its units to the next. The
    # current crosses each own unit through the plate. Both nodes pass the same number of the other
    # bank's units, and the lanes of one column and of the next are busy at different heights.
    gap = band(0)
    highest = max(end for net in ("x_l", "x_s") for _, _, end in pads[net])
    for net, mirror in (("x_l", lambda x: x), ("x_s", lambda x: PITCH - x)):
        x = slot_x(net)
        drawing.box("m4", x - 0.18, low - 0.18, x + 0.18, gap + 0.18)
        drawing.box("m4", mirror(LANE[0]), gap - 0.18, x + 0.18 if net == "x_l" else x - 0.18, gap + 0.18)
        ends = [gap] + [y for _, lower, upper in pads[net] for y in (lower, upper)] + [highest + BALANCE.get(net, 0.0)]
        for start, stop in zip(ends[::2], ends[1::2]):
            drawing.box("m4", mirror(LANE[0]), start, mirror(LANE[1]), stop)
        tracks.setdefault(net, []).append((low, x - 0.6, x + 0.6, False))

    # The threshold sample comes up its own slot, crosses under the held node's trunk in metal3 and climbs
    # the middle of the dummy to its units.
    ends = [slot_x("vth_s", index) for index in range(len(SLOTS["vth_s"]))] + [CENTRE]
    drawing.box("m3", min(ends) - 0.18, jog - 0.18, max(ends) + 0.3, jog + 0.18)
    drawing.via3(CENTRE, jog)
    drawing.box("m4", CENTRE - 0.18, jog - 0.18, CENTRE + 0.18, max(end for _, _, end in pads["vth_s"]) + 0.165)
    for x in ends[:-1]:
        tracks.setdefault("vth_s", []).append((jog, x - 0.2, x + 0.2, True))
    return top


def draw_trunks(drawing, tracks):
    for net, places in tracks.items():
        if net not in SLOTS:
            continue
        for index in range(len(SLOTS[net])):
            x = slot_x(net, index)
            ys = [y for y, left, right, _ in places if left < x < right]
            if net in ("x_l", "x_s"):
                ys += [y for pair in ("x_l", "x_s") for y, *_ in tracks[pair]]  # equal trunks
            drawing.box("m4", x - 0.18, min(ys) - 0.18, x + 0.18, max(ys) + 0.18)
            for y, left, right, via in places:
                if via and left < x < right:
                    drawing.via3(x, y, 0.4 if right - left < 0.5 else 0.18)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
    circuits = read_subcircuits(CELLS)
    leaves = {}
    flatten(circuits, TOP, {port: port for port in circuits[TOP]["ports"]}, "", leaves)

    drawing = Drawing()
    tracks = {}
    rows_top = draw_rows(drawing, leaves, tracks)
    top = draw_array(drawing, leaves, rows_top, tracks)
    draw_trunks(drawing, tracks)

    # ports
    for port in circuits[TOP]["ports"]:
        y, left, right, _ = tracks[port][0]
        if port in SLOTS:
            drawing.label("m4", port, slot_x(port), y)
        else:
            drawing.label("m3", port, (left + right) / 2, y)
    drawing.box("boundary", 0.0, 0.0, PITCH, top + 0.5)

    out.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(out))
    print(f"{out}: {PITCH:.1f} x {top + 0.5:.1f} um")


if __name__ == "__main__":
    main()
