import pya

TECH = "sg13g2"
LIB = "SG13_dev"

FINGER = 2.0                          # finger width of every MOS
PITCH = {"0.13u": 0.51, "0.5u": 0.88}  # finger pitch of the kit's nmos
GAP = 0.6                             # Activ gap between slots
BAR = 0.27                            # Metal2 strap height
END = 0.15                            # strap overhang past a track
ROW_PITCH = 7.5
S_OFFSET = -3.3                       # switch row below the mirror row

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


def via1(x, y):
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(x, y):
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via3(x, y):
    box("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box("Metal4", x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def stack(x, y):
    """Metal1 to Metal3 on a horizontal Metal1 bar."""
    box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
    box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal3", x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def track(x, y1, y2, metal="Metal3"):
    box(metal, x - 0.15, min(y1, y2) - 0.15, x + 0.15, max(y1, y2) + 0.15)


def bar(y, x1, x2):
    box("Metal2", x1, y - BAR / 2, x2, y + BAR / 2)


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


def width(length, fingers):
    return PITCH[length] * fingers + 0.3


def dummy(x, y, length, tie_y):
    """Two fingers with gate, source and drain on vss, strapped to the Metal1 at tie_y."""
    pitch = PITCH[length]
    gate = float(length[:-1])
    place(pcell("nmos", model="sg13_lv_nmos", w=f"{2 * FINGER:g}u", l=length, ng="2"), pya.DTrans(pya.DVector(x, y)))
    for index in range(2):
        centre = x + 0.15 + pitch * (index + 0.5)
        box("GatPoly", centre - gate / 2, y - 0.45, centre + gate / 2, y - 0.18)
    right = x + width(length, 2)
    gate_bar(x + 0.3, right - 0.3, y - 0.6, pitch)
    box("Metal1", x, min(y - 0.73, tie_y), right, max(y + FINGER, tie_y))
    return right


def packed(length, fingers):
    """Left edges of slots placed GAP apart and centred on x = 0."""
    total = sum(width(length, count) for count in fingers) + GAP * (len(fingers) - 1)
    lefts, x = [], -total / 2
    for count in fingers:
        lefts.append(x)
        x += width(length, count) + GAP
    return lefts


def centred(length, fingers, edge=None):
    """Left edges of P N N P slots that put both sides' finger centroids on x = 0.

    Unequal slots of one side are spread in inverse ratio to their fingers. Without edge the
    slots are as close as GAP allows; with edge the P slots reach out to +-edge."""
    pl, nl, nr, pr = fingers
    half = {count: width(length, count) / 2 for count in fingers}
    spread = max((GAP / 2 + half[nl]) / nr, (GAP / 2 + half[nr]) / nl)
    n_left, n_right = -spread * nr - half[nl], spread * nl + half[nr]
    if edge is None:
        scale = max((GAP + half[pl] - n_left) / pr, (n_right + GAP + half[pr]) / pl)
    else:
        scale = min((edge - half[pl]) / pr, (edge - half[pr]) / pl)
    centres = (-scale * pr, -spread * nr, spread * nl, scale * pl)
    return [round((c - half[count]) / 0.005) * 0.005 for c, count in zip(centres, fingers)]


def mos_row(y, length, slots, level, tie_y, span):
    """Slots: (left edge, drain, source, gate side, fingers, mirrored). Returns the columns of each slot by net.

    A mirrored slot has its source column 0 on its right edge, so both halves of a row
    read outwards the same way."""
    pitch = PITCH[length]
    gate = float(length[:-1])
    per_slot = []
    sides = set()
    for left, drain, source, side, fingers, mirrored in slots:
        right = left + width(length, fingers)
        cell = pcell("nmos", model="sg13_lv_nmos", w=f"{FINGER * fingers:g}u", l=length, ng=str(fingers))
        place(cell, pya.DTrans(pya.DTrans.M90, pya.DVector(right, y)) if mirrored else pya.DTrans(pya.DVector(left, y)))
        columns = {}
        for index in range(fingers + 1):
            net = drain if index % 2 else source
            cx = right - 0.15 - pitch * index if mirrored else left + 0.15 + pitch * index
            via1(cx, level[net])
            columns.setdefault(net, []).append(cx)
        for index in range(fingers):
            centre = left + 0.15 + pitch * (index + 0.5)
            if side == "down":
                box("GatPoly", centre - gate / 2, y - 0.45, centre + gate / 2, y - 0.18)
            else:
                box("GatPoly", centre - gate / 2, y + FINGER + 0.18, centre + gate / 2, y + FINGER + 0.45)
        sides.add(side)
        per_slot.append(columns)
    left, right = span
    if "down" in sides:
        gate_bar(left, right, y - 0.6, pitch)
    if "up" in sides:
        gate_bar(left, right, y + FINGER + 0.6, pitch)
    dummy(left - GAP - width(length, 2), y, length, tie_y)
    dummy(right + GAP, y, length, tie_y)
    return per_slot


def merged(per_slot, net):
    return sorted(x for columns in per_slot for x in columns.get(net, []))


def middle_source(columns, source):
    """Source column nearest the slot centre, at least two pitches in from the outer edge."""
    xs = columns[source]
    return xs[max(1, len(xs) // 2)]


# TAIL ROWS
# group, switch gate, fingers of each slot: P outer left, N inner left, N inner right, P outer right.
# Each group sits ABBA about x = 0; the always-on 74 fingers a side are 38 in one row and 36 in the other.
ROWS = [
    ("0", "vdd", (19, 19, 19, 19)),
    ("0", "vdd", (18, 18, 18, 18)),
    ("4", "q3", (12, 12, 12, 12)),
    ("4", "q3", (12, 12, 12, 12)),
    ("3", "q2", (12, 12, 12, 12)),
    ("2", "q1", (6, 6, 6, 6)),
    ("1", "q0", (3, 3, 3, 3)),
]
RES_WIDTH = {"0": 6.13, "1": 0.5, "2": 0.99, "3": 1.99, "4": 3.99}
TWO_ROWS = {group for group, _, _ in ROWS if sum(1 for row in ROWS if row[0] == group) > 1}

# The P slots of every mirror row sit at the same outer edges, so s_p drops onto one straight
# track per side and never runs beside s_n. s_n stays in the middle on a spine at x = 0.
HALF = max(sum(width("0.5u", n) for n in fingers) + 3 * GAP for _, _, fingers in ROWS) / 2
EDGE = HALF + GAP + width("0.5u", 2)
A_TRACK = EDGE + 0.8
R_TRACK = EDGE + 1.4
RES_X = EDGE + 2.8
RING = RES_X + max(RES_WIDTH.values()) + 1.2
SP_TRACK = HALF - 0.15 - PITCH["0.5u"]  # over column 1 of the P slots
VB_SPINE = HALF - width("0.5u", 19) - GAP / 2  # in the P to N gap of the widest rows
Q_LINK = 13.0
T_LEVEL = {"a": 0.25, "s": 1.75}

first_row = {}
switch_gates = {}
for index, (group, switch, fingers) in enumerate(ROWS):
    y = -index * ROW_PITCH
    ys = y + S_OFFSET
    strip = y - 4.75
    p, n = f"{group}p", f"{group}n"
    first = group not in first_row
    if first:
        first_row[group] = index

    # mirror row, slots spread to the outer edges
    sides = ["p", "n", "n", "p"]
    lefts = centred("0.5u", fingers, HALF)
    mirror_level = {"s_p": y + T_LEVEL["s"], "s_n": y + T_LEVEL["s"], "a" + p: y + T_LEVEL["a"], "a" + n: y + T_LEVEL["a"]}
    mirror = mos_row(y, "0.5u", [(x, "s_" + s, "a" + group + s, "down", f, slot > 1)
                                 for slot, (x, s, f) in enumerate(zip(lefts, sides, fingers))],
                     mirror_level, strip, (lefts[0], lefts[3] + width("0.5u", fingers[3])))

    # switch row, close packed
    switch_level = {"r" + n: ys + 0.25, "r" + p: ys + 0.75, "a" + n: ys + 1.25, "a" + p: ys + 1.75}
    switch_lefts = centred("0.13u", fingers)
    switch_row = mos_row(ys, "0.13u", [(x, "a" + group + s, "r" + group + s, "down", f, slot > 1)
                                   for slot, (x, s, f) in enumerate(zip(switch_lefts, sides, fingers))],
                     switch_level, strip, (switch_lefts[0], switch_lefts[-1] + width("0.13u", fingers[-1])))

    # s straps, each over its own slots only
    for slot, x in ((0, -SP_TRACK), (3, SP_TRACK)):
        xs = mirror[slot]["s_p"] + [x]
        bar(mirror_level["s_p"], min(xs) - 0.15, max(xs) + 0.15)
        via2(x, mirror_level["s_p"])
    xs = mirror[1]["s_n"] + mirror[2]["s_n"]
    bar(mirror_level["s_n"], min(xs) - 0.15, max(xs) + 0.15)
    via2(0.0, mirror_level["s_n"])
    if index == 0:
        text("s_p", "Metal2", -SP_TRACK, mirror_level["s_p"])
        text("s_n", "Metal2", 0.0, mirror_level["s_n"])

    # a straps per slot, dropped to the switch row in Metal3
    drops = {"a" + p: [], "a" + n: []}
    for slot, s in enumerate(sides):
        net = "a" + group + s
        xs = mirror[slot][net]
        bar(mirror_level[net], min(xs) - 0.15, max(xs) + 0.15)
        x = middle_source(mirror[slot], net)
        via2(x, mirror_level[net])
        via2(x, switch_level[net])
        track(x, mirror_level[net], switch_level[net])
        drops[net].append(x)

    # switch straps, joined to the group's other row through the A and R tracks
    for sign, net in ((-1, "a" + p), (1, "a" + n)):
        xs = merged(switch_row, net) + drops[net]
        if group in TWO_ROWS:
            xs.append(sign * A_TRACK)
            via2(sign * A_TRACK, switch_level[net])
            if not first:
                upper = -first_row[group] * ROW_PITCH + S_OFFSET + switch_level[net] - ys
                via2(sign * A_TRACK, upper)
                track(sign * A_TRACK, upper, switch_level[net])
        bar(switch_level[net], min(xs) - 0.15, max(xs) + 0.15)
        if first:
            text(net, "Metal2", drops[net][0], switch_level[net])

    # degeneration resistors on the first row of a group
    if first:
        body = y - 4.58
        res = pcell("rppd", w=f"{RES_WIDTH[group]:g}u", l="1.75u", b="0")
        for sign, net in ((-1, "r" + p), (1, "r" + n)):
            x = -RES_X - RES_WIDTH[group] if sign < 0 else RES_X
            low, high = sorted(place(res, pya.DTrans(pya.DVector(x, body))), key=lambda b: b.center().y)
            array("Via1", high.left, high.bottom, high.right, high.top, 0.19, 0.22, 0.05)
            box("Metal2", high.left, high.bottom, high.right, high.top)
            strap = switch_level[net]
            box("Metal2", high.left, min(high.center().y, strap) - BAR / 2, high.right, max(high.center().y, strap) + BAR / 2)
            text(net, "Metal2", high.center().x, strap)
            xs = merged(switch_row, net)
            if sign < 0:
                bar(strap, high.left, max(xs) + 0.15)
            else:
                bar(strap, min(xs) - 0.15, high.right)
    else:
        # second row of a group joins the first through the R tracks
        for sign, net in ((-1, "r" + p), (1, "r" + n)):
            xs = merged(switch_row, net)
            if sign < 0:
                bar(switch_level[net], -R_TRACK - END, max(xs) + 0.15)
            else:
                bar(switch_level[net], min(xs) - 0.15, R_TRACK + END)
            via2(sign * R_TRACK, switch_level[net])
            upper = -first_row[group] * ROW_PITCH + S_OFFSET + switch_level[net] - ys
            via2(sign * R_TRACK, upper)
            track(sign * R_TRACK, switch_level[net], upper)

    # gate taps
    for sign in (-1, 1):
        stack(sign * VB_SPINE, y - 0.6)
    switch_gates.setdefault(switch, []).append(ys - 0.6)
    if first:
        port(switch, "Metal1", 2.5, ys - 0.6)

    # substrate strip
    ptap(-EDGE - 2.2, strip - 0.25, EDGE + 2.2, strip + 0.25)
    box("Metal1", -RING, strip - 0.23, RING, strip + 0.09)

last_y = -(len(ROWS) - 1) * ROW_PITCH
for sign in (-1, 1):
    track(sign * VB_SPINE, -0.6, last_y - 0.6)
track(0.0, T_LEVEL["s"], last_y + T_LEVEL["s"])
port("vb_tail", "Metal3", -VB_SPINE, -0.6)
for gates in switch_gates.values():
    if len(gates) > 1:
        for sign in (-1, 1):
            for y in gates:
                stack(sign * Q_LINK, y)
            track(sign * Q_LINK, gates[0], gates[-1])
bottom_strip = strip

# CROSS-COUPLED PAIR
# M5 (A) and M6 (B) in A BB AA BB A slots of five fingers. M5 gates come out below
# onto tank_n, M6 gates above onto tank_p.
Y_PAIR = 7.2
pair_level = {"s_p": Y_PAIR + 0.25, "s_n": Y_PAIR + 0.25, "tank_n": Y_PAIR + 1.25, "tank_p": Y_PAIR + 1.75}
pair_strip = Y_PAIR + FINGER + 1.45
pattern = "ABBAABBA"
pair_lefts = packed("0.13u", [5] * len(pattern))
pair_half = -pair_lefts[0]
pair_slots = [(x, "tank_p", "s_p", "down", 5, False) if d == "A" else (x, "tank_n", "s_n", "up", 5, False)
              for x, d in zip(pair_lefts, pattern)]
pair = mos_row(Y_PAIR, "0.13u", pair_slots, pair_level, pair_strip, (-pair_half, pair_half))

# RISING-LOSS BRANCH
# The varicap is turned so that G1 (bm) faces RBN on the left and G2 (bp) faces RBP.
varicap = pcell("SVaricap", w="9.74u", l="0.8u", Nx=6)
outline = pya.DTrans(pya.DTrans.R270, 0, 0) * varicap.dbbox()
Y_VARICAP = pair_strip + 2.5
vb_trans = pya.DTrans(pya.DTrans.R270, pya.DVector(-outline.center().x, Y_VARICAP - outline.bottom))
g1, well, g2 = place(varicap, vb_trans)
vb_box = vb_trans * varicap.dbbox()
loss = pcell("rppd", w="9u", l="1u", b="0")
TANK_X = pair_half + GAP + width("0.13u", 2) + 1.0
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
    via2(sign * TANK_X, pair_level[net])
    port(net, "Metal3", sign * TANK_X, pair_level[net])

# PAIR STRAPS AND GATE LINKS
tank_n_columns = merged(pair, "tank_n")
tank_p_columns = merged(pair, "tank_p")
bar(pair_level["tank_n"], -TANK_X - END, max(tank_n_columns) + 0.45)
bar(pair_level["tank_p"], min(tank_p_columns) - 0.45, TANK_X + END)

slot = width("0.13u", 5)
links = []
for index in range(len(pattern) - 1):
    centre = pair_lefts[index + 1] - GAP / 2
    if abs(centre) < 1.0:
        continue  # the s_p drop takes the middle gap
    stack(centre - 0.3, Y_PAIR - 0.6)
    via2(centre - 0.3, pair_level["tank_n"])
    track(centre - 0.3, Y_PAIR - 0.6, pair_level["tank_n"])
    stack(centre + 0.3, Y_PAIR + FINGER + 0.6)
    via2(centre + 0.3, pair_level["tank_p"])
    track(centre + 0.3, Y_PAIR + FINGER + 0.6, pair_level["tank_p"])
    links += [centre - 0.3, centre + 0.3]

# SOURCE DROPS
# One Metal2 piece per run of like slots. s_p pieces drop to a Metal4 join in the channel
# under the pair, which also takes the two side tracks; s_n pieces drop straight onto the
# first mirror row. The drops sit clear of the gate links.
Y_JOIN = 5.5
groups = []
for index, device in enumerate(pattern):
    if groups and pattern[groups[-1][-1]] == device:
        groups[-1].append(index)
    else:
        groups.append([index])
for members in groups:
    net = "s_p" if pattern[members[0]] == "A" else "s_n"
    xs = sorted(x for index in members for x in pair[index][net])
    bar(pair_level[net], min(xs) - 0.15, max(xs) + 0.15)
    centre = (pair_lefts[members[0]] + pair_lefts[members[-1]] + slot) / 2
    candidates = [centre] + xs
    x = min((c for c in candidates if all(abs(c - link) >= 0.7 for link in links)), key=lambda c: abs(c - centre))
    via2(x, pair_level[net])
    if net == "s_p":
        via3(x, Y_JOIN)
        track(x, pair_level[net], Y_JOIN)
    else:
        via2(x, T_LEVEL["s"])
        track(x, pair_level[net], T_LEVEL["s"])
for sign in (-1, 1):
    track(sign * SP_TRACK, last_y + T_LEVEL["s"], Y_JOIN)
    via3(sign * SP_TRACK, Y_JOIN)
box("Metal4", -SP_TRACK - 0.15, Y_JOIN - 0.15, SP_TRACK + 0.15, Y_JOIN + 0.15)

# SPLIT-SOURCE RESISTOR
# RD stands on the axis between the s_n strap of the first mirror row and the middle s_p drop.
split = pcell("rppd", w="1.2u", l="0.9u", b="0")
low_pin, high_pin = sorted(place(split, pya.DTrans(pya.DVector(-0.6, 3.3))), key=lambda b: b.center().y)
via1(0.0, low_pin.center().y)
box("Metal2", -0.15, T_LEVEL["s"], 0.15, low_pin.center().y + 0.15)
via1(0.0, high_pin.center().y)
box("Metal2", -0.3, high_pin.center().y - 0.15, 0.3, high_pin.center().y + 0.15)
via2(0.0, high_pin.center().y)
track(0.0, high_pin.center().y, Y_JOIN)

# SUBSTRATE
top_strip = vb_box.top + 2.5  # clears the loss resistors' ends (Sal.e)
box("Metal1", well.left, well.top, well.right, top_strip)
for y in (pair_strip, top_strip):
    ptap(-RING + 0.8, y - 0.25, RING - 0.8, y + 0.25)
    box("Metal1", -RING, y - 0.23, RING, y + 0.23)
for sign in (-1, 1):
    ptap(sign * RING - 0.4, bottom_strip - 0.25, sign * RING + 0.4, top_strip + 0.25)
    box("Metal1", sign * RING - 0.4, bottom_strip - 0.25, sign * RING + 0.4, top_strip + 0.25)
port("vss", "Metal1", 0.0, top_strip)

layout.write(out)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, TECH)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 800, 800)
