import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

import pya

LABELLED = {1, 5, 31, 40, 46, 8, 10, 30, 50, 67, 126, 134}  # GDS layers whose texts name nets
METALS = {8, 10, 30, 50, 67, 126, 134}
LETTERS = {
    "sg13_lv_nmos": "M", "sg13_lv_pmos": "M", "sg13_hv_nmos": "M", "sg13_hv_pmos": "M",
    "rppd": "R", "rhigh": "R", "rsil": "R",
    "cap_cmim": "C", "sg13_hv_svaricap": "C",
}
SCALES = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9}  # to fF


def fail(message):
    raise RuntimeError(f"extracted.py: {cell}: {message}")


def run(command, log, folder):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def size(value):
    return f"{value:.6g}u"


# INPUTS
root = Path.cwd()
pdk = Path(os.environ.get("PDK_ROOT") or fail("PDK_ROOT is not set"))
gds = root / "build" / "gds" / f"{cell}.gds"
schematic = root / "build" / "xschem" / f"{cell}.spice"
target = root / out
work = target.parent / cell
work.mkdir(parents=True, exist_ok=True)
target.unlink(missing_ok=True)
for path in (gds, schematic):
    if not path.is_file():
        fail(f"{path} is missing")

# SCHEMATIC FOR THE KIT'S LVS
# The kit's reader only makes devices of M, R and C lines, so every X line becomes one of those.
# The estimated wire loads (cparasitic) are not drawn and are left out.
ports = None
lines = []
for line in schematic.read_text().splitlines():
    words = line.split()
    if words[:2] == [".subckt", cell]:
        ports = words[2:]
    if words and words[0][0] in "Xx":
        model = next((word for word in words[1:] if "=" not in word and word in LETTERS or word == "cparasitic"), None)
        if model is None:
            fail(f"no kit device in '{line}'")
        if model == "cparasitic":
            continue
        line = LETTERS[model] + line[1:]
    lines.append(line)
if not ports:
    fail(f"{schematic} has no .subckt {cell}")
reference = work / f"{cell}_lvs.spice"
reference.write_text("\n".join(lines) + "\n")

# KIT LVS
lvs_folder = work / "lvs"
run(["python3", str(pdk / "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"), f"--layout={gds}", f"--netlist={reference}",
     f"--topcell={cell}", f"--run_dir={lvs_folder}"], work / "lvs.log", work)
lvsdb = lvs_folder / f"{cell}.lvsdb"
if not lvsdb.is_file():
    fail(f"the kit's LVS wrote no {lvsdb}")
database = pya.LayoutVsSchematic()
database.read(str(lvsdb))
xref = database.xref()
pairs = [pair for pair in xref.each_circuit_pair() if pair.first() and pair.first().name == cell]
if len(pairs) != 1 or pairs[0].status() != pya.NetlistCrossReference.Match:
    fail(f"the kit's LVS does not match the layout to the schematic, see {work / 'lvs.log'}")

