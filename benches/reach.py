"""reach: largest distance from a target centre in 5.15 to 5.35 GHz to the nearest reachable centre."""

import os
import sys
from pathlib import Path

import numpy as np

from qtank.measure import peak
from qtank.spice import LnaSimulator, run
from qtank.waveform import read_table

TARGETS = np.arange(5.15e9, 5.35e9 + 0.5e6, 1e6)
SWEEP = (4.8e9, 5.8e9, 2e6)
VTUNE_STEPS = 16

SOURCE = """
vs sp sn dc 0 ac 1
rs_p rf_p sp 25
rs_n sn rf_n 25
"""

SWEEP_STEP = """alterparam code_c = {coarse}
alterparam code_vtune = {vtune:.6f}
reset
ac lin {points} {fstart} {fstop}
let h = v(tank_p,tank_n)
wrdata reach_{coarse}_{index}.txt h
"""


def body(vdd, points, fstart, fstop):
    steps = [SWEEP_STEP.format(coarse=coarse, index=index, vtune=index * vdd / VTUNE_STEPS,
                               points=points, fstart=fstart, fstop=fstop)
             for coarse in range(8) for index in range(VTUNE_STEPS + 1)]
    return SOURCE + "\n.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=12\n" + "".join(steps) + ".endc\n.end\n"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sim = LnaSimulator(os.environ["SIGNOFF_CORNER"], header=header, netlist=netlist, folder=folder)

    fstart, fstop, step = SWEEP
    points = int(round((fstop - fstart) / step)) + 1
    vdd = float(os.environ["SIGNOFF_VDD"])
    run(sim.deck(body(vdd, points, fstart, fstop)), folder)

    centres = []
    for coarse in range(8):
        row = []
        for index in range(VTUNE_STEPS + 1):
            f, vectors = read_table(folder / f"reach_{coarse}_{index}.txt", ["h"], min_rows=points)
            row.append(peak(f, vectors["h"]).fc_hz)
        centres.append(row)
        print(f"coarse {coarse}: {row[0] / 1e6:.1f} to {row[-1] / 1e6:.1f} MHz")
    reachable = np.array(centres).ravel()

    gaps = np.min(np.abs(TARGETS[:, None] - reachable[None, :]), axis=1)
    worst = int(np.argmax(gaps))
    print(f"gap_mhz = {gaps[worst] / 1e6:.4f}")
    print(f"gap_target_mhz = {TARGETS[worst] / 1e6:.1f}")
    print(f"range_low_mhz = {reachable.min() / 1e6:.2f}")
    print(f"range_high_mhz = {reachable.max() / 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
