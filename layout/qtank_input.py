import pya

TECH = "sg13g2"
LIB = "SG13_dev"

FINGER = 2.0     # input finger width
CASCODE = 1.2    # cascode finger width, 50 of them give the 60 um of M3/M4
NOTCH = FINGER - CASCODE
GATE = 0.13
COLUMN = 0.38    # contacted cs or tank diffusion between two gates
END = 0.34       # contacted diffusion at an island end
NODE = 0.38      # x diffusion between input and cascode gate
FULL = 0.24      # part of the x diffusion at full input width
STACK = 2 * GATE + NODE
STACKS = 25      # stacks per island, four islands
ISLAND = STACKS * STACK + (STACKS - 1) * COLUMN + 2 * END
H = 1.8          # half height of the gate channel between the rows
GAP = 7.0        # crossover gap between the left and right islands

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
    "Metal1.pin": (8, 2), "Metal1.text": (8, 25),
    "Metal2.pin": (10, 2), "Metal2.text": (10, 25),
}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = TECH
top = layout.create_cell("qtank_input")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, x, y, **params):
    cell = layout.create_cell(pcell, LIB, params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def cut(name, x, y, size=0.19):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def port(name, metal, x, y):
    box(metal + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    for purpose in (".pin", ".text"):
        top.shapes(layer[metal + purpose]).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def level(side, u):
    return side * (H + u)


def rect(name, x1, x2, side, low, high):
    box(name, x1, level(side, low), x2, level(side, high))


def middle(pair):
    return (pair[0] + pair[1]) / 2


# BANDS ACROSS A ROW
# u runs from the gate channel (0) outwards. The input gates span the full finger,
# the cascodes only its outer CASCODE, and the notch below them holds the cascode
# end caps. Each island carries one device, so only cs, its own x line and its
# own tank strap run over it, each well clear of the others. The cs contacts
# cover only the inner half of a column and the tank contacts its outer part, so
# their Metal1 stays away from the x diffusion beside them. The silicided
# diffusion carries the rest of the finger current.
U_CS = (0.07, 0.35)
U_NODE = (1.0, 1.2)
U_TANK = (2.05, 2.35)
U_BAR = (2.51, 2.81)
U_BAR_METAL = (2.53, 2.79)
U_STUB = (2.56, 2.76)
Y_GATE = 0.825   # gate strap centre, on the row side of the channel
GATE_STRAP = 0.45


# STACKED ISLAND
# Every stack is input gate, x diffusion, cascode gate in one piece of Activ, so
# the signal current never leaves the diffusion. Stacks alternate direction and
# neighbours share a cs or a tank column. The x diffusions are tied by a thin
# Metal2 line only, because the schematic has a single x node per side.
def island(side, direction, outer):
    def at(t):
        return outer + direction * t

    widths = [END] + [COLUMN] * (STACKS - 1) + [END]
    columns, stacks = [], []
    t = 0.0
    for number in range(STACKS):
        columns.append((t, t + widths[number]))
        t += widths[number]
        near_gate, far_gate = t + GATE / 2, t + STACK - GATE / 2
        if number % 2 == 0:
            cascode, gate = near_gate, far_gate
        else:
            gate, cascode = near_gate, far_gate
        stacks.append({"gate": at(gate), "cascode": at(cascode), "node": at(t + STACK / 2)})
        t += STACK
    columns.append((t, t + END))
    length = t + END

    # diffusion
    rect("Activ", at(0), at(length), side, NOTCH, FINGER)
    for number in range(1, STACKS + 1, 2):
        left, right = columns[number]
        right = right + GATE + FULL if number < STACKS else right
        rect("Activ", at(left - GATE - FULL), at(right), side, 0, FINGER)

    # input gates, each head straight under the gate strap
    strap = side * Y_GATE
    for stack in stacks:
        g = stack["gate"]
        rect("GatPoly", g - 0.065, g + 0.065, side, -0.55, FINGER + 0.18)
        rect("GatPoly", g - 0.15, g + 0.15, side, -0.55, -0.25)
        rect("Cont", g - 0.08, g + 0.08, side, -0.48, -0.32)
        head = sorted((level(side, -0.53), level(side, -0.27)))
        box("Metal1", g - 0.13, min(head[0], strap - 0.145), g + 0.13, max(head[1], strap + 0.145))
        cut("Via1", g, strap)

    # cascode gates on one bar
    for stack in stacks:
        c = stack["cascode"]
        rect("GatPoly", c - 0.065, c + 0.065, side, NOTCH - 0.18, U_BAR[1])
        rect("Cont", c - 0.08, c + 0.08, side, U_BAR[0] + 0.07, U_BAR[1] - 0.07)
    cascodes = sorted(stack["cascode"] for stack in stacks)
    rect("GatPoly", cascodes[0] - 0.15, cascodes[-1] + 0.15, side, *U_BAR)

    # cs and tank columns
    for number, (left, right) in enumerate(columns):
        centre = 0.15 if number == 0 else length - 0.15 if number == STACKS else (left + right) / 2
        centre = at(centre)
        if number % 2:
            for index in range(3):
                rect("Cont", centre - 0.08, centre + 0.08, side, 0.07 + 0.34 * index, 0.23 + 0.34 * index)
            rect("Metal1", centre - 0.105, centre + 0.105, side, 0.02, 0.96)
            cut("Via1", centre, level(side, middle(U_CS)))
        else:
            for bottom in (1.32, 1.66):
                rect("Cont", centre - 0.08, centre + 0.08, side, bottom, bottom + 0.16)
            rect("Metal1", centre - 0.105, centre + 0.105, side, 1.27, middle(U_TANK) + 0.145)
            cut("Via1", centre, level(side, middle(U_TANK)))

    # x diffusions
    u = middle(U_NODE)
    for stack in stacks:
        n = stack["node"]
        rect("Cont", n - 0.08, n + 0.08, side, u - 0.08, u + 0.08)
        rect("Metal1", n - 0.105, n + 0.105, side, u - 0.215, u + 0.215)
        cut("Via1", n, level(side, u))
    rect("Metal2", at(0), at(length), side, *U_NODE)
    rect("Metal2", at(0), at(length), side, *U_TANK)

    return {"outer": outer, "inner": at(length), "cascodes": cascodes}


# dummy island, every terminal on vss, heads on the outer side
def dummy(x, side, ring_metal):
    bottom = -H - FINGER if side < 0 else H
    place("nmos", x, bottom, model="sg13_lv_nmos", w=f"{2 * FINGER:g}u", l="0.13u", ng="2", m="1")
    for index in range(2):
        g = x + 0.405 + 0.51 * index
        rect("GatPoly", g - 0.065, g + 0.065, side, FINGER + 0.18, FINGER + 0.55)
        rect("GatPoly", g - 0.15, g + 0.15, side, FINGER + 0.25, FINGER + 0.55)
        rect("Cont", g - 0.08, g + 0.08, side, FINGER + 0.32, FINGER + 0.48)
    box("Metal1", x, side * H, x + 1.32, ring_metal)


# FLOOR PLAN
# Cross-coupled quad: M1/M3 take the lower left and upper right islands, M2/M4
# the upper left and lower right. Both devices have the same centroid, every
# island sees one end dummy and the crossover gap, and each island's gate stubs
# reach the strap on their own side of the channel.
QUADS = {(-1, -1): "p", (1, 1): "p", (-1, 1): "n", (1, -1): "n"}   # (half, side): device
OUTER = GAP / 2 + ISLAND
RING_TOP = H + 3.5
RING_BOTTOM = -RING_TOP - 0.5

islands = {}
for half, side in QUADS:
    islands[half, side] = island(side, -half, half * OUTER)
    ring_metal = RING_TOP + 0.38 if side > 0 else RING_BOTTOM + 0.12
    dummy(-OUTER - 1.92 if half < 0 else OUTER + 0.6, side, ring_metal)

# vb_cas bars run through the gap
for side in (-1, 1):
    ends = islands[-1, side]["cascodes"] + islands[1, side]["cascodes"]
    rect("Metal1", min(ends) - 0.15, max(ends) + 0.15, side, *U_BAR_METAL)

# CROSSOVER
# Every net changes row (x, tank) or strap (gate) in the gap. Horizontal pieces
# stay on Metal2, each crossing climbs a Metal3 riser on its own track, and the
# jogs between the risers run on Metal4 at their own heights.
ROUTES = [
    # net, band (None for the gate straps), width, track, jog height
    ("g_p", None, GATE_STRAP, 0, -0.25),
    ("g_n", None, GATE_STRAP, 1, 0.25),
    ("x_p", U_NODE, 0.2, 2, -0.75),
    ("x_n", U_NODE, 0.2, 3, 0.75),
    ("tank_p", U_TANK, 0.4, 4, -1.25),
    ("tank_n", U_TANK, 0.4, 5, 1.25),
]
TRACK = 0.5
track = {net: 0.4 + TRACK * number for net, _, _, number, _ in ROUTES}
for net, band, width, _, jog in ROUTES:
    sign = -1 if net.endswith("_p") else 1
    height = Y_GATE if band is None else H + middle(band)
    left_y, right_y = sign * height, -sign * height
    left_x, right_x = -track[net], track[net]
    if band is not None:
        box("Metal2", -GAP / 2, left_y - width / 2, left_x + 0.145, left_y + width / 2)
        box("Metal2", right_x - 0.145, right_y - width / 2, GAP / 2, right_y + width / 2)
    for x, y in ((left_x, left_y), (right_x, right_y)):
        cut("Via2", x, y)
        cut("Via3", x, jog)
        box("Metal3", x - 0.125, min(y, jog) - 0.145, x + 0.125, max(y, jog) + 0.145)
    box("Metal4", left_x - 0.145, jog - 0.125, right_x + 0.145, jog + 0.125)

# END COLUMNS
# Going outwards from each end dummy: vb_cas join, gate resistor, via stack, capacitor.
EDGE = OUTER + 1.92
BIAS = (EDGE + 0.3, EDGE + 0.6)
RES_X = EDGE + 1.4       # inner edge of the resistor body
STACK_X = RES_X + 1.5
CAP_X = STACK_X + 0.9    # inner edge of the Metal5 plate
RES_Y = -3.7
Y_VB_IN = (H + U_STUB[1] + 0.24, H + U_STUB[1] + 0.54)

for half in (-1, 1):
    bias = half * middle(BIAS)
    for side in (-1, 1):
        bar = max(islands[half, side]["cascodes"], key=lambda c: half * c)
        cut("Via1", bar, level(side, middle(U_BAR_METAL)))
        box("Metal2", bar - half * 0.15, level(side, U_STUB[0]), bias + half * 0.15, level(side, U_STUB[1]))
        cut("Via2", bias, level(side, middle(U_STUB)))
    box("Metal3", bias - 0.15, level(-1, middle(U_STUB)) - 0.145, bias + 0.15, level(1, middle(U_STUB)) + 0.145)

# GATE STRAPS
# The lower strap leaves the quad at both ends for the capacitors and resistors,
# the upper one ends at the outer island end.
for x1, x2, y in ((-STACK_X, -track["g_p"] + 0.145, -Y_GATE), (-OUTER, -track["g_n"] + 0.145, Y_GATE),
                  (track["g_p"] - 0.145, OUTER, Y_GATE), (track["g_n"] - 0.145, STACK_X, -Y_GATE)):
    box("Metal2", x1, y - GATE_STRAP / 2, x2, y + GATE_STRAP / 2)

# CS STRAPS
for side in (-1, 1):
    rect("Metal2", -CAP_X - 0.555, CAP_X + 0.555, side, *U_CS)

# GATE RESISTORS AND CAPACITORS
# Both resistors take their gate end at the bottom, under the lower strap, and
# vb_in runs along the top.
for half in (-1, 1):
    res_x = half * RES_X if half > 0 else -RES_X - 0.5
    place("rhigh", res_x, RES_Y, model="res_rhigh", w="0.5u", l="7.4u", b="0", ps="0.18u")
    head = res_x + 0.25
    low_head = RES_Y - 0.28
    high_head = RES_Y + 7.68
    cut("Via1", head, low_head)
    cut("Via2", head, low_head)
    box("Metal2", head - 0.23, low_head - 0.16, head + 0.23, low_head + 0.16)
    box("Metal3", head - 0.15, low_head - 0.145, head + 0.15, -Y_GATE + 0.145)
    cut("Via2", head, -Y_GATE)
    cut("Via1", head, high_head)
    box("Metal2", head - 0.23, high_head - 0.16, head + 0.23, Y_VB_IN[1])

    cap_x = half * (CAP_X + 0.6) if half > 0 else -CAP_X - 0.6 - 7.5
    place("cmim", cap_x, -3.75, model="cap_cmim", w="7.5u", l="7.5u")
    stack_x = half * STACK_X
    place("via_stack", stack_x, -Y_GATE, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    plate = cap_x + 0.5 if half > 0 else cap_x + 7.0
    box("TopMetal1", plate, -Y_GATE - 0.82, stack_x - half * 0.82, -Y_GATE + 0.82)
    for side in (-1, 1):
        place("via_stack", half * (CAP_X + 0.555), level(side, middle(U_CS)), b_layer="Metal2", t_layer="Metal5",
              vn_columns=3, vn_rows=2)

box("Metal2", -RES_X - 0.25 - 0.23, Y_VB_IN[0], RES_X + 0.25 + 0.23, Y_VB_IN[1])

# SUBSTRATE RING
ring_x = CAP_X + 0.6 + 7.5 + 0.6 + 0.6
place("ptap1", -ring_x - 0.5, RING_BOTTOM, w=f"{2 * ring_x + 1.0:.2f}u", l="0.5u")
place("ptap1", -ring_x - 0.5, RING_TOP, w=f"{2 * ring_x + 1.0:.2f}u", l="0.5u")
for side_x in (-ring_x - 0.5, ring_x):
    place("ptap1", side_x, RING_BOTTOM + 1.2, w="0.5u", l=f"{RING_TOP - RING_BOTTOM - 1.9:.2f}u")
    box("Metal1", side_x + 0.12, RING_BOTTOM + 0.12, side_x + 0.38, RING_TOP + 0.38)
for y in (RING_BOTTOM, RING_TOP):
    box("Metal1", -ring_x - 0.38, y + 0.12, ring_x + 0.38, y + 0.38)

# PORTS
port("g_p", "Metal2", -OUTER - 1.0, -Y_GATE)
port("g_n", "Metal2", OUTER + 1.0, -Y_GATE)
port("cs", "Metal2", 0.0, level(-1, middle(U_CS)))
port("tank_p", "Metal2", -OUTER / 2, level(-1, middle(U_TANK)))
port("tank_n", "Metal2", OUTER / 2, level(-1, middle(U_TANK)))
port("vb_in", "Metal2", 0.0, middle(Y_VB_IN))
port("vb_cas", "Metal1", 0.0, level(-1, middle(U_BAR_METAL)))
port("vss", "Metal1", 0.0, RING_BOTTOM + 0.25)

layout.write(out)

if "png" in globals():
    view = pya.LayoutView()
    view.load_layout(out, TECH)
    view.max_hier()
    view.zoom_fit()
    size = top.dbbox()
    view.save_image(png, 800, round(800 * size.height() / size.width()))
