"""trim: Q, coarse and vtune codes of the corner that signoff gives, against the committed trim table."""

import argparse
import sys

from qtank import spice
from qtank import trim as trimming


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/trim.py")
    parser.add_argument("--corrected-varactor", nargs="*", default=[], metavar="CORNER",
                        help="corners that include spice/svaricap_corrected.lib ahead of the kit")
    args = parser.parse_args(argv)

    corner = spice.environment("SIGNOFF_CORNER")
    index = int(spice.environment("SIGNOFF_CORNER_INDEX"))
    first = []
    if corner in args.corrected_varactor:
        # The kit's varactor gives NaN above 52.5 C, so this corner runs on the project's copy.
        print(f"note: sg13_hv_svaricap from {spice.CORRECTED_VARACTOR.relative_to(spice.ROOT)} at {corner}")
        first.append(spice.CORRECTED_VARACTOR)

    sim = spice.LnaSimulator.from_environment(first=first)
    status = trimming.bench(sim, index, trimming.read_codes(), spice.environment("SIGNOFF_DIR"))
    if status == 0:
        print(f"note: {sim.batches} ngspice sessions")
    return status


if __name__ == "__main__":
    sys.exit(main())
