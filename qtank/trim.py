import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from qtank.measure import MeasureError, peak, value_at

# CODE RANGES AND TARGETS
Q_CODES = range(16)
COARSE_CODES = range(8)
START_COARSE = 4
BW_WINDOW = (45e6, 75e6)  # Hz
GAIN_WINDOW = (35.5, 39.5)  # dB
TARGET_BW = 60e6
TARGET_FC = 5.25e9
FC_TOLERANCE = 2e6

# SWEEPS
SWEEP_RANGE = (4e9, 7e9)
COARSE_STEP = 10e6
FINE_STEP = 1e6
FINE_SPAN_BW_FACTOR = 3
FINE_SPAN_MIN = 150e6  # half span of the fine sweep
MAX_BISECTIONS = 24

CORNER_NAMES = {0: "tt", 1: "slow", 2: "fast"}


class TrimError(RuntimeError):
    def __init__(self, message, table=()):
        self.table = tuple(table)
        super().__init__(f"{message}\n{format_table(self.table)}")


@dataclass(frozen=True)
class Candidate:
    q: int
    c: int
    vtune: float
    gain_db: float
    fc_hz: float
    bw_hz: float
    g_centre_s: float
    wider_than_sweep: bool


@dataclass(frozen=True)
class Attempt:
    step: str
    q: int
    c: int
    vtune: float
    candidate: Candidate | None
    ok: bool
    reason: str


@dataclass(frozen=True)
class TrimResult:
    q: int
    c: int
    vtune: float
    candidate: Candidate
    table: tuple


# MEASUREMENT

def measure(sim, q, c, vtune):
    f, h, _ = sim.simulate(q, c, vtune, SWEEP_RANGE[0], SWEEP_RANGE[1], COARSE_STEP)
    coarse = peak(f, h)

    if coarse.wider_than_sweep:
        start, stop = SWEEP_RANGE
    else:
        half_span = max(FINE_SPAN_BW_FACTOR * coarse.bw_hz, FINE_SPAN_MIN)
        start = max(SWEEP_RANGE[0], math.floor((coarse.fc_hz - half_span) / FINE_STEP) * FINE_STEP)
        stop = min(SWEEP_RANGE[1], math.ceil((coarse.fc_hz + half_span) / FINE_STEP) * FINE_STEP)
    f, h, y = sim.simulate(q, c, vtune, start, stop, FINE_STEP)
    fine = peak(f, h)
    g_centre = value_at(f, y, fine.fc_hz).real

    return Candidate(q, c, float(vtune), fine.gain_db, fine.fc_hz, fine.bw_hz, float(g_centre),
                     fine.wider_than_sweep)


def qualifies(candidate):
    reasons = []
    if not candidate.g_centre_s > 0:
        reasons.append(f"net negative conductance ({candidate.g_centre_s * 1e6:.1f} uS)")
    if candidate.wider_than_sweep:
        reasons.append("wider than the sweep")
    elif not BW_WINDOW[0] <= candidate.bw_hz <= BW_WINDOW[1]:
        reasons.append(f"bw {candidate.bw_hz / 1e6:.1f} MHz outside "
                       f"{BW_WINDOW[0] / 1e6:.0f} to {BW_WINDOW[1] / 1e6:.0f} MHz")
    if not GAIN_WINDOW[0] <= candidate.gain_db <= GAIN_WINDOW[1]:
        reasons.append(f"gain {candidate.gain_db:.2f} dB outside "
                       f"{GAIN_WINDOW[0]} to {GAIN_WINDOW[1]} dB")
    if reasons:
        return False, "; ".join(reasons)
    return True, "ok"


# SEARCH

class _Search:
    def __init__(self, sim, log):
        self.sim = sim
        self.log = log
        self.tried = []

    def fail(self, message):
        raise TrimError(message, self.tried)

    def run(self, step, q, c, vtune):
        try:
            candidate = measure(self.sim, q, c, vtune)
        except MeasureError as error:
            candidate = None
            ok, reason = False, f"not measurable: {error}"
        else:
            ok, reason = qualifies(candidate)
        attempt = Attempt(step, q, c, float(vtune), candidate, ok, reason)
        self.tried.append(attempt)
        self.log(format_row(attempt))
        return attempt

    def choose_q(self, c, vtune, step):
        attempts = [self.run(step, q, c, vtune) for q in Q_CODES]
        good = [attempt.candidate for attempt in attempts if attempt.ok]
        if not good:
            self.fail(f"no Q code qualifies at coarse code {c}, vtune {vtune:.4f} V")
        return min(good, key=lambda candidate: abs(candidate.bw_hz - TARGET_BW)).q

    def choose_coarse(self, q, vtune):
        attempts = [self.run("coarse", q, c, vtune) for c in COARSE_CODES]
        good = [attempt.candidate for attempt in attempts if attempt.ok]
        if not good:
            self.fail(f"no coarse code qualifies at Q code {q}, vtune {vtune:.4f} V")
        return min(good, key=lambda candidate: abs(candidate.fc_hz - TARGET_FC)).c

    def tune(self, q, c, step):
        ends = [self.run(step, q, c, vtune) for vtune in (0.0, self.sim.vdd)]
        if any(attempt.candidate is None for attempt in ends):
            self.fail(f"cannot measure the ends of the vtune range at Q code {q}, coarse code {c}")
        low, high = (attempt.candidate for attempt in ends)
        for candidate in (low, high):
            if abs(candidate.fc_hz - TARGET_FC) <= FC_TOLERANCE:
                return candidate
        if not min(low.fc_hz, high.fc_hz) < TARGET_FC < max(low.fc_hz, high.fc_hz):
            self.fail(f"vtune range {low.fc_hz / 1e9:.4f} to {high.fc_hz / 1e9:.4f} GHz "
                      f"does not bracket {TARGET_FC / 1e9:.4f} GHz at Q code {q}, coarse code {c}")

        rising = high.fc_hz > low.fc_hz
        bottom, top = 0.0, self.sim.vdd
        for _ in range(MAX_BISECTIONS):
            vtune = (bottom + top) / 2
            attempt = self.run(step, q, c, vtune)
            if attempt.candidate is None:
                self.fail(f"cannot measure vtune {vtune:.4f} V while bisecting")
            fc = attempt.candidate.fc_hz
            if abs(fc - TARGET_FC) <= FC_TOLERANCE:
                return attempt.candidate
            if (fc < TARGET_FC) == rising:
                bottom = vtune
            else:
                top = vtune
        self.fail(f"vtune bisection did not reach {FC_TOLERANCE / 1e6:.0f} MHz "
                  f"in {MAX_BISECTIONS} steps")


