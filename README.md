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

The Q-enhancement pair (40 um, about 290 ohm between its split sources) cancels most of the tank's loss at the trimmed code. Each side's tail DAC is built of unit tails (a 5.6 um device at l = 0.13 um, its switch and its own rppd resistor), 10 units always on and bits of 1, 2, 4 and 8 units, 109 uA a unit at tt. The short tails keep the pair's negative conductance within about 6 % from 5.25 to 7 GHz, so the rising-loss branch that holds the admittance positive up to 7 GHz (a varactor held in accumulation with 13 ohm rppd series resistors) is small. The tails copy a reference diode degenerated with rsil against the tails' rppd, with a bleed resistor on iref. A 2-bit input-current code in qtank_bias sets the input pair's current to 0.69, 0.84, 1.00 or 1.16 of its design value; the trim chooses it with the Q code, for the widest bandwidth under 70 MHz at no less than 36.5 dB of gain and at most 5.6 dB of noise figure, which raises the input 1 dB point. The varactor bank is 17 unit cells (one varactor, two unit cmim, two gate resistors) in common-centroid groups with dummy units at the row ends.

## Results

| Row | Limit | tt | slow (stand-in) | fast |
|---|---|---|---|---|
| gain (ac) | at least 35 dB | 37.04 dB | 38.25 dB | 36.55 dB |
| bandwidth (ac) | at most 80 MHz | 60.9 MHz | 59.7 MHz | 61.1 MHz |
| reach | at most 10 MHz | 3.76 MHz | 3.34 MHz | 4.78 MHz |
| noise figure | at most 6 dB | 5.49 dB | 5.21 dB | 4.96 dB |
| admittance, least Re(Y) 4 to 7 GHz | at least 0 | 108.7 uS | 73.8 uS | 119.8 uS |
| kick decay in 30 ns | at least 20 dB | 49.9 dB | 48.8 dB | 50.2 dB |
| function, tone gain from power-up | at least 35 dB | 37.01 dB | 38.21 dB | 36.46 dB |
| tail headroom at 1.14 V (project row) | at least 50 mV | 91.9 mV | 16.4 mV, missed | 175.1 mV |
| power | at most 10 mW at tt | 9.65 mW | | |
| p1db (model) | at least -45 dBm | -42.0 dBm | -39.1 dBm | -43.1 dBm |
| model against AC gain | at most 2 dB | 0.11 dB | 0.11 dB | 0.11 dB |
| locking logic testbench, reset test | no failure, no unknown | 0 failures, 0 unknowns | | |
| logic flow: violations (router and the kit's KLayout deck after its fill), setup and hold slack at slow and fast | 0, at least 0, at least 0 | 0, 1.773 ns, 0.110 ns | | |
| bandwidth stretch | at most 40 MHz | 60.9 MHz, missed | not measured | 61.1 MHz, missed |

Every figure is from `signoff run signoff/qtank.toml` (the kick, power and function benches and the stand-in again with `signoff sim signoff/qtank.toml BENCH --corner C` after their varactor-gate probes were renamed) with qtank_input, qtank_qenh and qtank_varbank extracted and qtank_bias and qtank_buffer from their schematics, at the codes of `spice/trim.spice`. The slow column is the `standin` bench. The single-block configurations hold each block's own row with that block extracted. With qtank_input extracted the noise figure is at most 5.49 dB at tt and fast and 5.22 dB at slow. With qtank_qenh extracted Re(Y) stays above 130.8 uS at tt and fast and 104.7 uS at slow. The reach of qtank_varbank is simulated with qtank_qenh extracted as well, because the drawn Q cell's schematic carries no wire loads, and its largest gap is 4.62 MHz at tt and fast and 3.43 MHz at slow (`signoff run` on each configuration).

"Schematic" means the xschem netlists with estimated wire loads and the kit's models. "Extracted" means the block's drawn layout through `signoff`'s extraction, the other blocks as schematics. The kit's varactor model gives NaN above 52.5 C, so every slow figure comes from the stand-in: the same decks and post code with `spice/svaricap_corrected.lib` included ahead of the kit (`standin` bench, `doc/kit_defects.md`). Every open row is listed with its reason in `signoff/pending`, which CI prints.

![AC response at tt](doc/ac_response.png)

The response above is from `make response` (tt, committed codes).

### Trim codes

| Corner | Q code | coarse code | input code | vtune | result |
|---|---|---|---|---|---|
| tt | 14 | 3 | 1 | 0.8625 V | 5.2506 GHz, 60.9 MHz, 37.04 dB, noise figure 5.50 dB |
| slow | 14 | 2 | 3 | 0.9619 V | 5.2493 GHz, 59.7 MHz, 38.25 dB, 5.21 dB (corrected varactor model) |
| fast | 11 | 4 | 0 | 0.7875 V | 5.2482 GHz, 61.1 MHz, 36.55 dB, 4.96 dB |

`make trim` writes these codes into `spice/trim.spice` from the `trim` bench at each corner (the figures above are that bench's). In CI the same bench searches again and the row `trim_codes_differing` fails when a committed code is stale. Each step of the Q DAC moves the bandwidth by at most 11.7 MHz (row `trim_step`), a spare code is left at each end (row `trim_spare_codes`), and the always-on tail is 0.42 of the trimmed current at tt and slow and 0.48 at fast.

### Mismatch and crossings

Twenty fixed-seed mismatch samples at the trimmed tt codes (`signoff run signoff/qtank.toml`, `ac` and `admittance` benches) give a centre spread of 3.90 MHz and a bandwidth spread of 7.36 MHz (sigma), and no sample has negative Re(Y) from 4 to 7 GHz (least 98.1 uS, sample 6, row `admittance_mismatch`). None was retrimmed. Without a retrim four samples fall below 35 dB (33.65, 34.37, 34.41 and 34.64 dB) and one is above 80 MHz (80.8 MHz, the same sample as 33.65 dB); the design leaves mismatch to the per-die trim. The short unit tails match less well than the first cell's long ones, which had a bandwidth spread of 5.79 MHz.

`make crossings` trims four crossings of the specification's ranges (doc/crossings.md). At ff, -20 C, 1.26 V with wcs passives no Q code reaches the window, and at ss, -20 C, 1.14 V with wcs passives the trim takes the top Q code; both stand in `signoff/pending`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the tt, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

| Configuration | Kind | What it judges |
|---|---|---|
| `signoff/qtank.toml` | models | every row of the specification on the whole LNA, the drawn blocks extracted, the model, the locking logic and its flow, the planted circuit and logic faults |
| `signoff/qtank_input.toml` | analog | DRC, LVS, the noise figure with qtank_input extracted, the planted layout fault |
| `signoff/qtank_qenh.toml` | analog | DRC, LVS on the project's own extraction, the admittance with qtank_qenh extracted |
| `signoff/qtank_varbank.toml` | analog | DRC, LVS on the project's own extraction, reach with qtank_varbank extracted |

Five planted faults, each a patch in `tests/faults/` that signoff applies to a copy, must be caught:

| Fault | Slip | Caught by |
|---|---|---|
| `input_crossover_track.patch` | a copied track number shorts the cascode nodes in qtank_input's layout | LVS in `signoff/qtank_input.toml` |
| `bias_replica_width.patch` | XMPI in qtank_bias at 0.22 um instead of 2.2 um | `gain_tt_fast` |
| `input_code_gates_high.patch` | the input-code switches' gates tied to vdd, so every corner runs at input code 3 | `p1db` (-45.76 dBm at fast) |
| `core_route_load.patch` | the route loads of qtank_core at 100 fF instead of 10 fF, which the model's block runs do not share | `model_agreement` (2.93 dB at slow) |
| `logic_window_off_by_one.patch` | the locking logic's window one reference cycle long | `logic_bench` (320 failures) |

The input-code fault raises the gain at tt and fast (to 38.66 dB at tt) and lowers the model's 1 dB point by as much, from -43.1 to -45.76 dBm at fast; signoff checks only that the named row fails, so whether other rows also fail with it was not read. The route-load fault moves the model's agreement figure (2.93 dB at slow).

## Getting started

The prerequisites are ngspice 45, xschem, KLayout, Magic and netgen, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`), `signoff`, and Python 3.11 with the packages of `requirements.txt`, which `make setup` installs.

- `make test` builds the netlists and layouts, runs the Python tests and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) calls it.
- `make trim` trims all three corners and rewrites `spice/trim.spice` (about 10 minutes, one corner after another).
- `make response` plots the AC response at the committed tt codes to `doc/ac_response.png`.
- `make layout` writes the GDS of each drawn block under `build/gds/`, and `make layout-png` the pictures in `doc/`.
- One bench at one corner while designing: `make kick CORNER=fast` (any of ac, noise, admittance, kick, power, function, reach, varbank, headroom).
- `make logic` runs the locking logic's testbench and reset test in Icarus (about a minute, `doc/logic.md`), and `make flow` its stock OpenROAD flow with the kit's fill, its KLayout deck and timing at slow and fast (about 4 minutes, `doc/flow.md`).
- Outside CI: `make crossings`, `make tone45`, `make p1db-transistors`, `make kit-defects`, `make replica-table` (rewrites `rtl/bench/replica_table.svh`), `make datasheet-plots` and `make touchstone` (S-parameters at each corner in `build/touchstone/`).

In the last `.ci/run` on a fresh clone with an empty HOME (commit 8cc9fa3, 8 cores) `signoff run signoff/qtank.toml` spent 898 s on its rows, most of it the stand-in, the 20 mismatch samples, the model and the logic flow, and 590 s on its four planted faults; the whole `.ci/run` took 26 min 56 s.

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
