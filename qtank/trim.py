import argparse
import json
import math
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from qtank.measure import MeasureError, peak, value_at

# CODE RANGES AND TARGETS
Q_CODES = range(16)
COARSE_CODES = range(8)
INPUT_CODES = range(4)
START_COARSE = 4
START_INPUT = 2  # the input current of the design before the code
BW_WINDOW = (45e6, 75e6)  # Hz
GAIN_WINDOW = (36.0, 39.5)  # dB
BW_CEILING = 70e6
GAIN_TARGET = 36.5  # dB, least gain the input code keeps
NF_MAX = 5.6  # dB, most noise figure the input code allows
TARGET_FC = 5.25e9
FC_TOLERANCE = 2e6

# SWEEPS
SWEEP_RANGE = (4e9, 7e9)
COARSE_STEP = 10e6
FINE_STEP = 1e6
FINE_SPAN_BW_FACTOR = 3
FINE_SPAN_MIN = 150e6  # half span of the fine sweep
MAX_BISECTIONS = 24
VTUNE_STEPS = 16  # centre sweeps of reach and replica

CORNER_NAMES = {0: "tt", 1: "slow", 2: "fast"}
TABLE = Path(__file__).resolve().parent.parent / "spice" / "trim.spice"
RESULT_FILE = "trim.json"


class TrimError(RuntimeError):
    def __init__(self, message, table=()):
        self.table = tuple(table)
        self.message = message
        super().__init__(f"{message}\n{format_table(self.table)}")


@dataclass(frozen=True)
class Sweep:
    q: int
    c: int
    vtune: float
    start: float
    stop: float
    step: float
    admittance: bool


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

    @property
    def signed_bw_hz(self):
        """Bandwidth with the sign of the tank conductance, so a step across zero adds up."""
        return self.bw_hz if self.g_centre_s > 0 else -self.bw_hz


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
    i: int
    nf_db: float
    candidate: Candidate
    table: tuple


# MEASUREMENT

def fine_span(coarse):
    if coarse.wider_than_sweep:
        return SWEEP_RANGE
    half_span = max(FINE_SPAN_BW_FACTOR * coarse.bw_hz, FINE_SPAN_MIN)
    start = max(SWEEP_RANGE[0], math.floor((coarse.fc_hz - half_span) / FINE_STEP) * FINE_STEP)
    stop = min(SWEEP_RANGE[1], math.ceil((coarse.fc_hz + half_span) / FINE_STEP) * FINE_STEP)
    return start, stop


def measure_many(sim, points):
    """Candidates for (q, c, vtune) points, a MeasureError in place of each one that cannot be read.

    Every point gets a coarse sweep, then a fine sweep around its peak, in two ngspice sessions.
    """
    points = [(int(q), int(c), float(vtune)) for q, c, vtune in points]
    results = [None] * len(points)
    coarse = sim.sweep([Sweep(q, c, vtune, *SWEEP_RANGE, COARSE_STEP, False) for q, c, vtune in points])

    fine_requests = []
    for index, ((q, c, vtune), (f, h, _)) in enumerate(zip(points, coarse)):
        try:
            start, stop = fine_span(peak(f, h))
        except MeasureError as error:
            results[index] = error
            continue
        fine_requests.append((index, Sweep(q, c, vtune, start, stop, FINE_STEP, True)))

    fine = sim.sweep([request for _, request in fine_requests])
    for (index, request), (f, h, y) in zip(fine_requests, fine):
        try:
            results[index] = candidate_from(request, f, h, y)
        except MeasureError as error:
            results[index] = error
    return results


def candidate_from(request, f, h, y):
    found = peak(f, h)
    g_centre = value_at(f, y, found.fc_hz).real
    return Candidate(request.q, request.c, float(request.vtune), found.gain_db, found.fc_hz, found.bw_hz,
                     float(g_centre), found.wider_than_sweep)


def centres(sim, q_codes, sweep):
    """(candidate, centre inside the sweep) at every vtune step of each coarse code, at its Q code."""
    requests = [Sweep(q, c, step * sim.vdd / VTUNE_STEPS, *sweep, True)
                for c, q in q_codes.items() for step in range(VTUNE_STEPS + 1)]
    for request, (f, h, y) in zip(requests, sim.sweep(requests)):
        candidate = candidate_from(request, f, h, y)
        yield candidate, f[0] < candidate.fc_hz < f[-1]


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


def pick_q(attempts):
    """The widest qualifying candidate not above the bandwidth ceiling, or None.

    The widest code gives the most compression headroom, and the ceiling keeps two mismatch
    sigmas of bandwidth below the specification's 80 MHz.
    """
    good = [attempt.candidate for attempt in attempts if attempt.ok and attempt.candidate.bw_hz <= BW_CEILING]
    return max(good, key=lambda candidate: candidate.bw_hz, default=None)


