# macaw-qtank

macaw-qtank is a 5.25 GHz differential low-noise amplifier for a direct-conversion 802.11a receiver, on IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.2 V). A cross-coupled NMOS pair cancels most of the loss of the output LC tank, so the LNA is also a tunable channel filter ahead of the mixer. A 4-bit tail DAC trims the bandwidth, and a 3-bit varactor bank with one fine-tune varactor sets the centre. The Q-enhanced LNA follows H.-Y. Tsui and J. Lau, "A 5GHz 56dB Voltage Gain 0.18 um CMOS LNA with Built-in Tunable Channel Filter for Direct Conversion 802.11a Wireless LAN Receiver", section II.

```
             Lg 3 nH (ext)                        Lt 1 nH (ext, to vdd)
 50 ohm  --+--/\/\--- g_p --+                 tank_p ----+------------+-----> qtank_buffer --> out_p --> mixer
 source    |                | qtank_input           qtank_qenh   qtank_varbank
 (diff)  --+--/\/\--- g_n --+ (cascoded CS)  tank_n ----+------------+-----> qtank_buffer --> out_n --> mixer
                            |                           |            |
                           cs --- Ls 1 nH (ext) -- vss q[3:0]     c[2:0], vtune
 iref --> qtank_bias --> vb_in, vb_cas, vb_tail, vb_var, vb_buf
```

The Q-enhancement pair (40 um, 300 ohm between its split sources) cancels about 2 mS of the tank's 2.3 mS differential loss at the trimmed code. Its tails copy a reference diode degenerated with rsil against the tails' rppd, with a bleed resistor on iref, so the tail current rises where the pair is weaker (hot, ff, wcs). The DAC then spans only the residual spread: 0.96 mA a side is always on and one LSB is 88 uA. The rising-loss branch that holds the admittance positive up to 7 GHz is a varactor held in accumulation with rppd series resistors, because a cmim branch moved the tank loss by 35 % over the corners.

## Results

| Row | Limit | tt | slow (stand-in) | fast |
|---|---|---|---|---|
| gain (ac) | at least 35 dB | 38.56 dB | 38.25 dB | 39.07 dB |
| bandwidth (ac) | at most 80 MHz | 57.5 MHz | 54.5 MHz | 59.5 MHz |
| reach | at most 10 MHz | 4.82 MHz | 3.84 MHz | 5.81 MHz |
| noise figure | at most 6 dB | 5.14 dB | 5.67 dB | 4.19 dB |
| admittance, least Re(Y) 4 to 7 GHz | at least 0 | 25.0 uS | -28.6 uS, missed | 72.6 uS |
| kick decay in 30 ns | at least 20 dB | 47.3 dB | 44.8 dB | 49.0 dB |
| function, tone gain from power-up | at least 35 dB | 38.43 dB | 38.17 dB | 38.96 dB |
| tail headroom at 1.14 V (project row) | at least 50 mV | 149 mV | 71 mV | 231 mV |
| power | at most 10 mW at tt | 8.70 mW | | |
| p1db (model) | at least -45 dBm | model not built | | |
| model agreement | at most 2 dB | model not built | | |
| bandwidth stretch | at most 40 MHz | 57.5 MHz, missed | 54.5 MHz, missed | 59.5 MHz, missed |

Every figure is from `signoff run signoff/qtank.toml` with qtank_input, qtank_qenh and qtank_varbank extracted and qtank_bias and qtank_buffer from their schematics, at the codes of `spice/trim.spice`. The slow column is the `standin` bench. The single-block configurations give a noise figure of 5.1, 4.1 and 5.6 dB (tt, fast, slow) with qtank_input extracted. The admittance at slow is open (`signoff/pending`).

"Schematic" means the xschem netlists with estimated wire loads and the kit's models. "Extracted" means the block's drawn layout through `signoff`'s extraction, the other blocks as schematics. The kit's varactor model gives NaN above 52.5 C, so every slow figure comes from the stand-in: the same decks and post code with `spice/svaricap_corrected.lib` included ahead of the kit (`standin` bench, `doc/kit_defects.md`). Every open row is listed with its reason in `signoff/pending`, which CI prints.

![AC response at tt](doc/ac_response.png)

The response above is from `make response` (tt, committed codes).

### Trim codes

