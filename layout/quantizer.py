import os
import pya

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("quantizer")

LAYERS = {
    "ACT": (1, 0), "POLY": (5, 0), "CONT": (6, 0), "M1": (8, 0), "PSD": (14, 0),
    "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
    "NW": (31, 0),
}
PINS = {"M1": (8, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
VIA_BELOW = {"V1": "M1", "V2": "M2", "V3": "M3", "V4": "M4"}
VIA_ABOVE = {"V1": "M2", "V2": "M3", "V3": "M4", "V4": "M5"}
STACK = ["M1", "V1", "M2", "V2", "M3", "V3", "M4", "V4", "M5"]

UNIT = 1.15       # cap_cmim unit side
PITCH = 2.6       # keeps the Metal5 bottom plates of neighbouring units 0.25 um apart
RING = 4.75       # dummy ring pitch, leaves room for the top-plate via and TopMetal1 spacing
TRACK = 0.55      # Metal2 channel track pitch


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    cell.shapes(layer[name]).insert(pya.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1))))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


def via(cell, name, x, y, below=0.145, above=0.145):
    square(cell, name, x, y, 0.095)
    square(cell, VIA_BELOW[name], x, y, below)
    square(cell, VIA_ABOVE[name], x, y, above)


def stack(cell, x, y, low, high):
    # Pads of 0.38 um meet the minimum metal area where nothing else joins them.
    for name in STACK[STACK.index(low):STACK.index(high) + 1]:
        if name.startswith("V"):
            via(cell, name, x, y, 0.19, 0.19)


def label(name, net, x, y):
    top.shapes(layout.layer(*PINS[name])).insert(pya.DText(net, pya.DTrans(pya.DVector(grid(x), grid(y)))))


def place(parent, child, x, y, mirror_x=False, mirror_y=False):
    rotation = 2 if (mirror_x and mirror_y) else 0
    mirror = mirror_x != mirror_y
    if mirror and mirror_x:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y))
    elif mirror:
        trans = pya.DTrans(pya.DTrans.M0, pya.DVector(x, y))
    else:
        trans = pya.DTrans(rotation, False, pya.DVector(x, y))
    parent.insert(pya.DCellInstArray(child.cell_index(), trans))


def pcell(kind, parameters):
    return layout.create_cell(kind, "SG13_dev", {key: str(value) for key, value in parameters.items()})


def shapes_of(cell, name):
    return [shape.dbbox() for shape in cell.each_shape(layer[name]) if not shape.is_text()]


# TRANSISTORS
# A device is drawn with its active area above y = 0 and its terminals brought down as Metal3
# columns to y = -1; an NMOS row uses the same cell mirrored.
COLUMN_END = -1.0
devices = {}


def device(kind, width, length, rail_terminals, rail_y):
    key = (kind, width, length, rail_terminals, rail_y)
    if key in devices:
        return devices[key]
    body = pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1})
    strips = sorted(shapes_of(body, "M1"), key=lambda strip: strip.left)
    gate = shapes_of(body, "POLY")[0]
    source, drain = strips[0], strips[-1]
    shift = 0.405 - source.center().x
    cell = layout.create_cell(f"{kind}_{width}_{length}_{''.join(rail_terminals) or 'x'}_{rail_y}".replace(".", "p"))
    place(cell, body, shift, 0)

    gate_x = gate.center().x + shift
    gate_y = gate.bottom - 0.37
    half = max(0.15, gate.width() / 2)
    box(cell, "POLY", gate.left + shift, gate.bottom, gate.right + shift, gate_y)
    box(cell, "POLY", gate_x - half, gate_y - 0.15, gate_x + half, gate_y + 0.15)
    square(cell, "CONT", gate_x, gate_y, 0.08)
    square(cell, "M1", gate_x, gate_y, 0.155)
    via(cell, "V1", gate_x, gate_y, 0.155, 0.19)
    via(cell, "V2", gate_x, gate_y, 0.19, 0.1)
    box(cell, "M3", gate_x - 0.1, gate_y + 0.145, gate_x + 0.1, COLUMN_END)
    columns = {"g": gate_x}

    for terminal, strip, offset in (("s", source, -0.25), ("d", drain, 0.25)):
        x = strip.center().x + shift
        if terminal in rail_terminals:
            box(cell, "M1", strip.left + shift, strip.bottom, strip.right + shift, rail_y + 0.1)
            continue
        y = strip.center().y
        column = x + offset
        square(cell, "M1", x, y, 0.155)
        via(cell, "V1", x, y)
        box(cell, "M2", min(x, column) - 0.145, y - 0.145, max(x, column) + 0.145, y + 0.145)
        via(cell, "V2", column, y)
        box(cell, "M3", column - 0.1, y + 0.145, column + 0.1, COLUMN_END)
        columns[terminal] = column

    active = shapes_of(body, "ACT")
    right = max(shape.right for shape in active) + shift
    pitch = grid(max(columns.get("d", drain.center().x + shift + 0.25), right - 0.155) + 0.155 + 0.3)
    devices[key] = (cell, columns, pitch)
    return devices[key]


def active_top(kind, width, length):
    body = pcell(kind, {"w": f"{width}u", "l": f"{length}u", "ng": 1})
    return max(shape.top for shape in shapes_of(body, "ACT"))


