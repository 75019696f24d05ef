import pya

TECH = "sg13g2"
LIB = "SG13_dev"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = TECH
top = layout.create_cell("qtank_qenh")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, **params):
    cell = layout.create_cell(name, LIB, params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found, run with the {TECH} KLayout technology")
    return cell


def pins(cell, trans):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(8, 2)))
    return sorted((trans * p.bbox().to_dtype(layout.dbu) for p in region.each()),
                  key=lambda b: (b.center().x, b.center().y))


def place(cell, trans):
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return pins(cell, trans)


def array(name, x1, y1, x2, y2, size, space, margin):
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = round(((x1 + x2) - (nx - 1) * pitch - size) / 2 / 0.005) * 0.005
    y0 = round(((y1 + y2) - (ny - 1) * pitch - size) / 2 / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            box(name, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def cut(name, x, y):
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via1(x, y):
    cut("Via1", x, y)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def stack(x, y):
    """Metal1 to Metal3 on a horizontal Metal1 bar."""
    cut("Via1", x, y)
    box("Metal2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
    cut("Via2", x, y)
    box("Metal3", x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def up_to_metal4(x, y):
    """Via2 and Via3 on one spot, from a Metal2 strap to a Metal4 line."""
    cut("Via2", x, y)
    box("Metal3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    cut("Via3", x, y)


def track(x, y1, y2, metal="Metal3"):
    box(metal, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def rail(y, x1, x2, metal="Metal3"):
    box(metal, min(x1, x2) - 0.15, y - 0.15, max(x1, x2) + 0.15, y + 0.15)


def ptap(x1, y1, x2, y2):
    box("Activ", x1, y1, x2, y2)
    box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    array("Cont", x1, y1, x2, y2, 0.16, 0.2, 0.08)


def port(name, metal, x, y):
    box(metal + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for purpose in (".pin", ".text"):
        top.shapes(layer[metal + purpose]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def text(name, metal, x, y):
    top.shapes(layer[metal + ".text"]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def gate_bar(x1, x2, y, pitch):
    box("GatPoly", x1, y - 0.15, x2, y + 0.15)
    box("Metal1", x1, y - 0.13, x2, y + 0.13)
    x = x1 + 0.1
    while x + 0.26 <= x2:
        box("Cont", x, y - 0.08, x + 0.16, y + 0.08)
        x += max(pitch, 0.4)


# TAIL ARRAYS
# Each side holds 3 rows of 11 unit columns, a dummy at each end and in the middle of rows 0 and 2.
# Rows 0 and 2 are alike and every row is symmetric about its middle column, so each group's
# centroid falls on its side's centre, the q0 unit. The always-on count is even for this reason.
# Groups: 0 always on (8 units), 1 to 4 the bits q0 to q3 (1, 2, 4 and 8 units), d dummy.
ROWS = ["d0404d4040d", "dd3231323dd", "d0404d4040d"]
GATE = {"0": "vdd", "1": "q0", "2": "q1", "3": "q2", "4": "q3"}
UNIT_PITCH = 3.0
ROW_PITCH = 12.4
INNER = 3.0                                      # |x| of the inner dummy column
OUTER = INNER + len(ROWS[0]) * UNIT_PITCH + 0.5  # |x| of the first outer spine
RING = OUTER + 3.3
PITCH = 0.51                                     # finger pitch of the kit's nmos

# unit geometry, x from the unit's inner edge, y from the bottom of the T row
T_TOP = 3.22
S_TOP = -0.7
S_FINGER = 2.145
S_BOTTOM = S_TOP - S_FINGER
R_BAR = S_BOTTOM - 0.35
Q_BAR = S_BOTTOM - 0.9
R_X = 1.5
R_Y = S_BOTTOM - 3.8
TAP_Y = R_Y - 1.3
VB_Y = T_TOP + 0.6
S_STRAP = 1.4
LANE = {"a": 0.25, "q": 1.2, "r": 2.28}
FIRST_VIA = {"a": -0.35, "q": Q_BAR, "r": R_BAR}

# Metal3 track slots under each row, by kind and group; the single unit of q0 needs no a or r track.
TRACKS = {
    "d0404d4040d": {"a0": 0, "a4": 1, "r0": 4, "r4": 5, "q0": 7, "q4": 8},
    "dd3231323dd": {"a3": 0, "a2": 1, "r3": 4, "r2": 5, "q3": 7, "q2": 8, "q1": 9},
}
OUTER_SPINES = ["a0", "r0", "a4", "r4"]
MIDDLE_SPINES = {-0.8: "0", 0.8: "4"}


def track_y(row_y, slot):
    return row_y - 0.35 - 0.6 * slot


# Each unit switch is a two-finger and a one-finger part of S_FINGER wide fingers, and the kit's
# LVS adds them up to the schematic's three-finger device.
t_cell = pcell("nmos", model="sg13_lv_nmos", w="6.44u", l="0.13u", ng="2")
s_two = pcell("nmos", model="sg13_lv_nmos", w=f"{2 * S_FINGER:g}u", l="0.13u", ng="2")
s_one = pcell("nmos", model="sg13_lv_nmos", w=f"{S_FINGER:g}u", l="0.13u", ng="1")
R_W = 1.01
r_cell = pcell("rppd", w=f"{R_W:g}u", l="1.75u", b="0")


def unit(sign, x, y, group):
    """One T, S and R stack; x is its inner edge. Returns the lanes' x by kind."""
    def lbox(name, x1, y1, x2, y2):
        box(name, sign * (x + x1), y + y1, sign * (x + x2), y + y2)

    def put(cell, dx, dy):
        if sign > 0:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x + dx, y + dy))))
        else:
            top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DTrans.M90, pya.DVector(-(x + dx), y + dy))))

    put(t_cell, 0, 0)
    put(s_two, 0, S_BOTTOM)
    put(s_one, 1.62, S_BOTTOM)
    put(r_cell, R_X, R_Y)

    # bottom pin of R to the row's tap
    lbox("Metal1", R_X + 0.02, TAP_Y, R_X + R_W - 0.02, R_Y - 0.13)

    if group == "d":
        # every terminal on vss: one poly bar under both rows of gates, all columns on Metal1
        lbox("GatPoly", 0.34, -0.52, 2.09, -0.18)
        for cx in (0.44, 0.95, 1.46):
            lbox("Cont", cx, -0.43, cx + 0.16, -0.27)
        lbox("Metal1", 0.07, -0.5, 2.86, -0.2)
        for cx in (0.15, 0.66, 1.17):
            lbox("Metal1", cx - 0.08, -0.5, cx + 0.08, 0.0)
            lbox("Metal1", cx - 0.08, S_TOP, cx + 0.08, -0.2)
        for cx in (1.77, 2.28):
            lbox("Metal1", cx - 0.08, S_TOP, cx + 0.08, -0.2)
        lbox("Metal1", R_X + 0.02, R_Y + 1.88, 2.86, R_Y + 2.18)
        lbox("Metal1", 2.56, TAP_Y, 2.86, -0.2)
        lbox("Metal1", R_X + R_W - 0.3, TAP_Y, 2.86, R_Y - 0.13)
        return None

    # gate of T up to the vb_tail bar
    for centre in (0.405, 0.915):
        lbox("GatPoly", centre - 0.065, T_TOP + 0.17, centre + 0.065, VB_Y - 0.14)

    # drain of T to the s strap
    via1(sign * (x + 0.66), y + S_STRAP)

    # a: sources of T and drains of S
    lbox("Metal1", 0.07, S_TOP, 0.23, 0.0)
    lbox("Metal1", 1.09, S_TOP, 1.25, 0.0)
    lbox("Metal1", 1.69, S_TOP, 1.85, -0.26)
    lbox("Metal1", 0.07, -0.44, 1.85, -0.26)

    # r: sources of S and the top pin of R
    lbox("Metal1", 0.58, R_BAR - 0.09, 0.74, S_BOTTOM + 0.005)
    lbox("Metal1", 2.2, R_BAR - 0.09, 2.36, S_BOTTOM)
    lbox("Metal1", 0.58, R_BAR - 0.09, 2.36, R_BAR + 0.09)

    # gate of S down to the q bar
    for centre in (0.405, 0.915, 2.025):
        lbox("GatPoly", centre - 0.065, Q_BAR + 0.14, centre + 0.065, S_BOTTOM - 0.17)
    lbox("GatPoly", 0.34, Q_BAR - 0.15, 2.09, Q_BAR + 0.15)
    lbox("Metal1", 0.34, Q_BAR - 0.13, 2.09, Q_BAR + 0.13)
    for cx in (0.44, 0.95, 1.46):
        lbox("Cont", cx, Q_BAR - 0.08, cx + 0.16, Q_BAR + 0.08)

    lanes = {kind: sign * (x + offset) for kind, offset in LANE.items()}
    for kind, lx in lanes.items():
        via1(lx, y + FIRST_VIA[kind])
    via1(lanes["r"], y + R_Y + 2.03)
    return lanes


def lane(lx, y1, y2):
    low, high = min(y1, y2), max(y1, y2)
    if high - low < 0.3:
        high = low + 0.3
    box("Metal2", lx - 0.13, low - 0.15, lx + 0.13, high + 0.15)


centroids = {}
spine_ends = {}
for sign, side in ((-1, "p"), (1, "n")):
    for row, pattern in enumerate(ROWS):
        y = -row * ROW_PITCH
        slots = TRACKS[pattern]
        units = {}
        for column, group in enumerate(pattern):
            x = INNER + column * UNIT_PITCH
            lanes = unit(sign, x, y, group)
            if lanes is not None:
                units.setdefault(group, []).append(lanes)
                centroids.setdefault((side, group), []).append((sign * (x + 1.3), y - 2.0))

        # vb_tail bar over the T gates, its Metal1 on to the middle spine
        columns = [INNER + column * UNIT_PITCH for column, group in enumerate(pattern) if group != "d"]
        inner, outer = min(columns), max(columns)
        gate_bar(*sorted((sign * (inner + 0.34), sign * (outer + 0.98))), y + VB_Y, PITCH)
        box("Metal1", 0.0, y + VB_Y - 0.13, sign * (outer + 0.98), y + VB_Y + 0.13)

        # s strap over the T drains
        box("Metal2", sign * (inner + 0.36), y + S_STRAP - 0.15, sign * (outer + 0.96), y + S_STRAP + 0.15)

        # a, r and q of every group
        for group, members in units.items():
            for kind in ("a", "r", "q"):
                net = GATE[group] if kind == "q" else f"{kind}{group}{side}"
                xs = sorted((lanes[kind] for lanes in members), key=abs)
                start = y + FIRST_VIA[kind]
                slot = slots.get(kind + group)
                for lx in xs:
                    ends = [start]
                    if kind == "r":
                        ends.append(y + R_Y + 2.03)
                    if slot is not None:
                        ends.append(track_y(y, slot))
                        cut("Via2", lx, track_y(y, slot))
                    lane(lx, min(ends), max(ends))
                if kind != "q":
                    text(net, "Metal2", xs[0], start)
                if slot is None:
                    continue
                ty = track_y(y, slot)
                if kind == "q":
                    rail(ty, 0.0, xs[-1])
                elif kind + group in OUTER_SPINES:
                    spine = sign * (OUTER + 0.6 * OUTER_SPINES.index(kind + group))
                    rail(ty, xs[0], spine)
                    cut("Via3", spine, ty)
                    spine_ends.setdefault(spine, []).append(ty)
                else:
                    rail(ty, xs[0], xs[-1])

        # substrate tap under the row
        ptap(-RING + 0.8, y + TAP_Y - 0.25, RING - 0.8, y + TAP_Y + 0.25)
        box("Metal1", -RING, y + TAP_Y - 0.23, RING, y + TAP_Y + 0.23)

# SPINES
# Outer spines join the a and r tracks of the groups in rows 0 and 2, middle ones the shared gates.
for spine, ends in spine_ends.items():
    track(spine, min(ends), max(ends), "Metal4")
last_y = -(len(ROWS) - 1) * ROW_PITCH
for row in range(len(ROWS)):
    y = -row * ROW_PITCH
    cut("Via1", 0.0, y + VB_Y)
    box("Metal2", -0.2, y + VB_Y - 0.2, 0.2, y + VB_Y + 0.2)
    up_to_metal4(0.0, y + VB_Y)
track(0.0, VB_Y, last_y + VB_Y, "Metal4")
for spine, gate in MIDDLE_SPINES.items():
    ends = [track_y(-row * ROW_PITCH, TRACKS[pattern]["q" + gate])
            for row, pattern in enumerate(ROWS) if "q" + gate in TRACKS[pattern]]
    for ty in ends:
        cut("Via3", spine, ty)
    track(spine, min(ends), max(ends), "Metal4")
bottom_strip = last_y + TAP_Y

# CROSS-COUPLED PAIR
# M5 (A) and M6 (B) in A BB A B AA B slots of five fingers: common centroid, and the s_p pieces
# mirror the s_n pieces about the axis. M5 gates come out below onto tank_n, M6 gates above onto tank_p.
FINGER = 2.0
GAP = 0.6
BAR = 0.27
END = 0.15
Y_LOW = VB_Y + 1.2     # s_n join
Y_UP = Y_LOW + 3.0     # s_p join
Y_PAIR = Y_UP + 1.6


def width(fingers):
    return PITCH * fingers + 0.3


def bar(y, x1, x2):
    box("Metal2", x1, y - BAR / 2, x2, y + BAR / 2)


def dummy(x, y, tie_y):
    """Two fingers with gate, source and drain on vss, strapped to the Metal1 at tie_y."""
    place(pcell("nmos", model="sg13_lv_nmos", w=f"{2 * FINGER:g}u", l="0.13u", ng="2"), pya.DTrans(pya.DVector(x, y)))
    for index in range(2):
        centre = x + 0.15 + PITCH * (index + 0.5)
        box("GatPoly", centre - 0.065, y - 0.45, centre + 0.065, y - 0.18)
    right = x + width(2)
    gate_bar(x + 0.3, right - 0.3, y - 0.6, PITCH)
    box("Metal1", x, min(y - 0.73, tie_y), right, max(y + FINGER, tie_y))
    return right


def packed(fingers):
    """Left edges of slots placed GAP apart and centred on x = 0."""
    total = sum(width(count) for count in fingers) + GAP * (len(fingers) - 1)
    lefts, x = [], -total / 2
    for count in fingers:
        lefts.append(x)
        x += width(count) + GAP
    return lefts


def mos_row(y, slots, level, tie_y, span):
    """Slots: (left edge, drain, source, gate side, fingers). Returns the columns of each slot by net."""
    per_slot = []
    sides = set()
    for left, drain, source, side, fingers in slots:
        place(pcell("nmos", model="sg13_lv_nmos", w=f"{FINGER * fingers:g}u", l="0.13u", ng=str(fingers)),
              pya.DTrans(pya.DVector(left, y)))
        columns = {}
        for index in range(fingers + 1):
            net = drain if index % 2 else source
            cx = left + 0.15 + PITCH * index
            via1(cx, level[net])
            columns.setdefault(net, []).append(cx)
        for index in range(fingers):
            centre = left + 0.15 + PITCH * (index + 0.5)
            if side == "down":
                box("GatPoly", centre - 0.065, y - 0.45, centre + 0.065, y - 0.18)
            else:
                box("GatPoly", centre - 0.065, y + FINGER + 0.18, centre + 0.065, y + FINGER + 0.45)
        sides.add(side)
        per_slot.append(columns)
    left, right = span
    if "down" in sides:
        gate_bar(left, right, y - 0.6, PITCH)
    if "up" in sides:
        gate_bar(left, right, y + FINGER + 0.6, PITCH)
    dummy(left - GAP - width(2), y, tie_y)
    dummy(right + GAP, y, tie_y)
    return per_slot


def merged(per_slot, net):
    return sorted(x for columns in per_slot for x in columns.get(net, []))


pair_level = {"s_p": Y_PAIR + 0.25, "s_n": Y_PAIR + 0.25, "tank_n": Y_PAIR + 1.25, "tank_p": Y_PAIR + 1.75}
pair_strip = Y_PAIR + FINGER + 1.45
pattern = "ABBABAAB"
pair_lefts = packed([5] * len(pattern))
pair_half = -pair_lefts[0]
pair_slots = [(x, "tank_p", "s_p", "down", 5) if d == "A" else (x, "tank_n", "s_n", "up", 5)
              for x, d in zip(pair_lefts, pattern)]
pair = mos_row(Y_PAIR, pair_slots, pair_level, pair_strip, (-pair_half, pair_half))

# RISING-LOSS BRANCH
# The varicap is turned so that G1 (bm) faces RBN on the left and G2 (bp) faces RBP.
varicap = pcell("SVaricap", w="9.74u", l="0.8u", Nx=6)
outline = pya.DTrans(pya.DTrans.R270, 0, 0) * varicap.dbbox()
Y_VARICAP = pair_strip + 2.5
vb_trans = pya.DTrans(pya.DTrans.R270, pya.DVector(-outline.center().x, Y_VARICAP - outline.bottom))
g1, well, g2 = place(varicap, vb_trans)
vb_box = vb_trans * varicap.dbbox()
loss = pcell("rppd", w="14u", l="1u", b="0")
TANK_X = pair_half + GAP + width(2) + 1.0
for sign, net, rot, gate in ((-1, "tank_n", pya.DTrans.R90, g1), (1, "tank_p", pya.DTrans.R270, g2)):
    shape = pya.DTrans(rot, 0, 0) * loss.dbbox()
    inner, outer = sorted(pins(loss, pya.DTrans(rot, 0, 0)), key=lambda b: sign * b.center().x)
    shift = pya.DVector(sign * TANK_X - outer.center().x, vb_box.center().y - shape.center().y)
    inner, outer = sorted(place(loss, pya.DTrans(rot, shift)), key=lambda b: sign * b.center().x)

    # inner end to the varicap gate
    low = max(inner.bottom, gate.bottom) + 0.3
    high = min(inner.top, gate.top) - 0.3
    box("Metal2", min(inner.left, gate.left), low, max(inner.right, gate.right), high)
    text("bm" if sign < 0 else "bp", "Metal2", (inner.center().x + gate.center().x) / 2, (low + high) / 2)
    array("Via1", inner.left, low, inner.right, high, 0.19, 0.22, 0.05)
    array("Via1", gate.left, low, gate.right, high, 0.19, 0.22, 0.05)

    # outer end down to the pair
    pad = (outer.bottom + 0.2, outer.bottom + 3.0)
    box("Metal2", outer.left, pad[0], outer.right, pad[1])
    array("Via1", outer.left, pad[0], outer.right, pad[1], 0.19, 0.22, 0.05)
    array("Via2", outer.left, pad[0], outer.right, pad[1], 0.19, 0.22, 0.05)
    track(sign * TANK_X, pair_level[net], pad[1] - 0.15)
    cut("Via2", sign * TANK_X, pair_level[net])
    port(net, "Metal3", sign * TANK_X, pair_level[net])

# PAIR STRAPS AND GATE LINKS
tank_n_columns = merged(pair, "tank_n")
tank_p_columns = merged(pair, "tank_p")
bar(pair_level["tank_n"], -TANK_X - END, max(tank_n_columns) + 0.45)
bar(pair_level["tank_p"], min(tank_p_columns) - 0.45, TANK_X + END)

slot = width(5)
links = []
for index in range(len(pattern) - 1):
    centre = pair_lefts[index + 1] - GAP / 2
    stack(centre - 0.3, Y_PAIR - 0.6)
    cut("Via2", centre - 0.3, pair_level["tank_n"])
    track(centre - 0.3, Y_PAIR - 0.6, pair_level["tank_n"])
    stack(centre + 0.3, Y_PAIR + FINGER + 0.6)
    cut("Via2", centre + 0.3, pair_level["tank_p"])
    track(centre + 0.3, Y_PAIR + FINGER + 0.6, pair_level["tank_p"])
    links += [centre - 0.3, centre + 0.3]

# SOURCE JOINS
# One Metal2 piece per run of like slots, dropped in Metal3 to its own Metal4 join: s_p above, s_n
# below. The outermost drop of each goes on down as the spine of its side's tail array.
runs = []
for index, device in enumerate(pattern):
    if runs and pattern[runs[-1][-1]] == device:
        runs[-1].append(index)
    else:
        runs.append([index])
drops = {"s_p": [], "s_n": []}
for members in runs:
    net = "s_p" if pattern[members[0]] == "A" else "s_n"
    xs = sorted(x for index in members for x in pair[index][net])
    bar(pair_level[net], min(xs) - 0.15, max(xs) + 0.15)
    centre = (pair_lefts[members[0]] + pair_lefts[members[-1]] + slot) / 2
    candidates = [centre] + xs
    x = min((c for c in candidates if all(abs(c - link) >= 0.7 for link in links)), key=lambda c: abs(c - centre))
    cut("Via2", x, pair_level[net])
    join = Y_UP if net == "s_p" else Y_LOW
    track(x, pair_level[net], join)
    cut("Via3", x, join)
    drops[net].append(x)
for net, join in (("s_p", Y_UP), ("s_n", Y_LOW)):
    xs = drops[net]
    rail(join, min(xs), max(xs), "Metal4")
    spine = min(xs, key=lambda x: -abs(x))
    track(spine, join, last_y + S_STRAP, "Metal4")
    for row in range(len(ROWS)):
        up_to_metal4(spine, -row * ROW_PITCH + S_STRAP)
    text(net, "Metal2", spine, S_STRAP)

# SPLIT-SOURCE RESISTOR
# RD stands on the axis between the two joins.
split = pcell("rppd", w="1.2u", l="1.05u", b="0")
low_pin, high_pin = sorted(place(split, pya.DTrans(pya.DVector(-0.6, Y_LOW + 0.8))), key=lambda b: b.center().y)
for pin, join in ((low_pin, Y_LOW), (high_pin, Y_UP)):
    via1(0.0, pin.center().y)
    track(0.0, pin.center().y, join, "Metal2")
    up_to_metal4(0.0, join)

# SUBSTRATE
top_strip = vb_box.top + 2.5  # clears the loss resistors' ends (Sal.e)
box("Metal1", well.left, well.top, well.right, top_strip)
for y in (pair_strip, top_strip):
    ptap(-RING + 0.8, y - 0.25, RING - 0.8, y + 0.25)
    box("Metal1", -RING, y - 0.23, RING, y + 0.23)
for sign in (-1, 1):
    ptap(sign * RING - 0.4, bottom_strip - 0.25, sign * RING + 0.4, top_strip + 0.25)
    box("Metal1", sign * RING - 0.4, bottom_strip - 0.25, sign * RING + 0.4, top_strip + 0.25)

# PINS
port("vss", "Metal1", 0.0, top_strip)
port("vb_tail", "Metal1", 1.6, VB_Y)
for row, pattern in enumerate(ROWS[:2]):  # every gate once
    for key, slot_index in TRACKS[pattern].items():
        if key[0] == "q":
            port(GATE[key[1]], "Metal3", 1.6, track_y(-row * ROW_PITCH, slot_index))

# MATCHING
# Centroid of every matched group from its side's centre (the middle unit) and of M5 from M6.
for side in "pn":
    centre = centroids[(side, "1")][0]
    for group in "01234":
        points = centroids[(side, group)]
        dx = sum(p[0] for p in points) / len(points) - centre[0]
        dy = sum(p[1] for p in points) / len(points) - centre[1]
        name = "always on" if group == "0" else f"bit {int(group) - 1}"
        print(f"tail {side} {name:9} {len(points):2} units  centroid offset dx {dx:+.3f} dy {dy:+.3f} um")
pair_centres = {d: [x + slot / 2 for x, e in zip(pair_lefts, pattern) if e == d] for d in "AB"}
offset = sum(pair_centres["A"]) / 4 - sum(pair_centres["B"]) / 4
print(f"pair M5 against M6 centroid offset dx {offset:+.3f} dy +0.000 um")

layout.write(out)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, TECH)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
