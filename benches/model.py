"""model: block runs at the corner, then the behavioural model at the trimmed codes against the transistors."""

import math
import sys

import numpy as np

from qtank import model, post, spice
from qtank import trim as trimming
from qtank.measure import MeasureError, peak
from qtank.waveform import WaveformError, read_printout, read_table

TONE_HZ = 5.25e9
BAND = (4.9e9, 5.6e9)
FIT_BAND = (5.0e9, 5.5e9)
AC_POINTS = 141
SWINGS = (0.005, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.65, 0.8)  # V differential peak
SETTLE = 12e-9
CYCLES = 21
STEPS_PER_CYCLE = 40
BLOCKS = ("input", "qenh", "varbank", "buffer")
PAIR_TOP_HZ = 7e9
LNA = spice.ROOT / "spice" / "qtank_lna.spice"
NOISE_DECK = spice.ROOT / "benches" / "noise.sp"


class BlockRunError(RuntimeError):
    pass


def own_deck(sim, body, title):
    # the header and cells that signoff gives, without the shared fixture's LNA
    return "\n".join([f"* {title}", *(f".include {path}" for path in sim.includes), body])


# BLOCK NETLIST
# The core's blocks each reach the tank through a 0 V source, so each one's current can be read.
def netlist(tank):
    return f"""
.include {spice.ROOT / "spice" / "trim.spice"}
.include {LNA}
.param code_q = {{trim_q}}
.param code_c = {{trim_c}}
.param code_vtune = {{trim_vtune}}
.param code_i = {{trim_i}}
vdd vdd 0 dc {{vdd}}
iref vdd iref dc 100u
vq0 q0 0 dc {{(code_q - 2*floor(code_q/2))*vdd}}
vq1 q1 0 dc {{(floor(code_q/2) - 2*floor(code_q/4))*vdd}}
vq2 q2 0 dc {{(floor(code_q/4) - 2*floor(code_q/8))*vdd}}
vq3 q3 0 dc {{floor(code_q/8)*vdd}}
vc0 c0 0 dc {{(code_c - 2*floor(code_c/2))*vdd}}
vc1 c1 0 dc {{(floor(code_c/2) - 2*floor(code_c/4))*vdd}}
vc2 c2 0 dc {{floor(code_c/4)*vdd}}
vvt vtune 0 dc {{code_vtune}}
vi0 i0 0 dc {{(code_i - 2*floor(code_i/2))*vdd}}
vi1 i1 0 dc {{floor(code_i/2)*vdd}}

* SOURCE AT REST
vs sp sn dc 0 ac 0
rs_p rf_p sp 25
rs_n sn rf_n 25
xlg_p rf_p g_p ind_q10 l=3n
xlg_n rf_n g_n ind_q10 l=3n
xls cs 0 ind_q10 l=1n

* CORE
xinput g_p g_n cs input_p input_n vb_in vb_cas 0 qtank_input
xqenh qenh_p qenh_n vb_tail q0 q1 q2 q3 vdd 0 qtank_qenh
xvarbank varbank_p varbank_n c0 c1 c2 vtune vb_var 0 qtank_varbank
xbias iref vb_in vb_cas vb_tail vb_var vb_buf vdd 0 i0 i1 qtank_bias
xbuffer buffer_p buffer_n out_p out_n vb_buf vdd 0 qtank_buffer
xmixer out_p out_n 0 mixer_load
xroute_p tank_p 0 cparasitic C=10f
xroute_n tank_n 0 cparasitic C=10f
{chr(10).join(f"v{block}_p tank_p {block}_p 0{chr(10)}v{block}_n tank_n {block}_n 0" for block in BLOCKS)}

{tank}
"""


def tank_and_control(probe_ac):
    """The tank inductors, the current probe across the tank and the head of the control block."""
    return f"""* TANK
xlt_p vdd tank_p ind_q10 l=1n
xlt_n vdd tank_n ind_q10 l=1n
iprobe tank_n tank_p dc 0 ac {probe_ac}

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
"""