# ROW BLOCKS
# A block is a PMOS row over a channel over an NMOS row. Each net runs on a Metal2 track in the
# channel, and every terminal drops a Metal3 stub onto its track. A net leaves the block on
# Metal4 at an exit slot.
class Block:
    def __init__(self, name, well, sequence, order, pack=True, split=False, shields=()):
        self.cell = layout.create_cell(name)
        entries = [(item[0], item[1:]) for item in sequence if item[0] in ("p", "n")]
        entries += [(kind, entry) for item in sequence if item[0] == "pn" for kind, entry in zip("pn", item[1:])]
        p_width = max([active_top("pmos", entry[1], entry[2]) for kind, entry in entries if kind == "p"] + [0.3])
        n_width = max([active_top("nmos", entry[1], entry[2]) for kind, entry in entries if kind == "n"] + [0.3])
        p_rail = p_width + 0.45
        n_rail = n_width + 0.45

        # slots along the row
        x, slots, reach = 1.2, [], {}
        for item in sequence:
            if item[0] == "gap":
                x += item[1]
                continue
            if item[0] in ("tie", "exit"):
                slots.append((item, x + 0.6, []))
                reach.setdefault(item[1], []).append(x + 0.6)
                x += 1.2
                continue
            pair = [("p", item[1]), ("n", item[2])] if item[0] == "pn" else [(item[0], item[1:])]
            pitch, parts, drops = 0, [], []
            for kind, (device_name, width, length, drain, gate, source, *option) in pair:
                flip = option == ["flip"]
                supply = well if kind == "p" else "VSS"
                rails = tuple(terminal for terminal, net in (("s", source), ("d", drain)) if net == supply)
                cell, columns, own_pitch = device("pmos" if kind == "p" else "nmos", width, length, rails,
                                                  p_rail if kind == "p" else n_rail)
                origin = x + own_pitch - 0.3 if flip else x
                parts.append((kind, cell, origin, flip))
                for terminal, net in (("g", gate), ("s", source), ("d", drain)):
                    if terminal in columns:
                        column = origin - columns[terminal] if flip else origin + columns[terminal]
                        drops.append((kind, column, net))
                        reach.setdefault(net, []).append(column)
                pitch = max(pitch, own_pitch)
            slots.append((("device", device_name), parts, drops))
            x += pitch
        self.width = x + 1.2

        for net in shields:
            reach[net] += [1.2, self.width - 1.2]

        # Tracks are filled bottom up in the listed order. A net drops to the lowest track above
        # every earlier net whose span it overlaps, so nets with disjoint spans share a track.
        level = {} if pack else {net: index for index, net in enumerate(order)}
        for net in order if pack else []:
            low, high = min(reach[net]), max(reach[net])
            level[net] = max([level[other] + 1 for other in level
                              if min(reach[other]) < high + 0.8 and low < max(reach[other]) + 0.8] + [0])
        self.tracks = {net: 0.6 + index * TRACK for net, index in level.items()}
        height = 0.6 + max(level.values()) * TRACK + 0.6
        p_base, n_base = height - COLUMN_END, COLUMN_END
        self.top = p_base + p_rail + 0.5
        self.bottom = n_base - n_rail - 0.5
        self.exits = {}

        for first, second, drops in slots:
            if first[0] == "tie":
                tie_x, y = second, self.tracks[first[1]]
                rail_y = n_base - n_rail - 0.25
                via(self.cell, "V2", tie_x, y)
                box(self.cell, "M3", tie_x - 0.1, y, tie_x + 0.1, rail_y)
                stack(self.cell, tie_x, rail_y, "M1", "M3")
                continue
            if first[0] == "exit":
                net, direction = first[1], first[2]
                exit_x, y = second, self.tracks[net]
                stack(self.cell, exit_x, y, "M2", "M4")
                edge = self.top if direction == "up" else self.bottom
                box(self.cell, "M4", exit_x - 0.15, y, exit_x + 0.15, edge)
                self.exits.setdefault((net, direction), []).append(exit_x)
                continue
            for kind, cell, origin, flip in second:
                place(self.cell, cell, origin, p_base if kind == "p" else n_base, mirror_x=flip, mirror_y=kind == "n")

            # A PMOS and an NMOS may share a slot where their stubs meet on one net or pass
            # each other, the PMOS stub ending on a higher track.
            for kind, column, net in drops:
                for other_kind, other_column, other in drops:
                    if kind == "p" and other_kind == "n" and abs(column - other_column) < 0.46 and net != other \
                            and self.tracks[net] <= self.tracks[other]:
                        raise RuntimeError(f"stubs of {net} and {other} cross in {first}")
            landed = []
            for kind, column, net in drops:
                y = self.tracks[net]
                if kind == "p":
                    box(self.cell, "M3", column - 0.1, height, column + 0.1, y - 0.145)
                else:
                    box(self.cell, "M3", column - 0.1, 0, column + 0.1, y + 0.145)
                if not any(net == other and abs(column - spot) < 0.3 for other, spot in landed):
                    via(self.cell, "V2", column, y)
                    landed.append((net, column))

        for net, spots in reach.items():
            y = self.tracks[net]
            box(self.cell, "M2", min(spots) - 0.155, y - 0.1, max(spots) + 0.155, y + 0.1)

        # rails, ties and wells
        p_low, n_high = p_base + p_rail, n_base - n_rail
        box(self.cell, "M1", 0, p_low, self.width, p_low + 0.5)
        box(self.cell, "ACT", 0.3, p_low + 0.07, self.width - 0.3, p_low + 0.43)
        box(self.cell, "NW", 0, p_base - 0.6, self.width, p_low + 0.8)
        box(self.cell, "M1", 0, n_high - 0.5, self.width, n_high)
        box(self.cell, "ACT", 0.3, n_high - 0.43, self.width - 0.3, n_high - 0.07)
        box(self.cell, "PSD", 0.2, n_high - 0.5, self.width - 0.2, n_high)
        contact = 0.5
        while contact < self.width - 0.45:
            square(self.cell, "CONT", contact, p_low + 0.25, 0.08)
            square(self.cell, "CONT", contact, n_high - 0.25, 0.08)
            contact += 0.4
        # A split block has its well rail reached at the right end and VSS at the left end only,
        # so a Metal4 drop from one rail clears the other.
        self.rails = {well: p_low + 0.25, "VSS": n_high - 0.25}
        ends = {well: (self.width - 0.6,), "VSS": (0.6,)} if split else {well: (0.6, self.width - 0.6), "VSS": (0.6, self.width - 0.6)}
        for net, rail_y in self.rails.items():
            for rail_x in ends[net]:
                stack(self.cell, rail_x, rail_y, "M1", "M4")

    def exit(self, net, direction, index=0):
        return self.exits[(net, direction)][index]


# CAPACITOR ARRAY
# Drawn once with its outer side on the left and instanced mirrored for the N side. The
# switched units fill the middle of the 3 by 4 block about the array's centre, and its four
# corners are fixed units.
ROWS, COLUMNS = 7, 16
SWITCHED = {(2, 6): "bit3", (2, 9): "bit3", (4, 6): "bit3", (4, 9): "bit3",
            (3, 6): "bit2", (3, 9): "bit2", (3, 7): "bit1", (3, 8): "half"}
BOTTOM_TRACK = {"bit3": 0.575, "bit2": -0.3, "bit1": 0.575, "half": 1.45}
EDGE = {"bit3": -RING - 1.2, "bit2": -RING - 2.4, "bit1": -RING - 3.6, "half": -RING - 4.8}


