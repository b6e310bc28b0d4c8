# Gyrerail core layout

import os

import klayout.db as db

OUTPUT = "build/layout/core.gds"

# DAC array: each unit is a 16/8 nfet with its own 20 kOhm degeneration resistor. A group gives
# the unit's drain, gate and source, and the strings are the rows, top to bottom and west to east,
# with dummies (d) at both ends and in the outer rows' middle. Every group has its centroid on the middle
# unit of the middle row.
UNIT = ("n", 16, 8)
DEGENERATION = (1.41, 84.6)
GROUPS = {
    "R": ("ibias", "ibias", "sref"),
    "A": ("cs_a", "filt", "sdeg_a"),
    "B": ("cs_b", "filt", "sdeg_b"),
    "P": ("repdrain", "ibias", "srep"),
    "d": ("vss", "vss", "vss"),
}
ARRAY = ["dABPAPAPdPBPBPABd", "ddPBPABRdRABPAPdd", "dBAPBPAPdPBPAPBAd"]
COLUMN = 10.0
RESISTOR_OFFSETS = (2.2, 4.6, 7.0)

# Gate filter: series strips (w, l, count) from ibias to filt, and MOS capacitor units (w, l,
# count, units a row) from filt to vss
FILTER_RESISTOR = (0.35, 125, 16)
FILTER_CAPACITOR = (20, 20, 24, 8)

# Switch-rail decoupling (w, l, fingers, fingers west of the switches), delay line passives
DECAP = (90, 20, 5, 2)
DELAY_RESISTOR = (1.41, 14)
DELAY_CAPACITOR = (6, 6)

# Floorplan: the vss spine, the devices' west edge, and the met2 track pitch of every channel
SPINE = 0.6
WEST = 8.5
PITCH = 0.5

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
INNER = "xdac/{}"

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_layer = {name: layout.layer(*number) for name, number in LABELS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer[name]).insert(box)


