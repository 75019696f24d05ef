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

## Results

Every figure below comes from the schematic (xschem netlists with junction areas and estimated wire loads, lumped inductors with Q = 10) in `signoff run signoff/qtank.toml`, at the codes of `spice/trim.spice`. Slow and fast run with the typical codes, because only tt is trimmed so far. No layout is drawn yet.

| Row | Limit | tt | slow (ss, 1.14 V, 85 C) | fast (ff, 1.26 V, -20 C) |
|---|---|---|---|---|
| gain (ac) | at least 35 dB | 37.2 dB | no value (kit model) | 31.2 dB |
| bandwidth (ac) | at most 80 MHz | 62.0 MHz | no value (kit model) | 145.2 MHz |
| reach | at most 10 MHz | 5.3 MHz | no value (kit model) | 5.8 MHz |
| noise figure | at most 6 dB | 5.22 dB | no value (kit model) | 4.15 dB |
| admittance, least Re(Y) 4 to 7 GHz | at least 0 | 172 uS | no value (kit model) | -433 uS |
| kick decay in 30 ns | at least 20 dB | 50.9 dB | no value (kit model) | -0.01 dB (oscillates) |
| power | at most 10 mW at tt | 8.40 mW | | |
| function, tone gain from power-up | at least 35 dB | 37.0 dB | no value (kit model) | 61 dB (oscillates) |
| p1db (model) | at least -45 dBm | model not built | | |
| model agreement | at most 2 dB | model not built | | |
| bandwidth stretch | at most 40 MHz | 62.0 MHz, missed | no value (kit model) | 145.2 MHz, missed |
| S11 stretch, worst 5.15 to 5.35 GHz | at most -10 dB | -4.8 dB, missed | no value (kit model) | -1.9 dB, missed |
| centre spread, 20 mismatch samples | sigma | 4.0 MHz | | |
| bandwidth spread, 20 mismatch samples | sigma | 11.4 MHz | | |

"No value (kit model)" means the run fails: the kit's sg13_hv_svaricap well diode gives NaN in ngspice 45 from 60 C upwards (doc/design_review.rst, S-slow). At fast the typical codes leave the tank with net negative conductance, so it oscillates until that corner is trimmed. Every open row is listed with its reason in `signoff/pending`, which CI prints.

![AC response at tt](doc/ac_response.png)

The response above is from `make response` (schematic, tt, trimmed codes).

### Trim codes

| Corner | Q code | coarse code | vtune | result |
|---|---|---|---|---|
| tt | 10 | 5 | 0.6000 V | 5.2484 GHz, 62.0 MHz, 37.2 dB (`make trim`) |
| slow | 10 | 5 | 0.6000 V | typical codes, not trimmed |
| fast | 10 | 5 | 0.6000 V | typical codes, not trimmed |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. It runs every bench at the tt, slow and fast corners and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN at best.

## Getting started

Two commands do the whole set-up on a fresh machine (Python packages of `requirements.txt`, netlists from the xschem sources):

- `make response` trims the typical corner, writes `spice/trim.spice` and plots the AC response to `doc/ac_response.png` (about 1 minute).
- `make test` runs the Python tests and then `signoff run` on each configuration in `signoff/`. CI (`.ci/run`) calls it.

One bench at one corner while designing: `make kick CORNER=fast` (any of ac, noise, admittance, kick, power, function, reach, varbank). The whole of `.ci/run` took 74 s on 8 cores in a fresh clone with an empty HOME (`make test` 1 min 14 s, of which `signoff run` about 55 s).

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: qtank_input, qtank_qenh, qtank_varbank, qtank_bias, qtank_buffer |
| `spice/` | qtank_core, qtank_lna with the Q = 10 inductor model and the mixer load, the generated trim table |
| `benches/` | ngspice testbenches, the shared fixture and the reach command |
| `qtank/` | measurements, trim, the ngspice runner for trim and reach, plots |
| `tests/` | tests of the measurements and trim on ideal RLC responses (`tests/cases/`), the planted fault (`tests/faults/`) |
| `signoff/` | the configuration, the copy of the locked limits, the open items |
| `doc/` | design review table, design failures, plots |

## Departures from the plan

- The cascode gates sit on filtered vdd (XRC, XCC) instead of a replica. A replica stack of the input and cascode devices needs about 1.15 V, which a PMOS mirror cannot give at 1.14 V.
- vb_var is driven by a complementary source follower instead of a plain divider, because about 7 pF of varactor gates must settle after power-up (doc/design_failures.md).
- The DAC has 14 always-on units of 0.1 mA a side plus 1, 2, 4 and 8 switched units, so the tail spans 1.4 to 2.9 mA a side instead of 0.5 to 2 times the typical current. The halved step keeps two codes inside the window at tt, and the range is the cost.
- The rising-loss branch carries about 2.4 mS a side at tt instead of 1.8 mS, which keeps the least admittance near the centre at tt.
- The input pair is 100 um wide at 0.88 mA a side with a gate-source cap_cmim, so that gm stays near 11 mS and the 3 nH match resonates near 5.2 GHz.
- The buffer sinks about 0.43 mA a side instead of 0.4 mA, so that it stays on at -45 dBm into the mixer load.