| Corner | Q code | coarse code | vtune | result |
|---|---|---|---|---|
| tt | 14 | 3 | 1.0125 V | 5.2486 GHz, 57.5 MHz, 38.56 dB |
| slow | 12 | 3 | 0.7481 V | 5.2508 GHz, 54.4 MHz, 38.25 dB (corrected varactor model) |
| fast | 13 | 4 | 0.9056 V | 5.2501 GHz, 59.5 MHz, 39.07 dB |

`make trim` writes these codes into `spice/trim.spice` from the `trim` bench at each corner. In CI the same bench searches again and the row `trim_codes_differing` fails when a committed code is stale.

### Mismatch and crossings

Twenty fixed-seed mismatch samples at the trimmed tt codes give a centre spread of 4.09 MHz and a bandwidth spread of 3.74 MHz (sigma), and no sample has negative Re(Y) from 4 to 7 GHz (least 12.6 uS, row `admittance_mismatch`). None was retrimmed.

The crossings of the specification's ranges (`make crossings`, `make tone45`) are recorded in `doc/crossings.md`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the tt, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/qtank.toml` | models | every row of the specification on the whole LNA, the drawn blocks extracted |
| `signoff/qtank_input.toml` | analog | DRC, LVS, the noise figure with qtank_input extracted, the planted layout fault |
| `signoff/qtank_qenh.toml` | analog | DRC, LVS on the project's own extraction, the admittance with qtank_qenh extracted |
| `signoff/qtank_varbank.toml` | analog | DRC, LVS on the project's own extraction, reach with qtank_varbank extracted |

## Getting started

The prerequisites are ngspice 45, xschem, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), `signoff`, and Python 3.11 with the packages of `requirements.txt`, which `make setup` installs.

- `make test` builds the netlists and layouts, runs the Python tests and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) calls it.
- `make trim` trims all three corners and rewrites `spice/trim.spice` (about 1 minute).
- `make response` plots the AC response at the committed tt codes to `doc/ac_response.png`.
- `make layout` writes the GDS of each drawn block under `build/gds/`, and `make layout-png` the pictures in `doc/`.
- One bench at one corner while designing: `make kick CORNER=fast` (any of ac, noise, admittance, kick, power, function, reach, varbank, headroom).
- Outside CI: `make crossings`, `make tone45` and `make kit-defects`.

`signoff run signoff/qtank.toml` took about 15 minutes on 8 cores in the last run made here, most of it the stand-in and the 20 mismatch samples. The time of a whole `.ci/run` on a fresh clone was not measured for this version.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: qtank_input, qtank_qenh, qtank_varbank, qtank_bias, qtank_buffer |
| `spice/` | qtank_core with the routes between blocks, qtank_lna with the Q = 10 inductor model and the mixer load, the generated trim table, the corrected varactor model for the stand-in |
| `layout/` | KLayout scripts of the drawn blocks |
| `benches/` | ngspice testbenches, the shared fixture, the trim, reach and stand-in command benches, the configurations for the crossings and the -45 dBm tone |
| `qtank/` | measurements, trim, the ngspice runner for the command benches, plots |
| `tests/` | tests of the measurements, post code and trim on ideal RLC cases (`tests/cases/`), the planted faults (`tests/faults/`) |
| `signoff/` | the configurations, the copies of the locked limits, the open items |
| `doc/` | design review table, design failures, kit defects, floorplan, crossings, plots |

## Departures from the plan

- The cascode gates sit on filtered vdd (XRC, XCC) instead of a replica. A replica stack of the input and cascode devices needs about 1.15 V, which a PMOS mirror cannot give at 1.14 V.
- vb_var is driven by a complementary source follower instead of a plain divider, because about 7 pF of varactor gates must settle after power-up (doc/design_failures.md).
- The rising-loss branch is a sg13_hv_svaricap (Nx 6) in accumulation with two 19 ohm rppd resistors instead of a series R and cap_cmim, because its loss then holds over the corners.
- The tail reference is the iref diode degenerated with rsil against the tails' rppd, with a bleed resistor, instead of a Widlar leg. A Widlar leg with an rppd resistor gave no net tracking, because the resistor's corner cancelled the mobility term (doc/design_failures.md).
- The input pair carries about 1 mA a side, more than the plan's 0.88 mA, to hold the noise figure at slow.
- The buffer sinks about 0.4 mA a side, so that it stays on at -45 dBm into the mixer load.