def small_signal_deck(sim):
    tank = tank_and_control(0) + """option noopiter
op
print v(tank_p) v(tank_n) > tank_dc.txt
alter vs acmag=1
ac lin {points} {start} {stop}
let h = v(tank_p,tank_n)
let out = v(out_p,out_n)
wrdata match.txt h out
destroy all
alter vs acmag=0
alter iprobe acmag=1
ac lin {points} {start} {stop}
let y = 1/v(tank_p,tank_n)
{currents}
wrdata blocks.txt y {names}
.endc
.end
""".format(points=AC_POINTS, start=BAND[0], stop=BAND[1],
           currents="\n".join(f"let y_{b} = (i(v{b}_p) - i(v{b}_n))/2/v(tank_p,tank_n)" for b in BLOCKS),
           names=" ".join(f"y_{b}" for b in BLOCKS))
    return own_deck(sim, netlist(tank), "qtank model, small-signal block run")


def pair_deck(sim, tails):
    # The Q cell's admittance at the tone and at the top of the admittance row's range. With
    # its tails off the cell is left with its rising-loss branch and its capacitance, so the
    # difference is the pair's own conductance.
    tank = tank_and_control(1) + f"""ac lin 3 {TONE_HZ} {PAIR_TOP_HZ}
let y_qenh = (i(vqenh_p) - i(vqenh_n))/2/v(tank_p,tank_n)
wrdata pair_{tails}.txt y_qenh
.endc
.end
"""
    text = netlist(tank)
    if tails == "off":
        text = text.replace("xqenh qenh_p qenh_n vb_tail ", "xqenh qenh_p qenh_n 0 ")
    return own_deck(sim, text, f"qtank model, Q cell with its tails {tails}")


def pair_conductance(folder):
    """The pair's conductance at the tone and at PAIR_TOP_HZ, in S, from the runs with the tails on and off."""
    values = []
    for tails in ("on", "off"):
        f, vectors = read_table(folder / f"pair_{tails}.txt", ["y_qenh"], min_rows=3)
        # ngspice 45 gives one point for "ac lin 2", so the run has a third point between the two
        if len(f) != 3 or not np.allclose(f[[0, 2]], (TONE_HZ, PAIR_TOP_HZ)):
            raise BlockRunError(f"pair_{tails}.txt holds {f}, not the tone, a midpoint and {PAIR_TOP_HZ / 1e9} GHz")
        values.append(vectors["y_qenh"].real[[0, 2]])
    pair = values[0] - values[1]
    return float(pair[0]), float(pair[1])


def large_signal_deck(sim, tank_dc):
    step = 1 / TONE_HZ / STEPS_PER_CYCLE
    stop = SETTLE + CYCLES / TONE_HZ
    lines = []
    for index, swing in enumerate(SWINGS):
        lines += [f"alter @vtank_p[sin] = [ {tank_dc:.6f} {swing / 2:.6g} {TONE_HZ:.6g} 0 0 0 ]",
                  f"alter @vtank_n[sin] = [ {tank_dc:.6f} {swing / 2:.6g} {TONE_HZ:.6g} 0 0 180 ]",
                  f"tran {step:.6g} {stop:.6g} {SETTLE:.6g} {step / 2:.6g}",
                  "linearize",
                  "let vd = v(tank_p,tank_n)",
                  *(f"let i_{b} = (i(v{b}_p) - i(v{b}_n))/2" for b in BLOCKS),
                  f"wrdata swing_{index}.txt vd {' '.join(f'i_{b}' for b in BLOCKS)}",
                  "destroy all"]
    tank = f"""* TANK HELD BY THE TONE
vtank_p tank_p 0 dc {tank_dc:.6f} sin({tank_dc:.6f} 0.001 {TONE_HZ:.6g} 0 0 0)
vtank_n tank_n 0 dc {tank_dc:.6f} sin({tank_dc:.6f} 0.001 {TONE_HZ:.6g} 0 0 180)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
option noopiter
{chr(10).join(lines)}
.endc
.end
"""
    return own_deck(sim, netlist(tank), "qtank model, large-signal block run")


def noise_deck(sim):
    # the noise testbench itself, on the whole LNA through the shared fixture
    lines = NOISE_DECK.read_text().splitlines()
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include")]
    return sim.deck("\n".join(body), "qtank model, noise run")


