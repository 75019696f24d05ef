import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from qtank import trim as trimming
from qtank.measure import MeasureError
from qtank.trim import Candidate, TrimError, measure_many, qualifies, read_codes, trim, write_table

ROOT = Path(__file__).resolve().parent.parent
INDUCTANCE = 1e-9
NOMINAL_C = 0.92e-12
GAIN_AT_60_MHZ = 37.5
INPUT_GAINS = (0.80, 0.90, 1.0, 1.10)  # transconductance of each input code against code 2
NOISE_FIGURES = (6.0, 5.8, 5.4, 5.0)  # dB, of each input code


class FakeTank:
    """Parallel RLC tank where the Q code sets G and the coarse code and vtune set C."""

    vdd = 1.2

    def __init__(self, bandwidths, gain_at_60_mhz=GAIN_AT_60_MHZ, c_offset=0.0, varactor=0.06e-12,
                 loss_per_volt=0.0, noise_figures=NOISE_FIGURES):
        self.bandwidths = bandwidths  # Hz at NOMINAL_C, one per Q code, negative for net gain
        self.gm = 10 ** (gain_at_60_mhz / 20) * 2 * math.pi * NOMINAL_C * 60e6
        self.c_offset = c_offset
        self.varactor = varactor
        self.loss_per_volt = loss_per_volt  # bandwidth added per volt below vdd / 2
        self.noise_figures = noise_figures
        self.input_code = 2
        self.calls = []
        self.noise_calls = []
        self.batches = 0

    def noise_figure(self, q, c, vtune, freq):
        self.noise_calls.append((q, c, vtune, self.input_code))
        return self.noise_figures[self.input_code]

    def capacitance(self, c, vtune):
        return 0.80e-12 + self.c_offset + (7 - c) * 0.03e-12 + self.varactor * (1 - vtune / self.vdd)

    def conductance(self, q, vtune):
        bandwidth = self.bandwidths[q] + self.loss_per_volt * (self.vdd / 2 - vtune)
        return 2 * math.pi * NOMINAL_C * bandwidth

    def centre(self, c, vtune):
        return 1 / (2 * math.pi * math.sqrt(INDUCTANCE * self.capacitance(c, vtune)))

    def sweep(self, requests):
        results = []
        for request in requests:
            self.calls.append(request)
            f = request.start + request.step * np.arange(round((request.stop - request.start) / request.step) + 1)
            omega = 2 * math.pi * f
            y = (self.conductance(request.q, request.vtune)
                 + 1j * (omega * self.capacitance(request.c, request.vtune) - 1 / (omega * INDUCTANCE)))
            gm = self.gm * INPUT_GAINS[self.input_code]
            results.append((f, gm / y, y if request.admittance else None))
        self.batches += 1
        return results


# bandwidth in MHz falls by 8 per Q code: 148, 140, ... 68, 60, 52, 44, 36, 28; at input code 2,
# code 10 (68 MHz) gives 36.41 dB, under the gain target, and input code 3 lifts it to 37.24 dB
STEADY = [(148 - 8 * q) * 1e6 for q in range(16)]


def run_trim(sim):
    lines = []
    result = trim(sim, log=lines.append)
    return result, lines


# MEASURE AND QUALIFY

def measure(sim, q, c, vtune):
    result = measure_many(sim, [(q, c, vtune)])[0]
    if isinstance(result, MeasureError):
        raise result
    return result


def test_measure_matches_closed_form():
    sim = FakeTank(STEADY)
    candidate = measure(sim, 11, 4, 0.6)
    capacitance = sim.capacitance(4, 0.6)
    expected_bw = sim.conductance(11, 0.6) / (2 * math.pi * capacitance)
    assert candidate.fc_hz == pytest.approx(sim.centre(4, 0.6), abs=0.5e6)
    assert candidate.bw_hz == pytest.approx(expected_bw, rel=0.01)
    assert 10 ** (candidate.gain_db / 20) == pytest.approx(sim.gm / sim.conductance(11, 0.6), rel=0.01)
    assert candidate.g_centre_s == pytest.approx(sim.conductance(11, 0.6), rel=1e-9)
    assert not candidate.wider_than_sweep

    coarse, fine = sim.calls
    assert (coarse.start, coarse.stop, coarse.step, coarse.admittance) == (4e9, 7e9, 10e6, False)
    assert fine.step == 1e6 and fine.admittance
    assert fine.start <= candidate.fc_hz - 150e6 and fine.stop >= candidate.fc_hz + 150e6
    assert sim.batches == 2