def build_array():
    cell = layout.create_cell("quantizer_array")
    unit = pcell("cmim", {"w": "1.15u", "l": "1.15u"})
    last_x, last_y = (COLUMNS - 1) * PITCH, (ROWS - 1) * PITCH
    middle = UNIT / 2

    # units and their bottom-plate bridges
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = column * PITCH, row * PITCH
            place(cell, unit, x, y)
            if (row, column) in SWITCHED:
                continue
            if column + 1 < COLUMNS and (row, column + 1) not in SWITCHED:
                box(cell, "M5", x + 1.7, y + middle - 0.25, x + PITCH - 0.55, y + middle + 0.25)
            if row + 1 < ROWS and (row + 1, column) not in SWITCHED:
                box(cell, "M5", x + middle - 0.25, y + 1.7, x + middle + 0.25, y + PITCH - 0.55)

    # dummy ring
    ring = [(x * PITCH, -RING) for x in range(COLUMNS)] + [(x * PITCH, last_y + RING) for x in range(COLUMNS)]
    ring += [(-RING, y * PITCH) for y in range(ROWS)] + [(last_x + RING, y * PITCH) for y in range(ROWS)]
    ring += [(-RING, -RING), (last_x + RING, -RING), (-RING, last_y + RING), (last_x + RING, last_y + RING)]
    for x, y in ring:
        place(cell, unit, x, y)
    low, high = -RING - 0.6, last_y + RING + 1.75
    left, right = -RING - 0.6, last_x + RING + 1.75
    for y in (-RING, last_y + RING):
        box(cell, "M5", left, y + middle - 0.25, right, y + middle + 0.25)
    for x in (-RING, last_x + RING):
        box(cell, "M5", x + middle - 0.25, low, x + middle + 0.25, high)
    for column in range(COLUMNS):
        box(cell, "M5", column * PITCH + middle - 0.25, -RING + 1.7, column * PITCH + middle + 0.25, -0.55)
        box(cell, "M5", column * PITCH + middle - 0.25, last_y + 1.7, column * PITCH + middle + 0.25, last_y + RING - 0.55)
    for row in (0, 1, 5, 6):
        box(cell, "M5", -RING + 1.7, row * PITCH + middle - 0.25, -0.55, row * PITCH + middle + 0.25)
        box(cell, "M5", last_x + 1.7, row * PITCH + middle - 0.25, last_x + RING - 0.55, row * PITCH + middle + 0.25)

    # dummy top plates tied to the bottom plates at the outer corners
    box(cell, "TM1", -RING - 0.55, -RING - 0.55, -RING + 1.205, last_y + RING + 1.7)
    box(cell, "TM1", last_x + RING - 0.055, -RING - 0.55, last_x + RING + 1.7, last_y + RING + 1.7)
    box(cell, "TM1", -RING - 0.55, -RING - 0.55, last_x + RING + 1.7, -RING + 1.205)
    box(cell, "TM1", -RING - 0.55, last_y + RING - 0.055, last_x + RING + 1.7, last_y + RING + 1.7)
    for x, outward in ((-RING, -1), (last_x + RING, 1)):
        via_x = x - 1.6 if outward < 0 else x + UNIT + 1.6
        via_y = -RING - 1.6
        tab_left, tab_right = (x - 2.3, x + 1.205) if outward < 0 else (x - 0.055, x + UNIT + 2.3)
        box(cell, "TM1", tab_left, -RING - 2.3, tab_right, -RING - 0.45)
        box(cell, "M5", min(via_x - 0.35, x + 0.5), via_y - 0.35, max(via_x + 0.35, x + 0.65), -RING - 0.5)
        square(cell, "TV1", via_x, via_y, 0.21)

    # top plate
    box(cell, "TM1", -0.3, -0.3, last_x + UNIT + 0.3, last_y + UNIT + 0.3)
    exit_x, exit_y = last_x + UNIT + 1.16, 3 * PITCH + middle
    box(cell, "TM1", last_x + UNIT - 0.5, exit_y - 0.85, exit_x + 0.63, exit_y + 0.85)
    square(cell, "TV1", exit_x, exit_y, 0.21)
    square(cell, "M5", exit_x, exit_y, 0.31)
    square(cell, "V4", exit_x, exit_y, 0.095)
    boundary = last_x + RING + 2.5
    box(cell, "M4", exit_x - 0.15, exit_y - 0.15, boundary, exit_y + 0.15)

    # bottom plates leave on the outer side
    bottom = -RING - 2.5
    rows = {}
    for (row, column), net in SWITCHED.items():
        x, y = column * PITCH + middle, row * PITCH + BOTTOM_TRACK[net]
        via(cell, "V4", x, y)
        rows.setdefault((net, y), []).append(x)
    for (net, y), spots in rows.items():
        box(cell, "M4", EDGE[net] - 0.15, y - 0.15, max(spots) + 0.15, y + 0.15)
        via(cell, "V3", EDGE[net], y)
    for net, x in EDGE.items():
        highest = max(y for (name, y) in rows if name == net)
        box(cell, "M3", x - 0.1, highest + 0.145, x + 0.1, bottom)

    ports = {"top": (boundary, exit_y), "vss": (-RING - 1.6, -RING - 1.6)}
    ports.update({net: (x, bottom) for net, x in EDGE.items()})
    return cell, ports, (left - 3.5, bottom, boundary, high)


