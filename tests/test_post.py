import math
import shutil

import pytest

import make_cases
from make_cases import NARROW, NEGATIVE
from qtank import post


def run(capsys, bench, folder, *options):
    code = post.main([bench, str(folder), *options])
    figures = {}
    notes = []
    for line in capsys.readouterr().out.splitlines():
        if line.startswith(("note: ", "error: ")):
            notes.append(line)
        else:
            name, value = line.split(" = ")
            assert name not in figures, name
            figures[name] = float(value)
    return code, figures, notes


@pytest.fixture
def scratch(cases, tmp_path):
    """A writable copy of a generated bench folder."""
    def copy(name):
        folder = tmp_path / name
        shutil.copytree(cases / name, folder)
        return folder
    return copy


def garble(path, row=10, field=1):
    lines = path.read_text().split("\n")
    header = next(index for index, line in enumerate(lines) if not line.startswith("#"))
    fields = lines[header + row].split()
    fields[field] = "1.0e-0x3"
    lines[header + row] = " ".join(fields)
    path.write_text("\n".join(lines))


def linear(db):
    return 10 ** (db / 20)


FUNCTION = ["--emf", str(make_cases.FUNCTION_EMF), "--start", str(make_cases.FUNCTION_WINDOW[0]),
            "--stop", str(make_cases.FUNCTION_WINDOW[1])]
POWER = ["--start", str(make_cases.POWER_WINDOW[0]), "--stop", str(make_cases.POWER_WINDOW[1])]
ARGUMENTS = {
    "post_ac": ("ac", []),
    "post_admittance": ("admittance", []),
    "post_noise": ("noise", []),
    "post_function": ("function", FUNCTION),
    "post_kick": ("kick", []),
    "post_power": ("power", POWER),
}


def settling_of_an_exponential(t0, t1, tau=make_cases.SETTLE_TAU):
    """Mean of exp(-t / tau) over t0 to t1, in percent: the case's bias nodes all start from 0."""
    return 100 * tau / (t1 - t0) * (math.exp(-t0 / tau) - math.exp(-t1 / tau))


# AC

def test_ac_figures_of_a_known_tank(capsys, cases):
    code, figures, notes = run(capsys, "ac", cases / "post_ac")
    assert code == 0 and notes == []
    assert linear(figures["gain_db"]) == pytest.approx(linear(NARROW.gain_db), rel=0.01)
    assert figures["fc_mhz"] == pytest.approx(NARROW.f0 / 1e6, abs=1.0)
    assert figures["bw_mhz"] == pytest.approx(NARROW.bw / 1e6, rel=0.01)
    assert figures["g_centre_us"] == pytest.approx(NARROW.conductance * 1e6, rel=1e-3)
    assert figures["g_centre_us"] > 0

    # worst S11 at the upper band edge, where the reactance is 30 ohm
    worst = make_cases.input_impedance(5.35e9)
    assert figures["s11_worst_mhz"] == pytest.approx(5350)
    assert figures["s11_db"] == pytest.approx(20 * math.log10(abs((worst - 50) / (worst + 50))), abs=1e-4)


def test_ac_refuses_a_tank_with_net_gain(capsys, cases):
    code, figures, notes = run(capsys, "ac", cases / "post_ac_negative")
    assert code == 1
    assert figures == {}
    assert len(notes) == 1 and notes[0].startswith("note: ")
    assert f"{NEGATIVE.conductance * 1e6:.4g} uS" in notes[0]


def test_ac_takes_the_sign_from_the_tank_probe(capsys, cases, scratch):
    folder = scratch("post_ac")
    shutil.copy(cases / "post_ac_negative" / "tank.txt", folder / "tank.txt")
    code, figures, _ = run(capsys, "ac", folder)
    assert code == 1 and figures == {}


# ADMITTANCE

@pytest.mark.parametrize("name, least", [
    ("post_admittance", make_cases.ADMITTANCE_LEAST),
    ("post_admittance_negative", make_cases.ADMITTANCE_NEGATIVE),
])
def test_admittance_least_conductance_keeps_its_sign(capsys, cases, name, least):
    code, figures, _ = run(capsys, "admittance", cases / name)
    assert code == 0
    assert figures["g_min_us"] == pytest.approx(least * 1e6, abs=0.01)
    assert figures["g_min_mhz"] == pytest.approx(make_cases.ADMITTANCE_DIP / 1e6)


# NOISE

def test_noise_figure_of_a_known_amplifier(capsys, cases):
    code, figures, notes = run(capsys, "noise", cases / "post_noise")
    assert code == 0 and notes == []
    expected = 10 * math.log10(make_cases.noise_factor(NARROW.f0))
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert figures["nf_at_mhz"] == pytest.approx(NARROW.f0 / 1e6, abs=1.0)
    assert figures["source_kelvin"] == pytest.approx(290.0, rel=1e-6)
    assert figures["g_centre_us"] == pytest.approx(NARROW.conductance * 1e6, rel=1e-3)


