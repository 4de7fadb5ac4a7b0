import os
import sys

pdk = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [pdk, os.path.join(pdk, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# DEVICE SIZES
# Copied from cells/vco.sp and cells/buffer.sp. MOS are (w, l, fingers) in um,
# rppd (w, l), cap_cmim the side of a square plate, npn13G2 its Nx.
SIZES = {
    "vco_pair": 4,
    "vco_tail": (245, 0.3, 12),
    "vco_coupling": 8.0,
    "vco_base_res": (0.5, 4),
    "varactor_cap": 14.2,
    "varactor": (24, 0.5, 24),
    "varactor_res": (0.5, 6),
    "band0_cap": 5.9,
    "band0_switch": (46, 0.13, 10),
    "band0_res": (0.5, 20),
    "band1_cap": 8.4,
    "band1_switch": (92, 0.13, 20),
    "band1_res": (0.5, 20),
    "vco_trim": 11.1,
    "buf_input_cap": 6.8,
    "buf_base_res": (0.5, 4),
    "buf_pair": 8,
    "buf_tail": (580, 0.3, 28),
    "cross_pair": 4,
    "cross_cap": 6.0,
    "cross_res": (0.5, 4),
    "cross_tail": (230, 0.3, 12),
    "buf_trim": 13.8,
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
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
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = round(x0 + i * pitch, 3), round(y0 + j * pitch, 3)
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
    w, l, fingers = size
    return pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=str(fingers))


def cap(side):
    return pcell("cmim", w=f"{side:g}u", l=f"{side:g}u")


def rppd(size):
    w, l = size
    return pcell("rppd", w=f"{w:g}u", l=f"{l:g}u")


def ptaps(xs, y):
    tap = pcell("ptap1", w="1u", l="1u")
    for x in xs:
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
    rect("m1", -half_width, y0, half_width, y0 + 1.4, False)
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
    ya = y0 + 1.9
    h = active.height()
    place(device, x0, ya, mirror)
    bus = (ya + 0.45 * h, ya + h - 0.05)
    drains = []
    for k, strip in enumerate(strips):
        left, right = x0 + strip.left, x0 + strip.right
        if k % 2 == 0:
            rect("m1", left, y0 + 1.0, right, ya, mirror)
        else:
            middle = (left + right) / 2
            rect("m1", middle - 0.13, bus[0], middle + 0.13, bus[1], mirror)
            via_array("v1", 0.19, 0.29, middle - 0.095, bus[0] + 0.05, middle + 0.095, bus[1] - 0.05, mirror)
            drains.append(middle)
    bus_box = db.DBox(min(drains[0] - 0.2, reach[0]), bus[0], max(drains[-1] + 0.2, reach[1]), bus[1])
    rect("m2", bus_box.left, bus_box.bottom, bus_box.right, bus_box.top, mirror)
    rect("m3", bus_box.left, bus_box.bottom, bus_box.right, bus_box.top, mirror)
    via_array("v2", 0.19, 0.29, bus_box.left + 0.05, bus_box.bottom + 0.05, bus_box.right - 0.05, bus_box.top - 0.05, mirror)
    gate_bar(x0 + poly.left, x0 + poly.right, ya + h, mirror)
    return bus_box, ya + h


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
    h = active.height()
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x0, y0))))
    buses = [(y0 + 0.05, y0 + 0.45 * h), (y0 + 0.55 * h, y0 + h - 0.05)]
    for k, strip in enumerate(strips):
        low, high = buses[k % 2]
        centre = x0 + (strip.left + strip.right) / 2
        rect("m1", centre - 0.13, low, centre + 0.13, high, False)
        via_array("v1", 0.19, 0.29, centre - 0.095, low + 0.05, centre + 0.095, high - 0.05, False)
    rect("m2", -reach_left, buses[0][0], x0 + strips[-1].right + 0.1, buses[0][1], False)
    rect("m2", x0 + strips[0].left - 0.1, buses[1][0], reach_right, buses[1][1], False)
    gate_bar(x0 + poly.left, x0 + poly.right, y0 + h)
    label("m1", gate, 0, y0 + h + 0.5)
    return buses, y0 + h + 0.80