def attempts_for(step, points, results):
    attempts = []
    for (q, c, vtune), result in zip(points, results):
        if isinstance(result, MeasureError):
            attempts.append(Attempt(step, q, c, float(vtune), None, False, f"not measurable: {result}"))
        else:
            ok, reason = qualifies(result)
            attempts.append(Attempt(step, q, c, float(vtune), result, ok, reason))
    return attempts


# SEARCH

class _Search:
    def __init__(self, sim, log):
        self.sim = sim
        self.log = log
        self.tried = []

    def fail(self, message):
        raise TrimError(message, self.tried)

    def run_many(self, step, points):
        attempts = attempts_for(step, points, measure_many(self.sim, points))
        for attempt in attempts:
            self.tried.append(attempt)
            self.log(format_row(attempt))
        return attempts

    def run(self, step, q, c, vtune):
        return self.run_many(step, [(q, c, vtune)])[0]

    def choose_q(self, c, vtune, step):
        chosen = pick_q(self.run_many(step, [(q, c, vtune) for q in Q_CODES]))
        if chosen is None:
            self.fail(f"no Q code qualifies at coarse code {c}, vtune {vtune:.4f} V")
        return chosen.q

    def choose_coarse(self, q):
        # The coarse code whose vtune range brackets the target nearest its middle. The
        # bandwidth window is checked after the Q code is chosen again at the tuned point.
        points = [(q, c, vtune) for c in COARSE_CODES for vtune in (0.0, self.sim.vdd)]
        attempts = self.run_many("coarse", points)
        best = None
        for low, high in zip(attempts[0::2], attempts[1::2]):
            if low.candidate is None or high.candidate is None:
                continue
            bottom, top = sorted((low.candidate.fc_hz, high.candidate.fc_hz))
            if bottom - FC_TOLERANCE <= TARGET_FC <= top + FC_TOLERANCE:
                offset = abs(TARGET_FC - (bottom + top) / 2)
                if best is None or offset < best[0]:
                    best = (offset, low.c)
        if best is None:
            self.fail(f"no coarse code brackets {TARGET_FC / 1e9:.4f} GHz at Q code {q}")
        return best[1]

    def choose_setting(self, c, vtune):
        """The Q and input codes at the tuned point, with the noise figure there.

        Of the settings that qualify, keep the gain target and stay under the bandwidth ceiling,
        the Q code with the widest bandwidth wins, and then the lowest input code, because both buy
        compression headroom. The first of them in that order whose noise figure is within the
        limit is taken.
        """
        settings = []
        for code in INPUT_CODES:
            self.sim.input_code = code
            for attempt in self.run_many(f"input {code}", [(q, c, vtune) for q in Q_CODES]):
                candidate = attempt.candidate
                if attempt.ok and candidate.bw_hz <= BW_CEILING and candidate.gain_db >= GAIN_TARGET:
                    settings.append((code, candidate))
        widest = {}
        for _, candidate in settings:
            widest[candidate.q] = max(widest.get(candidate.q, 0.0), candidate.bw_hz)
        for code, candidate in sorted(settings, key=lambda setting: (-widest[setting[1].q], setting[0])):
            self.sim.input_code = code
            nf = self.sim.noise_figure(candidate.q, c, vtune, candidate.fc_hz)
            self.log(f"input {code}      q={candidate.q:<2d} noise figure {nf:.3f} dB at {candidate.fc_hz / 1e9:.4f} GHz")
            if nf <= NF_MAX:
                return candidate.q, code
        self.fail(f"no Q and input code keep {GAIN_TARGET} dB under {BW_CEILING / 1e6:.0f} MHz with "
                  f"at most {NF_MAX} dB of noise figure at c={c} vtune={vtune:.4f} V")

    def tune(self, q, c, step):
        ends = self.run_many(step, [(q, c, 0.0), (q, c, self.sim.vdd)])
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
    sim.input_code = START_INPUT

    q = search.choose_q(START_COARSE, middle, "q")
    c = search.choose_coarse(q)
    final = search.tune(q, c, "vtune")

    # The bandwidth and gain move with the tank capacitance and the input stage, so both codes are
    # chosen where we ended, and the centre is tuned again if either changed.
    again, code = search.choose_setting(c, final.vtune)
    if (again, code) != (q, START_INPUT):
        log(f"Q code {again} and input code {code} are chosen at the tuned point, tuning again")
        q = again
        final = search.tune(q, c, "vtune again")
    nf = sim.noise_figure(q, c, final.vtune, final.fc_hz)
    log(f"final        noise figure {nf:.3f} dB at {final.fc_hz / 1e9:.4f} GHz")
    ok, reason = qualifies(final)
    if not ok:
        search.fail(f"final point q={q} c={c} i={code} vtune={final.vtune:.4f} V fails: {reason}")
    if final.gain_db < GAIN_TARGET or nf > NF_MAX:
        search.fail(f"final point q={q} c={c} i={code} vtune={final.vtune:.4f} V gives {final.gain_db:.2f} dB "
                    f"and {nf:.3f} dB of noise figure")

    return TrimResult(q, c, final.vtune, code, nf, final, tuple(search.tried))


