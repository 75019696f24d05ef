"""trim: Q, coarse and vtune codes of the corner that signoff gives, against the committed trim table."""

import sys

from qtank import spice
from qtank import trim as trimming


def main(argv=None):
    corner = spice.Corner("benches/trim.py", argv)
    sim = corner.simulator
    status = trimming.bench(sim, corner.index, trimming.read_codes(), spice.environment("SIGNOFF_DIR"))
    if status == 0:
        print(f"note: {sim.batches} ngspice sessions")
    return status


if __name__ == "__main__":
    sys.exit(main())