# CELLS AND WIDTHS
width, length, fingers = SIZES["buf_tail"]
buf_half_size = (width / 2, length, fingers // 2)
buf_half = mos(buf_half_size)
cross_tail = mos(SIZES["cross_tail"])
buf_npn = pcell("npn13G2", Nx=SIZES["buf_pair"])
cross_npn = pcell("npn13G2", Nx=SIZES["cross_pair"])
vco_npn = pcell("npn13G2", Nx=SIZES["vco_pair"])
varactor = mos(SIZES["varactor"], "pmos")
switches = [mos(SIZES["band0_switch"]), mos(SIZES["band1_switch"])]


def half(cell):
    return bbox(cell, "activ").width() / 2


def base_left(cell):
    return min(box.left for box in shapes(cell, "m1") if box.width() > 2.0)




GAP = 1.0
RISER = (2.575, 1.975)  # riser span left of the base bar's start, from npn()

# x of the right-hand devices
cross_x = GAP - cross_npn.dbbox().left
buf_x = max(cross_x + cross_npn.dbbox().right + GAP - buf_npn.dbbox().left,
            half(cross_tail) + 1.0 + half(buf_half) - bbox(buf_npn, "m2").center().x,
            cross_x + base_left(cross_npn) - RISER[1] + 1.0 + SIZES["cross_cap"] + 0.6 + 1.5 - base_left(buf_npn) + RISER[0])
vco_x = GAP - vco_npn.dbbox().left
buf_emitter = bbox(buf_npn, "m2").moved(buf_x, 0)
cross_emitter = bbox(cross_npn, "m2").moved(cross_x, 0)
vco_emitter = bbox(vco_npn, "m2").moved(vco_x, 0)

cross_riser_right = cross_x + base_left(cross_npn) - RISER[1]
buf_riser_right = buf_x + base_left(buf_npn) - RISER[1]
vco_riser_right = vco_x + base_left(vco_npn) - RISER[1]
cross_cap_x = cross_riser_right + 1.0
input_cap_x = buf_riser_right + 1.0
buf_trim_x = input_cap_x + SIZES["buf_input_cap"] + 2.0
coupling_x = vco_riser_right + 1.0
strap_x = input_cap_x + SIZES["buf_input_cap"] / 2  # TN strap centre, down onto the buffer input cap

switch_half = max(half(cell) for cell in switches)
band_res_x = [switch_half + 1.5, 0.0]
band0_left = max(1.2, band_res_x[0] + 0.6 - SIZES["band0_cap"])
band0_right = band0_left + SIZES["band0_cap"]
band1_left = band0_right + 2.0
band_res_x[1] = max(band1_left + 0.5, band_res_x[0] + 1.6)
varactor_x = 1.8
varactor_right = varactor_x + bbox(varactor, "activ").width()
varactor_cap_x = band1_left + SIZES["band1_cap"] + 2.0
gate_stack_x = max(varactor_right + 0.6, varactor_cap_x + 0.5)
vco_trim_x = max(varactor_cap_x + SIZES["varactor_cap"], gate_stack_x + 1.4) + 2.0
HW = max(vco_trim_x + SIZES["vco_trim"] + 2.6, buf_trim_x + SIZES["buf_trim"] + 2.6,
         buf_emitter.center().x + half(buf_half) + 1.5)
OUT_X = HW + 1.0  # OUTP trunk on TopMetal2, outside the VSS trunk


# BUFFER TAILS
# One row: the buffer tail in two mirrored halves, each under its own emitters,
# with the cross-coupled pair's tail between them. The halves' drain buses join
# over it on Metal4 and Metal5 and their gate straps on Metal1, which clears
# the cross tail's gate strap only because its fingers are 1.5 um shorter.
vss_bar(0.0, HW)
label("m1", "VSS", 0, 0.7)
buf_bus, buf_gate_y = tail(0.0, buf_half_size, buf_emitter.center().x, (buf_emitter.left, buf_emitter.right))
cross_bus, cross_gate_y = tail(0.0, SIZES["cross_tail"], 0.0, (-cross_emitter.right, cross_emitter.right))
stack(buf_bus.left, buf_bus.bottom, buf_bus.right, buf_bus.top, "m3", "m5")
rect("m4", -buf_bus.right, buf_bus.bottom, buf_bus.right, buf_bus.top, False)
rect("m5", -buf_bus.right, buf_bus.bottom, buf_bus.right, buf_bus.top, False)
rect("m1", -buf_emitter.center().x, buf_gate_y + 0.25, buf_emitter.center().x, buf_gate_y + 0.8, False)
label("m1", "GBUF", 0, buf_gate_y + 0.5)
label("m1", "GCROSS", 0, cross_gate_y + 0.5)
y = max(buf_gate_y, cross_gate_y) + 0.8

# BUFFER PAIRS
origin = y + 0.8 - min(buf_npn.dbbox().bottom, cross_npn.dbbox().bottom)
_, cross_collector, cross_riser, _ = npn(SIZES["cross_pair"], cross_x, origin, cross_bus, -1)
_, buf_collector, buf_riser, buf_outline = npn(SIZES["buf_pair"], buf_x, origin, buf_bus, -1)
strip_y = cross_collector.top + 0.6
rect("m3", cross_collector.left, cross_collector.bottom, buf_collector.right, strip_y + 2.0)
for x in range(int(cross_collector.left * 10), int((buf_collector.right - 2.0) * 10), 35):
    stack(x / 10, strip_y, x / 10 + 2.0, strip_y + 2.0, "m3", "tm1")
rect("tm1", cross_collector.left, strip_y, OUT_X + 4.0, strip_y + 2.0)
stack(OUT_X, strip_y, OUT_X + 4.0, strip_y + 2.0, "tm1", "tm2")

# BUFFER BASES AND CAPS
junction_y = strip_y + 2.0 + 0.4
resistor_y = junction_y + 1.2
cap_y = strip_y + 2.0 + 2.2
cross_cap = cap_at(SIZES["cross_cap"], cross_cap_x, cap_y)
input_cap = cap_at(SIZES["buf_input_cap"], input_cap_x, cap_y)
buf_trim = cap_at(SIZES["buf_trim"], buf_trim_x, cap_y)
junction(cross_riser, junction_y, cross_cap)
junction(buf_riser, junction_y, input_cap)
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
# trim cap: plate to OUTP below, bottom plate out to the VSS trunk
top_plate(buf_trim, buf_trim.center().x - 1.0, strip_y, buf_trim.center().x + 1.0, strip_y + 2.0)
rect("m5", buf_trim.right, buf_trim.center().y - 1.0, HW, buf_trim.center().y + 1.0)
# cross caps: each takes the far side's collector node on TopMetal2
centre = cross_cap.center()
rect("tm1", centre.x - 0.95, centre.y + 1.15, centre.x + 0.95, centre.y + 3.05, False)
rect("tm1", -centre.x - 0.95, centre.y - 3.05, -centre.x + 0.95, centre.y - 1.15, False)
via_array("tv2", 0.9, 1.06, centre.x - 0.45, centre.y + 1.65, centre.x + 0.45, centre.y + 2.55, False)
via_array("tv2", 0.9, 1.06, -centre.x - 0.45, centre.y - 2.55, -centre.x + 0.45, centre.y - 1.65, False)
rect("tm2", -OUT_X - 4.0, centre.y + 1.1, centre.x + 1.0, centre.y + 3.1, False)
rect("tm2", -centre.x - 1.0, centre.y - 3.1, OUT_X + 4.0, centre.y - 1.1, False)
buf_top = cap_y + max(SIZES["cross_cap"], SIZES["buf_input_cap"], SIZES["buf_trim"]) + 0.6

# VCO TAIL AND PAIR
vss_bar(buf_top + 0.6, HW)
vco_bus, vco_gate_y = tail(buf_top + 0.6, SIZES["vco_tail"], 0.0, (-vco_emitter.right, vco_emitter.right))
label("m1", "GVCO", 0, vco_gate_y + 0.5)
y = vco_gate_y + 0.8
origin = y + 0.8 - vco_npn.dbbox().bottom
_, vco_collector, vco_riser, _ = npn(SIZES["vco_pair"], vco_x, origin, vco_bus, -1)
strip_y = vco_collector.top + 0.6
rect("m3", vco_collector.left, vco_collector.bottom, vco_collector.right, strip_y + 2.0)
for x in range(int(vco_collector.left * 10), int((vco_collector.right - 2.0) * 10), 35):
    stack(x / 10, strip_y, x / 10 + 2.0, strip_y + 2.0, "m3", "tm1")
vco_strip_y = strip_y
riser_x = varactor_cap_x + SIZES["varactor_cap"] / 2  # TN up through the varactor cap's plate
rect("tm1", vco_collector.left, strip_y, max(strap_x, riser_x) + 1.0, strip_y + 2.0)

junction_y = strip_y + 2.0 + 0.4
resistor_y = junction_y + 1.2
coupling = cap_at(SIZES["vco_coupling"], coupling_x, strip_y + 2.0 + 2.2)
junction(vco_riser, junction_y, coupling)
pad = base_resistor(SIZES["vco_base_res"], vco_riser, resistor_y)
pad_stack(pad, "m3")
rect("m3", -pad.right, pad.bottom, pad.right, pad.top, False)
# VBB spine down to the buffer's line
rect("m4", -0.3, buf_vbb_y - 0.2, 0.3, pad.top + 0.2, False)
stack(-0.3, buf_vbb_y - 0.2, 0.3, buf_vbb_y + 0.5, "m3", "m4", False)
stack(-0.3, pad.bottom - 0.2, 0.3, pad.top + 0.2, "m3", "m4", False)
label("m4", "VBB", 0, pad.bottom)
# coupling caps: each takes the far side's tank node on TopMetal2
centre = coupling.center()
rect("tm1", centre.x - 0.95, centre.y + 1.15, centre.x + 0.95, centre.y + 3.05, False)
rect("tm1", -centre.x - 0.95, centre.y - 3.05, -centre.x + 0.95, centre.y - 1.15, False)
for sign in (1, -1):
    via_array("tv2", 0.9, 1.06, sign * centre.x - 0.45, centre.y + sign * 2.1 - 0.45,
              sign * centre.x + 0.45, centre.y + sign * 2.1 + 0.45, False)
    via_array("tv2", 0.9, 1.06, -sign * riser_x - 0.45, centre.y + sign * 2.1 - 0.45,
              -sign * riser_x + 0.45, centre.y + sign * 2.1 + 0.45, False)
rect("tm2", -riser_x - 1.0, centre.y + 1.1, centre.x + 1.0, centre.y + 3.1, False)
rect("tm2", -centre.x - 1.0, centre.y - 3.1, riser_x + 1.0, centre.y - 1.1, False)
vco_pair_top = max(coupling.top + 0.6, pad.top + 0.8)

# BAND SWITCHES
a = vco_pair_top + 0.6
rect("m1", -HW, a, HW, a + 1.4, False)
ptaps([-2.5, 1.5], a + 0.2)
y = a + 1.9
band_buses = []
for cell_size, gate, reach in ((SIZES["band1_switch"], "BAND1", band_res_x[1]), (SIZES["band0_switch"], "BAND0", band_res_x[0])):
    buses, y = switch_row(y, cell_size, gate, reach + 0.3, reach + 0.3)
    band_buses.append(buses)
    y += 0.9
band_buses.reverse()
res_top = a
for k, x in enumerate(band_res_x):
    device = rppd(SIZES["band0_res" if k == 0 else "band1_res"])
    pads = shapes(device, "m1")
    offset_x, offset_y = x - (pads[0].left + pads[0].right) / 2, a + 0.7 - (pads[0].bottom + pads[0].top) / 2
    place(device, offset_x, offset_y)
    high = pads[-1].moved(offset_x, offset_y)
    pad_stack(high, "m4")
    lower, upper = band_buses[k]
    stack(x - 0.3, upper[0], x + 0.3, upper[1], "m2", "m4", False)
    stack(-x - 0.3, lower[0], -x + 0.3, lower[1], "m2", "m4", False)
    rect("m4", x - 0.3, upper[0], x + 0.3, high.top, False)
    rect("m4", -x - 0.3, lower[0], -x + 0.3, high.top, False)
    res_top = max(res_top, high.top)
    band_buses[k] = (x, high.bottom)

# VARACTORS
yv = max(y, res_top) + 0.8
rect("m1", -(varactor_right + 2.6), yv, varactor_right + 2.6, yv + 1.0, False)
label("m1", "VTUNE", 0, yv + 0.5)
ntap = pcell("ntap1", w="1u", l="1u")
place(ntap, -0.5, yv, False)
place(ntap, varactor_right + 1.5, yv)
ya = yv + 1.3
place(varactor, varactor_x, ya)
strips = shapes(varactor, "m1")
for strip in strips:
    rect("m1", varactor_x + strip.left, yv + 0.5, varactor_x + strip.right, ya)
height = bbox(varactor, "activ").height()
rect("nwell", -(varactor_right + 2.8), yv - 0.3, varactor_right + 2.8, ya + height + 0.31, False)
poly = bbox(varactor, "poly")
gate_bar(varactor_x + poly.left, varactor_x + poly.right, ya + height, True)
gate_y = ya + height + 0.25
rect("m1", varactor_x + poly.right, gate_y, gate_stack_x + 0.8, gate_y + 0.55)
stack(gate_stack_x, gate_y, gate_stack_x + 0.8, gate_y + 0.8, "m1", "m4")

# varactor gate feeds, turned along the row
device = rppd(SIZES["varactor_res"])
pads = shapes(device, "m1")
rv_y = gate_y + 0.55 + 1.2
rv_x = gate_stack_x - 0.6 - pads[0].top
place(device, rv_x, rv_y, True, 1)
near = db.DBox(rv_x - pads[0].top, rv_y + pads[0].left, rv_x - pads[0].bottom, rv_y + pads[0].right)
far = db.DBox(rv_x - pads[-1].top, rv_y + pads[-1].left, rv_x - pads[-1].bottom, rv_y + pads[-1].right)
rect("m1", near.left, gate_y, gate_stack_x + 0.8, near.top)
rect("m1", -far.right, far.bottom, far.right, far.top, False)
label("m1", "VVAR", 0, (far.bottom + far.top) / 2)

# VCO CAPS
cap_y = rv_y + 0.7 + 1.2
band0 = cap_at(SIZES["band0_cap"], band0_left, cap_y)
band1 = cap_at(SIZES["band1_cap"], band1_left, cap_y)
varactor_cap = cap_at(SIZES["varactor_cap"], varactor_cap_x, cap_y)
vco_trim = cap_at(SIZES["vco_trim"], vco_trim_x, cap_y)
for k, (x, low) in enumerate(band_buses):
    rect("m4", x - 0.3, low, x + 0.3, cap_y + 0.5)
    stack(x - 0.3, cap_y - 0.3, x + 0.3, cap_y + 0.5, "m4", "m5")
rect("m4", gate_stack_x, gate_y, gate_stack_x + 0.8, cap_y + 0.5)
stack(gate_stack_x, cap_y - 0.3, gate_stack_x + 0.8, cap_y + 0.5, "m4", "m5")
rect("m5", vco_trim.right, vco_trim.center().y - 1.0, HW, vco_trim.center().y + 1.0)

# TANK BUS
bus_y = cap_y + max(SIZES[name] for name in ("band0_cap", "band1_cap", "varactor_cap", "vco_trim")) + 2.2
rect("tm1", band0.left, bus_y, HW, bus_y + 3.0)
for mim in (band0, band1, varactor_cap, vco_trim):
    top_plate(mim, mim.center().x - 1.0, mim.center().y, mim.center().x + 1.0, bus_y + 1.0)
rect("tm1", strap_x - 1.0, input_cap.center().y, strap_x + 1.0, vco_strip_y + 2.0)
rect("tm1", riser_x - 1.0, vco_strip_y, riser_x + 1.0, bus_y + 1.0)
label("tm1", "TN", HW - 3.0, bus_y + 1.5)
top.shapes(layout.layer(126, 25)).insert(db.DText("TP", db.DTrans(db.DVector(-HW + 3.0, bus_y + 1.5))))
top_y = bus_y + 3.0

# OUTPUT AND SUPPLY TRUNKS
rect("tm2", OUT_X, cross_collector.top, OUT_X + 4.0, top_y)
top.shapes(layout.layer(134, 25)).insert(db.DText("OUTP", db.DTrans(db.DVector(OUT_X + 2.0, top_y - 1.0))))
top.shapes(layout.layer(134, 25)).insert(db.DText("OUTN", db.DTrans(db.DVector(-OUT_X - 2.0, top_y - 1.0))))
stack(HW - 2.0, 0.0, HW, bus_y - 2.0, "m1", "m5")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(output, options)
