"""AC response of the LNA at the trimmed typical codes, as a PNG for the datasheet."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qtank.measure import peak
from qtank.spice import ROOT, LnaSimulator


def typical_codes(path):
    """The tt entries (the last branch) of the generated trim table."""
    text = Path(path).read_text()
    codes = {}
    for name in ("q", "c", "vtune"):
        match = re.search(rf"^\.param trim_{name} = \{{.*: *([0-9.]+)\}}$", text, re.M)
        if not match:
            raise SystemExit(f"{path}: no tt entry for trim_{name}")
        codes[name] = float(match[1])
    return int(codes["q"]), int(codes["c"]), codes["vtune"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.plot")
    parser.add_argument("--trim", type=Path, default=ROOT / "spice" / "trim.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ac_response.png")
    args = parser.parse_args(argv)

    q, c, vtune = typical_codes(args.trim)
    sim = LnaSimulator("tt")
    f, h, _ = sim.simulate(q, c, vtune, 4.9e9, 5.6e9, 1e6)
    result = peak(f, h)
    gain = 20 * np.log10(np.abs(h))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(f / 1e9, gain, color="tab:blue")
    axes.axhline(result.gain_db - 3.0103, color="grey", linewidth=0.8, linestyle="--")
    axes.axvspan(5.15, 5.35, color="tab:green", alpha=0.08)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain, EMF to tank (dB)")
    axes.set_title(f"qtank_lna, schematic, tt, q={q} c={c} vtune={vtune:.3f} V", fontsize=9)
    axes.text(0.02, 0.95, f"{result.gain_db:.1f} dB at {result.fc_hz / 1e9:.4f} GHz\n"
              f"bandwidth {result.bw_hz / 1e6:.1f} MHz", transform=axes.transAxes, va="top", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"gain {result.gain_db:.2f} dB, fc {result.fc_hz / 1e9:.4f} GHz, bw {result.bw_hz / 1e6:.1f} MHz, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