def trim(sim, log=print):
    search = _Search(sim, log)
    middle = sim.vdd / 2

    q = search.choose_q(START_COARSE, middle, "q")
    c = search.choose_coarse(q, middle)
    final = search.tune(q, c, "vtune")

    # The bandwidth moves with the tank capacitance, so check again where we ended.
    ok, reason = qualifies(final)
    if not ok:
        log(f"final point fails ({reason}), choosing the Q code again")
        q = search.choose_q(c, final.vtune, "q again")
        final = search.tune(q, c, "vtune again")
        ok, reason = qualifies(final)
        if not ok:
            search.fail(f"final point q={q} c={c} vtune={final.vtune:.4f} V fails: {reason}")

    return TrimResult(q, c, final.vtune, final, tuple(search.tried))


# REPORTING

def format_row(attempt):
    head = f"{attempt.step:<12} q={attempt.q:<2d} c={attempt.c} vtune={attempt.vtune:.4f} V"
    candidate = attempt.candidate
    if candidate is None:
        return f"{head}  {attempt.reason}"
    bw = "wide" if candidate.wider_than_sweep else f"{candidate.bw_hz / 1e6:.1f}"
    return (f"{head}  gain {candidate.gain_db:6.2f} dB  fc {candidate.fc_hz / 1e9:.4f} GHz  "
            f"bw {bw:>6} MHz  g {candidate.g_centre_s * 1e6:8.1f} uS  {attempt.reason}")


def format_table(table):
    if not table:
        return "(nothing measured)"
    return "\n".join(format_row(attempt) for attempt in table)


def write_table(path, results, note):
    if set(results) != set(CORNER_NAMES):
        raise ValueError(f"need results for corner indices {sorted(CORNER_NAMES)}, got {sorted(results)}")
    for index, (q, c, vtune) in results.items():
        if q not in Q_CODES or c not in COARSE_CODES or not math.isfinite(vtune):
            raise ValueError(f"corner {index}: codes q={q} c={c} vtune={vtune} are out of range")

    def select(values):
        return (f"{{corner_index == 1 ? {values[1]} : corner_index == 2 ? {values[2]} "
                f": {values[0]}}}")

    q = {index: str(int(codes[0])) for index, codes in results.items()}
    c = {index: str(int(codes[1])) for index, codes in results.items()}
    vtune = {index: f"{codes[2]:.4f}" for index, codes in results.items()}
    lines = ["* Generated by qtank/trim.py (make trim). Do not edit."]
    lines += [f"* {line}".rstrip() for line in str(note).splitlines()]
    lines += [
        f".param trim_q = {select(q)}",
        f".param trim_c = {select(c)}",
        f".param trim_vtune = {select(vtune)}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.trim",
                                     description="Trim the Q, coarse and vtune codes of the tank.")
    parser.add_argument("--out", type=Path, default=Path("spice/trim.spice"))
    parser.add_argument("--corner", choices=["tt"], default="tt",
                        help="only the typical corner can be trimmed so far")
    args = parser.parse_args(argv)

    from qtank.spice import LnaSimulator

    sim = LnaSimulator(args.corner)
    try:
        result = trim(sim)
    except TrimError as error:
        print(f"trim failed: {error}")
        return 1

    best = result.candidate
    codes = (result.q, result.c, result.vtune)
    note = (f"Corner {args.corner}: q={result.q} c={result.c} vtune={result.vtune:.4f} V gives "
            f"fc {best.fc_hz / 1e9:.4f} GHz, bw {best.bw_hz / 1e6:.1f} MHz, gain {best.gain_db:.2f} dB.\n"
            "The slow and fast entries carry the typical codes until those corners are trimmed.")
    write_table(args.out, {0: codes, 1: codes, 2: codes}, note)
    print(format_table(result.table))
    print(f"trimmed {args.corner}: q={result.q} c={result.c} vtune={result.vtune:.4f} V, "
          f"fc {best.fc_hz / 1e9:.4f} GHz, bw {best.bw_hz / 1e6:.1f} MHz, gain {best.gain_db:.2f} dB, "
          f"written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