def test_measure_wider_than_sweep_is_a_result():
    sim = FakeTank([5e9] * 16)
    candidate = measure(sim, 0, 4, 0.6)
    assert candidate.wider_than_sweep
    assert candidate.bw_hz == math.inf
    ok, reason = qualifies(candidate)
    assert not ok and reason.startswith("wider than the sweep")


def candidate(**changes):
    fields = dict(q=8, c=4, vtune=0.6, gain_db=37.5, fc_hz=5.25e9, bw_hz=60e6, g_centre_s=3e-4,
                  wider_than_sweep=False)
    fields.update(changes)
    return Candidate(**fields)


@pytest.mark.parametrize("changes, ok, reason", [
    ({}, True, "ok"),
    ({"bw_hz": 44e6}, False, "bw 44.0 MHz"),
    ({"bw_hz": 76e6}, False, "bw 76.0 MHz"),
    ({"gain_db": 35.4}, False, "gain 35.40 dB"),
    ({"gain_db": 39.6}, False, "gain 39.60 dB"),
    ({"g_centre_s": -3e-4}, False, "net negative conductance"),
    ({"g_centre_s": 0.0}, False, "net negative conductance"),
])
def test_qualifies(changes, ok, reason):
    verdict, why = qualifies(candidate(**changes))
    assert verdict is ok
    assert reason in why


# TRIM

def test_normal_trim_ends_on_centre():
    sim = FakeTank(STEADY)
    result, lines = run_trim(sim)
    assert abs(result.candidate.fc_hz - 5.25e9) <= 2e6
    assert qualifies(result.candidate) == (True, "ok")
    assert (result.q, result.c, result.i) == (10, 4, 3)
    assert result.vtune == result.candidate.vtune
    assert 0 < result.vtune < sim.vdd
    assert result.nf_db == NOISE_FIGURES[3]
    rows = [line for line in lines if " vtune=" in line]
    assert len(rows) == len(result.table) == len(sim.calls) // 2


def test_widest_under_the_ceiling_wins_among_several():
    sim = FakeTank(STEADY)
    result, _ = run_trim(sim)
    passing = [attempt.q for attempt in result.table if attempt.step == "q" and attempt.ok]
    assert passing == [10, 11, 12]  # 68, 60 and 52 MHz; 76 MHz is over the window, 44 MHz under it
    assert result.q == 10

    # reversing the code order must not change the choice
    reversed_sim = FakeTank(STEADY[::-1])
    assert run_trim(reversed_sim)[0].q == 5


def test_a_code_over_the_ceiling_is_not_taken():
    # code 10 gives 72 MHz, inside the window and over the 70 MHz ceiling
    bandwidths = list(STEADY)
    bandwidths[10] = 72e6
    result, _ = run_trim(FakeTank(bandwidths))
    assert result.q == 11 and result.candidate.bw_hz <= trimming.BW_CEILING


# INPUT CODE

def test_input_code_lifts_the_gain_to_the_target():
    result, _ = run_trim(FakeTank(STEADY))
    at_code_2 = next(attempt for attempt in result.table if attempt.step == "input 2" and attempt.q == 10)
    assert at_code_2.ok and at_code_2.candidate.gain_db < trimming.GAIN_TARGET
    assert result.i == 3 and result.candidate.gain_db >= trimming.GAIN_TARGET


