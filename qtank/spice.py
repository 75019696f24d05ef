"""ngspice runs of the whole LNA outside signoff, for trim and the command benches."""

import os
import subprocess
import tempfile
import tomllib
from pathlib import Path

import numpy as np

from qtank.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "qtank.limits.toml"
CELLS = ["qtank_input", "qtank_qenh", "qtank_varbank", "qtank_bias", "qtank_buffer"]
MODEL_DIR = "ihp-sg13g2/libs.tech/ngspice/models"
PASSIVE = {None: "typ", "typ": "typ", "wcs": "wcs", "bcs": "bcs"}


class SimulationError(RuntimeError):
    pass


# CORNERS

def corner(name):
    """A locked corner as a dict with process, vdd, temp, res, cap and params."""
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    for entry in corners:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner {name} in {LIMITS}")


def model_header(entry):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(pdk) / MODEL_DIR
    process = entry["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{PASSIVE[entry.get('res')]}",
        f".lib {models}/cornerCAP.lib cap_{PASSIVE[entry.get('cap')]}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines)


def spiceinit():
    osdi = sorted((Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", *(f"osdi {path}" for path in osdi)]) + "\n"


def netlist_from_schematics():
    parts = []
    for cell in CELLS:
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.exists():
            raise SimulationError(f"{path} is missing: run make netlists first")
        parts.append(path.read_text())
    return "\n".join(parts)


def run(deck, folder):
    """Run one deck in folder. Any ngspice error is fatal."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal"))]
    if done.returncode != 0 or errors:
        raise SimulationError(f"ngspice failed in {folder}: {errors[:2] or done.returncode}")
    return log


# SMALL-SIGNAL RUNS OF THE LNA

AC_BODY = """
* source at rest for the admittance run, driven for the gain run
vs sp sn dc 0 ac 1
rs_p rf_p sp 25
rs_n sn rf_n 25
iinject tank_n tank_p dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
alterparam code_q={q}
alterparam code_c={c}
alterparam code_vtune={vtune}
reset
ac lin {points} {fstart} {fstop}
let h = v(tank_p,tank_n)
wrdata gain.txt h
alter vs acmag=0
alter iinject acmag=1
ac lin {points} {fstart} {fstop}
let y = 1/v(tank_p,tank_n)
wrdata admittance.txt y
.endc
.end
"""


class LnaSimulator:
    """The trim's view of the LNA: gain and tank admittance against frequency at given codes."""

    def __init__(self, corner_name="tt", header=None, netlist=None, folder=None):
        self.entry = corner(corner_name)
        self.vdd = float(self.entry["vdd"])
        self.header = header if header is not None else model_header(self.entry)
        self.netlist = netlist if netlist is not None else netlist_from_schematics()
        self.folder = Path(folder or tempfile.mkdtemp(prefix="qtank_trim_"))
        self.runs = 0

    def deck(self, body):
        fixture = ROOT / "benches" / "lna_fixture.spice"
        return "\n".join([f"* qtank_lna at {self.entry['name']}", self.header, self.netlist,
                          f".include {fixture}", body])

    def simulate(self, q, c, vtune, fstart, fstop, step):
        points = int(round((fstop - fstart) / step)) + 1
        body = AC_BODY.format(q=q, c=c, vtune=f"{vtune:.6f}", points=points, fstart=fstart, fstop=fstop)
        self.runs += 1
        run(self.deck(body), self.folder)
        f, gain = read_table(self.folder / "gain.txt", ["h"], min_rows=points)
        f_y, admittance = read_table(self.folder / "admittance.txt", ["y"], min_rows=points)
        if len(f) != len(f_y) or not np.allclose(f, f_y):
            raise SimulationError("the gain and admittance runs have different frequency points")
        return f, gain["h"], admittance["y"]
