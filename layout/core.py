import json
import os
import sys

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# DEVICE SIZES
def read_cells(paths):
    """Instance lines of the cell netlists as {(cell, instance): (model, params)}."""
    found = {}
    cell = None
    for path in paths:
        for line in open(path):
            words = line.split(";")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                cell = words[1]
            elif words[0].lower() == ".ends":
                cell = None
            elif cell and words[0].lower().startswith("x"):
                params = dict(word.split("=", 1) for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                found[(cell, words[0])] = (nodes[-1], {key.lower(): value for key, value in params.items()})
    return found


def um(value):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
    if value[-1] in scale:
        return float(value[:-1]) * scale[value[-1]]
    return float(value) * 1e6


def size(cells, cell, instance):
    model, params = cells[(cell, instance)]
    if model.startswith("npn13"):
        return int(params["nx"])
    if model == "cap_cmim":
        side, other = um(params["w"]), um(params["l"])
        if side != other:
            raise SystemExit(f"{cell}.{instance}: only square MIM plates are drawn")
        return side
    if model == "rppd":
        return (um(params["w"]), um(params["l"]))
    return (um(params["w"]), um(params["l"]), int(params.get("ng", "1")))


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = read_cells([os.path.join(ROOT, "cells", "vco.sp"), os.path.join(ROOT, "cells", "buffer.sp")])
SIZES = {name: size(CELLS, cell, instance) for name, cell, instance in (
    ("vco_pair", "vco", "xq1"), ("vco_tail", "vco", "xmt"), ("vco_coupling", "vco", "xcc1"),
    ("vco_base_res", "vco", "xrb1"), ("varactor_cap", "vco", "xcv1"), ("varactor", "vco", "xmv1"),
    ("varactor_res", "vco", "xrv1"), ("band0_cap", "vco", "xcb0p"), ("band0_switch", "vco", "xmb0"),
    ("band0_res", "vco", "xrb0p"), ("band1_cap", "vco", "xcb1p"), ("band1_switch", "vco", "xmb1"),
    ("band1_res", "vco", "xrb1p"), ("vco_trim", "vco", "xcf1"), ("buf_input_cap", "buffer", "xci1"),
    ("buf_base_res", "buffer", "xri1"), ("buf_pair", "buffer", "xq1"), ("buf_tail", "buffer", "xmt"),
    ("cross_pair", "buffer", "xq3"), ("cross_cap", "buffer", "xcx1"), ("cross_res", "buffer", "xrx1"),
    ("cross_tail", "buffer", "xmx"), ("buf_trim", "buffer", "xcf1"))}
for left, right in (("xq1", "xq2"), ("xcc1", "xcc2"), ("xcv1", "xcv2"), ("xcb0p", "xcb0n"), ("xcb1p", "xcb1n"), ("xcf1", "xcf2")):
    if size(CELLS, "vco", left) != size(CELLS, "vco", right):
        raise SystemExit(f"vco.{left} and vco.{right} differ, and the core is drawn mirrored")

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
NO_FILL = [8, 10, 30, 50, 67, 126, 134]  # layers whose datatype 23 blocks fill
NO_FILL_FRONT = [1, 5]

THICKNESS = {"m1": 0.42, "m2": 0.49, "m3": 0.49, "m4": 0.49, "m5": 0.49, "tm1": 2.0, "tm2": 3.0}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# via above each metal: name, size, space, enclosure below, enclosure above
VIAS = {
    "m1": ("v1", 0.19, 0.29, 0.05, 0.05),
    "m2": ("v2", 0.19, 0.29, 0.05, 0.05),
    "m3": ("v3", 0.19, 0.29, 0.05, 0.05),
    "m4": ("v4", 0.19, 0.29, 0.05, 0.05),
    "m5": ("tv1", 0.42, 0.42, 0.1, 0.42),
    "tm1": ("tv2", 0.9, 1.06, 0.5, 0.5),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


# DRAWING HELPERS
def snap(value):
    return round(value / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, mirror=True):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    if mirror:
        top.shapes(index[layer]).insert(db.DBox(-max(x1, x2), min(y1, y2), -min(x1, x2), max(y1, y2)))


def via_array(name, size, space, x1, y1, x2, y2, mirror=True):
    pitch = size + space
    columns = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    rows = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    # the first via on the grid, so that snapping keeps every space at the pitch
    first_x = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    first_y = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for i in range(columns):
        for j in range(rows):
            x, y = round(first_x + i * pitch, 3), round(first_y + j * pitch, 3)
            rect(name, x, y, x + size, y + size, mirror)


def stack(x1, y1, x2, y2, low, high, mirror=True):
    """Metal on every level from low to high over the box, with vias between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for level in levels:
        rect(level, x1, y1, x2, y2, mirror)
    for level in levels[:-1]:
        name, size, space, below, above = VIAS[level]
        edge = max(below, above)
        via_array(name, size, space, x1 + edge, y1 + edge, x2 - edge, y2 - edge, mirror)


def label(layer, text, x, y):
    number, _ = LAYERS[layer]
    top.shapes(layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def no_fill(x1, y1, x2, y2, layers=NO_FILL):
    for layer in layers:
        top.shapes(layout.layer(layer, 23)).insert(db.DBox(x1, y1, x2, y2))


def no_fill_under(mims):
    """Activ and GatPoly markers under the caps only, mirrored: over a device they
    stop Magic from extracting it."""
    for mim in mims:
        for sign in (1, -1):
            no_fill(sign * mim.left, mim.bottom, sign * mim.right, mim.top, NO_FILL_FRONT)


def pcell(name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"no PCell {name}")
    return cell


def place(cell, x, y, mirror=True, rotation=0):
    """Right-hand copy with its origin at (x, y), and the mirror image about x = 0."""
    trans = db.DTrans(rotation, False, db.DVector(snap(x), snap(y)))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    if mirror:
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M90) * trans))


def shapes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(index[layer]))
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()),
                  key=lambda box: (box.left, box.bottom))


def bbox(cell, layer=None):
    if layer is None:
        return cell.dbbox()
    return db.CplxTrans(layout.dbu) * db.Region(cell.begin_shapes_rec(index[layer])).bbox()


def mos(size, kind="nmos"):
    width, length, fingers = size
    return pcell(kind, w=f"{width:g}u", l=f"{length:g}u", ng=str(fingers))


def cap(side):
    return pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")


def mim_space(*sides):
    """Space between two MIMs whose Metal5 plates face each other. Each plate reaches 0.6 um
    past its MIM; 1.6 um leaves 0.4 um between plates, over Mn.e's 0.24 um, and beside a plate
    wider than 10 um Mn.f wants 0.6 um, so 1.8 um."""
    return 1.8 if max(sides) + 2 * 0.6 > 10.0 else 1.6


def rppd(size):
    width, length = size
    return pcell("rppd", w=f"{width:g}u", l=f"{length:g}u")


def ptaps(positions, y):
    tap = pcell("ptap1", w="1u", l="1u")
    for x in positions:
        place(tap, x, y, False)


def gate_bar(x1, x2, y, mirror=False):
    """Poly strap over the finger ends at y, contacted along its length, with Metal1 over it."""
    x1, x2 = x1 - 0.05, x2 + 0.05
    rect("poly", x1, y + 0.10, x2, y + 0.56, mirror)
    count = int((x2 - x1 - 0.3) / 0.40)
    for i in range(count):
        x = (x1 + x2 - (count - 1) * 0.40 - 0.16) / 2 + i * 0.40
        rect("cont", x, y + 0.30, x + 0.16, y + 0.46, mirror)
    rect("m1", x1, y + 0.25, x2, y + 0.80, mirror)


# TAIL ROWS
# NMOS over a Metal1 VSS bar with taps: sources drop into the bar, drains meet
# a Metal2 and Metal3 bus over the upper half of the fingers, gates a strap on
# top. The bus runs out sideways under the emitter straps of its pair.
def vss_bar(y0, half_width):
    """VSS bar from DEPTH below y0 to 1.4 um above it, on Metal1 to Metal3, with taps."""
    stack(-half_width, y0 - DEPTH, half_width, y0 + 1.4, "m1", "m3", False)
    count = int((2 * half_width - 6.0) / 8.0) + 1
    ptaps([8.0 * (i - (count - 1) / 2) - 0.5 for i in range(count)], y0 + 0.2)


def tail(y0, size, centre, reach):
    """Tail NMOS centred at x = centre over the bar at y0, its drain bus spanning
    at least reach (x1, x2). Off the axis it comes with its mirror image.
    Returns the right-hand bus and the y of the gate strap."""
    mirror = centre != 0
    device = mos(size)
    active = bbox(device, "activ")
    strips = shapes(device, "m1")
    poly = bbox(device, "poly")
    x0 = snap(centre - active.width() / 2)
    active_y = y0 + 1.9
    height = active.height()
    place(device, x0, active_y, mirror)
    bus = (active_y + 0.45 * height, active_y + height - 0.05)
    drains = []
    for k, strip in enumerate(strips):
        left, right = x0 + strip.left, x0 + strip.right
        if k % 2 == 0:
            rect("m1", left, y0 + 1.0, right, active_y, mirror)
        else:
            middle = (left + right) / 2
            rect("m1", middle - 0.13, bus[0], middle + 0.13, bus[1], mirror)
            via_array("v1", 0.19, 0.29, middle - 0.095, bus[0] + 0.05, middle + 0.095, bus[1] - 0.05, mirror)
            drains.append(middle)
    bus_box = db.DBox(min(drains[0] - 0.2, reach[0]), bus[0], max(drains[-1] + 0.2, reach[1]), bus[1])
    rect("m2", bus_box.left, bus_box.bottom, bus_box.right, bus_box.top, mirror)
    rect("m3", bus_box.left, bus_box.bottom, bus_box.right, bus_box.top, mirror)
    via_array("v2", 0.19, 0.29, bus_box.left + 0.05, bus_box.bottom + 0.05, bus_box.right - 0.05, bus_box.top - 0.05, mirror)
    gate_bar(x0 + poly.left, x0 + poly.right, active_y + height, mirror)
    return bus_box, active_y + height


# PAIR
# npn13G2 with its emitter plate run down on Metal2 and Metal3 onto the tail
# bus, its collector bar up to Metal3, and its base bar run out to one side
# to a Metal2 riser. Returns the right-hand boxes.
def npn(nx, x, y, tail_bus, riser_side):
    device = pcell("npn13G2", Nx=nx)
    emitter = bbox(device, "m2").moved(x, y)
    bars = [box.moved(x, y) for box in shapes(device, "m1") if box.width() > 2.0]
    collector = max(bars, key=lambda box: box.bottom)
    base = min(bars, key=lambda box: box.bottom)
    outline = device.dbbox().moved(x, y)
    place(device, x, y)
    strap_top = min(emitter.top, collector.bottom - 0.6)
    rect("m3", emitter.left, tail_bus.bottom, emitter.right, strap_top)
    # Metal2 under the strap in columns under 10 um wide: as one piece with the
    # plate it would be wide metal 0.25 um from the collector's Metal2 (M2.f)
    columns = int(emitter.width() / 9.0) + 1
    width = (emitter.width() - 0.6 * (columns - 1)) / columns
    for i in range(columns):
        left = emitter.left + i * (width + 0.6)
        rect("m2", left, tail_bus.bottom, left + width, emitter.bottom)
        via_array("v2", 0.19, 0.29, left + 0.1, tail_bus.top + 0.24, left + width - 0.1, strap_top - 0.05)
    rect("m2", collector.left, collector.bottom, collector.right, collector.top)
    via_array("v1", 0.19, 0.29, collector.left + 0.1, collector.bottom + 0.07, collector.right - 0.1, collector.top - 0.07)
    via_array("v2", 0.19, 0.29, collector.left + 0.1, collector.bottom + 0.07, collector.right - 0.1, collector.top - 0.07)
    if riser_side < 0:
        riser = db.DBox(base.left - 1.6, base.bottom, base.left - 1.0, base.top)
        rect("m1", riser.left, base.bottom, base.left, base.top)
    else:
        riser = db.DBox(base.right + 1.0, base.bottom, base.right + 1.6, base.top)
        rect("m1", base.right, base.bottom, riser.right, base.top)
    rect("m1", riser.left, riser.bottom - 0.05, riser.right, riser.top + 0.05)
    via_array("v1", 0.19, 0.29, riser.left + 0.05, riser.bottom, riser.right - 0.05, riser.top)
    return emitter, collector, riser, outline


def base_resistor(size, riser, y):
    """Vertical rppd from the top of a base riser at y to a VBB stack on Metal3."""
    device = rppd(size)
    pads = shapes(device, "m1")
    low = pads[0]
    x = (riser.left + riser.right) / 2 - (low.left + low.right) / 2
    place(device, x, y - low.bottom)
    high = pads[-1].moved(x, y - low.bottom)
    rect("m2", riser.left, riser.bottom, riser.right, y + low.height())
    via_array("v1", 0.19, 0.29, riser.left + 0.05, y + 0.05, riser.right - 0.05, y + low.height() - 0.05)
    return high


def cap_at(side, x, y, mirror=True):
    device = cap(side)
    place(device, x, y, mirror)
    return db.DBox(x, y, x + side, y + side)


def plate_box(mim):
    """The MIM's outline with its PCell's TopMetal1, which reaches past the MIM at some sizes."""
    metal = bbox(cap(mim.width()), "tm1").moved(mim.left, mim.bottom)
    return db.DBox(min(mim.left, metal.left), min(mim.bottom, metal.bottom), max(mim.right, metal.right), max(mim.top, metal.top))


def top_plate(mim, x1, y1, x2, y2, mirror=True):
    """TopMetal1 from the plate's centre to the box."""
    cx, cy = mim.center().x, mim.center().y
    rect("tm1", min(cx - 1.0, x1), min(cy - 1.0, y1), max(cx + 1.0, x2), max(cy + 1.0, y2), mirror)


def pad_stack(pad, high):
    stack(pad.left - 0.02, pad.bottom - 0.05, pad.right + 0.02, pad.top + 0.05, "m1", high)


def junction(riser, y, mim):
    """Cap bottom plate down to Metal2 beside a riser, with a Metal2 stub across."""
    x1 = riser.right + 0.6
    stack(x1, y, x1 + 0.8, y + 0.8, "m2", "m5")
    rect("m5", x1, y, x1 + 0.8, mim.bottom)
    rect("m2", riser.left, y, x1 + 0.8, y + 0.8)


def switch_row(y0, size, gate, reach_left, reach_right):
    """Centred differential switch: even strips to a lower Metal2 bus run out to
    the left, odd strips to an upper bus run out to the right."""
    device = mos(size)
    active = bbox(device, "activ")
    strips = shapes(device, "m1")
    poly = bbox(device, "poly")
    x0 = snap(-active.width() / 2)
    height = active.height()
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x0, y0))))
    buses = [(y0 + 0.05, y0 + 0.45 * height), (y0 + 0.55 * height, y0 + height - 0.05)]
    for k, strip in enumerate(strips):
        low, high = buses[k % 2]
        centre = x0 + (strip.left + strip.right) / 2
        rect("m1", centre - 0.13, low, centre + 0.13, high, False)
        via_array("v1", 0.19, 0.29, centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, False)
    rect("m2", -reach_left, buses[0][0], x0 + strips[-1].right + 0.1, buses[0][1], False)
    rect("m2", x0 + strips[0].left - 0.1, buses[1][0], reach_right, buses[1][1], False)
    gate_bar(x0 + poly.left, x0 + poly.right, y0 + height)
    label("m1", gate, 0, y0 + height + 0.5)
    return buses, y0 + height + 0.80


