#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW = Path(os.path.abspath(__file__)).parent
DESIGN = "qtank_lock"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CLOCKS = ("clk", "replica_div")
DRC_DECK = "platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc"
KIT_MACROS = "ihp-sg13g2/libs.tech/klayout/tech/macros"


class FlowError(Exception):
    def __init__(self, message, log=None):
        super().__init__(message)
        self.log = log


def work_home():
    signoff = os.environ.get("SIGNOFF_DIR")
    if signoff:
        return Path(signoff).resolve() / "orfs"
    return FLOW.parent.resolve() / "build" / "flow"


def run_logged(command, log, env=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=log.parent, stdout=stream, stderr=subprocess.STDOUT, env=env)
    except OSError as error:
        raise FlowError(f"cannot run {command[0]}: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}", log)


# STOCK FLOW
def run_flow(work, flow_home):
    # The run starts from an empty folder so that no stale result can be read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # make runs in the work folder, because the extraction in the final report writes a scratch file there
    run_logged([
        "make", "-f", str(flow_home / "Makefile"),
        f"DESIGN_CONFIG={FLOW / 'config.mk'}",
        f"WORK_HOME={work}",
        "finish",
    ], work / "make.log")


# ROUTING VIOLATIONS
def route_violations(work):
    metrics_file = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"
    for path in (metrics_file, report):
        if not path.is_file():
            raise FlowError(f"missing {path}")

    metrics = json.loads(metrics_file.read_text())
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if not isinstance(value, int) or value < 0:
            raise FlowError(f"no count for {key} in {metrics_file}")
        counts[key] = value

    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"{report} lists {listed} violations, the metrics {counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


# KIT FILL AND DENSITY CHECK
def fill_and_check(work, flow_home, pdk_root):
    results = work / "results" / PLATFORM / DESIGN / "base"
    final = results / "6_final.gds"
    filled = results / "6_filled.gds"
    macros = pdk_root / KIT_MACROS
    deck = flow_home / DRC_DECK
    for path in (final, macros, deck):
        if not path.exists():
            raise FlowError(f"missing {path}")

    fill_log = work / "fill.log"
    run_logged(["klayout", "-b", "-r", str(FLOW / "fill.py"),
                "-rd", f"macros={macros}", "-rd", f"output_file={filled}", str(final)], fill_log)
    densities = re.findall(r"^density (\S+) (\S+)$", fill_log.read_text(), re.MULTILINE)
    if not filled.is_file() or not densities:
        raise FlowError(f"no filled GDS or densities, see {fill_log}", fill_log)

    report = work / "reports" / PLATFORM / DESIGN / "base" / "6_filled_drc.lyrdb"
    drc_log = work / "drc.log"
    run_logged(["klayout", "-b", "-rd", f"in_gds={filled}", "-rd", f"report_file={report}",
                "-rd", "threads=2", "-r", str(deck)], drc_log)
    total = re.findall(r"^Number of DRC errors: (\d+)$", drc_log.read_text(), re.MULTILINE)
    if len(total) != 1 or not report.is_file():
        raise FlowError(f"no DRC count or report, see {drc_log}", drc_log)
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        raise FlowError(f"cannot parse {report}: {error}") from None

    rules = {category.findtext("name"): category.findtext("description")
             for category in root.iterfind("categories/category")}
    if not any("density" in (text or "") for text in rules.values()):
        raise FlowError(f"{report} holds no density rule")
    counts = {}
    for item in root.iterfind("items/item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in rules:
            raise FlowError(f"{report} lists an item of unknown rule {rule!r}")
        counts[rule] = counts.get(rule, 0) + 1
    if sum(counts.values()) != int(total[0]):
        raise FlowError(f"{report} lists {sum(counts.values())} items, {drc_log} {total[0]}", drc_log)

    print("note: density (%) " + ", ".join(f"{name} {value}" for name, value in densities))
    for rule, count in counts.items():
        print(f"note: {rule} {count}x, {rules[rule]}")
    return sum(counts.values())


# SIGN-OFF TIMING
def time_corner(work, flow_home, corner):
    liberty = flow_home / "platforms" / PLATFORM / "lib" / LIBERTY[corner]
    if not liberty.is_file():
        raise FlowError(f"missing {liberty}")
    env = dict(os.environ,
               FLOW_RESULTS=str(work / "results" / PLATFORM / DESIGN / "base"),
               FLOW_LIBERTY=str(liberty),
               FLOW_SDC=str(FLOW / "constraint.sdc"))
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW / "timing.tcl")], log, env)

    return read_timing(log.read_text(), corner, log)


def read_timing(text, corner, log):
    """({(check, clock): slack}, unrouted nets) from the timing session's printout."""
    if "constraints incomplete" in text:
        raise FlowError(f"check_setup found unconstrained or unclocked paths at {corner}, see {log}", log)

    slack = {}
    for check, clock, value in re.findall(r"^slack (setup|hold) (\S+) (\S+)$", text, re.MULTILINE):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise FlowError(f"no {check} path on {clock} at {corner}, see {log}", log)
        if clock not in CLOCKS or (check, clock) in slack:
            raise FlowError(f"unexpected {check} slack line for {clock} at {corner}, see {log}", log)
        slack[check, clock] = number
    for check in ("setup", "hold"):
        for clock in CLOCKS:
            if (check, clock) not in slack:
                raise FlowError(f"no {check} slack for {clock} at {corner}, see {log}", log)

    unrouted = re.findall(r"^unrouted (\d+)$", text, re.MULTILINE)
    if len(unrouted) != 1:
        raise FlowError(f"no count of unrouted nets at {corner}, see {log}", log)
    return slack, int(unrouted[0])


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    work = work_home()
    try:
        run_flow(work, flow_home)
        violations = route_violations(work)
        violations += fill_and_check(work, flow_home, pdk_root)

        setup = []
        hold = []
        unrouted = []
        for corner in LIBERTY:
            slack, count = time_corner(work, flow_home, corner)
            setup += [slack["setup", clock] for clock in CLOCKS]
            hold += [slack["hold", clock] for clock in CLOCKS]
            unrouted.append(count)
    except FlowError as error:
        # The failing tool's last lines go first, so that the reason stands in this command's own log
        if error.log is not None and Path(error.log).is_file():
            print(f"last lines of {error.log}:", file=sys.stderr)
            print("\n".join(Path(error.log).read_text(errors="replace").splitlines()[-15:]), file=sys.stderr)
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations + max(unrouted)}")
    print(f"setup_slack_ns = {min(setup):.3f}")
    print(f"hold_slack_ns = {min(hold):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
