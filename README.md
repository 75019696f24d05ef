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

The Q-enhancement pair (40 um, about 290 ohm between its split sources) cancels most of the tank's loss at the trimmed code. Each side's tail DAC is built of unit tails (a 6.44 um device at l = 0.13 um, its switch and its own rppd resistor), 8 units always on and bits of 1, 2, 4 and 8 units, 128 uA a unit at tt. The DAC spans the slow corner from 1.14 to 1.26 V, where the pair's conductance at a given code falls by about 5 %. The short tails keep the pair's negative conductance within about 6 to 7 % from 5.25 to 7 GHz, so the rising-loss branch that holds the admittance positive up to 7 GHz (a varactor held in accumulation with 13 ohm rppd series resistors) is small. The tails copy a reference diode degenerated with rsil against the tails' rppd, with a bleed resistor on iref. A 2-bit input-current code in qtank_bias sets the input pair's current to 0.69, 0.84, 1.00 or 1.16 of its design value; the trim chooses it with the Q code, for the widest bandwidth under 70 MHz at no less than 36.5 dB of gain and at most 5.6 dB of noise figure, which raises the input 1 dB point. The varactor bank is 17 unit cells (one varactor, two unit cmim, two gate resistors) in common-centroid groups with dummy units at the row ends.

## Results

