"""AC response of the LNA from the ac bench's run at the typical corner, as a PNG for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from qtank.measure import peak
from qtank.trim import TABLE, read_codes
from qtank.waveform import read_table

ROOT = Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.plot")
    parser.add_argument("ac", type=Path, help="ac.txt of the ac bench at tt")
    parser.add_argument("--trim", type=Path, default=TABLE)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "ac_response.png")
    args = parser.parse_args(argv)

    q, c, vtune, code = read_codes(args.trim)[0]
    f, vectors = read_table(args.ac, ["h"], min_rows=100)
    h = vectors["h"]
    result = peak(f, h)
    gain = 20 * np.log10(np.abs(h))

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.plot(f / 1e9, gain, color="tab:blue")
    axes.axhline(result.gain_db - 3.0103, color="grey", linewidth=0.8, linestyle="--")
    axes.axvspan(5.15, 5.35, color="tab:green", alpha=0.08)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("gain, EMF to tank (dB)")
    axes.set_title(f"qtank_lna, drawn blocks extracted, tt, q={q} c={c} i={code} vtune={vtune:.3f} V", fontsize=9)
    axes.text(0.02, 0.95, f"{result.gain_db:.1f} dB at {result.fc_hz / 1e9:.4f} GHz\n"
              f"bandwidth {result.bw_hz / 1e6:.1f} MHz", transform=axes.transAxes, va="top", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)
    print(f"gain {result.gain_db:.2f} dB, fc {result.fc_hz / 1e9:.4f} GHz, bw {result.bw_hz / 1e6:.1f} MHz, "
          f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