# CELLS AND WIDTHS
width, length, fingers = SIZES["buf_tail"]
buf_half_size = (width / 2, length, fingers // 2)
buf_half = mos(buf_half_size)
cross_tail = mos(SIZES["cross_tail"])
vco_tail_size = SIZES["vco_tail"]
vco_tail = mos(vco_tail_size)
buf_npn = pcell("npn13G2", Nx=SIZES["buf_pair"])
cross_npn = pcell("npn13G2", Nx=SIZES["cross_pair"])
vco_npn = pcell("npn13G2", Nx=SIZES["vco_pair"])
# the varactor in two halves with an n-well tap between them, so that no P+ strip of a
# wide device is out of latch-up reach of a tap (LU.a)
width, length, fingers = SIZES["varactor"]
if fingers % 2:
    raise SystemExit("the varactor needs an even finger count to be drawn in two halves")
varactor = mos((width / 2, length, fingers // 2), "pmos")
TAP_GAP = 2.6
switches = [mos(SIZES["band0_switch"]), mos(SIZES["band1_switch"])]


def half(cell):
    return bbox(cell, "activ").width() / 2


def base_left(cell):
    return min(box.left for box in shapes(cell, "m1") if box.width() > 2.0)


GAP = 1.0
DEPTH = 2.6  # VSS bars reach this far below their taps
TOP_METAL_SPACE = 2.2  # top metal spacing used throughout
RISER = (2.575, 1.975)  # riser span left of the base bar's start, from npn()
STRIP = 4.0  # height of the buffer's collector strip
CROSS_BAR = 2.9  # width of the buffer's TopMetal2 coupling bars
COUPLING_BAR = 5.0  # width of the VCO's coupling bars
COUPLING_GAP = 4.1  # between them, over the coupling cap
ROW_GAP = 2.0  # between the tank cluster's rows
TRIM_DROP = 8.0  # VCO trim cap below the collector strip

# x of the right-hand devices
cross_x = GAP - cross_npn.dbbox().left
buf_x = max(cross_x + cross_npn.dbbox().right + GAP - buf_npn.dbbox().left,
            half(cross_tail) + 1.0 + half(buf_half) - bbox(buf_npn, "m2").center().x,
            cross_x + base_left(cross_npn) - RISER[1] + 1.0 + SIZES["cross_cap"] + 0.6 + 1.5 - base_left(buf_npn) + RISER[0])
# the coupling caps sit between the axis and the VCO pair's collectors
coupling_x = 1.0
vco_x = snap(max(GAP - vco_npn.dbbox().left,
                 coupling_x + SIZES["vco_coupling"] + TOP_METAL_SPACE - base_left(vco_npn) + 0.05))
buf_emitter = bbox(buf_npn, "m2").moved(buf_x, 0)
cross_emitter = bbox(cross_npn, "m2").moved(cross_x, 0)
vco_emitter = bbox(vco_npn, "m2").moved(vco_x, 0)

cross_riser_right = cross_x + base_left(cross_npn) - RISER[1]
buf_riser_right = buf_x + base_left(buf_npn) - RISER[1]
cross_cap_x = cross_riser_right + 1.0
input_cap_x = buf_riser_right + 1.0
buf_trim_x = input_cap_x + SIZES["buf_input_cap"] + 2.0

# upper cluster row from the axis out: band0, band1 and varactor caps under their devices
switch_half = max(half(cell) for cell in switches)
band_res_x = [switch_half + 1.5, 0.0]
band0_left = max(1.2, band_res_x[0] + 0.6 - SIZES["band0_cap"])
band0_right = band0_left + SIZES["band0_cap"]
# the PCell's TopMetal1 reaches past the MIM at some sizes, so TopMetal1 gaps are taken from it
coupling_plate = bbox(cap(SIZES["vco_coupling"]), "tm1")
band1_left = max(band0_right + 2.0, coupling_x + SIZES["vco_coupling"] + mim_space(SIZES["vco_coupling"], SIZES["band1_cap"]),
                 coupling_x + coupling_plate.right + 1.7 - bbox(cap(SIZES["band1_cap"]), "tm1").left)
band_res_x[1] = max(band1_left + 0.5, band_res_x[0] + 1.6)
varactor_x = 1.8
varactor_half = bbox(varactor, "activ").width()
varactor_right = varactor_x + 2 * varactor_half + TAP_GAP
varactor_cap_x = band1_left + SIZES["band1_cap"] + mim_space(SIZES["band1_cap"], SIZES["varactor_cap"])
# The gate stack rises from the gate strap inside the varactor's span where it can, so that a
# wide varactor does not push its cap out of the cluster.
gate_stack_x = varactor_cap_x + 0.5
if gate_stack_x + 0.8 > varactor_right - 0.4:
    gate_stack_x = varactor_right + 0.6
if gate_stack_x + 1.3 > varactor_cap_x + SIZES["varactor_cap"]:
    varactor_cap_x = gate_stack_x + 1.3 - SIZES["varactor_cap"]
# lower cluster row: the trim cap beside the collector strap
vco_collector_right = vco_x + max(box.right for box in shapes(vco_npn, "m1") if box.width() > 2.0)
vco_trim_x = vco_collector_right + 1.2
HALF_WIDTH = max(vco_trim_x + SIZES["vco_trim"] + 3.4, varactor_cap_x + SIZES["varactor_cap"] + 3.4,
         buf_trim_x + SIZES["buf_trim"] + 3.4, buf_emitter.center().x + half(buf_half) + 1.5)

STRAPS = []
GROUND = []
TAIL_CURRENT = {"xvco.xmt": 4.71e-3, "xbuffer.xmt": 11.23e-3, "xbuffer.xmx": 4.5e-3}  # A at tt


def segment(layer, length, width, mirror=None, sense="opposed"):
    """One straight piece of a strap; mirror is the centre distance to the other side's piece."""
    return {"layer": layer, "length_um": round(abs(length), 3), "width_um": round(width, 3),
            "thickness_um": THICKNESS[layer], "mirror_um": None if mirror is None else round(abs(mirror), 3),
            "mirror_sense": sense}


def strap(name, side, net, terminals, segments, through=None):
    """A strap a side. One in series with a coupling cap is entered at the base, on the cap's
    far side, because the extraction renames caps but keeps the npn names."""
    entry = {"name": f"{name}_{side}", "side": side, "net": net,
             "terminals": [list(terminal) for terminal in terminals], "segments": segments}
    if through:
        entry["through"] = through
    STRAPS.append(entry)


# BUFFER TAILS
# One row: the buffer tail in two mirrored halves, each under its own emitters,
# with the cross-coupled pair's tail between them. The halves' drain buses join
# over it on Metal4 and Metal5 and their gate straps on Metal1, which clears
# the cross tail's gate strap only because its fingers are 1.5 um shorter.
vss_bar(0.0, HALF_WIDTH)
label("m3", "VSS", 0, 0.7 - DEPTH / 2)
buf_bus, buf_gate_y = tail(0.0, buf_half_size, buf_emitter.center().x, (buf_emitter.left, buf_emitter.right))
cross_bus, cross_gate_y = tail(0.0, SIZES["cross_tail"], 0.0, (-cross_emitter.right, cross_emitter.right))
stack(buf_bus.left, buf_bus.bottom, buf_bus.right, buf_bus.top, "m3", "m5")
rect("m4", -buf_bus.right, buf_bus.bottom, buf_bus.right, buf_bus.top, False)
rect("m5", -buf_bus.right, buf_bus.bottom, buf_bus.right, buf_bus.top, False)
rect("m1", -buf_emitter.center().x, buf_gate_y + 0.25, buf_emitter.center().x, buf_gate_y + 0.8, False)
label("m1", "GBUF", 0, buf_gate_y + 0.5)
label("m1", "GCROSS", 0, cross_gate_y + 0.5)
ground_layers = ("m1", "m2", "m3")
GROUND.append({"name": "buffer_tail_half", "tail": "xbuffer.xmt", "current_a": TAIL_CURRENT["xbuffer.xmt"] / 2, "kelvin": [0.0, 0.7 - DEPTH / 2],
               "segments": [segment(layer, buf_emitter.center().x + half(buf_half), 1.4 + DEPTH) for layer in ground_layers]})
GROUND.append({"name": "cross_tail", "tail": "xbuffer.xmx", "current_a": TAIL_CURRENT["xbuffer.xmx"] / 2, "kelvin": [0.0, 0.7 - DEPTH / 2],
               "segments": [segment(layer, half(cross_tail), 1.4 + DEPTH) for layer in ground_layers]})
y = max(buf_gate_y, cross_gate_y) + 0.8

# BUFFER PAIRS
# Collectors on one strip a side, TopMetal1 and TopMetal2 over Metal3, with the
# output port where the cross pair's collector meets the buffer pair's.
origin = y + 0.8 - min(buf_npn.dbbox().bottom, cross_npn.dbbox().bottom)
_, cross_collector, cross_riser, _ = npn(SIZES["cross_pair"], cross_x, origin, cross_bus, -1)
buf_base_top = origin + max(box.top for box in shapes(buf_npn, "m1") if box.width() > 2.0 and box.bottom < 0)
_, buf_collector, buf_riser, _ = npn(SIZES["buf_pair"], buf_x, origin, buf_bus, -1)
strip_y = cross_collector.top + 0.6
strip = db.DBox(cross_collector.left, strip_y, buf_collector.right, strip_y + STRIP)
rect("m3", cross_collector.left, cross_collector.bottom, buf_collector.right, strip_y + 2.0)
for x in range(int(cross_collector.left * 10), int((buf_collector.right - 2.0) * 10), 35):
    stack(x / 10, strip_y, x / 10 + 2.0, strip_y + 2.0, "m3", "tm1")
stack(strip.left, strip.bottom, strip.right, strip.top, "tm1", "tm2")
port_x = (cross_collector.right + buf_collector.left) / 2
label("tm2", "OUTP", port_x, strip.center().y)
label("tm2", "OUTN", -port_x, strip.center().y)
strap("buffer_collector", "n", "OUTN", [("Xbuffer_xq1", 0)],
      [segment("tm2", buf_collector.center().x - port_x, STRIP)])
strap("buffer_collector", "p", "OUTP", [("Xbuffer_xq2", 0)],
      [segment("tm2", buf_collector.center().x - port_x, STRIP)])
strap("cross_collector", "p", "OUTP", [("Xbuffer_xq3", 0)],
      [segment("tm2", port_x - cross_collector.center().x, STRIP)])
strap("cross_collector", "n", "OUTN", [("Xbuffer_xq4", 0)],
      [segment("tm2", port_x - cross_collector.center().x, STRIP)])

# BUFFER BASES AND CAPS
junction_y = strip.top + 0.4
resistor_y = junction_y + 1.2
# the cross caps' lower TopMetal2 bar crosses the strips 2.3 um above them, so small caps sit higher
cap_y = strip.top + max(2.2, 3.4 + CROSS_BAR - SIZES["cross_cap"] / 2)
cross_cap = cap_at(SIZES["cross_cap"], cross_cap_x, cap_y)
input_cap = cap_at(SIZES["buf_input_cap"], input_cap_x, cap_y)
buf_trim = cap_at(SIZES["buf_trim"], buf_trim_x, cap_y)
junction(cross_riser, junction_y, cross_cap)
junction(buf_riser, junction_y, input_cap)
riser_length = junction_y + 0.4 - (buf_base_top - 0.1)
# the input riser is widened outward, away from the device
rect("m2", buf_riser.left - 0.9, buf_riser.bottom, buf_riser.right, junction_y + 0.8)
base_riser = segment("m2", riser_length, buf_riser.width() + 0.9, 2 * buf_riser.center().x - 0.9)
vbb_pads = [base_resistor(SIZES["cross_res"], cross_riser, resistor_y),
            base_resistor(SIZES["buf_base_res"], buf_riser, resistor_y)]
for pad in vbb_pads:
    pad_stack(pad, "m3")
buf_vbb_y = vbb_pads[0].bottom
rect("m3", -vbb_pads[0].right, buf_vbb_y, vbb_pads[0].right, buf_vbb_y + 0.3, False)
# the common-emitter bases take VBUF, run under the VBB pads across the resistor bodies
vbuf_y = resistor_y + 1.5
rect("m3", -vbb_pads[1].right - 0.02, vbuf_y, vbb_pads[1].right + 0.02, vbuf_y + 0.4, False)
rect("m3", vbb_pads[1].left - 0.02, vbuf_y, vbb_pads[1].right + 0.02, vbb_pads[1].top)
label("m3", "VBUF", 0, vbuf_y + 0.2)
# trim cap: plate to the strip below, bottom plate out to the VSS trunk
top_plate(buf_trim, min(buf_trim.center().x, strip.right) - 1.0, strip.bottom, buf_trim.center().x + 1.0, strip.top)
rect("m5", buf_trim.right, buf_trim.center().y - 1.0, HALF_WIDTH, buf_trim.center().y + 1.0)

# cross caps: each takes the far side's strip on TopMetal2, over the other's bar
centre = cross_cap.center()
drop = (centre.x + 1.0 + TOP_METAL_SPACE, centre.x + 1.0 + TOP_METAL_SPACE + CROSS_BAR)
bar_y = 1.1 + CROSS_BAR / 2
for sign in (1, -1):
    rect("tm1", sign * centre.x - 0.95, centre.y + sign * bar_y - 0.95, sign * centre.x + 0.95, centre.y + sign * bar_y + 0.95, False)
    via_array("tv2", 0.9, 1.06, sign * centre.x - 0.45, centre.y + sign * bar_y - 0.45,
              sign * centre.x + 0.45, centre.y + sign * bar_y + 0.45, False)
rect("tm2", -drop[1], centre.y + 1.1, centre.x + 1.0, centre.y + 1.1 + CROSS_BAR, False)
rect("tm2", -drop[1], strip.top - 0.5, -drop[0], centre.y + 1.1 + CROSS_BAR, False)
rect("tm2", -centre.x - 1.0, centre.y - 1.1 - CROSS_BAR, drop[1], centre.y - 1.1, False)
rect("tm2", drop[0], strip.top - 0.5, drop[1], centre.y - 1.1, False)
crossing = centre.x + (drop[0] + drop[1]) / 2
for side, net, device, plate in (("p", "xbuffer_cross_p", "Xbuffer_xq4", "OUTP xbuffer.xcx1"),
                               ("n", "xbuffer_cross_n", "Xbuffer_xq3", "OUTN xbuffer.xcx2")):
    strap("cross_coupling", side, net, [(device, 1)],
          [segment("tm2", crossing, CROSS_BAR, 2.2 + CROSS_BAR, "aiding"),
           segment("tm2", centre.y + bar_y - strip.center().y, CROSS_BAR, drop[0] + drop[1])], plate)
buf_top = cap_y + max(SIZES["cross_cap"], SIZES["buf_input_cap"], SIZES["buf_trim"]) + 0.6
no_fill(-HALF_WIDTH, strip.bottom - 8.0, HALF_WIDTH, buf_top)
no_fill_under([cross_cap, input_cap, buf_trim])

# VCO TAIL AND PAIR
# the VCO's VSS bar and tail run under the buffer trim cap, which is taller than the input caps
vco_bar_y = max(cross_cap.top, input_cap.top) + 0.6 + DEPTH
vss_bar(vco_bar_y, HALF_WIDTH)
label("m3", "VSS", 0, vco_bar_y + 0.7 - DEPTH / 2)
vco_bus, vco_gate_y = tail(vco_bar_y, vco_tail_size, 0.0, (-vco_emitter.right, vco_emitter.right))
GROUND.append({"name": "vco_tail", "tail": "xvco.xmt", "current_a": TAIL_CURRENT["xvco.xmt"] / 2, "kelvin": [0.0, vco_bar_y + 0.7 - DEPTH / 2],
               "segments": [segment(layer, half(vco_tail), 1.4 + DEPTH) for layer in ground_layers]})
label("m1", "GVCO", 0, vco_gate_y + 0.5)
y = vco_gate_y + 0.8
origin = y + 0.8 - vco_npn.dbbox().bottom
_, vco_collector, vco_riser, _ = npn(SIZES["vco_pair"], vco_x, origin, vco_bus, -1)
strip_y = vco_collector.top + 0.6
rect("m3", vco_collector.left, vco_collector.bottom, vco_collector.right, strip_y + 2.0)
for x in range(int(vco_collector.left * 10), int((vco_collector.right - 2.0) * 10), 35):
    stack(x / 10, strip_y, x / 10 + 2.0, strip_y + 2.0, "m3", "tm1")

# coupling caps over the base risers, bottom plate down to the riser
coupling_y = strip_y + 2.0 + 2.2
coupling = cap_at(SIZES["vco_coupling"], coupling_x, coupling_y)
junction_y = strip_y + 2.0 + 0.4
junction_x = coupling.right - 1.4
stack(junction_x, junction_y, junction_x + 0.8, junction_y + 0.8, "m2", "m5")
rect("m5", junction_x, junction_y, junction_x + 0.8, coupling.bottom)
rect("m2", junction_x, junction_y, vco_riser.right, junction_y + 0.8)
pad = base_resistor(SIZES["vco_base_res"], vco_riser, junction_y + 2.0)
pad_stack(pad, "m3")
rect("m3", -pad.right, pad.bottom, pad.right, pad.top, False)
# VBB spine down to the buffer's line
rect("m4", -0.3, buf_vbb_y - 0.2, 0.3, pad.top + 0.2, False)
stack(-0.3, buf_vbb_y - 0.2, 0.3, buf_vbb_y + 0.5, "m3", "m4", False)
stack(-0.3, pad.bottom - 0.2, 0.3, pad.top + 0.2, "m3", "m4", False)
label("m4", "VBB", 0, pad.bottom)

# TANK CLUSTER
# Trim cap beside the collector strap, band and varactor caps above, all
# under one TopMetal1 plate a side that starts on the collector strip.
vco_trim = cap_at(SIZES["vco_trim"], vco_trim_x, max(strip_y - TRIM_DROP, buf_trim.top + 2.2))
rect("m5", vco_trim.right, vco_trim.center().y - 1.0, HALF_WIDTH, vco_trim.center().y + 1.0)
band0_y = max(coupling.top + ROW_GAP, vco_trim.top + ROW_GAP, coupling_y + coupling_plate.top + 1.7 - min(0.0, bbox(cap(SIZES["band0_cap"]), "tm1").bottom))
band0 = cap_at(SIZES["band0_cap"], band0_left, band0_y)
# band1 and the varactor cap clear the coupling cap, so they sit lower, but above the collector strip
band1_y = max(vco_trim.top + mim_space(SIZES["vco_trim"], SIZES["band1_cap"], SIZES["varactor_cap"]), strip_y + 3.0)
band1 = cap_at(SIZES["band1_cap"], band1_left, band1_y)
varactor_cap = cap_at(SIZES["varactor_cap"], varactor_cap_x, band1_y)
trim_plate, band0_plate, band1_plate, varactor_plate = (plate_box(mim) for mim in (vco_trim, band0, band1, varactor_cap))
cluster_top = max(band0_plate.top, band1_plate.top, varactor_plate.top)
plate_left = coupling_x + coupling_plate.right + 1.7
# the plate covers every PCell plate whole, because a step of a few nm leaves a notch
rect("tm1", plate_left, trim_plate.bottom, trim_plate.right, cluster_top)
rect("tm1", band0_plate.left, band0_plate.bottom, varactor_plate.right, cluster_top)
rect("tm1", max(band1_plate.left, plate_left), min(band1_plate.bottom, varactor_plate.bottom), varactor_plate.right, cluster_top)
label("tm1", "TN", vco_collector.center().x, strip_y + 1.0)
top.shapes(layout.layer(126, 25)).insert(db.DText("TP", db.DTrans(db.DVector(-vco_collector.center().x, strip_y + 1.0))))
tank = [(mim, mim.width() * mim.height()) for mim in (vco_trim, band0, band1, varactor_cap)]
total = sum(area for _, area in tank)
# the trim cap sits below the strip and the rest above, so the path is the area-weighted
# mean distance of the cap centres, which is never shorter than the path to their centroid
along = sum(abs(mim.center().y - (strip_y + 1.0)) * area for mim, area in tank) / total
across = sum(abs(mim.center().x - vco_collector.center().x) * area for mim, area in tank) / total
plate_width = vco_trim.right - plate_left
pieces = [segment("tm1", along, plate_width, 2 * (plate_left + plate_width / 2))]
if across > 0.5:
    pieces.append(segment("tm1", across, cluster_top - band1_y))
strap("vco_collector", "p", "TP", [("Xvco_xq1", 0)], pieces)
strap("vco_collector", "n", "TN", [("Xvco_xq2", 0)], pieces)

# coupling caps: each takes the far side's plate on TopMetal2
centre = coupling.center()
land = (plate_left + 0.05, plate_left + 1.95)
# the stubs keep 1.7 um from band0's plate above the cap, over TM1.b's 1.64 um
inner = min(COUPLING_GAP / 2, band0_plate.bottom - 1.7 - 1.9 - centre.y)
if inner < 1.0:
    raise SystemExit("the VCO coupling bars do not fit between the coupling cap and band0")
for sign in (1, -1):
    rect("tm1", sign * centre.x - 0.95, centre.y + sign * inner, sign * centre.x + 0.95, centre.y + sign * (inner + 1.9), False)
    via_array("tv2", 0.9, 1.06, sign * centre.x - 0.45, centre.y + sign * (inner + 0.5),
              sign * centre.x + 0.45, centre.y + sign * (inner + 1.4), False)
    via_array("tv2", 0.9, 1.06, -sign * land[1], centre.y + sign * (inner + 0.5),
              -sign * land[0], centre.y + sign * (inner + COUPLING_BAR - 0.5), False)
rect("tm2", -land[1], centre.y + inner, centre.x + 1.0, centre.y + inner + COUPLING_BAR, False)
rect("tm2", -centre.x - 1.0, centre.y - inner - COUPLING_BAR, land[1], centre.y - inner, False)
for side, net, device, plate in (("p", "xvco_base_n", "Xvco_xq2", "TP xvco.xcc1"),
                               ("n", "xvco_base_p", "Xvco_xq1", "TN xvco.xcc2")):
    strap("vco_coupling", side, net, [(device, 1)],
          [segment("tm2", centre.x + (land[0] + land[1]) / 2, COUPLING_BAR, 2 * inner + COUPLING_BAR, "aiding")], plate)

# buffer input caps: the plate comes down to them on TopMetal2, narrow beside
# the buffer's trim cap and wide above it, so that it never crosses an output net
centre = input_cap.center()
narrow = (drop[1] + 2.1, buf_trim.left - 1.0)
wide = (narrow[0], vco_trim.right - 0.6)
step_y = buf_trim.top + 1.0
landing = vco_trim.bottom + 1.0
rect("tm1", centre.x - 2.5, centre.y - 1.0, centre.x + 2.5, centre.y + 1.0)
via_array("tv2", 0.9, 1.06, centre.x - 2.0, centre.y - 0.5, centre.x + 2.0, centre.y + 0.5)
rect("tm2", narrow[0], centre.y - 1.0, narrow[1], step_y)
rect("tm2", wide[0], step_y, wide[1], landing + 1.0)
via_array("tv2", 0.9, 1.06, wide[0] + 0.5, landing - 0.5, wide[1] - 0.5, landing + 0.5)
feed_path = [segment("tm1", strip_y + 1.0 - landing, plate_width, 2 * (plate_left + plate_width / 2)),
             segment("tm2", landing - step_y, wide[1] - wide[0], wide[0] + wide[1]),
             segment("tm2", step_y - centre.y, narrow[1] - narrow[0], narrow[0] + narrow[1]), base_riser]
strap("buffer_input", "p", "xbuffer_base_p", [("Xbuffer_xq1", 1)], feed_path, "TP xbuffer.xci1")
strap("buffer_input", "n", "xbuffer_base_n", [("Xbuffer_xq2", 1)], feed_path, "TN xbuffer.xci2")
no_fill(-HALF_WIDTH, input_cap.bottom, HALF_WIDTH, cluster_top + 0.6)
no_fill_under([coupling, vco_trim, band0, band1, varactor_cap])

# BAND SWITCHES
switch_bar_y = cluster_top + 1.2
rect("m1", -HALF_WIDTH, switch_bar_y, HALF_WIDTH, switch_bar_y + 1.4, False)
ptaps([-2.5, 1.5], switch_bar_y + 0.2)
y = switch_bar_y + 1.9
band_buses = []
for cell_size, gate, reach in ((SIZES["band1_switch"], "BAND1", band_res_x[1]), (SIZES["band0_switch"], "BAND0", band_res_x[0])):
    buses, y = switch_row(y, cell_size, gate, reach + 0.3, reach + 0.3)
    band_buses.append(buses)
    y += 0.9
band_buses.reverse()
resistor_top = switch_bar_y
for k, (x, mim) in enumerate(zip(band_res_x, (band0, band1))):
    device = rppd(SIZES["band0_res" if k == 0 else "band1_res"])
    pads = shapes(device, "m1")
    offset_x, offset_y = x - (pads[0].left + pads[0].right) / 2, switch_bar_y + 0.7 - (pads[0].bottom + pads[0].top) / 2
    place(device, offset_x, offset_y)
    high = pads[-1].moved(offset_x, offset_y)
    pad_stack(high, "m4")
    lower, upper = band_buses[k]
    stack(x - 0.3, upper[0], x + 0.3, upper[1], "m2", "m4", False)
    stack(-x - 0.3, lower[0], -x + 0.3, lower[1], "m2", "m4", False)
    rect("m4", x - 0.3, mim.top - 0.3, x + 0.3, high.top, False)
    rect("m4", -x - 0.3, mim.top - 0.3, -x + 0.3, high.top, False)
    stack(x - 0.3, mim.top - 0.3, x + 0.3, mim.top + 0.5, "m4", "m5")
    resistor_top = max(resistor_top, high.top)

# VARACTORS
vtune_y = max(y, resistor_top) + 0.8
rect("m1", -(varactor_right + 2.6), vtune_y, varactor_right + 2.6, vtune_y + 1.0, False)
label("m1", "VTUNE", 0, vtune_y + 0.5)
ntap = pcell("ntap1", w="1u", l="1u")
place(ntap, -0.5, vtune_y, False)
place(ntap, varactor_right + 1.5, vtune_y)
place(ntap, varactor_x + varactor_half + TAP_GAP / 2 - 0.5, vtune_y)
active_y = vtune_y + 1.3
halves = (varactor_x, varactor_x + varactor_half + TAP_GAP)
strips = shapes(varactor, "m1")
for x in halves:
    place(varactor, x, active_y)
    for piece in strips:
        rect("m1", x + piece.left, vtune_y + 0.5, x + piece.right, active_y)
height = bbox(varactor, "activ").height()
rect("nwell", -(varactor_right + 2.8), vtune_y - 0.3, varactor_right + 2.8, active_y + height + 0.31, False)
poly = bbox(varactor, "poly")
gate_bar(halves[0] + poly.left, halves[1] + poly.right, active_y + height, True)
gate_y = active_y + height + 0.25
rect("m1", halves[1] + poly.right, gate_y, gate_stack_x + 0.8, gate_y + 0.55)
stack(gate_stack_x, gate_y, gate_stack_x + 0.8, gate_y + 0.8, "m1", "m4")
rect("m4", gate_stack_x, varactor_cap.top - 0.3, gate_stack_x + 0.8, gate_y + 0.8)
stack(gate_stack_x, varactor_cap.top - 0.3, gate_stack_x + 0.8, varactor_cap.top + 0.5, "m4", "m5")

# varactor gate feeds, turned along the row
device = rppd(SIZES["varactor_res"])
pads = shapes(device, "m1")
feed_y = gate_y + 0.55 + 1.2
feed_x = gate_stack_x - 0.6 - pads[0].top
place(device, feed_x, feed_y, True, 1)
near = db.DBox(feed_x - pads[0].top, feed_y + pads[0].left, feed_x - pads[0].bottom, feed_y + pads[0].right)
far = db.DBox(feed_x - pads[-1].top, feed_y + pads[-1].left, feed_x - pads[-1].bottom, feed_y + pads[-1].right)
rect("m1", near.left, gate_y, gate_stack_x + 0.8, near.top)
rect("m1", -far.right, far.bottom, far.right, far.top, False)
label("m1", "VVAR", 0, (far.bottom + far.top) / 2)

# SUPPLY TRUNKS
# in pieces between the bars, whose own vias must not overlap the trunk's
stack(HALF_WIDTH - 2.0, 1.4, HALF_WIDTH, vco_bar_y - DEPTH, "m1", "m5")
stack(HALF_WIDTH - 2.0, vco_bar_y + 1.4, HALF_WIDTH, switch_bar_y + 1.4, "m1", "m5")

# OUTPUT
output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)
box = top.dbbox()
report = {"generator": "layout/core.py", "gds": os.path.basename(output), "frequency_hz": 38.5e9,
          "core_um": [round(box.width(), 3), round(box.height(), 3)], "straps": STRAPS, "ground": GROUND}
with open(os.path.splitext(output)[0] + "_straps.json", "w") as stream:
    json.dump(report, stream, indent=1)
    stream.write("\n")
