import math

import numpy as np
import pytest

import make_cases
from make_cases import DOUBLE, NARROW, NEGATIVE, WIDE, Tank
from qtank.measure import (MeasureError, envelope_decay_db, mean_over, min_conductance, peak, pulse_edges,
                           pulse_end, ring, settling_pct, tone_amplitude, value_at, worst, worst_s11_db)
from qtank.waveform import read_table


def ac_case(cases, name):
    f, vectors = read_table(cases / name, names=["v(out)", "ytank"])
    return f, vectors["v(out)"], vectors["ytank"]


def assert_linear_gain(gain_db, expected_db, rel=0.01):
    assert 10 ** (gain_db / 20) == pytest.approx(10 ** (expected_db / 20), rel=rel)


# PEAK

@pytest.mark.parametrize("name, tank", [("rlc_narrow.txt", NARROW), ("rlc_double.txt", DOUBLE)])
def test_peak_matches_closed_form(cases, name, tank):
    f, h, _ = ac_case(cases, name)
    result = peak(f, h)
    lower, upper = tank.edges()
    assert result.fc_hz == pytest.approx(tank.f0, abs=1e6)
    assert_linear_gain(result.gain_db, tank.gain_db)
    assert result.bw_hz == pytest.approx(tank.bw, rel=0.01)
    assert result.lower_hz == pytest.approx(lower, rel=1e-3)
    assert result.upper_hz == pytest.approx(upper, rel=1e-3)
    assert not result.wider_than_sweep


def test_twice_the_bandwidth_measures_twice(cases):
    narrow = peak(*ac_case(cases, "rlc_narrow.txt")[:2])
    double = peak(*ac_case(cases, "rlc_double.txt")[:2])
    assert double.bw_hz / narrow.bw_hz == pytest.approx(2.0, rel=0.01)


def test_peak_off_grid():
    tank = Tank(5.2437e9, 47e6, 36.0)
    f = np.arange(4.9e9, 5.6e9, 1.3e6)
    result = peak(f, tank.response(f)[0])
    assert result.fc_hz == pytest.approx(tank.f0, abs=0.2e6)
    assert_linear_gain(result.gain_db, tank.gain_db)
    assert result.bw_hz == pytest.approx(tank.bw, rel=0.01)


def test_wider_than_sweep_is_a_result(cases):
    f, h, _ = ac_case(cases, "rlc_wide.txt")
    result = peak(f, h)
    assert result.wider_than_sweep
    assert result.bw_hz == math.inf
    assert result.upper_hz is None
    assert result.lower_hz == pytest.approx(WIDE.edges()[0], rel=1e-3)
    assert result.fc_hz == pytest.approx(WIDE.f0, rel=1e-3)


def test_negative_tank_looks_as_narrow(cases):
    positive = peak(*ac_case(cases, "rlc_narrow.txt")[:2])
    negative = peak(*ac_case(cases, "rlc_negative.txt")[:2])
    assert negative.bw_hz == pytest.approx(positive.bw_hz, rel=1e-9)


def test_peak_rejects_bad_input():
    f = np.linspace(5e9, 5.5e9, 11)
    with pytest.raises(MeasureError):
        peak(f, np.zeros(11))
    with pytest.raises(MeasureError):
        peak(f[::-1], np.ones(11))
    with pytest.raises(MeasureError):
        peak(f, np.ones(10))
    with pytest.raises(MeasureError):
        peak(f, np.append(np.ones(10), np.nan))


# VALUE AT

def test_value_at_interpolates_complex_and_real():
    f = np.array([1.0, 2.0, 4.0])
    x = np.array([1 + 1j, 3 - 1j, 7 + 3j])
    assert value_at(f, x, 1.5) == pytest.approx(2 + 0j)
    assert value_at(f, x, 3.0) == pytest.approx(5 + 1j)
    assert value_at(f, x.real, 4.0) == pytest.approx(7.0)
    assert isinstance(value_at(f, x.real, 2.5), float)
    for outside in (0.999, 4.001, math.nan):
        with pytest.raises(MeasureError):
            value_at(f, x, outside)


# S11 AND CONDUCTANCE

def s11_db(z, z0=50.0):
    return 20 * math.log10(abs((z - z0) / (z + z0)))


@pytest.mark.parametrize("slope, worst_edge", [(+1, 5.35e9), (-1, 5.15e9)])
def test_worst_s11_picks_the_larger_reflection(slope, worst_edge):
    f = np.linspace(5.0e9, 5.5e9, 51)
    reactance = 30 + slope * 200 * (f - 5.25e9) / 1e9
    zin = 50 + 1j * reactance
    value, where = worst_s11_db(f, zin)
    assert where == pytest.approx(worst_edge)
    assert value == pytest.approx(s11_db(50 + 50j), abs=1e-6)