| Row | Limit | tt | slow (stand-in) | fast |
|---|---|---|---|---|
| gain (ac) | at least 35 dB | 36.92 dB | 38.69 dB | 36.92 dB |
| bandwidth (ac) | at most 80 MHz | 61.8 MHz | 56.8 MHz | 69.0 MHz |
| gain and bandwidth at 1.26 V, trimmed there (project rows) | at least 35 dB, at most 80 MHz | | 37.92 dB, 62.3 MHz | |
| reach | at most 10 MHz | 4.09 MHz | 3.49 MHz | 4.86 MHz |
| noise figure | at most 6 dB | 5.47 dB | 5.19 dB | 4.30 dB |
| admittance, least Re(Y) 4 to 7 GHz | at least 0 | 105.0 uS | 58.3 uS | 147.7 uS |
| kick decay in 30 ns | at least 20 dB | 50.7 dB | 46.4 dB | 56.6 dB |
| function, tone gain from power-up | at least 35 dB | 36.90 dB | 38.69 dB | 36.85 dB |
| tail headroom at 1.14 V (project row) | at least 50 mV | 93.6 mV | 18.4 mV, missed | 179.5 mV |
| power | at most 10 mW at tt | 9.50 mW | | |
| p1db (model) | at least -45 dBm | -41.8 dBm | -39.1 dBm | -43.2 dBm |
| model against AC gain | at most 2 dB | 0.11 dB | 0.11 dB | 0.12 dB |
| locking logic testbench, reset test | no failure, no unknown | 0 failures, 0 unknowns | | |
| logic flow: violations (router and the kit's KLayout deck after its fill), setup and hold slack at slow and fast | 0, at least 0, at least 0 | 0, 1.773 ns, 0.110 ns | | |
| bandwidth stretch | at most 40 MHz | 61.8 MHz, missed | not measured | 69.0 MHz, missed |

Every figure is from `signoff run signoff/qtank.toml` with qtank_input, qtank_qenh and qtank_varbank extracted and qtank_bias and qtank_buffer from their schematics, at the codes of `spice/trim.spice`. The slow column is the `standin` bench, and the row at 1.26 V is the `trim` bench at the slow corner with vdd at 1.26 V. The tail headroom figures are from `signoff sim` of the `headroom` bench at tt and fast and of the stand-in's headroom deck at slow, rerun once the bench's replica device had the new always-on tail's size. The single-block configurations hold each block's own row with that block extracted. With qtank_input extracted the noise figure is at most 5.47 dB at tt and fast and 5.20 dB at slow. With qtank_qenh extracted Re(Y) stays above 130.0 uS at tt and fast and 90.3 uS at slow. The reach of qtank_varbank is simulated with qtank_qenh extracted as well, because the drawn Q cell's schematic carries no wire loads, and its largest gap is 4.62 MHz at tt and fast and 3.23 MHz at slow (`signoff run` on each configuration).

"Schematic" means the xschem netlists with estimated wire loads and the kit's models. "Extracted" means the block's drawn layout through `signoff`'s extraction, the other blocks as schematics. The kit's varactor model gives NaN above 52.5 C, so every slow figure comes from the stand-in: the same decks and post code with `spice/svaricap_corrected.lib` included ahead of the kit (`standin` bench, `doc/kit_defects.md`). Every open row is listed with its reason in `signoff/pending`, which CI prints.

![AC response at tt](doc/ac_response.png)

The response above is from `make response` (tt, committed codes).

### Trim codes

| Corner | Q code | coarse code | input code | vtune | result |
|---|---|---|---|---|---|
| tt | 12 | 3 | 1 | 0.8250 V | 5.2520 GHz, 61.8 MHz, 36.92 dB, noise figure 5.47 dB |
| slow | 12 | 2 | 3 | 0.9263 V | 5.2508 GHz, 56.8 MHz, 38.69 dB, 5.19 dB (corrected varactor model) |
| fast | 9 | 4 | 1 | 0.7875 V | 5.2483 GHz, 69.0 MHz, 36.92 dB, 4.30 dB |

`make trim` writes these codes into `spice/trim.spice` from the `trim` bench at each corner (the figures above are that bench's). In CI the same bench searches again and the row `trim_codes_differing` fails when a committed code is stale. Each step of the Q DAC moves the bandwidth by at most 14.4 MHz (row `trim_step`), a spare code is left at each end (row `trim_spare_codes`), and the always-on tail is 0.40 of the trimmed current at tt and slow and 0.47 at fast.

### Mismatch and crossings

Twenty fixed-seed mismatch samples at the trimmed tt codes (`signoff run signoff/qtank.toml`, `ac` and `admittance` benches) give a centre spread of 3.29 MHz and a bandwidth spread of 6.24 MHz (sigma), and no sample has negative Re(Y) from 4 to 7 GHz (least 89.4 uS, sample 15, row `admittance_mismatch`). None was retrimmed. Without a retrim no sample falls below 35 dB (least 35.24 dB) or above 80 MHz (most 75.3 MHz); the design still leaves mismatch to the per-die trim. The short unit tails match less well than the first cell's long ones, which had a bandwidth spread of 5.79 MHz.

`make crossings` trims four crossings of the specification's ranges (doc/crossings.md), and the rows `gain_slow_high_supply` and `bandwidth_slow_high_supply` trim a fifth in CI, ss with wcs passives at 85 C and 1.26 V. At ff, -20 C, 1.26 V with wcs passives no Q code reaches the window, and at ss, 85 C, 1.26 V the trim takes the top Q code, with no spare; both stand in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the tt, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/qtank.toml` | models | every row of the specification on the whole LNA, the drawn blocks extracted, the model, the locking logic and its flow, the planted circuit and logic faults |
| `signoff/qtank_input.toml` | analog | DRC, LVS, the noise figure with qtank_input extracted, the planted layout fault |
| `signoff/qtank_qenh.toml` | analog | DRC, LVS on the project's own extraction, the admittance with qtank_qenh extracted |
| `signoff/qtank_varbank.toml` | analog | DRC, LVS on the project's own extraction, reach with qtank_varbank extracted |

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must be caught. Four are; the input-code fault is a listed miss in `signoff/pending`:

| Fault | Slip | Caught by |
|---|---|---|
| `input_crossover_track.patch` | a copied track number shorts the cascode nodes in qtank_input's layout | LVS in `signoff/qtank_input.toml` |
| `bias_replica_width.patch` | XMPI in qtank_bias at 0.22 um instead of 2.2 um | `gain_tt_fast` |
| `input_code_gates_high.patch` | the input-code switches' gates tied to vdd, so every corner runs at input code 3 | `p1db`, not caught: -44.92 dBm at fast |
| `core_route_load.patch` | the route loads of qtank_core at 100 fF instead of 10 fF, which the model's block runs do not share | `model_agreement` (3.10 dB at slow) |
| `logic_window_off_by_one.patch` | the locking logic's window one reference cycle long | `logic_bench` (320 failures) |

The input-code fault raises the model's gain at tt and fast (to 38.53 and 38.51 dB) and lowers its 1 dB point by about as much, from -43.2 to -44.92 dBm at fast, so p1db stays met. Fast trims at input code 1, so the fault adds only 1.6 dB of gain there. It stays in as a listed miss. Signoff checks only that the named row fails, so whether other rows fail with a fault was not read. The route-load fault moves the model's agreement figure (3.10 dB at slow).

## Getting started

The prerequisites are ngspice 45, xschem, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), `signoff`, and Python 3.11 with the packages of `requirements.txt`, which `make setup` installs.

- `make test` builds the netlists and layouts, runs the Python tests and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) calls it.
- `make trim` trims all three corners and rewrites `spice/trim.spice` (about 10 minutes, one corner after another).
- `make response` plots the AC response at the committed tt codes to `doc/ac_response.png`.
- `make layout` writes the GDS of each drawn block under `build/gds/`, and `make layout-png` the pictures in `doc/`.
- One bench at one corner while designing: `make kick CORNER=fast` (any of ac, noise, admittance, kick, power, function, reach, varbank, headroom).
- `make logic` runs the locking logic's testbench and reset test in Icarus (about a minute, `doc/logic.md`), and `make flow` its stock OpenROAD flow with the kit's fill, its KLayout deck and timing at slow and fast (about 4 minutes, `doc/flow.md`).
- Outside CI: `make crossings`, `make tone45`, `make p1db-transistors`, `make kit-defects`, `make replica-table` (rewrites `rtl/bench/replica_table.svh`), `make datasheet-plots` and `make touchstone` (S-parameters at each corner in `build/touchstone/`).