# SAR LOGIC, OUTPUT REGISTER AND RDY
LOGIC = [
    ("pn", ("ready_b_pl", 5.4, 0.13, "ready_b_up", "load", "VDDD"), ("ready_b_nl", 1.35, 0.13, "ready_b", "load", "VSS")),
    ("pn", ("ready_b_ps", 5.4, 0.13, "ready_b", "SMP", "ready_b_up"), ("ready_b_ns", 2.7, 0.13, "ready_b", "SMP", "ready_b_down")),
    ("pn", ("ready_b_pr", 5.4, 0.13, "ready_b", "RDY", "ready_b_up"), ("ready_b_nr", 2.7, 0.13, "ready_b_down", "RDY", "VSS")),
    ("p", "ready_p", 2.7, 0.3, "RDY", "ready_b", "VDDD"),
    ("n", "ready_n", 1.35, 0.13, "RDY", "ready_b", "VSS"),
    ("exit", "RDY", "down"),
    ("pn", ("pass3_p", 2.7, 0.13, "stored3", "load_b", "bottom3_p"), ("pass3_n", 2.7, 0.13, "stored3", "load", "bottom3_p")),
    ("pn", ("out3_p", 5.4, 0.13, "Q3", "stored3", "VDDD"), ("out3_n", 2.7, 0.13, "Q3", "stored3", "VSS")),
    ("exit", "Q3", "down"),
    ("exit", "bottom3_p", "up"),
    ("pn", ("pass2_p", 2.7, 0.13, "stored2", "load_b", "bottom2_p"), ("pass2_n", 2.7, 0.13, "stored2", "load", "bottom2_p")),
    ("pn", ("out2_p", 5.4, 0.13, "Q2", "stored2", "VDDD"), ("out2_n", 2.7, 0.13, "Q2", "stored2", "VSS")),
    ("exit", "Q2", "down"),
    ("exit", "bottom2_p", "up"),
    ("pn", ("pass1_p", 2.7, 0.13, "stored1", "load_b", "bottom1_p"), ("pass1_n", 2.7, 0.13, "stored1", "load", "bottom1_p")),
    ("pn", ("out1_p", 5.4, 0.13, "Q1", "stored1", "VDDD"), ("out1_n", 2.7, 0.13, "Q1", "stored1", "VSS")),
    ("exit", "Q1", "down"),
    ("exit", "bottom1_p", "up"),
    ("pn", ("load_b_p", 2.7, 0.13, "load_b", "load", "VDDD"), ("load_b_n", 1.35, 0.13, "load_b", "load", "VSS")),
    ("pn", ("load_ps", 5.4, 0.13, "load_stack", "SMP", "VDDD"), ("load_ns", 2.7, 0.13, "load", "SMP", "VSS")),
    ("pn", ("load_pd", 5.4, 0.13, "load", "done_b", "load_stack"), ("load_nd", 1.35, 0.13, "load", "done_b", "VSS")),
    ("pn", ("done_pa", 2.7, 0.13, "done_b", "armed0", "VDDD"), ("done_na", 2.7, 0.13, "done_b", "armed0", "done_stack")),
    ("pn", ("done_pd", 2.7, 0.13, "done_b", "decided", "VDDD"), ("done_nd", 2.7, 0.13, "done_stack", "decided", "VSS")),
    ("tie", "shield_a"),
    ("tie", "shield_b"),
    ("tie", "shield_c"),
    ("tie", "shield_d"),
    ("p", "arm0_idle", 5.4, 0.13, "arm0_stack1", "decided", "VDDD"),
    ("p", "arm0_clock", 5.4, 0.13, "arm0_stack2", "clock_latch", "arm0_stack1"),
    ("p", "arm0_p", 5.4, 0.13, "armed0", "bit1_p_b", "arm0_stack2"),
    ("pn", ("arm0_n", 5.4, 0.13, "armed0", "bit1_n_b", "arm0_stack2"), ("arm0_clear", 1.35, 0.13, "armed0", "clear", "VSS")),
    ("p", "arm1_idle", 5.4, 0.13, "arm1_stack1", "decided", "VDDD"),
    ("p", "arm1_clock", 5.4, 0.13, "arm1_stack2", "clock_latch", "arm1_stack1"),
    ("p", "arm1_p", 5.4, 0.13, "armed1", "bit2_p_b", "arm1_stack2"),
    ("pn", ("arm1_n", 5.4, 0.13, "armed1", "bit2_n_b", "arm1_stack2"), ("arm1_clear", 1.35, 0.13, "armed1", "clear", "VSS")),
    ("exit", "bit1_n_b", "up"),
    ("exit", "bit1_p_b", "up"),
    ("pn", ("pass0_p", 0.3, 0.13, "stored0", "load_b", "rise_n"), ("pass0_n", 0.3, 0.13, "stored0", "load", "rise_n")),
    ("pn", ("out0_p", 5.4, 0.13, "Q0", "stored0", "VDDD"), ("out0_n", 2.7, 0.13, "Q0", "stored0", "VSS")),
    ("exit", "Q0", "down"),
    ("pn", ("bit1_p_keep", 1.35, 0.13, "bit1_p_b", "bit1_n_b", "VDDD"), ("bit1_p_lock", 2.7, 0.13, "bit1_p_stack2", "bit1_n_b", "rise_n")),
    ("pn", ("bit1_p_pre", 1.35, 0.13, "bit1_p_b", "convert", "VDDD"), ("bit1_p_rise", 2.7, 0.13, "bit1_p_b", "rise_p", "bit1_p_stack1")),
    ("n", "bit1_p_arm", 2.7, 0.13, "bit1_p_stack1", "armed1", "bit1_p_stack2"),
    ("pn", ("bit1_n_keep", 1.35, 0.13, "bit1_n_b", "bit1_p_b", "VDDD"), ("bit1_n_lock", 2.7, 0.13, "bit1_n_stack2", "bit1_p_b", "rise_p")),
    ("pn", ("bit1_n_pre", 1.35, 0.13, "bit1_n_b", "convert", "VDDD"), ("bit1_n_rise", 2.7, 0.13, "bit1_n_b", "rise_n", "bit1_n_stack1")),
    ("n", "bit1_n_arm", 2.7, 0.13, "bit1_n_stack1", "armed1", "bit1_n_stack2"),
    ("p", "arm2_idle", 5.4, 0.13, "arm2_stack1", "decided", "VDDD"),
    ("p", "arm2_clock", 5.4, 0.13, "arm2_stack2", "clock_latch", "arm2_stack1"),
    ("p", "arm2_p", 5.4, 0.13, "armed2", "bit3_p_b", "arm2_stack2"),
    ("pn", ("arm2_n", 5.4, 0.13, "armed2", "bit3_n_b", "arm2_stack2"), ("arm2_clear", 1.35, 0.13, "armed2", "clear", "VSS")),
    ("exit", "bit2_n_b", "up"),
    ("exit", "bit2_p_b", "up"),
    ("pn", ("bit2_p_keep", 1.35, 0.13, "bit2_p_b", "bit2_n_b", "VDDD"), ("bit2_p_lock", 2.7, 0.13, "bit2_p_stack2", "bit2_n_b", "rise_n")),
    ("pn", ("bit2_p_pre", 1.35, 0.13, "bit2_p_b", "convert", "VDDD"), ("bit2_p_rise", 2.7, 0.13, "bit2_p_b", "rise_p", "bit2_p_stack1")),
    ("n", "bit2_p_arm", 2.7, 0.13, "bit2_p_stack1", "armed2", "bit2_p_stack2"),
    ("pn", ("bit2_n_keep", 1.35, 0.13, "bit2_n_b", "bit2_p_b", "VDDD"), ("bit2_n_lock", 2.7, 0.13, "bit2_n_stack2", "bit2_p_b", "rise_p")),
    ("pn", ("bit2_n_pre", 1.35, 0.13, "bit2_n_b", "convert", "VDDD"), ("bit2_n_rise", 2.7, 0.13, "bit2_n_b", "rise_n", "bit2_n_stack1")),
    ("n", "bit2_n_arm", 2.7, 0.13, "bit2_n_stack1", "armed2", "bit2_n_stack2"),
    ("pn", ("clock_b_pc", 5.4, 0.13, "clock_latch_b", "convert", "VDDD"), ("clock_b_nc", 2.7, 0.13, "clock_latch_b", "convert", "clock_stack_n")),
    ("pn", ("clock_b_pi", 5.4, 0.13, "clock_stack_p", "idle", "VDDD"), ("clock_b_ni", 1.35, 0.13, "clock_stack_n", "idle", "VSS")),
    ("pn", ("clock_b_pa", 5.4, 0.13, "clock_latch_b", "armed0", "clock_stack_p"), ("clock_b_na", 2.7, 0.13, "clock_stack_n", "armed0", "VSS")),
    ("pn", ("clock_p", 9, 0.13, "clock_latch", "clock_latch_b", "VDDD"), ("clock_n", 9, 0.13, "clock_latch", "clock_latch_b", "VSS")),
    ("exit", "rise_p", "up"),
    ("exit", "clock_latch", "up"),
    ("exit", "rise_n", "up"),
    ("pn", ("idle_p1", 5.4, 0.13, "idle_stack", "rise_p", "VDDD"), ("idle_np", 2.7, 0.13, "idle", "rise_p", "rise_n")),
    ("pn", ("idle_p2", 5.4, 0.13, "idle", "rise_n", "idle_stack"), ("idle_nn", 2.7, 0.13, "idle", "rise_n", "rise_p")),
    ("pn", ("decided_p", 4.05, 0.13, "decided", "idle", "VDDD"), ("decided_n", 4.05, 0.13, "decided", "idle", "VSS")),
    ("pn", ("bit3_p_keep", 1.35, 0.13, "bit3_p_b", "bit3_n_b", "VDDD"), ("bit3_p_lock", 2.7, 0.13, "bit3_p_stack", "bit3_n_b", "rise_n")),
    ("pn", ("bit3_p_pre", 1.35, 0.13, "bit3_p_b", "convert", "VDDD"), ("bit3_p_rise", 2.7, 0.13, "bit3_p_b", "rise_p", "bit3_p_stack")),
    ("pn", ("bit3_n_keep", 1.35, 0.13, "bit3_n_b", "bit3_p_b", "VDDD"), ("bit3_n_lock", 2.7, 0.13, "bit3_n_stack", "bit3_p_b", "rise_p")),
    ("pn", ("bit3_n_pre", 1.35, 0.13, "bit3_n_b", "convert", "VDDD"), ("bit3_n_rise", 2.7, 0.13, "bit3_n_b", "rise_n", "bit3_n_stack")),
    ("exit", "bit3_n_b", "up"),
    ("exit", "bit3_p_b", "up"),
    ("pn", ("sample_b_p", 5.4, 0.13, "sample_b", "SMP", "VDDD"), ("sample_b_n", 2.7, 0.13, "sample_b", "SMP", "VSS")),
    ("pn", ("clear_p", 2.7, 0.13, "clear", "sample_b", "VDDD"), ("clear_n", 1.35, 0.13, "clear", "sample_b", "VSS")),
    ("pn", ("convert_p", 2.7, 0.13, "convert", "clear", "VDDD"), ("convert_n", 1.35, 0.13, "convert", "clear", "VSS")),
    ("exit", "SMP", "down"),
    ("exit", "sample_b", "up"),
    ("exit", "clear", "up"),
    ("exit", "convert", "up"),
]
# The armed nets float low until they are set, so each runs between two VSS shields.
LOGIC_TRACKS = [
    "SMP", "ready_b_down", "load", "ready_b", "stored3", "load_b", "ready_b_up", "stored2",
    "RDY", "stored1", "load_stack", "Q3", "bottom3_p", "Q2", "bottom2_p", "Q1",
    "bottom1_p", "done_stack", "stored0", "done_b", "Q0", "rise_p", "arm0_stack1", "rise_n",
    "arm0_stack2", "clear", "shield_a", "armed0", "shield_b", "armed1", "shield_c", "armed2",
    "shield_d", "arm1_stack1", "arm1_stack2", "decided", "bit1_p_stack1", "bit1_p_stack2", "bit1_p_b", "bit1_n_stack1",
    "clock_latch", "bit1_n_stack2", "bit1_n_b", "bit2_p_stack1", "bit2_p_stack2", "bit2_p_b", "bit2_n_stack1", "idle",
    "bit2_n_stack2", "bit2_n_b", "bit3_p_stack", "convert", "bit3_n_stack", "bit3_p_b", "arm2_stack1", "bit3_n_b",
    "arm2_stack2", "clock_stack_n", "sample_b", "clock_latch_b", "clock_stack_p", "idle_stack",
]

