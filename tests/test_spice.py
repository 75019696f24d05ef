import importlib.util
import math
from pathlib import Path

import pytest

from qtank import spice
from qtank.trim import Sweep

ROOT = Path(__file__).resolve().parent.parent


def simulator(tmp_path, first=()):
    return spice.LnaSimulator(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.14, first)


# LNA DECKS

def test_deck_includes_the_first_files_ahead_of_the_header(tmp_path):
    sim = simulator(tmp_path, [spice.CORRECTED_VARACTOR])
    lines = sim.deck("* body", "title").splitlines()
    assert lines[0] == "* title"
    assert lines[1:5] == [f".include {spice.CORRECTED_VARACTOR}", f".include {tmp_path / 'header.spice'}",
                          f".include {tmp_path / 'cells.spice'}", f".include {spice.FIXTURE}"]
    assert lines[-1] == "* body"


@pytest.mark.parametrize("q, c, high", [
    (0, 0, set()),
    (15, 7, {"vq0", "vq1", "vq2", "vq3", "vc0", "vc1", "vc2"}),
    (10, 5, {"vq1", "vq3", "vc0", "vc2"}),
])
def test_codes_drive_each_bit_at_the_supply(tmp_path, q, c, high):
    lines = simulator(tmp_path).codes(q, c, 0.5)
    levels = dict(line.split()[1:] for line in lines)
    for source in (*spice.Q_SOURCES, *spice.COARSE_SOURCES):
        assert levels[source] == ("dc=1.14" if source in high else "dc=0")
    assert levels[spice.VTUNE_SOURCE] == "dc=0.500000"


@pytest.mark.parametrize("code, high", [(None, None), (0, set()), (1, {"vi0"}), (2, {"vi1"}), (3, {"vi0", "vi1"})])
def test_input_code_drives_its_bits_only_when_set(tmp_path, code, high):
    sim = simulator(tmp_path)
    sim.input_code = code
    levels = dict(line.split()[1:] for line in sim.codes(10, 5, 0.5))
    if high is None:
        assert not set(spice.INPUT_SOURCES) & set(levels)
    else:
        for source in spice.INPUT_SOURCES:
            assert levels[source] == ("dc=1.14" if source in high else "dc=0")


def test_fixture_has_the_code_drivers():
    fixture = spice.FIXTURE.read_text()
    for source in (*spice.Q_SOURCES, *spice.COARSE_SOURCES, spice.VTUNE_SOURCE, *spice.INPUT_SOURCES):
        assert f"\n{source} " in fixture


def noise_run(printed):
    def fake_run(deck, folder, name):
        fake_run.decks.append(deck)
        if printed is not None:
            (Path(folder) / "noise_point.txt").write_text(printed)
        return ""
    fake_run.decks = []
    return fake_run


def test_noise_figure_of_known_densities(tmp_path, monkeypatch):
    # output noise 2 nV/rtHz of which each source resistor gives 1 nV/rtHz: half the power is the source's
    printed = ("onoise_spectrum = 2.000000000000e-09\n"
               "onoise_rs_p = 1.000000000000e-09\n"
               "onoise_rs_n = 1.000000000000e-09\n")
    fake = noise_run(printed)
    monkeypatch.setattr(spice, "run", fake)
    sim = simulator(tmp_path)
    sim.input_code = 1
    assert sim.noise_figure(10, 5, 0.6, 5.25e9) == pytest.approx(10 * math.log10(2), rel=1e-9, abs=0)
    deck = fake.decks[0]
    assert "noise v(tank_p,tank_n) vs lin 1 5.25e+09 5.25e+09 1" in deck
    assert "rs_p rf_p sp 25 temp=-10.15" in deck and "alter vi0 dc=1.14" in deck


@pytest.mark.parametrize("printed", [
    None,
    "",
    "onoise_spectrum = 2e-09\nonoise_rs_p = 1e-09\n",
    "onoise_spectrum = nan\nonoise_rs_p = 1e-09\nonoise_rs_n = 1e-09\n",
    "onoise_spectrum = 0\nonoise_rs_p = 1e-09\nonoise_rs_n = 1e-09\n",
])
def test_noise_figure_refuses_what_it_cannot_read(tmp_path, monkeypatch, printed):
    (tmp_path / "noise_point.txt").write_text("onoise_spectrum = 2e-09\nonoise_rs_p = 1e-09\nonoise_rs_n = 1e-09\n")
    monkeypatch.setattr(spice, "run", noise_run(printed))
    with pytest.raises(spice.SimulationError):
        simulator(tmp_path).noise_figure(10, 5, 0.6, 5.25e9)