def test_lowest_input_code_that_keeps_the_target_wins():
    # with 39 dB at 60 MHz, code 10 gives 35.97, 36.99 and 37.91 dB at input codes 0, 1 and 2
    result, _ = run_trim(FakeTank(STEADY, gain_at_60_mhz=39.0, noise_figures=(5.0,) * 4))
    assert (result.q, result.i) == (10, 1)


def test_noise_limit_passes_to_the_next_setting():
    # input code 3 is over 5.6 dB, so code 10 has no setting, and code 11 at input code 1 is over too
    sim = FakeTank(STEADY, noise_figures=(6.0, 5.8, 5.4, 5.7))
    result, lines = run_trim(sim)
    assert (result.q, result.i) == (11, 2)
    assert result.nf_db == 5.4
    assert sim.noise_calls[:3] == [(10, 4, sim.noise_calls[0][2], 3), (11, 4, sim.noise_calls[0][2], 1),
                                   (11, 4, sim.noise_calls[0][2], 2)]
    assert any("noise figure 5.700 dB" in line for line in lines)


def test_no_setting_within_the_noise_limit_raises():
    sim = FakeTank(STEADY, noise_figures=(6.0, 5.9, 5.8, 5.7))
    with pytest.raises(TrimError, match="at most 5.6 dB of noise figure"):
        run_trim(sim)


def test_negative_conductance_is_never_chosen():
    # codes 12 to 15 have net negative conductance, and code 13 mirrors a perfect 60 MHz tank
    bandwidths = [(148 - 8 * q) * 1e6 for q in range(12)] + [-50e6, -60e6, -70e6, -80e6]
    bandwidths[11] = 51e6
    sim = FakeTank(bandwidths)
    result, _ = run_trim(sim)
    assert result.q == 10
    assert result.candidate.g_centre_s > 0
    negatives = [attempt for attempt in result.table if attempt.step == "q" and attempt.q >= 12]
    assert len(negatives) == 4
    mirror = next(attempt for attempt in negatives if attempt.q == 13)
    assert mirror.candidate.bw_hz == pytest.approx(60e6 * NOMINAL_C / sim.capacitance(4, 0.6), rel=0.01)
    assert all(not attempt.ok and "net negative conductance" in attempt.reason for attempt in negatives)


def test_only_negative_conductance_fails():
    sim = FakeTank([-60e6] * 16)
    with pytest.raises(TrimError, match="no Q code qualifies"):
        run_trim(sim)


def test_wider_than_sweep_codes_are_results():
    bandwidths = [6e9, 5e9, 4e9, 3e9] + STEADY[4:]
    sim = FakeTank(bandwidths)
    result, _ = run_trim(sim)
    wide = [attempt for attempt in result.table if attempt.step == "q" and attempt.q < 4]
    assert all(attempt.candidate.wider_than_sweep and attempt.candidate.bw_hz == math.inf for attempt in wide)
    assert all(attempt.reason.startswith("wider than the sweep") for attempt in wide)
    assert result.q == 10


def test_nothing_qualifies_raises_with_the_table():
    sim = FakeTank(STEADY, gain_at_60_mhz=20.0)
    lines = []
    with pytest.raises(TrimError) as caught:
        trim(sim, log=lines.append)
    error = caught.value
    assert isinstance(error, RuntimeError)
    assert len(error.table) == 16 and len(lines) == 16
    assert not any(attempt.ok for attempt in error.table)
    message = str(error)
    assert "no Q code qualifies" in message
    for q in range(16):
        assert f"q={q:<2d} c=4 vtune=0.6000 V" in message
    assert message.count(f"outside {trimming.GAIN_WINDOW[0]} to {trimming.GAIN_WINDOW[1]} dB") == 16


def test_unbracketed_centre_raises():
    sim = FakeTank(STEADY, varactor=0.005e-12, c_offset=0.015e-12)
    with pytest.raises(TrimError, match="no coarse code brackets"):
        run_trim(sim)