def square(cell, name, x, y, size):
    rect(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(name, text, x, y):
    top.shapes(label_layer[name]).insert(db.DText(text, db.DTrans(snap(x), snap(y))))


def steps(start, stop, pitch):
    """Centres at pitch from start to stop, as many as fit, centred in the span."""
    count = max(1, int((stop - start) / pitch + 1e-6) + 1)
    offset = (stop - start - (count - 1) * pitch) / 2
    return [start + offset + index * pitch for index in range(count)]


# Vias with pads flush with 0.26 um met1 stubs, 0.28 um met2 tracks and 0.37 um met3 risers,
# so that neighbouring vias on one track leave no notch

def via1(cell, x, y):
    square(cell, "via1", x, y, 0.15)
    rect(cell, "met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, "met2", x - 0.16, y - 0.14, x + 0.16, y + 0.14)


def via2(cell, x, y):
    square(cell, "via2", x, y, 0.2)
    rect(cell, "met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    square(cell, "met3", x, y, 0.37)


def via3(cell, x, y):
    square(cell, "via3", x, y, 0.2)
    square(cell, "met3", x, y, 0.5)
    square(cell, "met4", x, y, 0.5)


# Devices, each a cell with its diffusion's lower left corner at the origin

device_cells = {}


def contact_column(cell, x, height):
    """Licons, li, mcons and met1 up one source or drain column."""
    centres = steps(0.145, height - 0.145, 0.36)
    for y in centres:
        square(cell, "licon", x, y, 0.17)
        square(cell, "mcon", x, y, 0.17)
    rect(cell, "li", x - 0.085, centres[0] - 0.165, x + 0.085, centres[-1] + 0.165)
    rect(cell, "met1", x - 0.13, centres[0] - 0.145, x + 0.13, centres[-1] + 0.145)


def mos(kind, w, l, nf=1):
    """A MOS of nf fingers whose gates meet in a poly bar above, contacted right of the last column.

    Source and drain columns alternate from the left, source first. Implants and wells are the row's.
    """
    name = f"{kind}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p")
    if name in device_cells:
        return device_cells[name]
    cell = layout.create_cell(name)
    finger = w / nf
    pitch = l + 0.29
    width = nf * pitch + 0.29
    rect(cell, "diff", 0, 0, width, finger)
    columns = [0.145 + index * pitch for index in range(nf + 1)]
    for x in columns:
        contact_column(cell, x, finger)

    # Join the gates and contact them
    pad = columns[-1] + 0.45
    for index in range(nf):
        x = 0.29 + index * pitch
        rect(cell, "poly", x, -0.13, x + l, finger + 0.42)
    rect(cell, "poly", 0.29, finger + 0.15, pad + 0.165, finger + 0.42)
    square(cell, "licon", pad, finger + 0.285, 0.17)
    rect(cell, "npc", pad - 0.185, finger + 0.1, pad + 0.185, finger + 0.47)
    rect(cell, "li", pad - 0.165, finger + 0.16, pad + 0.165, finger + 0.41)
    square(cell, "mcon", pad, finger + 0.285, 0.17)
    rect(cell, "met1", pad - 0.145, finger + 0.14, pad + 0.145, finger + 0.43)
    if kind.endswith("lvt"):
        rect(cell, "lvtn", -0.18, -0.18, width + 0.18, finger + 0.18)

    device = {"cell": cell, "width": pad + 0.185, "height": finger, "columns": columns, "gate": pad}
    device_cells[name] = device
    return device


def resistor(w, l):
    """A straight res_high_po along y, its body from 0 to l, with a head at either end.

    The psdm and rpm implants are drawn over a whole group of strips by resistor_implants.
    """
    name = f"rhigh_w{w:g}_l{l:g}".replace(".", "p")
    if name in device_cells:
        return device_cells[name]
    cell = layout.create_cell(name)
    half = w / 2
    rect(cell, "poly", -half, -2.08, half, l + 2.08)
    rect(cell, "polyres", -half, 0, half, l)
    rect(cell, "npc", -half - 0.095, -2.175, half + 0.095, l + 2.175)
    slots = (0,) if w < 0.7 else (-half + 0.35, half - 0.35)
    for y1, y2 in ((-2.0, 0), (l, l + 2.0)):
        for x in slots:
            rect(cell, "licon", x - 0.095, y1, x + 0.095, y2)
        rect(cell, "li", -half, y1 - 0.08, half, y2 + 0.08)
        for x in steps(-half + 0.17, half - 0.17, 0.36):
            for y in steps(y1 + 0.1, y2 - 0.1, 0.36):
                square(cell, "mcon", x, y, 0.17)
        rect(cell, "met1", -half + 0.05, y1 - 0.055, half - 0.05, y2 + 0.05)
    device = {"cell": cell, "width": w}
    device_cells[name] = device
    return device


def resistor_implants(x1, y1, x2, y2):
    """psdm and rpm over a group of strips whose poly spans the box, as the kit draws an array."""
    rect(top, "psdm", x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    rect(top, "rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def mim(w, l):
    """A cap_mim_m3_1 whose met3 bottom plate reaches 1.4 um right of the top plate for its vias."""
    name = f"mim_w{w:g}_l{l:g}".replace(".", "p")
    if name in device_cells:
        return device_cells[name]
    cell = layout.create_cell(name)
    rect(cell, "capm", 0, 0, w, l)
    rect(cell, "met3", -0.2, -0.2, w + 1.4, l + 0.2)
    rect(cell, "met4", 0.195, 0.195, w - 0.195, l - 0.195)
    for x in steps(0.44, w - 0.44, 0.4):
        for y in steps(0.44, l - 0.44, 0.4):
            square(cell, "via3", x, y, 0.2)
    device = {"cell": cell, "width": w + 1.4, "bottom_plate": (w + 0.75, l / 2)}
    device_cells[name] = device
    return device


def place(device, x, y, mirror=False, flip=False, along_x=False):
    """Place a device at (x, y); mirror turns it upside down, flip turns it left for right.

    along_x turns a resistor a quarter clockwise, so that its body runs east from (x, y).
    """
    if along_x:
        transform = db.DCplxTrans(1, 270, False, db.DVector(snap(x), snap(y)))
    elif flip:
        transform = db.DCplxTrans(1, 180, not mirror, db.DVector(snap(x + device["width"]), snap(y)))
    else:
        transform = db.DCplxTrans(1, 0, mirror, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(device["cell"].cell_index(), transform))


# Rows of devices on a tap rail

def fet(kind, w, l, drain, gate, source, nf=1, flip=False):
    return {"device": mos(kind, w, l, nf), "nets": (drain, gate, source), "flip": flip}


def arrange(entries, x, gap=0.3):
    """Give each device of a row its x from the west; a number in the list is extra space."""
    for entry in entries:
        if isinstance(entry, (int, float)):
            x += entry
            continue
        entry["x"] = x
        x += entry["device"]["width"] + gap
    return [entry for entry in entries if isinstance(entry, dict)]


def end_of(entries):
    return entries[-1]["x"] + entries[-1]["device"]["width"]


def pin_x(entry):
    """The x of a placed device's columns and gate contact, flipped devices read from the east."""
    device, x = entry["device"], entry["x"]
    turn = (lambda u: x + device["width"] - u) if entry["flip"] else (lambda u: x + u)
    return [turn(u) for u in device["columns"]], turn(device["gate"])


def column_nets(entry):
    drain, _, source = entry["nets"]
    return [source if index % 2 == 0 else drain for index in range(len(entry["device"]["columns"]))]


def row_pins(entries, rail):
    """The pins (x, net) that a row hands to its channel: every column off the rail, every gate."""
    pins = []
    for entry in entries:
        columns, gate_x = pin_x(entry)
        pins += [(x, net) for x, net in zip(columns, column_nets(entry)) if net != rail]
        pins.append((gate_x, entry["nets"][1]))
    return pins


def tap_strip(start, end, y, implant):
    rect(top, "tap", start, y - 0.19, end, y + 0.19)
    rect(top, "li", start, y - 0.19, end, y + 0.19)
    rect(top, implant, start - 0.125, y - 0.315, end + 0.125, y + 0.315)
    for x in steps(start + 0.2, end - 0.2, 0.4):
        square(top, "licon", x, y, 0.17)


def draw_row(entries, y, rail, mirror=False, far_tap=False):
    """Draw a row with its diffusion's bottom at y, or its top when mirrored, over its tap rail.

    Columns on the rail net drop to it. Returns the other pins as (x, y, net), and the height.
    """
    sign = -1 if mirror else 1
    pins = []
    height = max(entry["device"]["height"] for entry in entries)
    for entry in entries:
        finger = entry["device"]["height"]
        place(entry["device"], entry["x"], y, mirror, entry["flip"])
        columns, gate_x = pin_x(entry)
        for x, net in zip(columns, column_nets(entry)):
            if net == rail:
                rect(top, "met1", x - 0.13, y - sign * 0.5, x + 0.13, y + sign * finger / 2)
            else:
                pins.append((x, y + sign * finger / 2, net))
        pins.append((gate_x, y + sign * (finger + 0.285), entry["nets"][1]))

    # Implant, tap strip, rail and well
    start, end = entries[0]["x"], end_of(entries)
    pmos = entries[0]["device"]["cell"].name.startswith("p")
    rect(top, "psdm" if pmos else "nsdm", start - 0.125, y - sign * 0.125, end + 0.125, y + sign * (height + 0.125))
    tap_strip(start, end, y - sign * 0.6, "nsdm" if pmos else "psdm")
    for x in steps(start + 0.2, end - 0.2, 0.4):
        square(top, "mcon", x, y - sign * 0.6, 0.17)
    rect(top, "met1", start, y - sign * 0.3, end, y - sign * 0.9)
    if pmos:
        rect(top, "nwell", start - 0.3, y - sign * 1.1, end + 0.3, y + sign * (height + 0.3))

    # Tall nMOS get a second tap beyond their gate contacts, strapped to the rail at both ends,
    # because Magic's latch-up rule wants every diffusion within 15 um of a tap.
    if far_tap:
        far = y + sign * (height + 1.0)
        tap_strip(start, end, far, "psdm")
        for x in (start - 0.5, end + 0.5):
            rect(top, "li", min(x, start) - 0.1, far - 0.19, max(x, end) + 0.1, far + 0.19)
            square(top, "mcon", x, far, 0.17)
            rect(top, "met1", x - 0.13, far + sign * 0.145, x + 0.13, y - sign * 0.6)
    return pins, height


# Channels of met2 tracks, met1 stubs down to the pins, and met3 risers between channels

channels = {}
risers = []
edges = {}


def channel(name, y, pins, first=()):
    """One track a net above y, shared along x by nets that do not overlap; returns the top.

    Risers that name the channel stretch their net's track to their x. Nets in first take the
    lowest tracks, nearest their pins, in that order.
    """
    nets = {}
    for x, net in pins + [(item["x"], item["net"]) for item in risers if name in item["channels"]]:
        nets.setdefault(net, []).append(x)
    tracks = []
    track_of = {}
    rank = {net: index for index, net in enumerate(first)}
    for net in sorted(nets, key=lambda net: (rank.get(net, len(first)), min(nets[net]))):
        left, right = min(nets[net]) - 0.2, max(nets[net]) + 0.2
        for index, ends in enumerate(tracks):
            if all(left > other_right + 0.35 or right < other_left - 0.35 for other_left, other_right in ends):
                ends.append((left, right))
                break
        else:
            index = len(tracks)
            tracks.append([(left, right)])
        track_of[net] = y + 0.3 + index * PITCH
        rect(top, "met2", left, track_of[net] - 0.14, right, track_of[net] + 0.14)
    channels[name] = track_of
    return y + 0.3 + len(tracks) * PITCH


def connect(name, pins):
    for x, y, net in pins:
        track = channels[name][net]
        rect(top, "met1", x - 0.13, y, x + 0.13, track)
        via1(top, x, track)


def riser(net, x, names, end=None):
    """A met3 riser at x on the net's tracks in the named channels, reaching an edge if end names one."""
    risers.append({"net": net, "x": x, "channels": names, "end": end})


def draw_risers():
    for item in risers:
        ys = [channels[name][item["net"]] for name in item["channels"]]
        for y in ys:
            via2(top, item["x"], y)
        if item["end"]:
            ys.append(edges[item["end"]])
        rect(top, "met3", item["x"] - 0.185, min(ys), item["x"] + 0.185, max(ys))
        if item["end"] == "bus":
            via3(top, item["x"], edges["bus"])
        if item["end"] == "vdd":
            via2(top, item["x"], edges["vdd"])
            via1(top, item["x"], edges["vdd"])


def link(x, y1, y2):
    via2(top, x, y1)
    via2(top, x, y2)
    rect(top, "met3", x - 0.185, min(y1, y2), x + 0.185, max(y1, y2))


def latch_channel(level, y, pins, order, crossed=()):
    """Mirror-symmetric tracks of the latch, one a west-half net, bottom up; returns the top.

    A net that is its own mirror runs across the axis, dum and dec run out to the block's edges,
    and a crossed pair swaps tracks on the axis through an X of met3 and met1. The tracks go into
    the channels LEVEL.west and LEVEL.east.
    """
    west, east = {}, {}
    extra = [(item["x"], item["net"]) for item in risers if level + ".west" in item["channels"]]
    for index, net in enumerate(order):
        track = y + 0.3 + index * PITCH
        xs = [x for x, name in pins + extra if name == net] + ([clks_x] if net == "clks" else [])
        left, right = min(xs) - 0.2, max(xs) + 0.2
        if net == "dum":
            left = 2 * axis - dec_jog - 0.2
        if net in crossed:
            right = axis - 0.4
        if MIRROR.get(net, net) == net:
            right = axis
        rect(top, "met2", left, track - 0.14, right, track + 0.14)
        rect(top, "met2", 2 * axis - right, track - 0.14, 2 * axis - left, track + 0.14)
        west[net] = track
        east[MIRROR.get(net, net)] = track
    channels[level + ".west"] = west
    channels[level + ".east"] = east
    if crossed:
        low, high = (west[net] for net in crossed)
        via2(top, axis - 0.6, low)
        rect(top, "met3", axis - 0.785, low, axis - 0.415, high + 0.185)
        rect(top, "met3", axis - 0.785, high - 0.185, axis + 0.785, high + 0.185)
        via2(top, axis + 0.6, high)
        via1(top, axis - 0.6, high)
        rect(top, "met1", axis - 0.73, low - 0.13, axis - 0.47, high)
        rect(top, "met1", axis - 0.73, low - 0.13, axis + 0.73, low + 0.13)
        via1(top, axis + 0.6, low)
    return y + 0.3 + len(order) * PITCH


# Riser slots on a 0.8 um grid, each blocking the span of channels it crosses

CAPACITOR_ROWS = FILTER_CAPACITOR[2] // FILTER_CAPACITOR[3]
FILTER_CHANNELS = [f"F{index}" for index in range(CAPACITOR_ROWS)]
LEVELS = FILTER_CHANNELS + ["FB", "field", "A2", "A1", "A0", "band", "S", "N", "vdd", "P", "north", "bus"]
slots = []


def span(names):
    levels = [LEVELS.index(name.split(".")[0]) for name in names]
    return min(levels), max(levels)


def block(x, names):
    slots.append((x, *span(names)))


def free(x, names):
    low, high = span(names)
    return all(abs(x - other) > 0.75 or high < other_low or low > other_high for other, other_low, other_high in slots)


def slot(x, names, mirror=None):
    """The free x nearest to x for met3 across the named levels, and with a mirror axis its twin's."""
    x = round(x / 0.8) * 0.8
    for step in range(200):
        for candidate in (x + step * 0.8, x - step * 0.8):
            twin = None if mirror is None else 2 * mirror - candidate
            if free(candidate, names) and (twin is None or (abs(twin - candidate) > 0.75 and free(twin, names))):
                for taken in (candidate, twin):
                    if taken is not None:
                        block(taken, names)
                return candidate
    raise RuntimeError(f"no riser slot near {x}")


def join(net, names, x, end=None):
    riser(net, slot(x, names + ([end] if end else [])), names, end)


def middle(net, *pin_lists):
    xs = [x for pins in pin_lists for x, name in pins if name == net]
    return sum(xs) / len(xs)


# Latch and decision inverters: the west half, west to east up to the axis. The east half is its
# mirror image with these nets swapped.
MIRROR = {"sap": "san", "san": "sap", "latch.din": "latch.dip", "inp": "inn", "dum": "dec"}
latch_west_n = [
    fet("nlvt", 0.42, 0.15, "dum", "sap", "vss", flip=True),
    fet("nlvt", 1, 0.15, "san", "sap", "latch.din", flip=True),
    fet("n", 2, 0.15, "latch.din", "inp", "latch.tail", flip=True),
    fet("n", 2, 0.15, "latch.tail", "clks", "vss", flip=True),
]
latch_west_p = [
    fet("plvt", 0.84, 0.35, "dum", "sap", "vdd", flip=True),
    fet("p", 0.42, 0.15, "latch.din", "clks", "vdd", flip=True),
    fet("p", 0.84, 0.15, "san", "clks", "vdd", flip=True),
    fet("plvt", 1, 0.35, "san", "sap", "vdd", flip=True),
]

# Retiming flip-flop: clocked inverters, their data devices LVT, west to east from the master's input
flop_n = [
    fet("n", 0.42, 0.15, "ff.mb", "clki", "ff.min"),
    fet("nlvt", 0.42, 0.15, "ff.min", "dec", "vss"),
    fet("nlvt", 0.42, 0.15, "ff.m", "ff.mb", "vss"),
    fet("nlvt", 0.42, 0.15, "ff.mfn", "ff.m", "vss"),
    fet("n", 0.42, 0.15, "ff.mb", "clkb", "ff.mfn"),
    fet("n", 0.42, 0.15, "ff.s", "clkb", "ff.sin"),
    fet("nlvt", 0.42, 0.15, "ff.sin", "ff.m", "vss"),
    fet("n", 0.84, 0.15, "q", "ff.s", "vss"),
    fet("n", 0.84, 0.15, "q", "rst", "vss"),
    fet("n", 0.42, 0.15, "ff.s", "clki", "ff.sfn"),
    fet("n", 0.42, 0.15, "ff.sfn", "q", "vss"),
    fet("n", 0.84, 0.15, "qb", "q", "vss"),
]
flop_p = [
    fet("p", 0.84, 0.15, "ff.mb", "clkb", "ff.mip"),
    fet("plvt", 0.84, 0.35, "ff.mip", "dec", "vdd"),
    fet("plvt", 0.84, 0.35, "ff.m", "ff.mb", "vdd"),
    fet("plvt", 0.84, 0.35, "ff.mfp", "ff.m", "vdd"),
    fet("p", 0.84, 0.15, "ff.mb", "clki", "ff.mfp"),
    fet("p", 0.84, 0.15, "ff.s", "clki", "ff.sip"),
    fet("plvt", 0.84, 0.35, "ff.sip", "ff.m", "vdd"),
    fet("p", 2.5, 0.15, "ff.qm", "ff.s", "vdd"),
    fet("p", 2.5, 0.15, "q", "rst", "ff.qm"),
    fet("p", 0.84, 0.15, "ff.s", "clkb", "ff.sfp"),
    fet("p", 0.84, 0.15, "ff.sfp", "q", "vdd"),
    fet("p", 1.68, 0.15, "qb", "q", "vdd"),
]

# Latch clock, delay line inverters and clock buffer, the latch clock next to the latch
clock_n = [
    fet("n", 1.68, 0.15, "clks", "clksb", "vss"),
    fet("n", 0.42, 2.2, "clksb", "clkd", "vss"),
    fet("n", 1.68, 0.15, "clkd", "del3", "vss"),
    fet("n", 0.42, 0.15, "del3", "del2", "vss"),
    fet("n", 0.84, 0.15, "del2", "delrc2", "vss"),
    fet("n", 0.84, 0.15, "del1", "delrc1", "vss"),
    fet("n", 0.84, 0.15, "clki", "clkb", "vss"),
    fet("n", 0.84, 0.15, "clkb", "clk", "vss"),
]
clock_p = [
    fet("p", 3.36, 0.15, "clks", "clksb", "vdd", nf=2),
    fet("p", 0.84, 2.2, "clksb", "clkd", "vdd"),
    fet("p", 3.36, 0.15, "clkd", "del3", "vdd", nf=2),
    fet("p", 0.84, 0.15, "del3", "del2", "vdd"),
    fet("p", 1.68, 0.15, "del2", "delrc2", "vdd"),
    fet("p", 1.68, 0.15, "del1", "delrc1", "vdd"),
    fet("p", 1.68, 0.15, "clki", "clkb", "vdd"),
    fet("p", 1.68, 0.15, "clkb", "clk", "vdd"),
]
DELAY_NETS = (("clki", "delrc1"), ("del1", "delrc2"))

# The long-channel inverter that sets delta drives clksb, so every femtofarad there delays the
# latch clock by about 0.1 ns. These nets take the lowest tracks.
QUICK = ("clks", "clksb")

# Switch drivers, the gate_ap side mirrored onto the gate_bn side, and the dummy vsw load
driver_n = [
    fet("n", 1.5, 0.15, "gate.np", "rst", "vss", flip=True),
    fet("n", 1.5, 0.15, "gate.np", "clkd", "vss", flip=True),
    fet("n", 1.5, 0.15, "gate.np", "qb", "vss", flip=True),
    fet("n", 1, 0.15, "gate.npb", "gate.np", "vss", flip=True),
    fet("n", 1, 0.15, "gate_ap", "gate.np", "vss", flip=True),
    fet("n", 1, 0.15, "gate_an", "gate.npb", "vss", flip=True),
    fet("n", 1, 0.15, "gate_bp", "gate.nnb", "vss"),
    fet("n", 1, 0.15, "gate_bn", "gate.nn", "vss"),
    fet("n", 1, 0.15, "gate.nnb", "gate.nn", "vss"),
    fet("n", 1.5, 0.15, "gate.nn", "q", "vss"),
    fet("n", 1.5, 0.15, "gate.nn", "clkd", "vss"),
    fet("n", 1.5, 0.15, "gate.nn", "rst", "vss"),
    1.0,
    fet("n", 0.84, 0.15, "load.nand", "clkd", "load.mid"),
    fet("n", 0.84, 0.15, "load.mid", "rst", "vss"),
    fet("n", 1, 0.15, "load.out", "load.nand", "vss"),
    fet("n", 10, 5, "vss", "load.out", "vss", nf=2),
]
driver_p = [
    fet("plvt", 6, 0.35, "gate.npr", "rst", "vdd", nf=2, flip=True),
    fet("plvt", 6, 0.35, "gate.npm", "qb", "gate.npr", nf=2, flip=True),
    fet("plvt", 6, 0.35, "gate.np", "clkd", "gate.npm", nf=2, flip=True),
    fet("p", 2, 0.15, "gate.npb", "gate.np", "vdd", flip=True),
    fet("p", 2, 0.15, "gate.nnb", "gate.nn", "vdd"),
    fet("plvt", 6, 0.35, "gate.nn", "clkd", "gate.nnm", nf=2),
    fet("plvt", 6, 0.35, "gate.nnm", "q", "gate.nnr", nf=2),
    fet("plvt", 6, 0.35, "gate.nnr", "rst", "vdd", nf=2),
    1.0,
    fet("p", 0.84, 0.15, "load.nand", "clkd", "vdd"),
    fet("p", 0.84, 0.15, "load.nand", "rst", "vdd"),
]
driver_vsw = [
    fet("plvt", 20, 0.35, "gate_ap", "gate.np", "vsw", nf=10, flip=True),
    fet("plvt", 20, 0.35, "gate_an", "gate.npb", "vsw", nf=10, flip=True),
    fet("plvt", 20, 0.35, "gate_bp", "gate.nnb", "vsw", nf=10),
    fet("plvt", 20, 0.35, "gate_bn", "gate.nn", "vsw", nf=10),
    fet("plvt", 20, 0.35, "load.out", "load.nand", "vsw", nf=10),
]

# Steering switches, dacp and dacn each taking one switch of either half source
switches = [
    fet("n", 50, 1, "dacp", "gate_ap", "cs_a", nf=4),
    fet("n", 50, 1, "dacn", "gate_an", "cs_a", nf=4),
    fet("n", 50, 1, "dacp", "gate_bp", "cs_b", nf=4),
    fet("n", 50, 1, "dacn", "gate_bn", "cs_b", nf=4),
]


def mirrored(entries):
    """The east half of the latch: each device turned about the axis, its nets swapped."""
    twins = []
    for entry in reversed(entries):
        nets = tuple(MIRROR.get(net, net) for net in entry["nets"])
        x = 2 * axis - entry["x"] - entry["device"]["width"]
        twins.append({"device": entry["device"], "nets": nets, "flip": not entry["flip"], "x": x})
    return twins


# Arrange the latch rows on one axis
arrange(latch_west_n, WEST)
arrange(latch_west_p, WEST)
axis = max(end_of(latch_west_n), end_of(latch_west_p)) + 0.15
for half in (latch_west_n, latch_west_p):
    shift = axis - 0.15 - end_of(half)
    for entry in half:
        entry["x"] += shift
latch_n = latch_west_n + mirrored(latch_west_n)
latch_p = latch_west_p + mirrored(latch_west_p)
latch_west = min(latch_n[0]["x"], latch_p[0]["x"])
latch_east = 2 * axis - latch_west
latch_pins_n = [(x, net) for x, net in row_pins(latch_west_n, "vss") if net != "inp"]
latch_pins_p = row_pins(latch_west_p, "vdd")
inputs = [x for x, net in row_pins(latch_west_n, "vss") if net == "inp"]
inputs.append(2 * axis - inputs[0])

# The latch inputs drop in met3 from the top edge straight onto their gate contacts, because a
# tenth of a femtofarad of uneven coupling from the pair's drains, the latch outputs or clks is a
# millivolt of offset on the o2 nodes. The latch risers come in mirrored pairs, clear of the
# inputs and of the sap and san crossover on the axis, and clks comes down from its bus on two
# more outside them.
block(SPINE, LEVELS)
for x in inputs:
    block(x, ["N", "north"])
for x in (axis - 0.6, axis, axis + 0.6):
    block(x, ["N"])
for net in ("latch.din", "sap", "san", "dum"):
    x = slot(middle(net, latch_pins_n, latch_pins_p), ["N", "P"], mirror=axis)
    x = min(x, 2 * axis - x)
    riser(net, x, ["N.west", "P.west"])
    riser(MIRROR[net], 2 * axis - x, ["N.east", "P.east"])
clks_x = slot(min(item["x"] for item in risers) - 0.8, ["N", "bus"], mirror=axis)
clks_x = min(clks_x, 2 * axis - clks_x)
reach = max(latch_east, 2 * axis - clks_x + 0.2)
for index in range(int((reach - axis) / 0.4) + 3):
    block(2 * axis - reach - 0.8 + index * 0.8, ["N", "bus"])
dec_jog = reach + 0.8
block(dec_jog, ["N"])

# Arrange the clock, flip-flop and driver rows east of the latch
logic_n = arrange(clock_n + [1.0] + flop_n + [1.0] + driver_n, dec_jog + 1.5)
logic_p = arrange(clock_p + [1.0] + flop_p + [1.0] + driver_p, dec_jog + 1.5)
vsw_p = arrange(driver_vsw, end_of(logic_p) + 2.5)
vsw_spine = end_of(vsw_p) + 1.5

# Arrange the switch row: decap, delay resistors, switches under their drivers, decap
decap_w, decap_l, fingers, fingers_west = DECAP
decap_west = arrange([fet("n", decap_w * fingers_west / fingers, decap_l, "vss", "vsw", "vss", nf=fingers_west)],
                     WEST)
delay_x = [end_of(decap_west) + 1.5, end_of(decap_west) + 5.0]
drivers_middle = (driver_n[0]["x"] + driver_n[11]["x"]) / 2
switch_width = sum(entry["device"]["width"] for entry in switches) + 0.3 * (len(switches) - 1)
switch_row = arrange(switches, max(delay_x[1] + 3.0, drivers_middle - switch_width / 2))
decap_east = arrange([fet("n", decap_w * (fingers - fingers_west) / fingers, decap_l, "vss", "vsw", "vss",
                          nf=fingers - fingers_west)], end_of(switch_row) + 1.0)
decap_columns, _ = pin_x(decap_west[0])
capacitor = mim(*DELAY_CAPACITOR)
capacitors = [(column - capacitor["bottom_plate"][0], net) for column, (_, net) in zip(decap_columns[1:], DELAY_NETS)]
plates = [(x + DELAY_CAPACITOR[0] / 2, net) for x, net in capacitors]

# Arrange the DAC array columns, with the units' resistors side by side in the same order
array_rows = []
for pattern in ARRAY:
    entries = [fet(*UNIT, *GROUPS[group]) for group in pattern]
    for index, entry in enumerate(entries):
        entry["x"] = WEST + index * COLUMN
    array_rows.append(entries)
array_end = WEST + len(ARRAY[0]) * COLUMN
degeneration = [(WEST + index * COLUMN + offset, GROUPS[pattern[index]][2])
                for index in range(len(ARRAY[0])) for pattern, offset in zip(ARRAY, RESISTOR_OFFSETS)]

# Arrange the reset devices east of the top array row: replica switch, filter bypass, rst inverter
reset_n = arrange([
    fet("n", 40, 0.5, "ibias", "rst", "repdrain", nf=4),
    fet("nlvt", 10, 0.15, "ibias", "rst", "filt", nf=2),
    fet("n", 0.5, 0.15, "rstb", "rst", "vss"),
], array_end + 1.0)
reset_p = arrange([
    fet("plvt", 20, 0.35, "ibias", "rstb", "filt", nf=4),
    fet("p", 1, 0.15, "rstb", "rst", "vdd"),
], end_of(reset_n) + 3.0)
vdd_stub = reset_p[0]["x"] - 0.6
core_east = max(end_of(reset_p), end_of(decap_east)) + 1.0

# Arrange the filter capacitor rows, and the filter strips above them, ibias at the top strip's
# west head and filt at the bottom one's
strip_w, strip_l, strip_count = FILTER_RESISTOR
capacitor_w, capacitor_l, capacitor_count, per_row = FILTER_CAPACITOR
capacitor_rows = [arrange([fet("n", capacitor_w, capacitor_l, "vss", "filt", "vss") for _ in range(per_row)], WEST)
                  for _ in range(CAPACITOR_ROWS)]
strip_pitch = strip_w + 0.48
strip_west = WEST + 1.0
strip_heads = (strip_west + 1.08, strip_west + strip_l + 3.08)

# Collect the pins of every row along x
pins_n = row_pins(logic_n, "vss")
pins_p = row_pins(logic_p, "vdd") + row_pins(vsw_p, "vsw")
pins_s = row_pins(decap_west + switch_row + decap_east, "vss")
pins_a0 = row_pins(array_rows[0], "vss") + row_pins(reset_n, "vss") + row_pins(reset_p, "vdd") + [(vdd_stub, "vdd")]
pins_a1 = row_pins(array_rows[1], "vss")
pins_a2 = row_pins(array_rows[2], "vss") + degeneration
delay_pins = []
for x, (start, end) in zip(delay_x, DELAY_NETS):
    delay_pins += [(x + 1.2, start), (x, end)]

# Reserve the switch-rail spine and the capacitors with their plate taps
block(vsw_spine, ["S", "P"])
for x, _ in capacitors:
    for step in range(int((capacitor["width"] + 3.0) / 0.4) + 1):
        block(x - 1.6 + step * 0.4, ["band"])
for x, _ in plates:
    block(x, ["S"])

# Join the delay line, the switch gates and the half-source nodes across the rows
for net in ("clki", "del1", "delrc1", "delrc2"):
    join(net, ["S", "N", "P"], middle(net, pins_n, pins_p, delay_pins))
for net in ("gate_ap", "gate_an", "gate_bp", "gate_bn"):
    join(net, ["S", "N", "P"], middle(net, pins_n, pins_p, pins_s))
for net in ("cs_a", "cs_b"):
    join(net, ["A0", "S"], middle(net, pins_s))
joined = {net for pair in DELAY_NETS for net in pair} | {"gate_ap", "gate_an", "gate_bp", "gate_bn"}
for net in sorted({net for _, net in pins_n} & {net for _, net in pins_p} - joined):
    join(net, ["N", "P"], middle(net, pins_n, pins_p))
join("clks", ["P"], middle("clks", pins_p), end="bus")
for net in ("clk", "rst", "q"):
    join(net, ["P"], middle(net, pins_p), end="north")

# Bring rst down to the reset devices from the logic rows, and vdd from the rail under the pMOS
# logic, because no other vdd reaches the array.
join("rst", ["A0", "N"], end_of(logic_p) - 2.0)
join("vdd", ["A0"], end_of(logic_p) - 2.0, end="vdd")
assert risers[-1]["x"] < end_of(logic_p) - 0.5

# Join the array channels at both ends; filt reaches down to the capacitor rows and ibias to the
# filter strips at the west end. filt takes its slots first, so that its neighbours are the quiet
# ibias and sref risers rather than the half-source drains.
array_nets = {"A0": pins_a0, "A1": pins_a1, "A2": pins_a2}
quiet = ("filt", "ibias", "sref", "srep", "sdeg_a", "sdeg_b")
for net in sorted({net for pins in array_nets.values() for _, net in pins} - {"vss"},
                  key=lambda net: (quiet.index(net) if net in quiet else len(quiet), net)):
    names = [name for name in ("A2", "A1", "A0") if net in {pin_net for _, pin_net in array_nets[name]}]
    if len(names) < 2:
        continue
    west = {"filt": FILTER_CHANNELS, "ibias": ["FB"]}.get(net, [])
    join(net, west + names, WEST - 1.0)
    join(net, names, array_end + 0.2)

# Draw the filter capacitor rows from the bottom edge, each with its filt track above
y = 1.2
spine_taps = []
for index, row in enumerate(capacitor_rows):
    pins, height = draw_row(row, y, "vss", far_tap=True)
    rect(top, "met1", SPINE - 0.3, y - 0.9, WEST, y - 0.3)
    spine_taps.append(y - 0.6)
    extra = [(strip_heads[0], "filt")] if index == len(capacitor_rows) - 1 else []
    channel_top = channel(FILTER_CHANNELS[index], y + height + 1.5, [(x, net) for x, _, net in pins] + extra)
    connect(FILTER_CHANNELS[index], pins)
    y = channel_top + 1.2

# Draw the filter strips in series, the top one first, joined at alternate ends
strip_y = [y + strip_w / 2 + (strip_count - 1 - index) * strip_pitch for index in range(strip_count)]
for index, centre in enumerate(strip_y):
    place(resistor(strip_w, strip_l), strip_west + 2.08, centre, along_x=True)
    if index + 1 < strip_count:
        x = strip_heads[1] if index % 2 == 0 else strip_heads[0]
        rect(top, "met1", x - 0.13, strip_y[index + 1] - 0.125, x + 0.13, centre + 0.125)
resistor_implants(strip_west, strip_y[-1] - strip_w / 2, strip_west + strip_l + 4.16, strip_y[0] + strip_w / 2)
connect(FILTER_CHANNELS[-1], [(strip_heads[0], strip_y[-1], "filt")])
fb_top = channel("FB", strip_y[0] + strip_w / 2 + 0.4, [(strip_heads[0], "ibias")])
connect("FB", [(strip_heads[0], strip_y[0], "ibias")])

# Draw the degeneration resistors over their own vss rail
rail_y = fb_top + 0.6
resistor_y = rail_y + 3.0
for x, net in degeneration:
    place(resistor(*DEGENERATION), x, resistor_y)
    rect(top, "met1", x - 0.3, rail_y + 0.3, x + 0.3, resistor_y - 1.0)
half = DEGENERATION[0] / 2
resistor_implants(degeneration[0][0] - half, resistor_y - 2.08, degeneration[-1][0] + half,
                  resistor_y + DEGENERATION[1] + 2.08)
rect(top, "met1", SPINE - 0.3, rail_y, array_end, rail_y + 0.6)
spine_taps.append(rail_y + 0.3)
head = resistor_y + DEGENERATION[1] + 1.0
a2_top = channel("A2", head + 1.5, pins_a2 + [(SPINE, "vss")], first=("filt", "ibias"))

# Draw the lower and middle rows of the array on one shared rail
row2_y = a2_top + UNIT[1] + 1.8
row1_y = row2_y + 1.2
lower, _ = draw_row(array_rows[2], row2_y, "vss", mirror=True, far_tap=True)
upper, unit_height = draw_row(array_rows[1], row1_y, "vss", far_tap=True)
connect("A2", lower + [(x, head, net) for x, net in degeneration])
rect(top, "met1", SPINE - 0.3, row1_y - 0.9, WEST, row1_y - 0.3)
spine_taps.append(row1_y - 0.6)
a1_top = channel("A1", row1_y + unit_height + 1.5, pins_a1 + [(SPINE, "vss"), (0.2, "ibias")], first=("filt", "ibias"))
connect("A1", upper)

# Draw the top row of the array with the reset devices beside it
top_y = a1_top + 1.2
highest, _ = draw_row(array_rows[0], top_y, "vss", far_tap=True)
reset_pins, _ = draw_row(reset_n, top_y, "vss")
reset_pins += draw_row(reset_p, top_y, "vdd")[0]
rect(top, "met1", SPINE - 0.3, top_y - 0.9, WEST, top_y - 0.3)
rect(top, "met1", array_end - 1.0, top_y - 0.9, reset_n[0]["x"], top_y - 0.3)
rect(top, "met1", vdd_stub - 0.3, top_y - 0.9, reset_p[0]["x"], top_y - 0.3)
spine_taps.append(top_y - 0.6)
a0_top = channel("A0", top_y + unit_height + 1.5, pins_a0 + [(SPINE, "vss")], first=("filt", "ibias"))
connect("A0", highest + reset_pins + [(vdd_stub, top_y - 0.6, "vdd")])

# Draw the switch row, the delay resistors, and their capacitors over the decap. dacp and dacn
# take the two lowest tracks of channel S over the same span, out to the east edge.
switch_y = a0_top + 1.0
decap_pins, decap_height = draw_row(decap_west, switch_y, "vss", far_tap=True)
switch_pins, _ = draw_row(switch_row, switch_y, "vss")
east_pins, _ = draw_row(decap_east, switch_y, "vss", far_tap=True)
rect(top, "met1", SPINE - 0.3, switch_y - 0.9, decap_east[0]["x"] + 1.0, switch_y - 0.3)
spine_taps.append(switch_y - 0.6)
delay_y = switch_y + 2.7
delay_heads = []
for x, (start, end) in zip(delay_x, DELAY_NETS):
    place(resistor(*DELAY_RESISTOR), x, delay_y)
    resistor_implants(x - DELAY_RESISTOR[0] / 2, delay_y - 2.08, x + DELAY_RESISTOR[0] / 2, delay_y + DELAY_RESISTOR[1] + 2.08)
    rect(top, "met1", x, delay_y - 1.5, x + 1.33, delay_y - 0.5)
    delay_heads += [(x + 1.2, delay_y - 1.0, start), (x, delay_y + DELAY_RESISTOR[1] + 1.0, end)]
capacitor_y = switch_y + 2.0
for x, _ in capacitors:
    place(capacitor, x, capacitor_y)
    plate_x, plate_y = capacitor["bottom_plate"]
    via2(top, x + plate_x, capacitor_y + plate_y)
    via1(top, x + plate_x, capacitor_y + plate_y)
outputs = [(x, net) for x in (switch_row[0]["x"], core_east) for net in ("dacp", "dacn")]
s_top = channel("S", switch_y + max(decap_height + 1.5, DELAY_RESISTOR[1] + 4.8) + 0.5,
                pins_s + delay_pins + plates + outputs + [(vsw_spine, "vsw")], first=("dacp", "dacn"))
connect("S", decap_pins + switch_pins + east_pins + delay_heads)
for x, net in plates:
    track = channels["S"][net]
    rect(top, "met4", x - 0.3, capacitor_y + DELAY_CAPACITOR[1] - 0.5, x + 0.3, track)
    via3(top, x, track)
    via2(top, x, track)

# Draw the nMOS rows of the latch and the logic, and their channels
n_y = s_top + 1.0
latch_row_n, latch_height_n = draw_row(latch_n, n_y, "vss")
logic_row_n, logic_height_n = draw_row(logic_n, n_y, "vss")
rect(top, "met1", SPINE - 0.3, n_y - 0.9, logic_n[0]["x"], n_y - 0.3)
spine_taps.append(n_y - 0.6)
n_base = n_y + max(latch_height_n, logic_height_n) + 0.5
latch_top = latch_channel("N", n_base, latch_pins_n, ["latch.din", "latch.tail", "clks", "sap", "san", "dum"],
                          crossed=("sap", "san"))
n_top = max(latch_top, channel("N", n_base, pins_n + [(dec_jog, "dec")], first=QUICK))
connect("N.west", [pin for pin in latch_row_n if pin[0] < axis and pin[2] != "inp"])
connect("N.east", [pin for pin in latch_row_n if pin[0] > axis and pin[2] != "inn"])
connect("N", logic_row_n)
if channels["N"]["dec"] != channels["N.east"]["dec"]:
    link(dec_jog, channels["N"]["dec"], channels["N.east"]["dec"])

# Draw the pMOS rows on vdd and vsw, and their channels
p_y = n_top + 1.2
latch_row_p, latch_height_p = draw_row(latch_p, p_y, "vdd")
logic_row_p, logic_height_p = draw_row(logic_p, p_y, "vdd")
vsw_row, vsw_height = draw_row(vsw_p, p_y, "vsw")
rect(top, "met1", latch_east, p_y - 0.9, logic_p[0]["x"], p_y - 0.3)
rect(top, "nwell", latch_east, p_y - 1.1, logic_p[0]["x"], p_y + min(latch_height_p, logic_height_p) + 0.3)
rect(top, "met1", end_of(vsw_p), p_y - 0.9, vsw_spine + 0.3, p_y - 0.3)
p_base = p_y + max(latch_height_p, logic_height_p, vsw_height) + 0.5
latch_top = latch_channel("P", p_base, latch_pins_p, ["latch.din", "clks", "sap", "san", "dum"])
p_top = max(latch_top, channel("P", p_base, pins_p, first=QUICK))
connect("P.west", [pin for pin in latch_row_p if pin[0] < axis])
connect("P.east", [pin for pin in latch_row_p if pin[0] > axis])
connect("P", logic_row_p + vsw_row)
edges["north"] = p_top + 0.5
edges["bus"] = p_top + 1.0
edges["vdd"] = p_y - 0.6
draw_risers()

# Bring the latch inputs and clks down from the top
for x, y, net in latch_row_n:
    if net in ("inp", "inn"):
        via1(top, x, y)
        via2(top, x, y)
        rect(top, "met3", x - 0.185, y, x + 0.185, edges["north"])
        label("met3", net, x, edges["north"] - 0.1)
bus_east = next(item["x"] for item in risers if item["end"] == "bus")
rect(top, "met4", clks_x - 0.25, edges["bus"] - 0.25, bus_east + 0.25, edges["bus"] + 0.25)
for x in (clks_x, 2 * axis - clks_x):
    via2(top, x, channels["N.west"]["clks"])
    via2(top, x, channels["P.west"]["clks"])
    rect(top, "met3", x - 0.185, channels["N.west"]["clks"], x + 0.185, edges["bus"])
    via3(top, x, edges["bus"])

# Tie the vss rails and the array's vss tracks to the west spine, vsw to its own
rect(top, "met3", SPINE - 0.3, 0, SPINE + 0.3, n_y - 0.3)
for y in spine_taps:
    via1(top, SPINE, y)
    via2(top, SPINE, y)
for name in ("A2", "A1", "A0"):
    via2(top, SPINE, channels[name]["vss"])
rect(top, "met3", vsw_spine - 0.3, channels["S"]["vsw"], vsw_spine + 0.3, p_y - 0.6)
via2(top, vsw_spine, channels["S"]["vsw"])
via1(top, vsw_spine, p_y - 0.6)
via2(top, vsw_spine, p_y - 0.6)

# Label the ports, and the inner nets that the benches probe
label("met3", "vss", SPINE, 1.0)
label("met3", "vsw", vsw_spine, p_y - 0.6)
label("met1", "vdd", latch_p[0]["x"] + 0.5, p_y - 0.6)
label("met2", "ibias", 0.3, channels["A1"]["ibias"])
for net in ("dacp", "dacn"):
    label("met2", net, core_east - 0.1, channels["S"][net])
for item in risers:
    if item["end"] == "north":
        label("met3", item["net"], item["x"], edges["north"] - 0.1)
for net in ("clkd", "clks", "clki", "qb"):
    label("met2", net, min(x for x, name in pins_n if name == net), channels["N"][net])
for net in ("gate_ap", "gate_an", "gate_bp", "gate_bn"):
    label("met2", net, min(x for x, name in pins_s if name == net), channels["S"][net])
for net in ("sdeg_a", "sdeg_b", "filt"):
    label("met2", INNER.format(net), WEST, channels["A2"][net])

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
top.flatten(-1, True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"core {box.width():.1f} x {box.height():.1f} um, written to {OUTPUT}")
