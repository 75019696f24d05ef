"""standin: the LNA benches with the project's copy of sg13_hv_svaricap ahead of the kit's."""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from qtank import spice

BENCHES = ("ac", "noise", "admittance", "kick", "function", "headroom", "reach")
KNOWN_KEYS = {"name", "deck", "post", "command", "cell"}
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
INCLUDE = re.compile(r'^(\s*\.(?:include|inc|lib)\s+)"?([^"\s]+)"?(.*)$', re.I)


class StandinError(RuntimeError):
    pass


# CONFIGURATION

def entries(config, names=BENCHES):
    benches = {entry.get("name"): entry for entry in tomllib.loads(config.read_text()).get("bench", [])}
    chosen = {}
    for name in names:
        entry = benches.get(name)
        if entry is None:
            raise StandinError(f"{config} has no bench {name}")
        unknown = set(entry) - KNOWN_KEYS
        if unknown:
            raise StandinError(f"bench {name} sets {', '.join(sorted(unknown))}, which the stand-in does not follow")
        if ("deck" in entry) == ("command" in entry):
            raise StandinError(f"bench {name} needs exactly one of deck and command")
        chosen[name] = entry
    return chosen


# RUNS

def figures(text):
    """(name, value) of every line that starts "name = number", as signoff reads them."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.append((match[1], float(match[2])))
            except ValueError:
                continue
    return found


def deck_text(path, includes):
    """The deck with the given files included after its title and its own includes made absolute."""
    title, *body = path.read_text().splitlines()
    lines = [title, *(f".include {include}" for include in includes)]
    for line in body:
        match = INCLUDE.match(line)
        if match and not Path(match[2]).is_absolute():
            line = f"{match[1]}{(path.parent / match[2]).resolve()}{match[3]}"
        lines.append(line)
    if not any(line.strip().lower() == ".end" for line in body):
        lines.append(".end")
    return "\n".join(lines) + "\n"


def shell(command, folder, environment, name):
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=spice.ROOT,
                          env=environment, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
        raise StandinError(f"{name} exited with {done.returncode}: {last[0]}")
    return done.stdout


def run_bench(name, entry, folder, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header))
    found = []
    if "deck" in entry:
        deck = deck_text(spice.ROOT / entry["deck"], [header, netlist])
        found += figures(spice.run(deck, folder, "run"))
        if "post" in entry:
            found += figures(shell(entry["post"], folder, environment, "post"))
    else:
        found += figures(shell(entry["command"], folder, environment, "command"))
    if not found:
        raise StandinError(f"{name} printed no figures")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/standin.py")
    parser.add_argument("--config", type=Path, default=spice.ROOT / "signoff" / "qtank.toml")
    parser.add_argument("--benches", nargs="+", default=list(BENCHES), metavar="BENCH")
    args = parser.parse_args(argv)

    folder = Path(spice.environment("SIGNOFF_DIR"))
    netlist = Path(spice.environment("SIGNOFF_NETLIST"))
    header = folder / "header_corrected.spice"
    header.write_text(f".include {spice.CORRECTED_VARACTOR}\n.include {spice.environment('SIGNOFF_HEADER')}\n")

    failures = []
    for name, entry in entries(args.config, args.benches).items():
        try:
            found = run_bench(name, entry, folder / name, header, netlist)
        except (StandinError, spice.SimulationError) as error:
            failures.append(f"{name}: {error}")
            print(f"note: {name} failed: {error}")
            continue
        for figure, value in found:
            print(f"{name}_{figure} = {value:.6g}")
            if not math.isfinite(value):
                failures.append(f"{name}: {figure} is {value}")

    if failures:
        print(f"standin failed: {'; '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
