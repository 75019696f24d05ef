"""ngspice runs of the whole LNA for the command benches, on the header and netlist that signoff gives."""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from qtank.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "lna_fixture.spice"
CORRECTED_VARACTOR = ROOT / "spice" / "svaricap_corrected.lib"

# code drivers of the fixture, least significant bit first
Q_SOURCES = ("vq0", "vq1", "vq2", "vq3")
COARSE_SOURCES = ("vc0", "vc1", "vc2")
VTUNE_SOURCE = "vvt"
INPUT_SOURCES = ("vi0", "vi1")


class SimulationError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SimulationError(f"{name} is not set: run this as a signoff command bench")
    return value


def run(deck, folder, name="run"):
    """Run one deck in folder. Any ngspice error is fatal."""
    # The OSDI models and the thread count come from signoff's .spiceinit.
    environment("SPICE_USERINIT_DIR")
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)", line, re.I)]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder / name}.sp: {errors[:2] or done.returncode}")
    return log


class Corner:
    """The corner that signoff gives a command bench, and the simulator for it."""

    def __init__(self, prog, argv=None):
        parser = argparse.ArgumentParser(prog=prog)
        parser.add_argument("--corrected-varactor", nargs="*", default=[], metavar="CORNER",
                            help="corners that include spice/svaricap_corrected.lib ahead of the kit")
        args = parser.parse_args(argv)
        self.name = environment("SIGNOFF_CORNER")
        self.index = int(environment("SIGNOFF_CORNER_INDEX"))
        self.corrected = self.name in args.corrected_varactor
        first = []
        if self.corrected:
            # The kit's varactor gives NaN above 52.5 C, so this corner runs on the project's copy.
            print(f"note: sg13_hv_svaricap from {CORRECTED_VARACTOR.relative_to(ROOT)} at {self.name}")
            first.append(CORRECTED_VARACTOR)
        self.simulator = LnaSimulator.from_environment(first=first)


# SMALL-SIGNAL SWEEPS OF THE LNA

SOURCES = """
* source driven for the gain runs, at rest for the admittance runs
vs sp sn dc 0 ac 1
rs_p rf_p sp 25
rs_n sn rf_n 25
iinject tank_n tank_p dc 0 ac 0
"""

# ngspice 45 reads a resistor's temp as an offset from 27 C for its noise, so -10.15 gives 290 K.
NOISE_SOURCES = """
vs sp sn dc 0 ac 1
rs_p rf_p sp 25 temp=-10.15
rs_n sn rf_n 25 temp=-10.15
"""


class LnaSimulator:
    """Gain and tank admittance of the LNA against frequency, at given codes."""

    def __init__(self, header, netlist, folder, vdd, first=()):
        self.includes = [Path(path) for path in (*first, header, netlist)]
        self.folder = Path(folder)
        self.vdd = float(vdd)
        self.batches = 0
        self.input_code = None  # None leaves the fixture's committed input code

    @classmethod
    def from_environment(cls, first=(), folder=None):
        return cls(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   folder or environment("SIGNOFF_DIR"), environment("SIGNOFF_VDD"), first)

    def deck(self, body, title="qtank_lna"):
        # The first include wins: ngspice keeps the first definition of a subcircuit.
        lines = [f"* {title}", *(f".include {path}" for path in self.includes), f".include {FIXTURE}", body]
        return "\n".join(lines)

    def codes(self, q, c, vtune):
        """alter lines that set the code drivers, so no reset is needed between points."""
        lines = []
        for code, sources in ((q, Q_SOURCES), (c, COARSE_SOURCES)):
            lines += [f"alter {source} dc={(int(code) >> bit & 1) * self.vdd:.6g}" for bit, source in enumerate(sources)]
        lines.append(f"alter {VTUNE_SOURCE} dc={float(vtune):.6f}")
        if self.input_code is not None:
            lines += [f"alter {source} dc={(int(self.input_code) >> bit & 1) * self.vdd:.6g}"
                      for bit, source in enumerate(INPUT_SOURCES)]
        return lines

    def noise_figure(self, q, c, vtune, freq):
        """Noise figure in dB at one frequency, with the source resistors at 290 K as in the noise bench."""
        control = [".control", "option numdgt=12", "option noopiter", *self.codes(q, c, vtune),
                   f"noise v(tank_p,tank_n) vs lin 1 {freq:.9g} {freq:.9g} 1", "setplot noise1",
                   "print onoise_spectrum onoise_rs_p onoise_rs_n > noise_point.txt", ".endc", ".end", ""]
        printout = self.folder / "noise_point.txt"
        if printout.exists():
            printout.unlink()
        self.batches += 1
        run(self.deck(NOISE_SOURCES + "\n".join(control), "qtank_lna, noise at one point"), self.folder, "noise_point")
        if not printout.exists():
            raise SimulationError(f"ngspice wrote no {printout}")
        values = {}
        for line in printout.read_text().splitlines():
            match = re.match(r"\s*(onoise_\w+)\s*=\s*(\S+)", line)
            if match:
                values[match[1]] = float(match[2])
        names = ("onoise_spectrum", "onoise_rs_p", "onoise_rs_n")
        if sorted(values) != sorted(names) or not all(np.isfinite(value) and value > 0 for value in values.values()):
            raise SimulationError(f"noise_point.txt holds {values}, not the three densities")
        source = values["onoise_rs_p"] ** 2 + values["onoise_rs_n"] ** 2
        return 10 * np.log10(values["onoise_spectrum"] ** 2 / source)

    def sweep(self, requests):
        """One ngspice session for a list of requests (q, c, vtune, start, stop, step, admittance).

        Returns (f, h, y) for each, with y None where no admittance was asked for.
        """
        requests = list(requests)
        if not requests:
            return []
        for stale in [*self.folder.glob("gain_*.txt"), *self.folder.glob("admittance_*.txt")]:
            stale.unlink()

        # The codes are set on the driver sources with alter, because alterparam needs a reset, which
        # costs more than the sweep itself. Direct Newton fails on every operating point of this
        # circuit and wastes its iterations before gmin stepping, so noopiter starts with gmin stepping.
        control = [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   "option noopiter", "save tank_p tank_n"]
        for index, request in enumerate(requests):
            analysis = f"ac lin {points(request)} {request.start:.9g} {request.stop:.9g}"
            control += self.codes(request.q, request.c, request.vtune)
            control += ["alter vs acmag=1", "alter iinject acmag=0", analysis,
                        "let h = v(tank_p,tank_n)", f"wrdata gain_{index}.txt h", "destroy all"]
            if request.admittance:
                control += ["alter vs acmag=0", "alter iinject acmag=1", analysis,
                            "let y = 1/v(tank_p,tank_n)", f"wrdata admittance_{index}.txt y", "destroy all"]
        control += [".endc", ".end", ""]

        self.batches += 1
        run(self.deck(SOURCES + "\n".join(control), f"qtank_lna, {len(requests)} sweeps"), self.folder, "sweep")

        results = []
        for index, request in enumerate(requests):
            count = points(request)
            f, gain = read_table(self.folder / f"gain_{index}.txt", ["h"], min_rows=count)
            admittance = None
            if request.admittance:
                f_y, vectors = read_table(self.folder / f"admittance_{index}.txt", ["y"], min_rows=count)
                if len(f) != len(f_y) or not np.allclose(f, f_y):
                    raise SimulationError("the gain and admittance runs have different frequency points")
                admittance = vectors["y"]
            results.append((f, gain["h"], admittance))
        return results


def points(request):
    return int(round((request.stop - request.start) / request.step)) + 1