# BOTTOM-PLATE DRIVERS
DRIVERS_P = [
    ("exit", "VREFN", "up"),
    ("exit", "bottom1_p", "up"),
    ("exit", "bottom2_p", "up"),
    ("exit", "bottom3_p", "up"),
    ("exit", "VREFP", "down"),
    ("exit", "VREFN", "down"),
    ("p", "drive1_pp", 2.7, 0.13, "bottom1_p", "bit1_n_b", "VREFP"),
    ("n", "drive1_pn", 0.9, 0.13, "bottom1_p", "bit1_n_b", "VREFN"),
    ("exit", "bottom1_p", "down"),
    ("exit", "bit1_n_b", "down"),
    ("p", "drive2_pp", 2.7, 0.13, "bottom2_p", "bit2_n_b", "VREFP"),
    ("n", "drive2_pn", 0.9, 0.13, "bottom2_p", "bit2_n_b", "VREFN"),
    ("exit", "bottom2_p", "down"),
    ("exit", "bit2_n_b", "down"),
    ("p", "drive3_pp", 4, 0.13, "bottom3_p", "bit3_n_b", "VREFP"),
    ("n", "drive3_pn", 1.5, 0.13, "bottom3_p", "bit3_n_b", "VREFN"),
    ("exit", "bottom3_p", "down"),
    ("exit", "bit3_n_b", "down"),
]
DRIVERS_P_TRACKS = ["VREFP", "VREFN", "bit3_n_b", "bit2_n_b", "bit1_n_b", "bottom3_p", "bottom2_p", "bottom1_p"]