def test_sweep_writes_one_session_and_reads_every_request(tmp_path, monkeypatch):
    decks = []

    def fake_run(deck, folder, name):
        decks.append(deck)
        for index in range(2):
            rows = "".join(f" {1e9 + k * 1e6:.9e} {1 + k} {k}\n" for k in range(3))
            (Path(folder) / f"gain_{index}.txt").write_text(" frequency h h\n" + rows)
        (Path(folder) / "admittance_1.txt").write_text(" frequency y y\n" + rows)
        return ""

    monkeypatch.setattr(spice, "run", fake_run)
    (tmp_path / "gain_7.txt").write_text("stale\n")
    requests = [Sweep(3, 2, 0.6, 1e9, 1.002e9, 1e6, False), Sweep(4, 2, 0.6, 1e9, 1.002e9, 1e6, True)]
    (f0, h0, y0), (f1, h1, y1) = simulator(tmp_path).sweep(requests)
    assert len(decks) == 1
    assert decks[0].count("ac lin 3 1e+09 1.002e+09") == 3
    assert y0 is None and y1[2] == 3 + 2j
    assert h1[0] == 1
    assert not (tmp_path / "gain_7.txt").exists()


def test_run_needs_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(spice.SimulationError, match="SPICE_USERINIT_DIR is not set"):
        spice.run("* deck\n.end\n", tmp_path)


def test_from_environment_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(spice.SimulationError, match="SIGNOFF_HEADER is not set"):
        spice.LnaSimulator.from_environment()


# STAND-IN

def load_standin():
    specification = importlib.util.spec_from_file_location("standin", ROOT / "benches" / "standin.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_standin_deck_puts_the_corrected_copy_first(tmp_path):
    standin = load_standin()
    deck = tmp_path / "benches" / "ac.sp"
    deck.parent.mkdir()
    deck.write_text("* ac: title\n\n.include lna_fixture.spice\n.lib /abs/models.lib tt\n.control\n.endc\n")
    lines = standin.deck_text(deck, [tmp_path / "header.spice", tmp_path / "cells.spice"]).splitlines()
    assert lines[:3] == ["* ac: title", f".include {tmp_path / 'header.spice'}",
                         f".include {tmp_path / 'cells.spice'}"]
    assert f".include {tmp_path / 'benches' / 'lna_fixture.spice'}" in lines
    assert ".lib /abs/models.lib tt" in lines
    assert lines[-1] == ".end"


def test_standin_reads_figures_as_printed():
    standin = load_standin()
    text = ("g_least             =  1.718748e-04 at=  5.330000e+09\n"
            "g_min_us = 1.7187480000e+02\n"
            "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n"
            "note: y = 4\n"
            "v(out) = 1.0,2.0\n"
            "nf_db = nan\n")
    found = standin.figures(text)
    assert [name for name, _ in found] == ["g_least", "g_min_us", "nf_db"]
    assert found[1][1] == pytest.approx(171.8748)


@pytest.mark.parametrize("text, message", [
    ('[[bench]]\nname = "ac"\ndeck = "benches/ac.sp"\n', "has no bench noise"),
    ("".join(f'[[bench]]\nname = "{name}"\ndeck = "benches/{name}.sp"\nmay_fail = ["x"]\n'
             for name in ("ac", "noise", "admittance", "kick", "function", "reach")), "may_fail"),
    ("".join(f'[[bench]]\nname = "{name}"\n' for name in ("ac", "noise", "admittance", "kick", "function", "reach")),
     "exactly one of deck and command"),
])
def test_standin_refuses_entries_it_cannot_follow(tmp_path, text, message):
    standin = load_standin()
    config = tmp_path / "qtank.toml"
    config.write_text(text)
    with pytest.raises(standin.StandinError, match=message):
        standin.entries(config)


def test_standin_follows_the_project_configuration():
    standin = load_standin()
    chosen = standin.entries(ROOT / "signoff" / "qtank.toml")
    assert sorted(chosen) == sorted(standin.BENCHES)
    assert "command" in chosen["reach"]