# FIGURES OF A TRIMMED CORNER

def spare_codes(q):
    return q - Q_CODES[0], Q_CODES[-1] - q


def bandwidth_step(result, neighbours):
    """Largest bandwidth change from the trimmed Q code to a neighbour, and notes on it.

    A neighbour with net negative conductance counts with a negative bandwidth, because its
    conductance lies that far on the other side of zero. One wider than the sweep gives the
    sweep span, which is then a lower bound.
    """
    notes = []
    steps = []
    for neighbour in neighbours:
        if isinstance(neighbour, MeasureError):
            raise TrimError(f"the neighbouring Q code cannot be measured: {neighbour}", result.table)
        if neighbour.wider_than_sweep:
            notes.append(f"Q code {neighbour.q} is wider than the sweep, so step_mhz is a lower bound")
            steps.append(SWEEP_RANGE[1] - SWEEP_RANGE[0])
        else:
            steps.append(abs(neighbour.signed_bw_hz - result.candidate.signed_bw_hz))
    if not steps:
        raise TrimError("the trimmed Q code has no neighbour", result.table)
    return max(steps), notes


def codes_differing(result, committed, shifted):
    """How many of the committed (q, c, vtune, input code) differ from the trimmed codes.

    q, c and the input code differ when they are not equal. vtune differs when, at the trimmed
    codes, it moves the centre more than FC_TOLERANCE from the trimmed centre. A centre that
    cannot be measured counts as moved.
    """
    q, c, _, code = committed
    count = int(q != result.q) + int(c != result.c) + int(code != result.i)
    if isinstance(shifted, MeasureError):
        return count + 1, None
    shift = shifted.fc_hz - result.candidate.fc_hz
    return count + int(abs(shift) > FC_TOLERANCE), shift


def bench(sim, corner_index, committed, folder, log=print):
    """The trim bench at one corner. Prints its figures and returns the exit status."""
    folder = Path(folder)
    try:
        result = trim(sim, log=log)
        q, c, vtune = result.q, result.c, result.vtune
        sim.input_code = result.i
        neighbours = [q + side for side in (-1, 1) if q + side in Q_CODES]
        points = [(other, c, vtune) for other in neighbours] + [(q, c, committed[corner_index][2])]
        checks = measure_many(sim, points)
        step, notes = bandwidth_step(result, checks[:-1])
    except TrimError as error:
        # The rows are already in the log, so the message goes last, alone.
        (folder / "trim_table.txt").write_text(format_table(error.table) + "\n")
        print(f"trim failed: {error.message}")
        return 1
    (folder / "trim_table.txt").write_text(format_table(result.table) + "\n")

    best = result.candidate
    differing, shift = codes_differing(result, committed[corner_index], checks[-1])
    low, high = spare_codes(q)
    for note in notes:
        print(f"note: {note}")
    committed_q, committed_c, committed_vtune, committed_i = committed[corner_index]
    print(f"note: committed codes q={committed_q} c={committed_c} i={committed_i} vtune={committed_vtune:.4f} V")
    if shift is None:
        print(f"note: the committed vtune cannot be measured at q={q} c={c}: {checks[-1]}")

    figures = [
        ("trim_q", q), ("trim_c", c), ("trim_i", result.i), ("trim_vtune_v", f"{vtune:.4f}"),
        ("trim_nf_db", f"{result.nf_db:.3f}"),
        ("trim_fc_mhz", f"{best.fc_hz / 1e6:.2f}"), ("trim_bw_mhz", f"{best.bw_hz / 1e6:.2f}"),
        ("trim_gain_db", f"{best.gain_db:.3f}"), ("trim_g_centre_us", f"{best.g_centre_s * 1e6:.1f}"),
        ("step_mhz", f"{step / 1e6:.2f}"),
        ("spare_low", low), ("spare_high", high), ("spare_codes", min(low, high)),
        ("codes_differing", differing),
    ]
    if shift is not None:
        figures.append(("committed_vtune_shift_mhz", f"{shift / 1e6:.2f}"))
    for name, value in figures:
        print(f"{name} = {value}")

    record = {"corner_index": corner_index, "q": q, "c": c, "vtune": vtune, "i": result.i, **asdict(best)}
    (folder / RESULT_FILE).write_text(json.dumps(record, indent=1) + "\n")
    return 0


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


# TRIM TABLE

