import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT
from qtank import model
from qtank.waveform import WaveformError

F0 = 5.25e9
HENRY = 1e-9
CAPACITANCE = 1 / ((2 * math.pi * F0) ** 2 * 2 * HENRY)  # across the tank, with the two inductors in series
LOSS = 500e-6
NEGATIVE = 400e-6
GM = 5e-3

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def ideal(cubic=0.0, top=1.0):
    """Lossless inductors, a parallel G and C, and a negative conductance whose loss grows as cubic A^2."""
    swings = tuple(np.linspace(0.0, top, 2001))
    flat = tuple(0.0 for _ in swings)
    blocks = (
        model.Block("loss", LOSS, 0.0, CAPACITANCE, F0, swings, flat, flat),
        model.Block("pair", -NEGATIVE, 0.0, 0.0, F0, swings, tuple(cubic * a * a for a in swings), flat),
    )
    return model.Lna(model.Inductor(HENRY, 1e12, F0), blocks, model.Match(GM, 0.0, F0))


# SMALL SIGNAL
def test_centre_bandwidth_and_gain_of_an_ideal_tank():
    found = ideal().response()
    net = LOSS - NEGATIVE
    assert found.fc_hz == pytest.approx(F0, abs=0.2e6)
    assert found.bw_hz == pytest.approx(net / (2 * math.pi * CAPACITANCE), rel=0.01)
    assert found.gain_db == pytest.approx(20 * math.log10(GM / net), abs=0.02)


def test_halved_negative_conductance_widens_by_the_net_ratio():
    narrow = ideal().response()
    wide = model.Lna(ideal().inductor, (ideal().blocks[0], model.Block("pair", -NEGATIVE / 2, 0.0, 0.0, F0)),
                     ideal().match).response()
    assert wide.bw_hz / narrow.bw_hz == pytest.approx((LOSS - NEGATIVE / 2) / (LOSS - NEGATIVE), rel=0.01)


def test_net_negative_conductance_is_refused():
    lna = model.Lna(ideal().inductor, (ideal().blocks[0], model.Block("pair", -2 * LOSS, 0.0, 0.0, F0)), ideal().match)
    with pytest.raises(model.ModelError, match="negative"):
        lna.response()


# COMPRESSION
def test_p1db_of_a_cubic_conductance():
    cubic = 2e-3  # S/V^2
    net = LOSS - NEGATIVE
    rise = 10 ** (1 / 20)
    swing = math.sqrt(net * (rise - 1) / cubic)
    emf = swing * net * rise / GM
    expected = 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)
    assert ideal(cubic).p1db_dbm(F0) == pytest.approx(expected, abs=0.05)


def test_stronger_compression_gives_a_lower_p1db():
    assert ideal(4e-3).p1db_dbm(F0) < ideal(2e-3).p1db_dbm(F0) - 2.9


def test_expansion_has_no_p1db():
    with pytest.raises(model.ModelError, match="compression stays under"):
        ideal(-1e-6, top=200.0).p1db_dbm(F0, high=-30.0)


def test_tables_that_end_before_compression_fail():
    with pytest.raises(model.ModelError, match="beyond"):
        ideal(1e-3, top=0.05).p1db_dbm(F0)


def test_swing_beyond_the_tables_fails():
    with pytest.raises(model.ModelError, match="beyond"):
        ideal(0.0, top=0.01).swing(model.emf_peak(-30), F0)


def test_power_and_emf_agree():
    assert model.emf_peak(-60) == pytest.approx(0.6325e-3, rel=1e-3)
    assert model.power_dbm(model.emf_peak(-45.0)) == pytest.approx(-45.0)


def test_noise_figure_of_the_source_alone_and_a_matching_block():
    quiet = ideal()
    assert float(quiet.noise_figure_db(F0)) == pytest.approx(0.0)
    source = 4 * model.BOLTZMANN * model.NOISE_KELVIN * model.SOURCE_OHMS * GM ** 2
    blocks = (quiet.blocks[0], model.Block("pair", -NEGATIVE, 0.0, 0.0, F0, noise=source))
    assert float(model.Lna(quiet.inductor, blocks, quiet.match).noise_figure_db(F0)) == pytest.approx(10 * math.log10(2))


# BLOCK RUN READERS
def test_phasor_of_a_known_tone():
    t = np.arange(0, 30 / F0, 1 / F0 / bench.STEPS_PER_CYCLE)
    x = 0.3 * np.cos(2 * math.pi * F0 * t + 0.7)
    assert bench.phasor(t, x, F0) == pytest.approx(0.3 * np.exp(0.7j), abs=1e-3)


