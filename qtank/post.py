"""Figures from the waveforms that the testbenches write, printed as name = value."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from qtank import measure
from qtank.waveform import read_table

EMF_NOISE_KELVIN = 290.0
BOLTZMANN = 1.380649e-23

# noise contributions grouped by the block that makes them
NOISE_GROUPS = [
    ("source", r"^(rs_p|rs_n)$"),
    ("match_inductor", r"^xdut\.xlg_"),
    ("tank_inductor", r"^xdut\.xlt_"),
    ("tail_inductor", r"^xdut\.xls\."),
    ("code_drivers", r"^(rq\d|rc\d|rvt)$"),
    ("input", r"^xdut\.xcore\.xinput\."),
    ("qenh", r"^xdut\.xcore\.xqenh\."),
    ("varbank", r"^xdut\.xcore\.xvarbank\."),
    ("bias", r"^xdut\.xcore\.xbias\."),
    ("buffer", r"^xdut\.xcore\.xbuffer\."),
    ("mixer_load", r"^xdut\.xmixer\."),
]


def say(name, value):
    print(f"{name} = {value:.6g}")


# AC

def ac(folder):
    f, vectors = read_table(folder / "ac.txt", ["h", "zin"], min_rows=100)
    peak = measure.peak(f, vectors["h"])
    s11_db, s11_at = measure.worst_s11_db(f, vectors["zin"])
    say("gain_db", peak.gain_db)
    say("fc_mhz", peak.fc_hz / 1e6)
    if peak.wider_than_sweep:
        # The response is wider than the sweep, so the span is printed as the least bandwidth it can have.
        print("note: the -3 dB points lie outside the sweep; bw_mhz is the sweep span, a lower bound")
        say("bw_mhz", (f[-1] - f[0]) / 1e6)
    else:
        say("bw_mhz", peak.bw_hz / 1e6)
    say("s11_db", s11_db)
    say("s11_worst_mhz", s11_at / 1e6)


# NOISE

def noise(folder):
    text = (folder / "noise_parts.txt").read_text()
    densities = dict(re.findall(r"(?m)^onoise_(\S+) = (\S+)$", text))
    total = densities.pop("spectrum", None)
    if not densities or total is None:
        raise SystemExit("noise: no device contributions or total in noise_parts.txt")

    # A device's total stands beside its parts, which carry its name and a suffix.
    totals = {name: float(value) for name, value in densities.items()
              if not any(name.startswith(other + "_") for other in densities)}

    grouped = {group: 0.0 for group, _ in NOISE_GROUPS}
    unplaced = 0.0
    for name, density in totals.items():
        path = name.split(".", 1)[1] if "." in name else name
        for group, rule in NOISE_GROUPS:
            if re.search(rule, path):
                grouped[group] += density ** 2
                break
        else:
            unplaced += density ** 2
    total_power = float(total) ** 2
    for group, power in grouped.items():
        say(f"noise_share_{group}", power / total_power)
    say("noise_share_other", unplaced / total_power)
    say("noise_share_sum", (sum(grouped.values()) + unplaced) / total_power)
    if grouped["source"] > 0:
        say("nf_from_share_db", 10 * math.log10(total_power / grouped["source"]))


# TRANSIENT TONE

def function(folder, freq, emf_peak, start, stop):
    t, vectors = read_table(folder / "function.txt", ["tank"], min_rows=1000)
    amplitude = measure.tone_amplitude(t, vectors["tank"], freq, start, stop)
    say("tank_peak_mv", amplitude * 1e3)
    say("gain_db", 20 * math.log10(amplitude / emf_peak))


# VARACTOR BANK

def varbank(folder, freq):
    rows = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s*$", (folder / "varbank_c.txt").read_text())
    table = [float(value) for _, value in rows]
    if len(table) != 24:
        raise SystemExit(f"varbank: expected 24 capacitances, found {len(table)}")
    for index, value in enumerate(table):
        coarse, tune = divmod(index, 3)
        say(f"c_diff_c{coarse}_vt{tune}_ff", value * 1e15)
    say("coarse_step_mean_ff", (table[1] - table[22]) / 7 * 1e15)
    say("fine_span_ff", (table[12] - table[14]) * 1e15)

    small = None
    for swing in ("0.01", "0.15", "0.3"):
        t, vectors = read_table(folder / f"varbank_swing_{swing}.txt", ["current", "drive"], min_rows=1000)
        current = measure.tone_amplitude(t, vectors["current"], freq, 6e-9, 12e-9)
        drive = measure.tone_amplitude(t, vectors["drive"], freq, 6e-9, 12e-9)
        capacitance = current / (2 * math.pi * freq * drive)
        small = small or capacitance
        label = swing.replace("0.", "0p")
        say(f"c_swing_{label}_ff", capacitance * 1e15)
        say(f"c_swing_{label}_change_pct", 100 * (capacitance / small - 1))


# KICK

def kick(folder, span):
    t, vectors = read_table(folder / "kick.txt", ["tank", "kick"], min_rows=1000)
    end = measure.pulse_end(t, vectors["kick"])
    say("kick_end_ns", end * 1e9)
    say("decay_db", measure.envelope_decay_db(t, vectors["tank"], end, span))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.post")
    parser.add_argument("bench", choices=["ac", "noise", "function", "kick", "varbank"])
    parser.add_argument("folder", type=Path)
    parser.add_argument("--freq", type=float, default=5.25e9)
    parser.add_argument("--emf", type=float, default=0.0)
    parser.add_argument("--start", type=float, default=70e-9)
    parser.add_argument("--stop", type=float, default=80e-9)
    parser.add_argument("--span", type=float, default=30e-9)
    args = parser.parse_args(argv)
    if args.bench == "ac":
        ac(args.folder)
    elif args.bench == "noise":
        noise(args.folder)
    elif args.bench == "function":
        if args.emf <= 0:
            parser.error("function needs --emf, the peak source EMF in volts")
        function(args.folder, args.freq, args.emf, args.start, args.stop)
    elif args.bench == "varbank":
        varbank(args.folder, args.freq)
    else:
        kick(args.folder, args.span)
    return 0


if __name__ == "__main__":
    sys.exit(main())