# PARAMETERS FROM THE BLOCK RUNS
def fit_block(name, f, y, f0):
    """g0 + g2 (f/f0)^2 and a constant C, least squares over FIT_BAND."""
    inside = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    if inside.sum() < 5:
        raise BlockRunError(f"block {name}: fewer than 5 points in the fit band")
    x = (f[inside] / f0) ** 2
    g2, g0 = np.polyfit(x, y[inside].real, 1)
    c = float(np.mean(y[inside].imag / (2 * math.pi * f[inside])))
    return float(g0), float(g2), c


def phasor(t, x, freq):
    # The last CYCLES periods on the linearized grid of STEPS_PER_CYCLE points a period
    count = CYCLES * STEPS_PER_CYCLE + 1
    if t.size < count:
        raise BlockRunError(f"only {t.size} samples, {count} needed for {CYCLES} cycles")
    t, x = t[-count:], x[-count:]
    cycles = (t[-1] - t[0]) * freq
    if abs(cycles - CYCLES) > 1e-3:
        raise BlockRunError(f"the last {count} samples span {cycles:.4f} cycles, not {CYCLES}")
    kernel = np.exp(-2j * math.pi * freq * t)
    return 2 * np.trapezoid(x * kernel, t) / (t[-1] - t[0])


def describing_functions(folder):
    """{block: (dg, dc) tuples against SWINGS}, each relative to the smallest swing."""
    admittances = {block: [] for block in BLOCKS}
    for index, swing in enumerate(SWINGS):
        t, vectors = read_table(folder / f"swing_{index}.txt", ["vd", *(f"i_{b}" for b in BLOCKS)], min_rows=100)
        voltage = phasor(t, vectors["vd"], TONE_HZ)
        if not 0.9 < abs(voltage) / swing < 1.1:
            raise BlockRunError(f"swing {swing} V: the tank phasor is {abs(voltage):.4g} V")
        for block in BLOCKS:
            admittances[block].append(phasor(t, vectors[f"i_{block}"], TONE_HZ) / voltage)
    tables = {}
    for block, values in admittances.items():
        values = np.array(values)
        delta = values - values[0]
        tables[block] = (tuple(delta.real), tuple(delta.imag / (2 * math.pi * TONE_HZ)))
    return tables


def noise_currents(folder, total_admittance):
    """Differential noise current of each block at the tank, A^2/Hz, from the noise run's shares at 5.25 GHz."""
    shares = post.noise_shares(folder / "noise_parts.txt")
    totals = dict(read_printout(folder / "noise_parts.txt"))
    density = totals.get("onoise_spectrum")
    if density is None:
        raise BlockRunError("the noise run printed no total")
    scale = density ** 2 * abs(total_admittance) ** 2
    currents = {name[len("noise_share_"):]: share * scale for name, share in shares.items()
                if name not in ("noise_share_sum",)}
    return currents


def build(folder):
    f, vectors = read_table(folder / "blocks.txt", ["y", *(f"y_{b}" for b in BLOCKS)], min_rows=AC_POINTS)
    f_h, match = read_table(folder / "match.txt", ["h", "out"], min_rows=AC_POINTS)
    if len(f) != len(f_h) or not np.allclose(f, f_h):
        raise BlockRunError("the match and block runs have different frequency points")
    inductor = model.Inductor(1e-9, 10.0, TONE_HZ)
    total = vectors["y"]
    rest = total - inductor.admittance(f) - sum(vectors[f"y_{b}"] for b in BLOCKS)

    transconductance = match["h"] * total
    inside = (f >= FIT_BAND[0]) & (f <= FIT_BAND[1])
    slope_re, gm_re = np.polyfit(f[inside] - TONE_HZ, transconductance[inside].real, 1)
    slope_im, gm_im = np.polyfit(f[inside] - TONE_HZ, transconductance[inside].imag, 1)
    match_model = model.Match(complex(gm_re, gm_im), complex(slope_re, slope_im), TONE_HZ)

    tables = describing_functions(folder)
    total_at_tone = complex(np.interp(TONE_HZ, f, total.real), np.interp(TONE_HZ, f, total.imag))
    currents = noise_currents(folder, total_at_tone)
    currents.pop("source")

    blocks = []
    for name in BLOCKS:
        g0, g2, c = fit_block(name, f, vectors[f"y_{name}"], TONE_HZ)
        dg, dc = tables[name]
        blocks.append(model.Block(name, g0, g2, c, TONE_HZ, SWINGS, dg, dc, currents.pop(name)))

    # inductors, routes, bias, code drivers and mixer load
    # The rest has no describing function, so its table spans every swing unchanged.
    g0, g2, c = fit_block("rest", f, rest, TONE_HZ)
    blocks.append(model.Block("rest", g0, g2, c, TONE_HZ, (0.0, SWINGS[-1]), (0.0, 0.0), (0.0, 0.0),
                              sum(currents.values())))
    return model.Lna(inductor, tuple(blocks), match_model)


