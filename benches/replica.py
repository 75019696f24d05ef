"""replica: centre of the tank at every coarse code and vtune step, at the committed Q code of the corner."""

import sys

from qtank import spice
from qtank import trim as trimming
from qtank.measure import MeasureError, peak, value_at
from qtank.trim import COARSE_CODES, Sweep

SWEEP = (4.7e9, 5.9e9, 2e6)
VTUNE_STEPS = 16


def main(argv=None):
    corner = spice.Corner("benches/replica.py", argv)
    sim = corner.simulator
    q = trimming.read_codes()[corner.index][0]

    # The replica oscillates on its own tank, so its frequency is the tank's centre whatever the bandwidth.
    requests = [Sweep(q, c, step * sim.vdd / VTUNE_STEPS, *SWEEP, True)
                for c in COARSE_CODES for step in range(VTUNE_STEPS + 1)]
    lines = [f"{'coarse':>6} {'step':>4} {'vtune_v':>8} {'centre_mhz':>11} {'g_centre_us':>12}"]
    try:
        for request, (f, h, y) in zip(requests, sim.sweep(requests)):
            found = peak(f, h)
            if not f[0] < found.fc_hz < f[-1]:
                print(f"replica failed: coarse {request.c} at {request.vtune:.4f} V peaks at the sweep's edge")
                return 1
            step = round(request.vtune / sim.vdd * VTUNE_STEPS)
            lines.append(f"{request.c:>6} {step:>4} {request.vtune:>8.4f} {found.fc_hz / 1e6:>11.2f} "
                         f"{value_at(f, y, found.fc_hz).real * 1e6:>12.2f}")
    except MeasureError as error:
        print(f"replica failed: {error}")
        return 1
    (sim.folder / "replica_centres.txt").write_text("\n".join(lines) + "\n")
    print(f"q_code = {q}")
    print(f"points = {len(lines) - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