DRIVERS_N = [
    ("exit", "VREFP", "down"),
    ("exit", "VREFN", "down"),
    ("exit", "bit3_p_b", "down"),
    ("p", "drive3_np", 4, 0.13, "bottom3_n", "bit3_p_b", "VREFP", "flip"),
    ("n", "drive3_nn", 1.5, 0.13, "bottom3_n", "bit3_p_b", "VREFN", "flip"),
    ("exit", "bit2_p_b", "down"),
    ("p", "drive2_np", 2.7, 0.13, "bottom2_n", "bit2_p_b", "VREFP", "flip"),
    ("n", "drive2_nn", 0.9, 0.13, "bottom2_n", "bit2_p_b", "VREFN", "flip"),
    ("exit", "bit1_p_b", "down"),
    ("p", "drive1_np", 2.7, 0.13, "bottom1_n", "bit1_p_b", "VREFP", "flip"),
    ("n", "drive1_nn", 0.9, 0.13, "bottom1_n", "bit1_p_b", "VREFN", "flip"),
    ("exit", "middle", "down"),
    ("exit", "convert", "down"),
    ("exit", "clear", "down"),
    ("exit", "sample_b", "down"),
    ("n", "drive_half_n", 1, 0.13, "bottom_half", "convert", "middle", "flip"),
    ("p", "drive_half_m", 1, 0.13, "bottom_half", "clear", "middle", "flip"),
    ("p", "drive_half_p", 0.3, 0.13, "bottom_half", "sample_b", "VREFP", "flip"),
    ("exit", "bottom3_n", "up"),
    ("exit", "bottom2_n", "up"),
    ("exit", "bottom1_n", "up"),
    ("exit", "bottom_half", "up"),
]
DRIVERS_N_TRACKS = ["VREFP", "VREFN", "middle", "sample_b", "clear", "convert", "bit1_p_b", "bit2_p_b", "bit3_p_b",
                    "bottom_half", "bottom1_n", "bottom2_n", "bottom3_n"]

# LATCH
# The input pair is split into halves placed A B B A about the axis, with a dummy at each end.
# Each pair of differential nets runs on adjacent tracks between VSS shields, so both sides
# see the same neighbours and the clock couples to neither input.
LATCH = [
    ("exit", "top_p", "up"),
    ("p", "reset_out_p", 4, 0.13, "out_p", "clock_latch", "VDDA"),
    ("p", "cross_pp", 4, 0.3, "out_p", "out_n", "VDDA"),
    ("p", "reset_p", 1, 0.13, "fall_p", "clock_latch", "VDDA"),
    ("n", "cross_np", 3.3, 0.3, "out_p", "out_n", "fall_p"),
    ("tie", "VSS"),
    ("n", "input_dummy_p", 6, 0.5, "source", "VSS", "source"),
    ("n", "input_p", 6, 0.5, "fall_p", "top_p", "source"),
    ("n", "input_n", 6, 0.5, "fall_n", "top_n", "source", "flip"),
    ("exit", "clock_latch", "down"),
    ("exit", "out_p", "down"),
    ("tie", "guard"),
    ("n", "tail", 4, 1, "source", "clock_latch", "VSS"),
    ("tie", "cover"),
    ("exit", "out_n", "down"),
    ("exit", "clock_latch", "down"),
    ("n", "input_n", 6, 0.5, "fall_n", "top_n", "source"),
    ("n", "input_p", 6, 0.5, "fall_p", "top_p", "source", "flip"),
    ("n", "input_dummy_n", 6, 0.5, "source", "VSS", "source", "flip"),
    ("tie", "shield"),
    ("n", "cross_nn", 3.3, 0.3, "out_n", "out_p", "fall_n", "flip"),
    ("p", "reset_n", 1, 0.13, "fall_n", "clock_latch", "VDDA", "flip"),
    ("p", "cross_pn", 4, 0.3, "out_n", "out_p", "VDDA", "flip"),
    ("p", "reset_out_n", 4, 0.13, "out_n", "clock_latch", "VDDA", "flip"),
    ("exit", "top_n", "up"),
]
LATCH_TRACKS = ["source", "clock_latch", "VSS", "top_p", "top_n", "shield", "fall_p", "fall_n", "guard", "out_p", "out_n",
                "cover"]


def latch_outputs(inner):
    return [
        ("exit", "rise_p", "down"),
        ("pn", ("rise_pp", 5.4, 0.13, "rise_p", "out_p", "VDDD"), ("rise_pn", 2.7, 0.13, "rise_p", "out_p", "VSS")),
        ("exit", "out_p", "up"),
        ("gap", inner),
        ("exit", "out_n", "up"),
        ("pn", ("rise_np", 5.4, 0.13, "rise_n", "out_n", "VDDD", "flip"), ("rise_nn", 2.7, 0.13, "rise_n", "out_n", "VSS", "flip")),
        ("exit", "rise_n", "down"),
    ]


LATCH_OUTPUT_TRACKS = ["rise_p", "out_p", "out_n", "rise_n"]

# SAMPLING SWITCHES
SWITCHES = [
    ("exit", "VQP", "up"),
    ("exit", "top_p", "down"),
    ("p", "sample_p", 2, 0.13, "top_p", "sample_b", "VQP"),
    ("exit", "sample_b", "down"),
    ("p", "sample_n", 2, 0.13, "top_n", "sample_b", "VQN", "flip"),
    ("exit", "top_n", "down"),
    ("exit", "VQN", "up"),
]
SWITCHES_TRACKS = ["top_p", "top_n", "sample_b", "VQP", "VQN"]


# TOP LEVEL
array, array_ports, array_box = build_array()
logic = Block("quantizer_logic", "VDDD", LOGIC, LOGIC_TRACKS, shields=("shield_a", "shield_b", "shield_c", "shield_d"))
drivers_p = Block("quantizer_drivers_p", "VDDA", DRIVERS_P, DRIVERS_P_TRACKS)
drivers_n = Block("quantizer_drivers_n", "VDDA", DRIVERS_N, DRIVERS_N_TRACKS)
latch = Block("quantizer_latch", "VDDA", LATCH, LATCH_TRACKS, pack=False, shields=("VSS", "shield", "guard", "cover"))
inner = latch.exit("out_n", "down") - latch.exit("out_p", "down") - 1.2
outputs = Block("quantizer_latch_outputs", "VDDD", latch_outputs(inner), LATCH_OUTPUT_TRACKS, split=True)
switches = Block("quantizer_switches", "VDDA", SWITCHES, SWITCHES_TRACKS)
verticals = []


def vertical(name, net, x, y0, y1, width=0.3):
    box(top, name, x - width / 2, y0, x + width / 2, y1)
    if name == "M4":
        verticals.append((net, x, min(y0, y1), max(y0, y1)))


def horizontal(name, x0, x1, y, width=0.3):
    box(top, name, x0, y - width / 2, x1, y + width / 2)


def block_verticals(block, x, y):
    for (net, direction), spots in block.exits.items():
        for spot in spots:
            track = y + block.tracks[net]
            verticals.append((net, x + spot, track, y + (block.top if direction == "up" else block.bottom)))


# PLACEMENT
# The logic sits at the bottom, the bottom-plate drivers under the outer corners of the arrays
# with their exits in line with the arrays' bottom-plate wires, and the latch and the sampling
# switches on the axis between the arrays.
P_X = 16.0
AXIS = P_X + array_ports["top"][0] + 22.0
N_X = 2 * AXIS - P_X
CHANNEL = ["bit1_n_b", "bit2_n_b", "bit3_n_b", "bottom1_p", "bottom2_p", "bottom3_p", "sample_b", "clear", "convert",
           "VREFP", "rise_p", "VREFN", "rise_n", "middle", "clock_latch",
           "bit3_p_b", "bit2_p_b", "bit1_p_b"]
