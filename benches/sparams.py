"""sparams: S-parameters of the whole LNA at the committed codes of the corner, as a Touchstone file."""

import sys

import numpy as np

from qtank import spice, touchstone
from qtank import trim as trimming
from qtank.measure import MeasureError, peak, value_at
from qtank.touchstone import FREQUENCY, MATCHED_EMF_DB, PORTS, TouchstoneError, db
from qtank.waveform import WaveformError, read_table

SWEEP = (4e9, 7e9, 3001)  # start, stop, points
AGREEMENT_DB = 1e-3  # between the mixed-mode Sdd21 and the terminated solve of the same matrices
READBACK_LIMIT = 1e-9  # largest change of any S-parameter through the file


def deck_body(start, stop, points):
    # The injections carry no DC, so every port keeps the operating point of the ac bench.
    lines = ["* PORT INJECTIONS", *(f"iport_{port} 0 {port} dc 0 ac 0" for port in PORTS), "",
             ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12", "option noopiter",
             f"save {' '.join(PORTS)} tank_p tank_n"]
    columns = " ".join(f"v_{port}" for port in PORTS)
    for port in PORTS:
        lines += [f"alter iport_{port} acmag=1", f"ac lin {points} {start:.9g} {stop:.9g}",
                  *(f"let v_{name} = v({name})" for name in PORTS), "let tank = v(tank_p,tank_n)",
                  f"wrdata inject_{port}.txt {columns} tank", "destroy all", f"alter iport_{port} acmag=0"]
    return "\n".join([*lines, ".endc", ".end", ""])


def read_injections(folder, points):
    """Open-circuit impedance matrices and the tank voltage for 1 A into each port."""
    z = np.zeros((points, len(PORTS), len(PORTS)), dtype=complex)
    tank = np.zeros((points, len(PORTS)), dtype=complex)
    f = None
    names = [f"v_{port}" for port in PORTS]
    for column, port in enumerate(PORTS):
        f_port, vectors = read_table(folder / f"inject_{port}.txt", [*names, "tank"], min_rows=points)
        if f is not None and (f.size != f_port.size or not np.allclose(f, f_port, rtol=1e-12, atol=0)):
            raise WaveformError(f"inject_{port}.txt is on other frequencies than inject_{PORTS[0]}.txt")
        f = f_port
        for row, name in enumerate(names):
            z[:, row, column] = vectors[name]
        tank[:, column] = vectors["tank"]
    return f, z, tank


def comments(corner, standin, codes):
    q, c, vtune, code = codes
    model = "the project's sg13_hv_svaricap (spice/svaricap_corrected.lib)" if standin else "the kit's models"
    return "\n".join([
        f" qtank_lna at corner {corner} ({spice.environment('SIGNOFF_PROCESS')}, "
        f"{float(spice.environment('SIGNOFF_VDD')):g} V, {float(spice.environment('SIGNOFF_TEMP')):g} C), {model}",
        f" codes q={q} c={c} i={code} vtune={vtune:.4f} V from spice/trim.spice",
        " ports 1 and 2 are the inputs rf_p and rf_n, each referred to 50 ohm (100 ohm differential)",
        " ports 3 and 4 are the buffer outputs out_p and out_n, each referred to 50 ohm (100 ohm differential),",
        " with the mixer input load of spice/qtank_lna.spice left in place",
        " every port is single-ended to ground, at the operating point of the ac bench",
        f" made by signoff sim benches/sparams.toml sparams --corner {corner}",
    ])


def main(argv=None):
    setting = spice.Corner("benches/sparams.py", argv)
    corner, standin, sim = setting.name, setting.corrected, setting.simulator
    codes = trimming.read_codes()[setting.index]
    start, stop, points = SWEEP

    try:
        spice.run(sim.deck(deck_body(start, stop, points), "qtank_lna, S-parameters"), sim.folder, "sparams")
        f, z, tank = read_injections(sim.folder, points)
        network = touchstone.network(f, z, name=f"qtank_{corner}", comments=comments(corner, standin, codes))
        path = touchstone.write(network, sim.folder / f"qtank_{corner}.s4p")
        back = touchstone.read(path)
        mixed = touchstone.differential(back)
        sdd21 = mixed.s[:, 1, 0]
        tank_gain, output_gain = touchstone.port_gains(z, tank)
        figures = {
            "sdd21_db": db(value_at(f, sdd21, FREQUENCY)),
            "sdd11_db": db(value_at(f, mixed.s[:, 0, 0], FREQUENCY)),
            "sdd22_db": db(value_at(f, mixed.s[:, 1, 1], FREQUENCY)),
            "sdd21_peak_mhz": peak(f, sdd21).fc_hz / 1e6,
            "emf_to_output_db": db(value_at(f, output_gain, FREQUENCY)),
            "emf_to_tank_db": db(value_at(f, tank_gain, FREQUENCY)),
            "emf_to_tank_open_db": db(value_at(f, touchstone.port_gains(z, tank, np.inf)[0], FREQUENCY)),
            "ac_emf_to_tank_db": db(value_at(f, touchstone.ac_bench_gain(z, tank), FREQUENCY)),
            "readback_error": float(np.max(np.abs(back.s - network.s))),
        }
    except (spice.SimulationError, WaveformError, TouchstoneError, MeasureError) as error:
        print(f"sparams failed: {error}")
        return 1
    figures["buffer_db"] = figures["emf_to_output_db"] - figures["emf_to_tank_db"]

    # The file read back and the solve on the simulated matrices must tell the same gain.
    mismatch = figures["sdd21_db"] - MATCHED_EMF_DB - figures["emf_to_output_db"]
    if not abs(mismatch) <= AGREEMENT_DB or not figures["readback_error"] <= READBACK_LIMIT:
        print(f"sparams failed: {path.name} read back disagrees with the simulation by {mismatch:.3g} dB "
              f"in Sdd21 and {figures['readback_error']:.3g} in S")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
