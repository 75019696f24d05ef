# Crossings and compression on transistors

These runs sit outside CI. Each uses the same netlists as `signoff/qtank.toml`: qtank_input, qtank_qenh and qtank_varbank extracted, qtank_bias and qtank_buffer from their schematics.

## Crossings of the specification's ranges

`make crossings` trims each crossing afresh with the `trim` bench (`benches/crossings.toml`). The trim exercises every block at once: the Q code must land the bandwidth in 45 to 75 MHz with the gain in 35.5 to 39.5 dB and positive Re(Y) at the centre, and the coarse code and vtune must put the centre on 5.25 GHz. The two crossings at 85 C use the corrected varactor model.

| Crossing | Process, supply, temperature, passives | Q code (spare) | Coarse, vtune | Bandwidth | Gain | Step |
|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 11 (4) | 3, 0.855 V | 59.7 MHz | 37.30 dB | 11.7 MHz |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 15 (0) | 4, 0.819 V | 56.1 MHz | 39.10 dB | 10.5 MHz |
| slow transistors, fast passives | ss, 1.14 V, 85 C, bcs | 10 (5) | 3, 0.855 V | 57.3 MHz | 36.96 dB | 13.8 MHz |
| fast transistors, slow passives | ff, 1.26 V, -20 C, wcs | none | | | | |

Fast and hot at low supply trims at the top Q code, with no spare code left. At ff with wcs passives no Q code reaches the window: at code 15 the tank is 112 MHz wide at 34.0 dB with 317 uS of Re(Y) at its centre (coarse code 4). The tail reference follows wcs by only 3.6 % through its rsil-to-rppd ratio, about five codes short there. Both stand in `signoff/pending`. The headroom, noise and admittance benches were not run at the crossings, because they read the committed codes of the three CI corners.

## -45 dBm tone

`make tone45` runs the whole LNA from power-up with a -45 dBm tone at 5.25 GHz (`benches/tone45.sp`, the function testbench with a larger source) beside the -60 dBm tone, at the committed codes. Slow runs through the stand-in. Only tt finished in the last run made here.

| Corner | -60 dBm gain | -45 dBm gain | Compression | Tank swing at -45 dBm |
|---|---|---|---|---|
| tt | 38.43 dB | 36.82 dB | 1.61 dB | 247 mV peak |
| fast, slow | not run for this version | | | |

The tank compresses by more than 1 dB at -45 dBm on transistors, so the input-referred 1 dB point lies just below the specification's -45 dBm. The Q-enhancement pair alone loses 0.4 % of its conductance at 250 mV (a scratch describing-function deck of the pair with ideal tails, not kept in the project), about 0.35 dB of the total, so most of the compression comes from the varactors, the input stage and the loaded buffer. The model that carries the p1db row is not built yet.