CHANNEL_PITCH = 1.0       # leaves the long switching nets an empty gap to their neighbours

logic_x, logic_y = grid(AXIS - logic.width / 2), -logic.bottom
channel_base = logic_y + logic.top + 0.8
channel = {net: channel_base + index * CHANNEL_PITCH for index, net in enumerate(CHANNEL)}
driver_base = channel_base + len(CHANNEL) * CHANNEL_PITCH + 0.6
drivers_p_x = P_X + EDGE["half"] - drivers_p.exit("VREFN", "up")
drivers_p_y = driver_base - drivers_p.bottom
drivers_n_x = N_X - EDGE["bit3"] - drivers_n.exit("bottom3_n", "up")
drivers_n_y = driver_base - drivers_n.bottom
latch_height = latch.top - latch.bottom + 1.0 + outputs.top - outputs.bottom
array_y = grid(max(drivers_p_y + drivers_p.top + 9.8, drivers_n_y + drivers_n.top + 9.8, driver_base + 23.0,
                   driver_base + 5.5 + latch_height - array_ports["top"][1] + 2.0))
plate_y = array_y + array_ports["top"][1]
# The tail sits on the axis, where the wire to the sampling switches passes over it.
latch_x = grid(AXIS - (latch.exit("out_p", "down") + latch.exit("out_n", "down")) / 2)
latch_y = plate_y - 2.0 - latch.top
outputs_x = latch_x + latch.exit("out_p", "down") - outputs.exit("out_p", "up")
outputs_y = latch_y + latch.bottom - 1.0 - outputs.top
switches_x, switches_y = grid(AXIS - switches.width / 2), plate_y + 2.0 - switches.bottom
placed = [(drivers_p, drivers_p_x, drivers_p_y), (drivers_n, drivers_n_x, drivers_n_y),
          (latch, latch_x, latch_y), (outputs, outputs_x, outputs_y), (switches, switches_x, switches_y)]
for block, x, y in placed:
    place(top, block.cell, x, y)
    block_verticals(block, x, y)
place(top, array, P_X, array_y)
place(top, array, N_X, array_y, mirror_x=True)
strap_low = array_y + array_box[3] + 1.7
top_edge = strap_low + 2.5

# BOTTOM PLATES TO THEIR DRIVERS
for net, block_net in (("half", "VREFN"), ("bit1", "bottom1_p"), ("bit2", "bottom2_p"), ("bit3", "bottom3_p")):
    x, y = P_X + EDGE[net], drivers_p_y + drivers_p.top - 0.2
    assert abs(x - drivers_p_x - drivers_p.exit(block_net, "up")) < 0.001
    via(top, "V3", x, y)
    vertical("M3", block_net, x, y - 0.145, array_y + array_ports[net][1], 0.2)
for net, block_net in (("half", "bottom_half"), ("bit1", "bottom1_n"), ("bit2", "bottom2_n"), ("bit3", "bottom3_n")):
    x, y = N_X - EDGE[net], drivers_n_y + drivers_n.top - 0.2
    assert abs(x - drivers_n_x - drivers_n.exit(block_net, "up")) < 0.001
    via(top, "V3", x, y)
    vertical("M3", block_net, x, y - 0.145, array_y + array_ports[net][1], 0.2)

# DIVIDER AND ITS CAPACITOR
capacitor_x, capacitor_y = drivers_n_x - 14.0, driver_base + 0.6
place(top, pcell("cmim", {"w": "12u", "l": "12u"}), capacitor_x, capacitor_y)
middle_x, middle_y = capacitor_x - 1.75, capacitor_y + 6.05
box(top, "TM1", capacitor_x - 2.5, middle_y - 0.85, capacitor_x + 0.5, middle_y + 0.85)
square(top, "TV1", middle_x, middle_y, 0.21)
square(top, "M5", middle_x, middle_y, 0.31)
via(top, "V4", middle_x, middle_y)
box(top, "M5", capacitor_x + 5.5, capacitor_y + 12.0, capacitor_x + 6.5, array_y - RING + 0.575)
resistor = pcell("rhigh", {"w": "0.5u", "l": "74u", "b": 0})
resistor_right = capacitor_x - 3.0
ends = {}
for index, (high, low) in enumerate((("middle", "VREFP"), ("middle", "VREFN"))):
    right, y = resistor_right - 1.5 * index, capacitor_y + 2.6 - 1.6 * index
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(1, False, pya.DVector(right - 0.28, y - 0.25))))
    for x, net in ((right, high), (right - 74.56, low)):
        stack(top, x, y, "M1", "M4")
        ends.setdefault(net, []).append((x, y))

# CHANNEL BETWEEN THE LOGIC AND THE BLOCKS ABOVE
# The logic is nudged sideways until none of its exits lies under the exit of another net
# whose track is lower, where the two Metal4 stubs would overlap, or just beside a stub of its
# own net, where the two would leave a notch.
stubs = {net: [] for net in CHANNEL}
for block, x, y in placed:
    for (net, direction), spots in block.exits.items():
        if net in stubs and direction == "down":
            stubs[net] += [(x + spot, y + block.bottom) for spot in spots]
for net, points in ends.items():
    stubs[net] += points
stubs["middle"].append((middle_x, middle_y))
exits = [(net, spot) for (net, direction), spots in logic.exits.items() if direction == "up" for spot in spots]


def clear_of(shift):
    return not any((other != net and channel[other] < channel[net] and abs(logic_x + shift + spot - x) < 0.6)
                   or (other == net and 0.001 < abs(logic_x + shift + spot - x) < 0.7)
                   for net, spot in exits for other, points in stubs.items() for x, _ in points)


shift = next(step * sign * 0.15 for step in range(200) for sign in (1, -1) if clear_of(step * sign * 0.15))
logic_x = grid(logic_x + shift)
place(top, logic.cell, logic_x, logic_y)
block_verticals(logic, logic_x, logic_y)
for net, spot in exits:
    stubs[net].append((logic_x + spot, logic_y + logic.top))
for net, points in stubs.items():
    y = channel[net]
    for x, edge in points:
        vertical("M4", net, x, edge, y)
        via(top, "V4", x, y)
    horizontal("M5", min(x for x, _ in points) - 0.2, max(x for x, _ in points) + 0.2, y)

# LATCH OUTPUTS
for net in ("out_p", "out_n"):
    x = latch_x + latch.exit(net, "down")
    vertical("M4", net, x, outputs_y + outputs.top, latch_y + latch.bottom)