# BENCH
def main(argv=None):
    corner = spice.Corner("benches/model.py", argv)
    sim = corner.simulator
    folder = sim.folder
    q, c, vtune, code = trimming.read_codes()[corner.index]
    print(f"note: trimmed codes q {q}, coarse {c}, input {code}, vtune {vtune:.4f} V")

    try:
        spice.run(small_signal_deck(sim), folder, "small_signal")
        levels = [value for _, value in read_printout(folder / "tank_dc.txt")]
        if len(levels) != 2:
            raise BlockRunError(f"cannot read the tank's operating point in {folder / 'tank_dc.txt'}")
        spice.run(large_signal_deck(sim, sum(levels) / 2), folder, "large_signal")
        spice.run(noise_deck(sim), folder, "noise")
        for tails in ("on", "off"):
            spice.run(pair_deck(sim, tails), folder, f"pair_{tails}")
        pair_tone, pair_top = pair_conductance(folder)
        lna = build(folder)

        f_ac, gain = read_table(folder / "noise_gain.txt", ["h"], min_rows=AC_POINTS)
        transistors = peak(f_ac, gain["h"])
        found = lna.response()
        p1db = lna.p1db_dbm(TONE_HZ)
        f_m, match = read_table(folder / "match.txt", ["h", "out"], min_rows=AC_POINTS)
        follower = np.abs(match["out"] / match["h"])
        buffer_db = 20 * math.log10(float(np.interp(TONE_HZ, f_m, follower)))
        curve = ["power_dbm gain_db"]
        for power in np.arange(-70.0, -30.0, 0.5):
            try:
                curve.append(f"{power:.1f} {lna.tone_gain_db(power, TONE_HZ):.4f}")
            except model.ModelError as error:
                print(f"note: compression curve ends below {power:.1f} dBm: {error}")
                break
        at45 = lna.tone_gain_db(-45.0, TONE_HZ)
        (folder / "compression.txt").write_text("\n".join(curve) + "\n")
    except (spice.SimulationError, BlockRunError, WaveformError, MeasureError, model.ModelError) as error:
        print(f"model failed: {error}")
        return 1

    small = 20 * math.log10(abs(lna.gain(TONE_HZ)))
    for block in lna.blocks:
        print(f"note: {block.name}: g0 {block.g0 * 1e6:.1f} uS, g2 {block.g2 * 1e6:.1f} uS, C {block.c * 1e15:.1f} fF, "
              f"G change at {SWINGS[-1]} V {(block.dg[-1]) * 1e6:.1f} uS, C change {block.dc[-1] * 1e15:.2f} fF")
    print(f"model_gain_db = {found.gain_db:.4f}")
    print(f"model_fc_mhz = {found.fc_hz / 1e6:.2f}")
    print(f"model_bw_mhz = {found.bw_hz / 1e6:.3f}")
    print(f"model_nf_db = {float(lna.noise_figure_db(found.fc_hz)):.4f}")
    print(f"ac_gain_db = {transistors.gain_db:.4f}")
    print(f"ac_fc_mhz = {transistors.fc_hz / 1e6:.2f}")
    print(f"ac_bw_mhz = {transistors.bw_hz / 1e6:.3f}")
    print(f"gain_error_signed_db = {found.gain_db - transistors.gain_db:.4f}")
    print(f"gain_error_db = {abs(found.gain_db - transistors.gain_db):.4f}")
    print(f"compression_at_45_db = {small - at45:.4f}")
    print(f"p1db_dbm = {p1db:.3f}")
    print(f"buffer_gain_db = {buffer_db:.3f}")
    print(f"pair_g_5250_us = {pair_tone * 1e6:.1f}")
    print(f"pair_g_7000_us = {pair_top * 1e6:.1f}")
    print(f"pair_rise_pct = {(pair_top / pair_tone - 1) * 100:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