def test_codes_are_chosen_again_at_the_tuned_point():
    # the tank loses Q as vtune drops, and the centre needs vtune well below vdd / 2
    sim = FakeTank(STEADY, c_offset=0.015e-12, loss_per_volt=100e6)
    result, lines = run_trim(sim)
    steps = [attempt.step for attempt in result.table]
    assert "input 0" in steps and "input 3" in steps and "vtune again" in steps
    assert any("chosen at the tuned point, tuning again" in line for line in lines)
    assert abs(result.candidate.fc_hz - 5.25e9) <= 2e6
    assert qualifies(result.candidate)[0]
    first_q = next(attempt.q for attempt in result.table if attempt.step == "vtune")
    assert result.q != first_q


# MEASURING MANY POINTS

def test_measure_many_uses_two_sessions_and_keeps_order():
    sim = FakeTank(STEADY)
    points = [(q, 4, 0.6) for q in (3, 11, 0)]
    results = measure_many(sim, points)
    assert sim.batches == 2
    assert [result.q for result in results] == [3, 11, 0]
    assert results[1] == measure(FakeTank(STEADY), 11, 4, 0.6)


def test_measure_many_reports_an_unreadable_point_in_place():
    class FlatAtOneCode(FakeTank):
        def sweep(self, requests):
            results = super().sweep(requests)
            return [(f, np.zeros_like(h) if request.q == 5 else h, y)
                    for request, (f, h, y) in zip(requests, results)]

    results = measure_many(FlatAtOneCode(STEADY), [(4, 4, 0.6), (5, 4, 0.6), (6, 4, 0.6)])
    assert isinstance(results[1], trimming.MeasureError)
    assert results[0].q == 4 and results[2].q == 6


# TABLE

def test_write_table(tmp_path):
    path = tmp_path / "spice" / "trim.spice"
    write_table(path, {0: (8, 4, 0.59, 2), 1: (7, 3, 0.6, 3), 2: (6, 4, 0.61234, 0)}, "first line\nsecond line")
    assert path.read_text() == (
        "* Generated by qtank/trim.py (make trim). Do not edit.\n"
        "* first line\n"
        "* second line\n"
        ".param trim_q = {corner_index == 1 ? 7 : corner_index == 2 ? 6 : 8}\n"
        ".param trim_c = {corner_index == 1 ? 3 : corner_index == 2 ? 4 : 4}\n"
        ".param trim_vtune = {corner_index == 1 ? 0.6000 : corner_index == 2 ? 0.6123 : 0.5900}\n"
        ".param trim_i = {corner_index == 1 ? 3 : corner_index == 2 ? 0 : 2}\n")
    assert read_codes(path) == {0: (8, 4, 0.59, 2), 1: (7, 3, 0.6, 3), 2: (6, 4, 0.6123, 0)}


def test_committed_table_reads():
    codes = read_codes(ROOT / "spice" / "trim.spice")
    assert sorted(codes) == [0, 1, 2]


@pytest.mark.parametrize("results", [
    {0: (8, 4, 0.6, 2), 1: (8, 4, 0.6, 2)},
    {0: (16, 4, 0.6, 2), 1: (8, 4, 0.6, 2), 2: (8, 4, 0.6, 2)},
    {0: (8, 8, 0.6, 2), 1: (8, 4, 0.6, 2), 2: (8, 4, 0.6, 2)},
    {0: (8, 4, math.nan, 2), 1: (8, 4, 0.6, 2), 2: (8, 4, 0.6, 2)},
    {0: (8, 4, 0.6, 4), 1: (8, 4, 0.6, 2), 2: (8, 4, 0.6, 2)},
])
def test_write_table_rejects_bad_results(tmp_path, results):
    with pytest.raises(ValueError):
        write_table(tmp_path / "trim.spice", results, "note")


