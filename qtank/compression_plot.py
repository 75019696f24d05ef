"""Tone gain against input power: the model's curve and the tones on transistors, at every corner."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
TONES = {"tone60": -60.0, "tone51": -51.0, "tone48": -48.0, "tone45": -45.0, "tone42": -42.0}


class PlotError(RuntimeError):
    pass


def model_curve(folder):
    path = Path(folder) / "compression.txt"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    rows = path.read_text().split("\n")[1:]
    points = [tuple(float(word) for word in row.split()) for row in rows if row.strip()]
    if len(points) < 10:
        raise PlotError(f"{path} has {len(points)} points")
    return zip(*points)


def tone_points(folder, corner):
    """(power, gain) of each tone run of make p1db-transistors at one corner."""
    folder = Path(folder)
    points = []
    if corner == "slow":
        log = folder / "standin-slow" / "spec" / "standin" / "slow" / "command.log"
        if not log.is_file():
            raise PlotError(f"{log} is missing")
        found = dict(re.findall(r"^(tone\d+)_gain_db = (\S+)$", log.read_text(), re.M))
        points = [(TONES[name], float(value)) for name, value in found.items() if name in TONES]
    else:
        for name, power in TONES.items():
            log = folder / f"{name}-{corner}" / "spec" / name / corner / "post.log"
            if not log.is_file():
                raise PlotError(f"{log} is missing")
            found = re.search(r"^gain_db = (\S+)$", log.read_text(), re.M)
            if not found:
                raise PlotError(f"{log} prints no gain_db")
            points.append((power, float(found[1])))
    if len(points) != len(TONES):
        raise PlotError(f"{len(points)} of {len(TONES)} tones at {corner}")
    return sorted(points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.compression_plot")
    parser.add_argument("--model", nargs=3, required=True, metavar=("TT", "SLOW", "FAST"), help="model run folders")
    parser.add_argument("--tones", default="build/tones", help="folder of make p1db-transistors")
    parser.add_argument("--out", default="doc/datasheet_compression.png")
    args = parser.parse_args(argv)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    try:
        for corner, folder in zip(("tt", "slow", "fast"), args.model):
            power, gain = model_curve(folder)
            axes.plot(power, gain, color=COLOURS[corner], label=f"{corner}, model")
            points = tone_points(args.tones, corner)
            axes.plot(*zip(*points), "o", color=COLOURS[corner], label=f"{corner}, transistors")
    except PlotError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    axes.axvline(-45, color="0.6", linestyle="--", linewidth=0.8)
    axes.set_xlabel("available input power (dBm)")
    axes.set_ylabel("gain at 5.25 GHz, EMF to tank (dB)")
    axes.set_title("qtank_lna compression at the trimmed codes")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.text(0.01, 0.01, "model: signoff sim signoff/qtank.toml model; transistors: make p1db-transistors",
                fontsize=6, color="0.3")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(args.out)
    print(f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