# DEVICES
# Each device takes the name of its schematic twin. A combined MOS keeps its finger count as ng.
devices = []
nets = set()
varactors = []  # ((G1, W, G2), (w, l, Nx)) of each sg13_hv_svaricap
for pair in xref.each_device_pair(pairs[0]):
    drawn, wanted = pair.first(), pair.second()
    if pair.status() != pya.NetlistCrossReference.Match or not drawn or not wanted:
        fail(f"device {drawn.expanded_name() if drawn else wanted.name} is not paired")
    kind = drawn.device_class()
    model = kind.name.lower()
    terminals = {}
    for definition in kind.terminal_definitions():
        net = drawn.net_for_terminal(definition.id())
        if net is None or not net.name or net.name.startswith("$"):  # the deck names unlabelled nets $N
            fail(f"device {wanted.name} has an unnamed net on {definition.name}; label that net in the layout")
        terminals[definition.name] = net.name
    values = {definition.name: drawn.parameter(definition.id()) for definition in kind.parameter_definitions()}
    if LETTERS.get(model) == "M":
        nodes = [terminals[name] for name in ("D", "G", "S", "B")]
        fingers = 1 + len(list(drawn.each_combined_abstract()))
        parameters = f"w={size(values['W'])} l={size(values['L'])} ng={fingers} m=1"
    elif LETTERS.get(model) == "R":
        nodes = list(terminals.values())
        parameters = f"w={size(values['w'])} l={size(values['l'])} m=1 b={values['b']:g}"
        # The kit's LVS joins alike resistors in parallel into one with m; each is written out again as drawn.
        joined = round(values.get("m", 1))
        if joined > 1:
            nets.update(nodes)
            devices += [f"X{wanted.name}_{index} {' '.join(nodes)} {model} {parameters}" for index in range(1, joined)]
    elif model == "cap_cmim":
        # The kit's LVS joins caps in parallel into one device; each is written out again as drawn.
        nodes = [terminals["mim_top"], terminals["mim_btm"]]
        parameters = f"w={size(values['w'])} l={size(values['l'])} m=1"
        joined = 1 + len(list(drawn.each_combined_abstract()))
        if joined > 1:
            if values.get("m") != joined or abs(values.get("A", 0) - values["w"] * values["l"]) > 1e-3 * values["A"]:
                fail(f"{wanted.name} joins {joined} caps that are not alike ({values}); draw them alike")
            nets.update(nodes)
            devices += [f"X{wanted.name}_{index} {' '.join(nodes)} {model} {parameters}" for index in range(1, joined)]
    elif model == "sg13_hv_svaricap":
        nodes = [terminals[name] for name in ("G1", "W", "G2", "SUB")]
        parameters = f"w={size(values['w'])} l={size(values['l'])} Nx={values['Nx']:g}"
        varactors.append((nodes[:3], (size(values['w']), size(values['l']), int(values['Nx']))))
    else:
        fail(f"no netlist form for the kit device {kind.name}")
    nets.update(nodes)
    devices.append(f"X{wanted.name} {' '.join(nodes)} {model} {parameters}")
if not devices:
    fail("the kit's LVS found no device")
missing = [port for port in ports if port not in nets]
if missing:
    fail(f"the ports {' '.join(missing)} are on no device")

# FLAT LAYOUT FOR MAGIC
# Magic finds devices only where their layers share a cell, so the cell is flattened first.
# Pin and text shapes are dropped because Magic takes them for metal, and only the top cell's labels are kept.
layout = pya.Layout()
layout.read(str(gds))
top = layout.cell(cell) or fail(f"{gds} has no cell {cell}")
for index in top.called_cells():
    for layer in layout.layer_indexes():
        if layout.get_info(layer).layer in LABELLED:
            layout.cell(index).shapes(layer).clear(pya.Shapes.STexts)
top.flatten(True)
for layer in layout.layer_indexes():
    info = layout.get_info(layer)
    if info.layer in METALS and info.datatype in (2, 25):
        top.shapes(layer).clear(pya.Shapes.SBoxes | pya.Shapes.SPolygons | pya.Shapes.SPaths)
layout.write(str(work / "flat.gds"))

