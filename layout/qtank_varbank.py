import pya

# LAYERS
ACTIV = (1, 0)
PSD = (14, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# ARRAY OF UNITS, TOP ROW FIRST
# A unit is one varactor (Nx 1), its two coupling caps (tank_n above, tank_p below) and its two gate resistors.
# "D" is a dummy unit with every terminal on vss. Each group is symmetric through the array centre, so its
# centroid is the centre; the dummies stand at the ends of the rows.
ARRAY = [
    "D D 2 1 2 f 1 2 D",
    "D D 2 0 f 0 2 D D",
    "D 2 1 f 2 1 2 D D",
]
CONTROL = {"0": "c0", "1": "c1", "2": "c2", "f": "vtune", "D": "vss"}

PITCH = 12.6         # column pitch: the cap's Metal5 plate (CAP + 0.6) and space
CAP = 10.0           # unit cap side, 100 um^2
VAR_W = 8.1          # unit varactor width (um); its gate bars lie 0.3 to 0.56 um inside VAR_W / 2
STACK = (5.05, 6.55)  # gate band and via stack beyond the gate bars, level with the gate resistor's near end (|y| from the unit centre)
RES_X = 4.0          # gate resistors either side of the varactor
ROW_GAP = 6.0        # between the Metal5 plates of two rows; the substrate separator runs here
TRACKS = {"vss": -3.6, "c2": -2.4, "c0": -1.2, "vb_var": 0.0, "c1": 1.2, "vtune": 2.4}  # Metal3, y in the row
SPINES = ["c0", "c1", "c2", "vtune", "vb_var"]  # Metal4, both sides, from the array outwards
BUS = (57.5, 61.5)   # tank buses, |x|
SPINE_X = 62.8
SPINE_PITCH = 1.2
RING = 68.8

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("qtank_varbank")


def layer(spec):
    return layout.layer(*spec)


def rect(spec, x1, y1, x2, y2):
    top.shapes(layer(spec)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(spec, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.1):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = round(((x1 + x2) - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            rect(spec, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def via12(x1, y1, x2, y2):
    rect(METAL1, x1, y1, x2, y2)
    rect(METAL2, x1, y1, x2, y2)
    vias(VIA1, x1, y1, x2, y2, margin=0.06)


def via23(x1, y1, x2, y2):
    rect(METAL2, x1, y1, x2, y2)
    rect(METAL3, x1, y1, x2, y2)
    vias(VIA2, x1, y1, x2, y2, margin=0.06)


def via34(x1, y1, x2, y2):
    rect(METAL3, x1, y1, x2, y2)
    rect(METAL4, x1, y1, x2, y2)
    vias(VIA3, x1, y1, x2, y2, margin=0.06)


def stack(bottom, x1, y1, x2, y2):
    """Metal pads from Metal<bottom> to Metal5 with a via array between each pair."""
    metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
    cuts = [VIA1, VIA2, VIA3, VIA4]
    for index in range(bottom - 1, 5):
        rect(metals[index], x1, y1, x2, y2)
        if index < 4:
            vias(cuts[index], x1, y1, x2, y2)


def text(spec, name, x, y):
    top.shapes(layout.layer(spec[0], 25)).insert(pya.DText(name, x, y))


def label(spec, name, x, y, half=0.5):
    rect((spec[0], 2), x - half, y - half, x + half, y + half)
    text(spec, name, x, y)


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found, run with the sg13g2 KLayout tech")
    return cell


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def pins(cell, trans):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(8, 2)))
    return [trans * box.to_dtype(layout.dbu) for box in (p.bbox() for p in region.each())]


def ptap(x1, y1, x2, y2):
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    rect(ACTIV, x1, y1, x2, y2)
    rect(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    rect(METAL1, x1, y1, x2, y2)
    vias(CONT, x1, y1, x2, y2, size=0.16, space=0.2, margin=0.08)


# CELLS
varactor = pcell("SVaricap", {"w": f"{VAR_W}u", "l": "0.8u", "Nx": 1})
well_box = pya.Region(varactor.begin_shapes_rec(layout.layer(31, 0))).bbox().to_dtype(layout.dbu)
cap = pcell("cmim", {"w": f"{CAP}u", "l": f"{CAP}u"})
res = pcell("rhigh", {"w": "0.5u", "l": "10.2u", "b": 0})
res_pins = sorted(pins(res, pya.DTrans()), key=lambda b: b.center().y)
res_mid = (res_pins[0].center().y + res_pins[1].center().y) / 2
CAP_Y = STACK[1] + 0.6 + CAP / 2        # unit centre to cap centre; Metal5 plate starts at the stack's top
HALF = CAP_Y + CAP / 2 + 0.6            # unit centre to the far edge of a cap's Metal5 plate
ROW_PITCH = 2 * HALF + ROW_GAP


def unit(x0, y0, control, gate_p, gate_n):
    """One unit centred on (x0, y0); control is the well's net, gate_p and gate_n the gate nets or None (dummy)."""
    dummy = gate_p is None
    trans = pya.DTrans(pya.DVector(x0 - well_box.center().x, y0 - well_box.center().y))
    place(varactor, trans)
    boxes = sorted(pins(varactor, trans), key=lambda b: b.area())
    well = boxes[0]
    bar_p, bar_n = sorted(boxes[1:], key=lambda b: b.center().y)  # the lower bar is G1, wired to tank_p

    # well to its control track
    pad = pya.DBox(well.left - 0.6, well.bottom + 0.07, well.right, well.top - 0.07)
    via12(pad.left, pad.bottom, pad.right, pad.top)
    track = y0 + TRACKS[control]
    rect(METAL2, pad.left, min(pad.bottom, track - 0.25), pad.left + 0.6, max(pad.top, track + 0.25))
    via23(pad.left, track - 0.25, pad.left + 0.6, track + 0.25)

    for sign, bar, gate in ((-1, bar_p, gate_p), (1, bar_n, gate_n)):
        # gate band on Metal2 from the bar to the resistor's gate end, via stack to the cap's bottom plate
        xr = x0 + sign * RES_X
        rtrans = pya.DTrans(pya.DVector(xr - 0.25, y0 - res_mid))
        place(res, rtrans)
        low, high = sorted(pins(res, rtrans), key=lambda b: b.center().y)
        near, far = (low, high) if sign < 0 else (high, low)
        band = (y0 + sign * STACK[0], y0 + sign * (STACK[0] + 0.55))
        x_near, x_far = (xr - 0.3, x0 + 1.0) if sign < 0 else (x0 - 1.0, xr + 0.3)
        rect(METAL2, x_near, band[0], x_far, band[1])
        vias(VIA1, bar.left, bar.bottom, bar.right, bar.top, margin=0.0)
        rect(METAL2, bar.left, min(bar.bottom, band[0]), bar.right, max(bar.top, band[1]))  # bar out to the band
        vias(VIA1, near.left, near.bottom, near.right, near.top, margin=0.0)
        rect(METAL2, x0 - 1.0, band[0], x0 + 1.0, y0 + sign * STACK[1])
        stack(2, x0 - 1.0, y0 + sign * (STACK[0] + 0.6), x0 + 1.0, y0 + sign * STACK[1])
        rect(METAL5, x0 - 1.0, y0 + sign * (STACK[0] + 0.6), x0 + 1.0, y0 + sign * (STACK[1] + 0.7))
        place(cap, pya.DTrans(pya.DVector(x0 - CAP / 2, y0 + sign * CAP_Y - CAP / 2)))
        if gate:
            text(METAL2, gate, x0, (band[0] + band[1]) / 2)

        # the resistor's other end to vb_var (vss in a dummy)
        bias = y0 + TRACKS["vss" if dummy else "vb_var"]
        vias(VIA1, far.left, far.bottom, far.right, far.top, margin=0.0)
        rect(METAL2, xr - 0.3, far.center().y - sign * 0.2, xr + 0.3, bias)
        rect(METAL2, xr - 0.3, bias - 0.25, xr + 0.3, bias + 0.25)
        via23(xr - 0.3, bias - 0.25, xr + 0.3, bias + 0.25)

        if dummy:
            # gate tied to vss, cap's top plate tied to its bottom plate
            xs = x0 + (0.5 if sign < 0 else 2.5)
            vss = y0 + TRACKS["vss"]
            rect(METAL2, xs - 0.3, vss, xs + 0.3, y0 + sign * (STACK[0] + 0.2))
            via23(xs - 0.3, vss - 0.25, xs + 0.3, vss + 0.25)
            tab = (y0 + sign * (STACK[0] + 0.6), y0 + sign * (STACK[1] + 1.2))
            rect(TOPMETAL1, x0 - 1.0, tab[0], x0 + 1.0, tab[1])
            rect(TOPVIA1, x0 - 0.21, y0 + sign * (STACK[0] + 1.02), x0 + 0.21, y0 + sign * (STACK[0] + 1.44))


# UNITS
rows = [line.split() for line in ARRAY]
columns = len(rows[0])
centres = {}  # group: [(x, y)]
for r, line in enumerate(rows):
    for c, group in enumerate(line):
        x0 = (c - (columns - 1) / 2) * PITCH
        y0 = ((len(rows) - 1) / 2 - r) * ROW_PITCH
        if group == "D":
            unit(x0, y0, "vss", None, None)
        else:
            index = len(centres.setdefault(group, []))
            centres[group].append((x0, y0))
            unit(x0, y0, CONTROL[group], f"g{group}{index}p", f"g{group}{index}n")

top_edge = (len(rows) - 1) / 2 * ROW_PITCH + HALF + ROW_GAP / 2
boundaries = [((len(rows) - 1) / 2 - r - 0.5) * ROW_PITCH for r in range(-1, len(rows))]
boundaries[0], boundaries[-1] = top_edge, -top_edge

# SUBSTRATE RING AND ROW SEPARATORS
for sign in (-1, 1):
    ptap(sign * RING, -top_edge - 0.5, sign * (RING + 1), top_edge + 0.5)
for ys in boundaries:
    ptap(-RING, ys - 0.5, RING, ys + 0.5)

# TRACKS AND SPINES
# Every row has the same Metal3 tracks, joined by Metal4 spines on both sides outside the tank buses;
# the vss track ends on the substrate ring.
row_centres = [((len(rows) - 1) / 2 - r) * ROW_PITCH for r in range(len(rows))]
for yr in row_centres:
    for net, dy in TRACKS.items():
        rect(METAL3, -RING - 0.5, yr + dy - 0.25, RING + 0.5, yr + dy + 0.25)
    for sign in (-1, 1):
        for index, net in enumerate(SPINES):
            xs = sign * (SPINE_X + index * SPINE_PITCH)
            via34(xs - 0.3, yr + TRACKS[net] - 0.25, xs + 0.3, yr + TRACKS[net] + 0.25)
        xv = sign * (RING + 0.5)
        via23(xv - 0.3, yr + TRACKS["vss"] - 0.25, xv + 0.3, yr + TRACKS["vss"] + 0.25)
        via12(xv - 0.3, yr + TRACKS["vss"] - 0.25, xv + 0.3, yr + TRACKS["vss"] + 0.25)
for sign in (-1, 1):
    for index, net in enumerate(SPINES):
        xs = sign * (SPINE_X + index * SPINE_PITCH)
        y_low = row_centres[-1] + TRACKS[net] - 0.25
        rect(METAL4, xs - 0.3, y_low, xs + 0.3, top_edge)
        if sign < 0:
            label(METAL4, net, xs, top_edge - 0.3, half=0.25)

# TANK BUSES AND STRAPS
# Topmetal1 buses at the sides; over each row of caps a Topmetal2 strap from its bus, with TopVia2 only on
# the caps of its own side, so tank_n is tank_p turned half a turn about the centre.
array_edge = (columns - 1) / 2 * PITCH + CAP / 2
for sign, tank in ((-1, "tank_p"), (1, "tank_n")):
    rect(TOPMETAL1, sign * BUS[0], -top_edge, sign * BUS[1], top_edge)
    label(TOPMETAL1, tank, sign * sum(BUS) / 2, 0, half=1.0)
    for r, yr in enumerate(row_centres):
        ys = yr + sign * CAP_Y
        xs = [(c - (columns - 1) / 2) * PITCH for c, g in enumerate(rows[r]) if g != "D"]
        far = (max(xs) + CAP / 2) if sign < 0 else (min(xs) - CAP / 2)
        rect(TOPMETAL2, sign * BUS[1], ys - 1.0, far, ys + 1.0)
        vias(TOPVIA2, sign * BUS[0], ys - 1.0, sign * BUS[1], ys + 1.0, size=0.9, space=1.06, margin=0.5)
    for group, places in centres.items():
        for x0, y0 in places:
            ys = y0 + sign * CAP_Y
            vias(TOPVIA2, x0 - CAP / 2 + 0.5, ys - 1.0, x0 + CAP / 2 - 0.5, ys + 1.0, size=0.9, space=1.06, margin=0.5)

label(METAL1, "vss", -RING - 0.5, 0, half=0.3)

# CENTROIDS
# The offset of each group's centroid from the array centre, which is the cell's origin.
for group in ("0", "1", "2", "f"):
    places = centres[group]
    cx = sum(x for x, _ in places) / len(places)
    cy = sum(y for _, y in places) / len(places)
    print(f"group {group}: {len(places)} units, centroid offset x {cx:+.3f} um, y {cy:+.3f} um")

out = globals().get("out", "qtank_varbank.gds")
layout.write(out)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, "sg13g2")
    view.max_hier()
    view.zoom_fit()
    size = top.dbbox()
    view.save_image(png, 800, round(800 * size.height() / size.width()))