@pytest.mark.parametrize("text", [
    "",
    ".param trim_q = {corner_index == 1 ? 7 : corner_index == 2 ? 6 : 8}\n",
    ".param trim_q = {corner_index == 1 ? 7 : corner_index == 2 ? 6 : 8}\n"
    ".param trim_c = {corner_index == 1 ? 3 : corner_index == 2 ? 4 : x}\n"
    ".param trim_vtune = {corner_index == 1 ? 0.6 : corner_index == 2 ? 0.6 : 0.6}\n"
    ".param trim_i = {corner_index == 1 ? 2 : corner_index == 2 ? 2 : 2}\n",
    # no input code
    ".param trim_q = {corner_index == 1 ? 7 : corner_index == 2 ? 6 : 8}\n"
    ".param trim_c = {corner_index == 1 ? 3 : corner_index == 2 ? 4 : 4}\n"
    ".param trim_vtune = {corner_index == 1 ? 0.6 : corner_index == 2 ? 0.6 : 0.6}\n",
])
def test_read_codes_rejects_other_tables(tmp_path, text):
    path = tmp_path / "trim.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_codes(path)


# WRITING THE TABLE FROM THE BENCH RESULTS

def result_file(folder, index, q=11, c=4, vtune=0.6, i=2, **changes):
    record = {"corner_index": index, "q": q, "c": c, "vtune": vtune, "i": i, "gain_db": 37.5, "fc_hz": 5.25e9,
              "bw_hz": 60e6, "g_centre_s": 2e-4, "wider_than_sweep": False}
    record.update(changes)
    path = folder / f"corner{index}.json"
    path.write_text(json.dumps(record))
    return path