In the last `.ci/run` on a fresh clone with an empty HOME (commit 631c5cd, 8 cores) `signoff run signoff/qtank.toml` spent 980 s on its rows, most of it the stand-in, the 20 mismatch samples, the model, the two trims at slow and the logic flow, and 652 s on its four planted faults; the whole `.ci/run` took 29 min 32 s.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: qtank_input, qtank_qenh, qtank_varbank, qtank_bias, qtank_buffer |
| `spice/` | qtank_core with the routes between blocks, qtank_lna with the Q = 10 inductor model and the mixer load, the generated trim table, the corrected varactor model for the stand-in |
| `layout/` | KLayout scripts of the drawn blocks |
| `benches/` | ngspice testbenches, the shared fixture, the trim, reach, replica, model, S-parameter, logic and stand-in command benches, the configurations for the crossings, tones, datasheet and S-parameters |
| `qtank/` | measurements, trim, the behavioural model, the ngspice runner for the command benches, the replica table generator, Touchstone output, plots |
| `rtl/` | the locking logic (`qtank_lock.sv`), its testbenches and the generated replica table under `rtl/bench/` |
| `flow/` | the OpenROAD flow configuration, constraints and script for the locking logic |
| `tests/` | tests of the measurements, post code and trim on ideal RLC cases (`tests/cases/`), the planted faults (`tests/faults/`) |
| `signoff/` | the configurations, the copies of the locked limits, the open items |
| `doc/` | datasheet, design review table, design failures, kit defects, floorplan, crossings, compression, locking logic, flow, plots |

## Departures from the plan

- The cascode gates sit on filtered vdd (XRC, XCC) instead of a replica. A replica stack of the input and cascode devices needs about 1.15 V, which a PMOS mirror cannot give at 1.14 V.
- vb_var is driven by a complementary source follower instead of a plain divider, because about 7 pF of varactor gates must settle after power-up (doc/design_failures.md).
- The rising-loss branch is a sg13_hv_svaricap (Nx 6) in accumulation with two 22 ohm rppd resistors instead of a series R and cap_cmim, because its loss then holds over the corners.
- The locking logic searches the coarse code and then a 6-bit fine code for an on-chip DAC that drives vtune. It counts the replica divided by 32 by a prescaler beside it, over 1024 reference cycles (doc/logic.md).
- The tail reference is the iref diode degenerated with rsil against the tails' rppd, with a bleed resistor, instead of a Widlar leg. A Widlar leg with an rppd resistor gave no net tracking, because the resistor's corner cancelled the mobility term (doc/design_failures.md).
- The input pair carries about 1 mA a side, more than the plan's 0.88 mA, to hold the noise figure at slow.
- The buffer sinks about 0.4 mA a side, so that it stays on at -45 dBm into the mixer load.