# MAGIC CAPACITANCE
def magic(folder, name):
    """Magic's extraction of flat.gds in folder, top cell name, with every capacitance kept."""
    script = folder / "magic.tcl"
    script.write_text(f"""crashbackups stop
if {{[catch {{
drc off
gds read flat.gds
if {{[cellname list exists {name}] eq 0}} {{ error {{the cell was not read}} }}
load {name}
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o magic.spice
}} problem]}} {{ puts "Error: $problem"; exit 1 }}
puts "MAGIC DONE"
quit -noprompt
""")
    for stale in ("magic.spice", f"{name}.ext"):
        (folder / stale).unlink(missing_ok=True)
    run(["magic", "-dnull", "-noconsole", "-rcfile", str(pdk / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"), str(script)],
        folder / "magic.log", folder)
    if "MAGIC DONE" not in (folder / "magic.log").read_text() or not (folder / "magic.spice").is_file():
        fail(f"Magic did not finish, see {folder / 'magic.log'}")


def capacitors(folder):
    """(node, node, fF) of each capacitor in Magic's netlist in folder, between two different nodes."""
    found = []
    for line in (folder / "magic.spice").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([afpnu]?)", words[3]) if len(words) > 3 else None
        if not match:
            fail(f"cannot read the capacitor '{line}' in {folder / 'magic.spice'}")
        farads = float(match[1]) * (SCALES[match[2]] if match[2] else 1e15)
        if words[1] != words[2] and farads > 0:
            found.append((words[1], words[2], farads))
    return found


magic(work, cell)

# Magic gives each resistor body a node of its own. Its capacitance is split between the two ends.
bodies = {}
for line in (work / f"{cell}.ext").read_text().splitlines():
    if line.startswith("device rsubckt "):
        names = re.findall(r'"([^"]+)"', line)
        if len(names) != 4:
            fail(f"cannot read the resistor in '{line}'")
        bodies[names[1]] = (names[2], names[3])

coupling = defaultdict(float)
magic_total = 0.0
for first_node, second_node, farads in capacitors(work):
    magic_total += farads
    ends = [bodies.get(node, (node,)) for node in (first_node, second_node)]
    share = farads / (len(ends[0]) * len(ends[1]))
    for first in ends[0]:
        for second in ends[1]:
            for node in (first, second):
                if node not in nets:
                    fail(f"Magic's node {node} is no net of the kit's LVS; label that net in the layout")
            if first != second:
                coupling[tuple(sorted((first, second)))] += share
if not coupling:
    fail(f"Magic found no capacitance, see {work / 'magic.log'}")

# THE VARACTORS' OWN CAPACITANCE
# The kit's sg13_hv_svaricap model is fitted to the drawn device, its gate fingers, well strips and their Metal1
# included, so what Magic finds between its terminals inside the device would count twice. Magic is run on a lone
# PCell of each size, and its capacitance between gate and well and between the two gates is taken off those nets.
# The two gate-to-well values are averaged (they differ by under 0.1 fF). Gate to substrate (poly beyond the
# active area) is kept.
def lone(w, l, nx):
    folder = work / f"lone_{w}_{l}_{nx}"
    folder.mkdir(exist_ok=True)
    single = pya.Layout()
    single.dbu = 0.001
    holder = single.create_cell("lone")
    device = single.create_cell("SVaricap", "SG13_dev", {"w": w, "l": l, "Nx": nx})
    if device is None:
        fail("the kit's SVaricap PCell is not found, run with the sg13g2 KLayout tech")
    holder.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))
    holder.flatten(True)
    pin_layer = single.layer(8, 2)
    boxes = sorted((shape.dbbox() for shape in holder.shapes(pin_layer).each()), key=lambda box: box.area())
    if len(boxes) != 3:
        fail(f"the lone SVaricap has {len(boxes)} Metal1 pins, not 3")
    metal1 = single.layer(8, 0)
    for name, box in zip(("w", "ga", "gb"), boxes):  # the well's pin is the smallest
        holder.shapes(metal1).insert(pya.DText(name, pya.DTrans(box.center() - pya.DPoint(0, 0))))
    holder.shapes(pin_layer).clear()
    single.write(str(folder / "flat.gds"))
    magic(folder, "lone")
    own = defaultdict(float)
    for first, second, farads in capacitors(folder):
        own[tuple(sorted((first, second)))] += farads
    gate_well = (own[("ga", "w")] + own[("gb", "w")]) / 2
    gates = own[("ga", "gb")]
    if gate_well <= 0 or gates <= 0:
        fail(f"Magic found no capacitance inside the lone SVaricap, see {folder / 'magic.log'}")
    return gate_well, gates


own_values = {}
taken = 0.0
for (g1, well, g2), sizes in varactors:
    if sizes not in own_values:
        own_values[sizes] = lone(*sizes)
    gate_well, gates = own_values[sizes]
    for pair, farads in (((g1, well), gate_well), ((g2, well), gate_well), ((g1, g2), gates)):
        pair = tuple(sorted(pair))
        if coupling[pair] < farads - 0.5:
            fail(f"Magic found {coupling[pair]:.2f} fF between {pair[0]} and {pair[1]}, less than the lone "
                 f"varactor's {farads:.2f} fF")
        cut = min(farads, coupling[pair])
        coupling[pair] -= cut
        taken += cut
coupling = defaultdict(float, {pair: farads for pair, farads in coupling.items() if farads > 0})

# NETLIST
kept = sum(coupling.values())
text = [f"* {cell}: devices and nets from the kit's KLayout LVS, wiring capacitance from Magic, written by layout/extracted.py",
        f"* Magic: {magic_total:.2f} fF, kept here: {kept:.2f} fF, taken off as the varactors' own: {taken:.2f} fF",
        f".subckt {cell} {' '.join(ports)}", *devices]
text += [f"Cw{number} {first} {second} {farads:.6g}f" for number, ((first, second), farads) in enumerate(sorted(coupling.items()))]
text += [f".ends {cell}", ""]
partial = target.with_suffix(".part")
partial.write_text("\n".join(text))
partial.rename(target)
print(f"{target}: {len(devices)} devices, {len(coupling)} capacitors, {kept:.2f} of Magic's {magic_total:.2f} fF, "
      f"{taken:.2f} fF taken off as the varactors' own")