# TOP PLATES
for sign, array_x, net in ((1, P_X, "top_p"), (-1, N_X, "top_n")):
    start = array_x + sign * array_ports["top"][0]
    ends_x = [latch_x + latch.exit(net, "up"), switches_x + switches.exit(net, "down")]
    far = max(ends_x) if sign > 0 else min(ends_x)
    horizontal("M4", min(start, far + sign * 0.15), max(start, far + sign * 0.15), plate_y)
    vertical("M4", net, ends_x[0], latch_y + latch.top, plate_y)
    vertical("M4", net, ends_x[1], switches_y + switches.bottom, plate_y)
    verticals.append((net, far, plate_y - 0.15, plate_y + 0.15))
    box(top, "M5", array_x + sign * (array_ports["top"][0] - 2.1), plate_y - 0.4, far - sign * 0.6, plate_y + 0.4)

# SUPPLIES
# VSS is on Metal5 and VDDA on TopMetal1, so the two networks cross freely. The spines stand
# outside the logic, clear of the Metal5 tracks of the channel.
left_spine = min(logic_x, drivers_p_x, P_X + EDGE["half"]) - 3.0
right_spine = max(logic_x + logic.width, drivers_n_x + drivers_n.width, N_X - EDGE["half"]) + 2.0
spines = {"VSS": (left_spine, right_spine), "VDDA": (left_spine - 3.0, right_spine + 2.5)}
for x in spines["VSS"]:
    box(top, "M5", x, 0, x + 1.0, array_y - 6.0)
for x in spines["VDDA"]:
    box(top, "TM1", x, 0, x + 1.7, strap_low + 1.7)
box(top, "TM1", spines["VDDA"][0], strap_low, spines["VDDA"][1] + 1.7, strap_low + 1.7)
horizontal("M5", left_spine, P_X - RING - 1.25, array_y - RING - 1.6, 0.6)
horizontal("M5", N_X + RING + 1.25, right_spine + 1.0, array_y - RING - 1.6, 0.6)


def tie_vss(x, y, spine_x):
    via(top, "V4", x, y)
    horizontal("M5", min(x, spine_x), max(x, spine_x + 1.0), y, 0.6)


def tie_vdda(x, y, x0, x1, y1=None):
    via(top, "V4", x, y)
    square(top, "M5", x, y, 0.31)
    square(top, "TV1", x, y, 0.21)
    box(top, "TM1", x0, y - 0.85, x1, y1 if y1 is not None else y + 0.85)


tie_vss(logic_x + 0.6, logic_y + logic.rails["VSS"], left_spine)
tie_vss(logic_x + logic.width - 0.6, logic_y + logic.rails["VSS"], right_spine)
tie_vss(drivers_p_x + 0.6, drivers_p_y + drivers_p.rails["VSS"], left_spine)
tie_vss(drivers_n_x + drivers_n.width - 0.6, drivers_n_y + drivers_n.rails["VSS"], right_spine)
tie_vdda(drivers_p_x + 0.6, drivers_p_y + drivers_p.rails["VDDA"], spines["VDDA"][0], drivers_p_x + 1.45)
right = drivers_n_x + drivers_n.width - 0.6
tie_vdda(right, drivers_n_y + drivers_n.rails["VDDA"], right - 0.85, spines["VDDA"][1] + 1.7)

x, y = latch_x + 0.6, latch_y + latch.rails["VSS"]
corner_x = P_X + (COLUMNS - 1) * PITCH + RING + UNIT + 1.6
via(top, "V4", x, y)
horizontal("M5", corner_x - 0.3, x + 0.3, y, 0.6)
x, y = outputs_x + 0.6, outputs_y + outputs.rails["VSS"]
via(top, "V4", x, y)
horizontal("M5", corner_x - 0.3, x + 0.3, y, 0.6)
box(top, "M5", corner_x - 0.3, y - 0.3, corner_x + 0.3, array_y - RING - 1.6)
# The latch's VDDA comes down a TopMetal1 strip held 1.7 um clear of the P array's ring.
x, y = latch_x + 0.6, latch_y + latch.rails["VDDA"]
strip_x = P_X + (COLUMNS - 1) * PITCH + RING + 3.4
via_x = max(x, strip_x + 0.85)
via(top, "V4", x, y)
horizontal("M5", x - 0.31, via_x + 0.31, y, 0.62)
square(top, "TV1", via_x, y, 0.21)
box(top, "TM1", via_x - 0.85, y - 0.85, via_x + 0.85, strap_low + 0.5)
x, y = switches_x + 0.6, switches_y + switches.rails["VSS"]
via(top, "V4", x, y)
horizontal("M5", P_X + (COLUMNS - 1) * PITCH + RING + 0.3, x + 0.3, y, 0.6)
tie_vdda(switches_x + 0.6, switches_y + switches.rails["VDDA"], switches_x - 0.25, switches_x + 1.45, strap_low + 0.5)

x, y = outputs_x + outputs.width - 0.6, logic_y + logic.rails["VDDD"]
stack(top, x, y, "M1", "M4")
vertical("M4", "VDDD", x, y, outputs_y + outputs.rails["VDDD"])
x, y = logic_x + logic.width - 0.6, logic_y + logic.rails["VDDD"]
horizontal("M4", x, x + 1.35, y)
vertical("M4", "VDDD", x + 1.2, 0, y)

# PINS
for net in ("SMP", "Q3", "Q2", "Q1", "Q0", "RDY"):
    label("M4", net, logic_x + logic.exit(net, "down"), 0.2)
for net in ("VQP", "VQN"):
    x = switches_x + switches.exit(net, "up")
    vertical("M4", net, x, switches_y + switches.top, top_edge)
    label("M4", net, x, top_edge - 0.2)
label("M1", "VSS", logic_x + 2.0, logic_y + logic.rails["VSS"])
label("M4", "VDDD", logic_x + logic.width + 0.6, 0.2)
label("TM1", "VDDA", spines["VDDA"][0] + 0.85, 0.5)
for net in ("VREFP", "VREFN"):
    label("M5", net, min(x for x, _ in stubs[net]), channel[net])

# WIRING CHECK
# Metal4 carries every vertical between blocks, so two nets on one column would short.
for index, (net, x, low, high) in enumerate(verticals):
    for other, other_x, other_low, other_high in verticals[index + 1:]:
        if net != other and abs(x - other_x) < 0.6 and low < other_high + 0.3 and other_low < high + 0.3:
            raise RuntimeError(f"Metal4 of {net} and {other} meet near x = {x:.2f}")

os.makedirs("build/gds", exist_ok=True)
layout.write("build/gds/quantizer.gds")