def test_noise_refuses_a_source_at_room_temperature(capsys, cases):
    code, figures, notes = run(capsys, "noise", cases / "post_noise_room")
    assert code == 1
    assert figures == {}
    ratio = make_cases.ROOM_KELVIN / make_cases.REFERENCE_KELVIN
    assert f"{ratio:.4g} times" in notes[0]


def test_noise_shares_add_up(capsys, cases):
    _, figures, _ = run(capsys, "noise", cases / "post_noise")
    devices = make_cases.NOISE_DEVICES
    total = make_cases.noise_total() ** 2
    expected = {
        "source": devices["rs_p"] ** 2 + devices["rs_n"] ** 2,
        "match_inductor": devices["r.xdut.xlg_p.r1"] ** 2,
        "input": devices["n.xdut.xcore.xinput.xm1.nsg13_lv_nmos"] ** 2,
        "qenh": devices["n.xdut.xcore.xqenh.xm5.nsg13_lv_nmos"] ** 2,
        "mixer_load": devices["r.xdut.xmixer.r1"] ** 2,
        "other": 0.0,
    }
    for group, power in expected.items():
        assert figures[f"noise_share_{group}"] == pytest.approx(power / total, rel=1e-5), group
    assert figures["noise_share_sum"] == pytest.approx(1.0, rel=1e-5)


def test_noise_needs_one_frequency_axis(capsys, scratch):
    folder = scratch("post_noise")
    lines = (folder / "noise_gain.txt").read_text().split("\n")
    (folder / "noise_gain.txt").write_text("\n".join(lines[:-2]) + "\n")
    code, figures, notes = run(capsys, "noise", folder)
    assert code == 2 and figures == {}
    assert "same frequencies" in notes[0]


# FUNCTION

def test_function_gain_beside_the_ac_gain(capsys, cases):
    code, figures, notes = run(capsys, "function", cases / "post_function", *FUNCTION)
    assert code == 0 and notes == []
    assert figures["tank_peak_mv"] == pytest.approx(make_cases.function_amplitude() * 1e3, rel=0.01)
    assert figures["gain_db"] == pytest.approx(make_cases.FUNCTION_GAIN_DB, abs=0.05)
    assert figures["ac_gain_db"] == pytest.approx(NARROW.gain_db, abs=0.01)
    assert figures["function_minus_ac_db"] == pytest.approx(figures["gain_db"] - figures["ac_gain_db"], abs=1e-4)
    assert figures["function_minus_ac_db"] == pytest.approx(make_cases.FUNCTION_GAIN_DB - NARROW.gain_db, abs=0.05)

    start = make_cases.FUNCTION_WINDOW[0]
    expected = settling_of_an_exponential(start, start + post.SETTLE_PERIODS / make_cases.TONE_FREQ)
    assert figures["bias_settle_pct"] == pytest.approx(expected, rel=0.02)
    assert figures["bias_settle_pct"] < post.SETTLE_LIMIT_PCT


def test_function_refuses_while_a_gate_settles(capsys, cases):
    code, figures, notes = run(capsys, "function", cases / "post_function_unsettled", *FUNCTION)
    assert code == 1 and figures == {}
    assert notes[0].startswith(f"note: {make_cases.SLOW_GATE} - vb_var is ")


def test_function_refuses_a_tank_with_net_gain(capsys, cases, scratch):
    folder = scratch("post_function")
    shutil.copy(cases / "post_ac_negative" / "tank.txt", folder / "tank.txt")
    code, figures, notes = run(capsys, "function", folder, *FUNCTION)
    assert code == 1 and figures == {}
    assert "Re(Y)" in notes[0]


# KICK

def test_kick_ring_and_decay(capsys, cases):
    code, figures, notes = run(capsys, "kick", cases / "post_kick")
    assert code == 0 and notes == []
    assert figures["kick_end_ns"] == pytest.approx(make_cases.kick_end() * 1e9, abs=1e-3)
    first = make_cases.KICK_RING * math.exp(-math.pi / (4 * make_cases.KICK_Q))  # a quarter period on
    assert figures["ring_mv"] == pytest.approx(first * 1e3, rel=2e-3)
    assert figures["decay_db"] == pytest.approx(make_cases.kick_decay_db(), abs=0.05)
    assert figures["g_centre_us"] == pytest.approx(NARROW.conductance * 1e6, rel=1e-3)

    start = make_cases.KICK_START
    expected = settling_of_an_exponential(start - post.SETTLE_PERIODS / make_cases.TONE_FREQ, start)
    assert figures["bias_settle_pct"] == pytest.approx(expected, rel=0.02)


def test_kick_refuses_a_tank_with_net_gain(capsys, cases, scratch):
    folder = scratch("post_kick")
    shutil.copy(cases / "post_ac_negative" / "tank.txt", folder / "tank.txt")
    code, figures, _ = run(capsys, "kick", folder)
    assert code == 1 and figures == {}


# POWER