PARAM = re.compile(r"^\.param trim_(q|c|vtune|i) = "
                   r"\{corner_index == 1 \? (\S+) : corner_index == 2 \? (\S+) : (\S+)\}$", re.M)


def read_codes(path=TABLE):
    """The (q, c, vtune, i) of each corner index in a table written by write_table."""
    text = Path(path).read_text()
    found = {name: (slow, fast, typical) for name, slow, fast, typical in PARAM.findall(text)}
    if sorted(found) != ["c", "i", "q", "vtune"]:
        raise ValueError(f"{path}: needs one trim_q, trim_c, trim_vtune and trim_i line each, found {sorted(found)}")
    codes = {}
    for index, position in ((0, 2), (1, 0), (2, 1)):
        try:
            q, c, code = int(found["q"][position]), int(found["c"][position]), int(found["i"][position])
            vtune = float(found["vtune"][position])
        except ValueError as error:
            raise ValueError(f"{path}: corner {CORNER_NAMES[index]}: {error}") from None
        codes[index] = (q, c, vtune, code)
    check_codes(codes)
    return codes


def check_codes(results):
    for index, (q, c, vtune, code) in results.items():
        if q not in Q_CODES or c not in COARSE_CODES or code not in INPUT_CODES or not math.isfinite(vtune):
            raise ValueError(f"corner {index}: codes q={q} c={c} i={code} vtune={vtune} are out of range")


def write_table(path, results, note):
    if set(results) != set(CORNER_NAMES):
        raise ValueError(f"need results for corner indices {sorted(CORNER_NAMES)}, got {sorted(results)}")
    check_codes(results)

    def select(values):
        return (f"{{corner_index == 1 ? {values[1]} : corner_index == 2 ? {values[2]} "
                f": {values[0]}}}")

    q = {index: str(int(codes[0])) for index, codes in results.items()}
    c = {index: str(int(codes[1])) for index, codes in results.items()}
    vtune = {index: f"{codes[2]:.4f}" for index, codes in results.items()}
    code = {index: str(int(codes[3])) for index, codes in results.items()}
    lines = ["* Generated by qtank/trim.py (make trim). Do not edit."]
    lines += [f"* {line}".rstrip() for line in str(note).splitlines()]
    lines += [
        f".param trim_q = {select(q)}",
        f".param trim_c = {select(c)}",
        f".param trim_vtune = {select(vtune)}",
        f".param trim_i = {select(code)}",
    ]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def read_result(path):
    """One corner's record as the trim bench left it."""
    path = Path(path)
    try:
        record = json.loads(path.read_text())
        index = record["corner_index"]
        codes = (record["q"], record["c"], record["vtune"], record["i"])
        figures = (record["fc_hz"], record["bw_hz"], record["gain_db"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{path}: not a trim result ({error})") from None
    if index not in CORNER_NAMES:
        raise ValueError(f"{path}: corner index {index!r} is not one of {sorted(CORNER_NAMES)}")
    if not all(isinstance(value, int) and not isinstance(value, bool) for value in (*codes[:2], codes[3])) \
            or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (codes[2], *figures)):
        raise ValueError(f"{path}: codes or figures are not finite numbers")
    return index, codes, figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m qtank.trim",
                                     description="Write the trim table from the trim bench's results.")
    parser.add_argument("results", nargs="+", type=Path, help=f"{RESULT_FILE} of each corner's trim run")
    parser.add_argument("--out", type=Path, default=TABLE)
    parser.add_argument("--keep", action="store_true",
                        help="keep the codes in --out for corners without a result")
    args = parser.parse_args(argv)

    try:
        results = {}
        notes = {}
        for path in args.results:
            index, codes, (fc, bw, gain) = read_result(path)
            if index in results:
                raise ValueError(f"two results for corner {CORNER_NAMES[index]}")
            results[index] = codes
            notes[index] = (f"Corner {CORNER_NAMES[index]}: q={codes[0]} c={codes[1]} i={codes[3]} vtune={codes[2]:.4f} V "
                            f"gives fc {fc / 1e9:.4f} GHz, bw {bw / 1e6:.1f} MHz, gain {gain:.2f} dB.")
        missing = [index for index in CORNER_NAMES if index not in results]
        if missing and not args.keep:
            raise ValueError(f"no result for corner {', '.join(CORNER_NAMES[index] for index in missing)}")
        if missing:
            kept = read_codes(args.out)
            for index in missing:
                results[index] = kept[index]
                notes[index] = (f"Corner {CORNER_NAMES[index]}: q={kept[index][0]} c={kept[index][1]} "
                                f"i={kept[index][3]} vtune={kept[index][2]:.4f} V kept from the previous table, not trimmed.")
        note = "\n".join(notes[index] for index in sorted(notes))
        write_table(args.out, results, note)
    except ValueError as error:
        print(f"trim table not written: {error}")
        return 1
    print(f"written to {args.out}\n{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
