"""kit_defects: the three defects of the kit's sg13_hv_svaricap on a lone device, against the project's copy."""

import math
import re
import sys
from pathlib import Path

from qtank import spice

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FREQUENCY = 5.25e9

# the largest coarse varactor of qtank_varbank, gates at 0.6 V and well at 1.2 V (depletion)
DEVICE = "x1 g1 w g2 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=8"
GATE_V = 0.6
WELL_V = 1.2

# K1 temperature scan, in tenths of a degree
SCAN_KIT = range(270, 851)
SCAN_CORRECTED = range(270, 1251, 10)

KIT_FILE = "sg13g2_svaricaphv_mod.lib"
VJ = ("vj = 0.1 ", "vj = 0.3357 ")
RACNOISE = ("+ stuac = 40\n", "+ stuac = 40\n+ racnoise = 2\n")


class DefectError(RuntimeError):
    pass


# MODEL VARIANTS

def kit_model(header):
    match = re.search(r"^\.lib\s+(\S+)/cornerMOShv\.lib\s", header.read_text(), re.M)
    if not match:
        raise DefectError(f"{header} has no cornerMOShv.lib line")
    return Path(match[1]) / KIT_FILE


def replace_once(text, change, path):
    old, new = change
    if text.count(old) != 1:
        raise DefectError(f"{path}: expected {old.strip()!r} once, found it {text.count(old)} times")
    return text.replace(old, new)


def variants(header, folder):
    """The sg13_hv_svaricap definitions, each a file to include ahead of the kit (None for the kit's own)."""
    kit = kit_model(header)
    text = kit.read_text()
    vj_fixed = replace_once(text, VJ, kit)
    files = {"vj": vj_fixed, "vj_racnoise2": replace_once(vj_fixed, RACNOISE, kit)}
    found = {"kit": None, "corrected": spice.CORRECTED_VARACTOR}
    for name, content in files.items():
        path = folder / f"svaricap_{name}.lib"
        path.write_text(content)
        found[name] = path
    return found


# DECKS

def deck(title, model, header, circuit, control):
    lines = [f"* {title}"]
    if model is not None:
        lines.append(f".include {model}")
    lines += [f".include {header}", circuit, ".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def printed(log, name):
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    try:
        return [float(value) for value in values]
    except ValueError:
        raise DefectError(f"{name} printed {values}") from None


def scan(model, header, folder, tenths, name, well=WELL_V):
    """Temperatures in the scan at which the well current at 5.25 GHz is NaN."""
    circuit = "\n".join([DEVICE, f"vg g1 0 dc {GATE_V} ac 1", f"vg2 g2 0 dc {GATE_V}", f"vw w 0 dc {well}"])
    control = []
    for tenth in tenths:
        control += [f"option temp={tenth / 10:.1f}", f"ac lin 1 {FREQUENCY} {FREQUENCY}",
                    "let iw = mag(i(vw))", "print iw", "destroy all"]
    values = printed(spice.run(deck(f"K1 scan, {name}", model, header, circuit, control), folder, f"k1_{name}"), "iw")
    if len(values) != len(tenths):
        raise DefectError(f"K1 scan {name}: {len(values)} values for {len(tenths)} temperatures")
    return [tenth / 10 for tenth, value in zip(tenths, values) if math.isnan(value)]


def nyquist_ratio(model, header, folder, temperature, port, name):
    """Output noise power at 5.25 GHz over 4kT Re(Z), and whether rww is among the noise sources.

    The gates are biased through 1 H, which is open at 5.25 GHz and noiseless. The port is either
    across the two gates or from gate 1 to the well, with gate 2 held by its source.
    """
    if port == "gates":
        circuit = [DEVICE, "lb1 g1 gb 1", "lb2 g2 gb 1", f"vg gb 0 dc {GATE_V}", "iz g2 g1 dc 0 ac 1"]
        node = "v(g1,g2)"
    else:
        circuit = [DEVICE, "lb1 g1 gb 1", f"vg gb 0 dc {GATE_V}", f"vg2 g2 0 dc {GATE_V}", "iz 0 g1 dc 0 ac 1"]
        node = "v(g1)"
    circuit += [f"vw w 0 dc {WELL_V}", "vref ref 0 dc 0 ac 0"]
    control = [f"option temp={temperature}", f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"let rez = real({node})",
               "print rez", f"noise {node} vref lin 1 {FREQUENCY} {FREQUENCY} 1", "print onoise_spectrum",
               "print all"]
    log = spice.run(deck(f"noise, {name}", model, header, "\n".join(circuit), control), folder, name)
    (resistance,), (density,) = printed(log, "rez"), printed(log, "onoise_spectrum")[:1]
    ratio = density ** 2 / (4 * BOLTZMANN * (temperature + KELVIN) * resistance)
    return ratio, bool(re.search(r"^onoise_r\.x1\.rww\s*=", log, re.M))


def main():
    folder = Path(spice.environment("SIGNOFF_DIR"))
    header = Path(spice.environment("SIGNOFF_HEADER"))
    models = variants(header, folder)

    # K1: the well diode's junction potential crosses zero
    kit_nan = scan(models["kit"], header, folder, SCAN_KIT, "kit")
    if not kit_nan:
        raise DefectError(f"K1: the kit gives no NaN up to {SCAN_KIT[-1] / 10} C")
    onset = kit_nan[0]
    above = [tenth for tenth in SCAN_KIT if tenth >= round(onset * 10)]
    zero_well = scan(models["kit"], header, folder, [SCAN_KIT[-1]], "kit_zero_well", well=0)
    corrected_nan = scan(models["corrected"], header, folder, SCAN_CORRECTED, "corrected")
    print(f"k1_nan_from_c = {onset:.1f}")
    print(f"k1_finite_points_from_onset = {len(above) - len(kit_nan)}")
    print(f"k1_zero_well_nan_points = {len(zero_well)}")
    print(f"k1_corrected_nan_points = {len(corrected_nan)}")
    print("note: K1 scans 27.0 to 85.0 C in 0.1 C steps with the kit's model, the well at 0 V at 85 C, "
          "and 27 to 125 C in 1 C steps with the project's copy")

    # K2: accumulation-resistance noise from the zero-bias conductance
    for model, label in (("kit", "kit"), ("vj", "racnoise1"), ("vj_racnoise2", "racnoise2")):
        for temperature in (27, 85):
            if model == "kit" and temperature > 52:
                continue
            ratio, _ = nyquist_ratio(models[model], header, folder, temperature, "gates",
                                     f"k2_{label}_{temperature}c")
            print(f"k2_{label}_{temperature}c_ratio = {ratio:.4f}")

    # K3: rww as a behavioural resistor, which is noiseless
    for model, label in (("vj_racnoise2", "behavioural"), ("corrected", "corrected")):
        for temperature in (27, 85):
            ratio, listed = nyquist_ratio(models[model], header, folder, temperature, "gate_well",
                                          f"k3_{label}_{temperature}c")
            print(f"k3_{label}_{temperature}c_ratio = {ratio:.4f}")
            print(f"note: {label} at {temperature} C: rww is {'' if listed else 'not '}a noise source")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DefectError, spice.SimulationError) as error:
        print(f"kit_defects failed: {error}")
        sys.exit(1)