def test_worst_s11_inside_the_band():
    f = np.linspace(5.0e9, 5.5e9, 501)
    zin = 50 + 40 * np.exp(-((f - 5.2e9) / 20e6) ** 2)
    value, where = worst_s11_db(f, zin)
    assert where == pytest.approx(5.2e9)
    assert value == pytest.approx(s11_db(90.0), abs=1e-6)


def test_worst_s11_needs_the_whole_band():
    f = np.linspace(5.2e9, 5.5e9, 31)
    with pytest.raises(MeasureError, match="does not cover"):
        worst_s11_db(f, np.full(31, 60 + 0j))


@pytest.mark.parametrize("slope, worst_edge", [(+1, 4e9), (-1, 7e9)])
def test_min_conductance_picks_the_lower(slope, worst_edge):
    f = np.linspace(3.5e9, 7.5e9, 81)
    y = 1e-3 + slope * 0.2e-3 * (f - 5.5e9) / 1e9 + 2e-3j
    value, where = min_conductance(f, y)
    assert where == pytest.approx(worst_edge)
    assert value == pytest.approx(1e-3 - 0.3e-3)


def test_min_conductance_keeps_the_sign():
    f = np.linspace(4e9, 7e9, 301)
    y = 1e-3 - 2e-3 * np.exp(-((f - 5.5e9) / 0.1e9) ** 2) + 0j
    value, where = min_conductance(f, y)
    assert value == pytest.approx(-1e-3)
    assert where == pytest.approx(5.5e9)


def test_min_conductance_of_the_tanks(cases):
    band = (5.1e9, 5.4e9)
    f, _, y = ac_case(cases, "rlc_narrow.txt")
    assert min_conductance(f, y, band)[0] == pytest.approx(NARROW.conductance, rel=1e-9)
    assert NARROW.conductance > 0
    f, _, y = ac_case(cases, "rlc_negative.txt")
    assert min_conductance(f, y, band)[0] == pytest.approx(NEGATIVE.conductance, rel=1e-9)
    assert NEGATIVE.conductance < 0
    with pytest.raises(MeasureError, match="does not cover"):
        min_conductance(f, y)


# PULSE AND RING

def test_pulse_end_is_the_falling_edge(cases):
    t, vectors = read_table(cases / "ring.txt")
    kick = vectors["i(vkick)"]
    assert kick.min() < 0  # the case holds a negative pulse
    for polarity in (+1, -1):
        end = pulse_end(t, polarity * kick)
        assert end == pytest.approx(make_cases.KICK_FALL, abs=1e-13)
        assert abs(end - make_cases.KICK_RISE) > 150e-12


def test_pulse_edges_are_both_half_points(cases):
    t, vectors = read_table(cases / "ring.txt")
    rise, fall = pulse_edges(t, vectors["i(vkick)"])
    assert rise == pytest.approx(make_cases.KICK_RISE, abs=1e-13)
    assert fall == pytest.approx(make_cases.KICK_FALL, abs=1e-13)


def test_pulse_end_on_an_offset_baseline():
    t = np.linspace(0, 10e-9, 1001)
    i = 2e-3 + np.where((t > 3e-9) & (t < 5e-9), -1e-3, 0)
    assert pulse_end(t, i) == pytest.approx(5e-9, abs=10e-12)


@pytest.mark.parametrize("current, message", [
    (np.zeros(101), "flat"),
    (np.where(np.arange(101) > 50, 1.0, 0.0), "never falls"),
    (np.where(np.arange(101) < 50, 1.0, 0.0), "never falls"),
    (np.where((np.arange(101) % 40) > 20, 1.0, 0.0), "2 pulses"),
])
def test_pulse_end_needs_one_complete_pulse(current, message):
    with pytest.raises(MeasureError, match=message):
        pulse_end(np.linspace(0, 1e-9, 101), current)


def test_ring_decay_from_the_pulse_end(cases):
    t, vectors = read_table(cases / "ring.txt")
    end = pulse_end(t, vectors["i(vkick)"])
    decay = envelope_decay_db(t, vectors["v(out)"], end)
    assert decay == pytest.approx(make_cases.ring_decay_db(), abs=0.5)
    assert decay == pytest.approx(make_cases.ring_decay_db(), abs=0.05)