def test_main_writes_every_corner(tmp_path, capsys):
    out = tmp_path / "trim.spice"
    paths = [result_file(tmp_path, 0, 11), result_file(tmp_path, 1, 13, 3, 0.55, 3), result_file(tmp_path, 2, 6, 5)]
    assert trimming.main([*map(str, paths), "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert lines[0] == "* Generated by qtank/trim.py (make trim). Do not edit."
    assert lines[1].startswith("* Corner tt: q=11 c=4 i=2 vtune=0.6000 V")
    assert lines[-4] == ".param trim_q = {corner_index == 1 ? 13 : corner_index == 2 ? 6 : 11}"
    assert lines[-1] == ".param trim_i = {corner_index == 1 ? 3 : corner_index == 2 ? 2 : 2}"
    assert read_codes(out) == {0: (11, 4, 0.6, 2), 1: (13, 3, 0.55, 3), 2: (6, 5, 0.6, 2)}
    assert "written to" in capsys.readouterr().out


def test_main_needs_every_corner_unless_kept(tmp_path, capsys):
    out = tmp_path / "trim.spice"
    write_table(out, {0: (10, 5, 0.6, 1), 1: (10, 5, 0.6, 1), 2: (10, 5, 0.6, 1)}, "before")
    typical = result_file(tmp_path, 0, 11)
    assert trimming.main([str(typical), "--out", str(out)]) == 1
    assert "no result for corner slow, fast" in capsys.readouterr().out
    assert read_codes(out)[0] == (10, 5, 0.6, 1)

    assert trimming.main([str(typical), "--out", str(out), "--keep"]) == 0
    assert read_codes(out) == {0: (11, 4, 0.6, 2), 1: (10, 5, 0.6, 1), 2: (10, 5, 0.6, 1)}
    assert "Corner slow: q=10 c=5 i=1 vtune=0.6000 V kept from the previous table" in out.read_text()


@pytest.mark.parametrize("changes", [{"vtune": math.nan}, {"q": 11.5}, {"i": 1.0}, {"i": 4}, {"fc_hz": None},
                                     {"corner_index": 3}])
def test_main_rejects_bad_results(tmp_path, changes, capsys):
    out = tmp_path / "trim.spice"
    paths = [result_file(tmp_path, 0), result_file(tmp_path, 1), result_file(tmp_path, 2, **changes)]
    assert trimming.main([*map(str, paths), "--out", str(out)]) == 1
    assert not out.exists()
    assert "trim table not written" in capsys.readouterr().out


def test_main_rejects_a_garbled_result(tmp_path):
    garbled = tmp_path / "trim.json"
    garbled.write_text('{"corner_index": 0, "q": 11')
    assert trimming.main([str(garbled), "--out", str(tmp_path / "trim.spice"), "--keep"]) == 1


# THE BENCH

COMMITTED = {0: (10, 4, 0.6, 3), 1: (10, 4, 0.6, 3), 2: (10, 4, 0.6, 3)}


def figures(printed):
    pairs = [line.split(" = ") for line in printed.splitlines() if " = " in line]
    return {pair[0]: pair[1] for pair in pairs if len(pair) == 2 and pair[0].isidentifier()}


def test_bench_prints_codes_and_margins(tmp_path, capsys):
    sim = FakeTank(STEADY)
    assert trimming.bench(sim, 0, COMMITTED, tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert (printed["trim_q"], printed["trim_c"], printed["trim_i"]) == ("10", "4", "3")
    assert printed["trim_nf_db"] == "5.000"
    assert printed["spare_low"] == "10" and printed["spare_high"] == "5" and printed["spare_codes"] == "5"
    scale = NOMINAL_C / sim.capacitance(4, float(printed["trim_vtune_v"]))
    assert float(printed["step_mhz"]) == pytest.approx(8 * scale, rel=0.03)
    record = json.loads((tmp_path / "trim.json").read_text())
    assert (record["corner_index"], record["q"], record["c"], record["i"]) == (0, 10, 4, 3)
    assert abs(record["fc_hz"] - 5.25e9) <= 2e6
    assert (tmp_path / "trim_table.txt").read_text().startswith("q ")


@pytest.mark.parametrize("committed, differing", [
    ((10, 4, None, 3), 0),
    ((11, 4, None, 3), 1),
    ((11, 3, None, 3), 2),
    ((10, 4, None, 2), 1),
    ((10, 4, 0.0, 3), 1),
    ((11, 3, 1.2, 1), 4),
])
def test_bench_counts_codes_differing(tmp_path, capsys, committed, differing):
    trimmed = run_trim(FakeTank(STEADY))[0]
    q, c, vtune, code = committed
    table = {index: (q, c, trimmed.vtune if vtune is None else vtune, code) for index in range(3)}
    assert trimming.bench(FakeTank(STEADY), 1, table, tmp_path) == 0
    assert figures(capsys.readouterr().out)["codes_differing"] == str(differing)


def test_bench_step_counts_a_negative_neighbour_across_zero(tmp_path, capsys):
    # code 11 has net negative conductance, the mirror of a 20 MHz tank
    bandwidths = [(148 - 8 * q) * 1e6 for q in range(11)] + [-20e6, -30e6, -40e6, -50e6, -60e6]
    sim = FakeTank(bandwidths)
    assert trimming.bench(sim, 0, COMMITTED, tmp_path) == 0
    printed = figures(capsys.readouterr().out)
    assert printed["trim_q"] == "10"
    scale = NOMINAL_C / sim.capacitance(4, float(printed["trim_vtune_v"]))
    assert float(printed["step_mhz"]) == pytest.approx((68 + 20) * scale, rel=0.03)


def load_bench_script():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_script_refuses_net_negative_conductance(tmp_path, monkeypatch, capsys):
    script = load_bench_script()
    tanks = []

    def fake_simulator(first=(), folder=None):
        tanks.append(FakeTank([-60e6] * 16))
        return tanks[-1]

    monkeypatch.setattr(script.spice.LnaSimulator, "from_environment", fake_simulator)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_CORNER_INDEX", "0")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert script.main([]) == 1

    printed = capsys.readouterr().out
    assert printed.count("net negative conductance") == 16
    assert printed.splitlines()[-1].startswith("trim failed: no Q code qualifies")
    assert not figures(printed)
    assert not (tmp_path / "trim.json").exists()
    assert (tmp_path / "trim_table.txt").read_text().count("net negative conductance") == 16
    assert len(tanks) == 1


def test_bench_script_needs_signoff(monkeypatch):
    script = load_bench_script()
    for name in ("SIGNOFF_CORNER", "SIGNOFF_CORNER_INDEX", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(script.spice.SimulationError, match="SIGNOFF_CORNER is not set"):
        script.main([])