def test_power_over_the_window(capsys, cases):
    code, figures, notes = run(capsys, "power", cases / "post_power", *POWER)
    assert code == 0 and notes == []
    start, stop = make_cases.POWER_WINDOW
    nominal = make_cases.SUPPLY_VOLTS * make_cases.SUPPLY_AMPS
    expected = nominal * (1 - settling_of_an_exponential(start, stop) / 100)
    assert figures["power_mw"] == pytest.approx(expected * 1e3, rel=1e-4)

    expected = settling_of_an_exponential(start, start + post.SETTLE_PERIODS / make_cases.TONE_FREQ)
    assert figures["bias_settle_pct"] == pytest.approx(expected, rel=0.02)


def test_power_refuses_an_early_window(capsys, cases):
    code, figures, notes = run(capsys, "power", cases / "post_power", "--start", "1e-9", "--stop", "3e-9")
    assert code == 1 and figures == {}
    assert "has not settled" in notes[0]


# TAIL HEADROOM

def test_headroom_takes_the_smaller_margin(capsys, cases):
    code, figures, notes = run(capsys, "headroom", cases / "post_headroom")
    assert code == 0 and notes == []
    assert figures["tail_margin_mv"] == pytest.approx(make_cases.HEADROOM_LEAST_MV, abs=1e-6)
    assert figures["tail_vds_p_v"] == pytest.approx(0.34)
    assert figures["tail_vds_n_v"] == pytest.approx(0.36)


def test_headroom_takes_the_smaller_margin_in_either_order(capsys, scratch):
    folder = scratch("post_headroom")
    swapped = dict(make_cases.HEADROOM, drain_p=0.43, drain_n=0.41)
    (folder / "headroom.txt").write_text(make_cases.headroom_printout(swapped))
    code, figures, _ = run(capsys, "headroom", folder)
    assert code == 0
    assert figures["tail_margin_mv"] == pytest.approx(make_cases.HEADROOM_LEAST_MV, abs=1e-6)


def test_headroom_rejects_a_missing_value(capsys, scratch):
    folder = scratch("post_headroom")
    text = (folder / "headroom.txt").read_text()
    (folder / "headroom.txt").write_text("".join(line + "\n" for line in text.splitlines() if not line.startswith("vdsat_n")))
    code, figures, notes = run(capsys, "headroom", folder)
    assert code == 2 and figures == {}


# DAMAGED OUTPUTS

MISSING = [(folder, name) for folder, names in {
    "post_ac": ["ac.txt", "tank.txt"],
    "post_admittance": ["admittance.txt"],
    "post_noise": ["noise.txt", "noise_gain.txt", "tank.txt", "noise_parts.txt"],
    "post_function": ["function.txt", "function_ac.txt", "tank.txt", "bias.txt", "bias_op.txt"],
    "post_kick": ["kick.txt", "tank.txt", "bias.txt", "bias_op.txt"],
    "post_power": ["power.txt", "bias.txt", "bias_op.txt"],
}.items() for name in names]


@pytest.mark.parametrize("folder, name", MISSING)
def test_missing_file_gives_no_figures(capsys, scratch, folder, name):
    copy = scratch(folder)
    (copy / name).unlink()
    bench, options = ARGUMENTS[folder]
    code, figures, notes = run(capsys, bench, copy, *options)
    assert code == 2 and figures == {}
    assert "no such file" in notes[0]


GARBLED = [(folder, name) for folder, name in MISSING
           if name not in ("noise_parts.txt", "bias_op.txt")]


@pytest.mark.parametrize("folder, name", GARBLED)
def test_garbled_table_gives_no_figures(capsys, scratch, folder, name):
    copy = scratch(folder)
    garble(copy / name)
    bench, options = ARGUMENTS[folder]
    code, figures, notes = run(capsys, bench, copy, *options)
    assert code == 2 and figures == {}
    assert "not a number" in notes[0]


@pytest.mark.parametrize("folder, name", [("post_noise", "noise_parts.txt"), ("post_function", "bias_op.txt")])
def test_garbled_printout_gives_no_figures(capsys, scratch, folder, name):
    copy = scratch(folder)
    path = copy / name
    path.write_text(path.read_text().replace(" = ", " = 0x", 1))
    bench, options = ARGUMENTS[folder]
    code, figures, notes = run(capsys, bench, copy, *options)
    assert code == 2 and figures == {}


def test_operating_point_must_name_every_node(capsys, scratch):
    copy = scratch("post_power")
    path = copy / "bias_op.txt"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("vb_tail")))
    code, figures, notes = run(capsys, "power", copy, *POWER)
    assert code == 2 and figures == {}
    assert "vb_tail is printed 0 times" in notes[0]


def test_truncated_table_gives_no_figures(capsys, scratch):
    copy = scratch("post_kick")
    text = (copy / "kick.txt").read_text()
    (copy / "kick.txt").write_text(text[:len(text) // 2])
    code, figures, _ = run(capsys, "kick", copy)
    assert code == 2 and figures == {}


def test_arguments_are_required(capsys, cases):
    with pytest.raises(SystemExit):
        post.main(["function", str(cases / "post_function")])
    with pytest.raises(SystemExit):
        post.main(["power", str(cases / "post_power"), "--start", "4e-9"])