def test_ring_starts_at_its_first_peak(cases):
    t, vectors = read_table(cases / "ring.txt")
    result = ring(t, vectors["v(out)"], make_cases.KICK_FALL)
    quarter = 1 / (4 * make_cases.RING_F0)
    expected = make_cases.RING_AMPLITUDE * math.exp(-math.pi * make_cases.RING_F0 * quarter / make_cases.RING_Q)
    assert result.first_peak == pytest.approx(expected, rel=1e-3)
    assert result.first_peak_time == pytest.approx(make_cases.KICK_FALL + quarter, abs=1e-12)
    assert result.decay_db == pytest.approx(make_cases.ring_decay_db(), abs=0.05)


def ringing(q, stop=40e-9, f0=5.25e9):
    t = np.arange(0, stop, 1 / (25 * f0))
    return t, np.exp(-math.pi * f0 * t / q) * np.sin(2 * math.pi * f0 * t)


def test_growth_gives_a_negative_decay():
    t, v = ringing(-300.0)
    expected = 20 * math.log10(math.e) * math.pi * 5.25e9 * 30e-9 / -300.0
    assert envelope_decay_db(t, v, 2e-9) == pytest.approx(expected, abs=0.05)
    assert expected < 0


def test_decay_needs_the_interval_and_enough_peaks():
    t, v = ringing(80.0)
    with pytest.raises(MeasureError, match="does not cover"):
        envelope_decay_db(t, v, 15e-9)
    with pytest.raises(MeasureError, match="need 20"):
        envelope_decay_db(t, v, 1e-9, span=1.5e-9)


# TONE

def test_tone_amplitude(cases):
    t, vectors = read_table(cases / "tone.txt")
    amplitude = tone_amplitude(t, vectors["v(out)"], make_cases.TONE_FREQ, *make_cases.TONE_WINDOW)
    assert amplitude == pytest.approx(make_cases.TONE_AMPLITUDE, rel=0.01)


def test_tone_needs_coverage_and_sampling():
    freq = 1e9
    t = np.linspace(0, 20e-9, 201)  # 10 samples per period
    v = np.cos(2 * math.pi * freq * t)
    with pytest.raises(MeasureError, match="samples per period"):
        tone_amplitude(t, v, freq, 2e-9, 18e-9)
    t = np.linspace(0, 20e-9, 801)
    v = np.cos(2 * math.pi * freq * t)
    assert tone_amplitude(t, v, freq, 2e-9, 18e-9) == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(MeasureError, match="does not cover"):
        tone_amplitude(t, v, freq, 2e-9, 21e-9)


# MEAN AND SETTLING

def test_mean_over_a_ragged_grid():
    t = make_cases.ragged_grid(10e-9, 20e-12)
    v = 2.0 + 0.5 * np.sin(2 * math.pi * 1e9 * t) + 1e8 * t
    # four whole periods from 3 ns, where the ramp adds 1e8 * 5e-9
    assert mean_over(t, v, 3e-9, 7e-9) == pytest.approx(2.5, rel=1e-5)


def test_mean_over_interpolates_the_window_edges():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    assert mean_over(t, v, 0.25, 1.75) == pytest.approx(1.0)
    assert mean_over(t, v, 0.5, 0.75) == pytest.approx(0.625)


def test_mean_over_needs_the_window():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError, match="does not cover"):
        mean_over(t, np.ones(11), 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="empty window"):
        mean_over(t, np.ones(11), 0.5e-9, 0.5e-9)


def test_settling_pct_against_the_scale():
    t = np.linspace(0, 10e-9, 101)
    v = 0.6 - 0.6 * np.exp(-t / 1e-9)
    expected = 100 * (math.exp(-5) - math.exp(-6))  # mean of exp(-t / 1 ns) over 5 to 6 ns
    assert settling_pct(t, v, 0.6, 0.6, 5e-9, 6e-9) == pytest.approx(expected, rel=1e-2)
    assert settling_pct(t, v - 0.6, 0.0, 0.6, 5e-9, 6e-9) == pytest.approx(expected, rel=1e-2)
    for settled, scale in ((0.6, 0.0), (math.nan, 0.6), (0.6, math.inf)):
        with pytest.raises(MeasureError):
            settling_pct(t, v, settled, scale, 5e-9, 6e-9)


# WORST CORNER

@pytest.mark.parametrize("values", [{"tt": 1.5, "ss": 0.5, "ff": 2.5}, {"ff": 2.5, "ss": 0.5, "tt": 1.5}])
def test_worst_in_either_order(values):
    assert worst(values, "min") == ("ss", 0.5)
    assert worst(values, "max") == ("ff", 2.5)


@pytest.mark.parametrize("values", [{}, {"tt": 1.0, "ss": math.nan}])
def test_worst_rejects_empty_and_nan(values):
    with pytest.raises(MeasureError):
        worst(values, "min")


def test_worst_rejects_unknown_sense():
    with pytest.raises(MeasureError):
        worst({"tt": 1.0}, "largest")