def test_block_fit_of_a_known_admittance():
    f = np.linspace(4.9e9, 5.6e9, 141)
    y = 100e-6 + 40e-6 * (f / F0) ** 2 + 2j * math.pi * f * 250e-15
    g0, g2, c = bench.fit_block("known", f, y, F0)
    assert (g0, g2, c) == pytest.approx((100e-6, 40e-6, 250e-15), rel=1e-6)


def test_missing_block_runs_fail(tmp_path):
    with pytest.raises(WaveformError):
        bench.build(tmp_path)


def test_garbled_block_run_fails(tmp_path):
    vectors = ["y", *(f"y_{block}" for block in bench.BLOCKS)]
    columns = len(vectors)
    rows = [" ".join(["frequency", *(name for name in vectors for _ in "ri")])]
    rows += [" ".join([f"{f:.6e}", *(["1.0e-3 2.0e-3"] * columns)]) for f in np.linspace(4.9e9, 5.6e9, bench.AC_POINTS)]
    rows[70] = rows[70].replace("1.0e-3", "1.0e-0x3", 1)
    (tmp_path / "blocks.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(WaveformError, match="line 71"):
        bench.build(tmp_path)


def test_swing_run_that_missed_its_amplitude_fails(tmp_path):
    t = np.arange(0, 40 / F0, 1 / F0 / bench.STEPS_PER_CYCLE)
    columns = [t, 0.5 * bench.SWINGS[0] * np.cos(2 * math.pi * F0 * t)] + [0 * t for _ in bench.BLOCKS]
    names = ["time", "vd", *(f"i_{block}" for block in bench.BLOCKS)]
    rows = [" ".join(f"{name:>20}" for name in names)]
    rows += [" ".join(f"{value:20.12e}" for value in row) for row in zip(*columns)]
    (tmp_path / "swing_0.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(bench.BlockRunError, match="phasor"):
        bench.describing_functions(tmp_path)


def test_noise_currents_of_known_shares(tmp_path):
    # 3 nV/rtHz at the output, a quarter of its power from the pair and the rest from the source
    total = 3e-9
    lines = [f"onoise_spectrum = {total:.6e}",
             f"onoise_xdut.xcore.xqenh.xm5 = {total / 2:.6e}",
             f"onoise_rs_p = {total * math.sqrt(3) / 2:.6e}"]
    (tmp_path / "noise_parts.txt").write_text("\n".join(lines) + "\n")
    admittance = 200e-6 + 300e-6j
    currents = bench.noise_currents(tmp_path, admittance)
    scale = total ** 2 * abs(admittance) ** 2
    assert currents["qenh"] == pytest.approx(0.25 * scale, rel=1e-5)
    assert currents["source"] == pytest.approx(0.75 * scale, rel=1e-5)
    assert currents["input"] == 0.0


# THE PAIR'S CONDUCTANCE

def pair_table(folder, tails, rows):
    text = " frequency           y_qenh              y_qenh\n"
    text += "".join(f" {f:.12e} {g:.12e} {b:.12e}\n" for f, g, b in rows)
    (folder / f"pair_{tails}.txt").write_text(text)


def test_pair_conductance_is_tails_on_less_tails_off(tmp_path):
    # the cell gives -1.6 mS at the tone and -1.8 mS at the top with its tails on, and its
    # rising-loss branch alone 0.4 and 0.9 mS; the midpoint row is not read
    pair_table(tmp_path, "on", [(5.25e9, -1.6e-3, 5e-3), (6.125e9, 9.0, 0.0), (7e9, -1.8e-3, 6e-3)])
    pair_table(tmp_path, "off", [(5.25e9, 0.4e-3, 5e-3), (6.125e9, -9.0, 0.0), (7e9, 0.9e-3, 6e-3)])
    at_tone, at_top = bench.pair_conductance(tmp_path)
    assert at_tone == pytest.approx(-2.0e-3, rel=1e-9, abs=0)
    assert at_top == pytest.approx(-2.7e-3, rel=1e-9, abs=0)


@pytest.mark.parametrize("rows", [
    [(5.25e9, -1.6e-3, 5e-3)],
    [(5.25e9, -1.6e-3, 5e-3), (7e9, -1.8e-3, 6e-3)],
    [(5.25e9, -1.6e-3, 5e-3), (6e9, 0.0, 0.0), (6.5e9, -1.8e-3, 6e-3)],
])
def test_pair_conductance_refuses_other_frequencies(tmp_path, rows):
    pair_table(tmp_path, "on", rows)
    pair_table(tmp_path, "off", rows)
    with pytest.raises((bench.BlockRunError, WaveformError)):
        bench.pair_conductance(tmp_path)
