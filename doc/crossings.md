# Crossings and compression on transistors

These runs sit outside CI. Each uses the same netlists as `signoff/qtank.toml`: qtank_input, qtank_qenh and qtank_varbank extracted, qtank_bias and qtank_buffer from their schematics.

## Crossings of the specification's ranges

`make crossings` trims each crossing afresh with the `trim` bench (`benches/crossings.toml`). The trim exercises every block at once: the Q code must land the bandwidth in 45 to 75 MHz with the gain in 35.5 to 39.5 dB and positive Re(Y) at the centre, and the coarse code and vtune must put the centre on 5.25 GHz. The two crossings at 85 C use the corrected varactor model.

| Crossing | Process, supply, temperature, passives | Q code (spare) | Coarse, vtune | Bandwidth | Gain | Step |
|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 12 (3) | 4, 0.891 V | 60.5 MHz | 37.25 dB | 11.1 MHz |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 15 (0) | 5, 0.784 V | 61.7 MHz | 38.35 dB | 11.1 MHz |
| slow transistors, fast passives | ss, 1.14 V, 85 C, bcs | 11 (4) | 4, 0.748 V | 58.9 MHz | 36.79 dB | 13.4 MHz |
| fast transistors, slow passives | ff, 1.26 V, -20 C, wcs | none | | | | |

Fast and hot at low supply trims at the top Q code, with no spare code left. At ff with wcs passives no Q code reaches the window: at code 15 the tank is 117.5 MHz wide at 33.4 dB with 341 uS of Re(Y) at its centre (coarse code 4). The tail reference follows wcs by only 3.6 % through its rsil-to-rppd ratio, and the DAC now spans 1.13 mA above 0.93 mA always on, so it ends about six codes short there. Both stand in `signoff/pending`. The headroom, noise and admittance benches were not run at the crossings, because they read the committed codes of the three CI corners.

## -45 dBm tone

`make tone45` runs the whole LNA from power-up with a -45 dBm tone at 5.25 GHz (`benches/tone45.sp`, the function testbench with a larger source) beside the -60 dBm tone, at the committed codes. Slow runs through the stand-in.

| Corner | -60 dBm gain | -45 dBm gain | Compression | Tank swing at -45 dBm |
|---|---|---|---|---|
| tt | 37.91 dB | 36.39 dB | 1.52 dB | 235 mV peak |
| slow (stand-in) | 37.05 dB | 35.98 dB | 1.08 dB | 224 mV peak |
| fast | 38.73 dB | 36.73 dB | 2.00 dB | 244 mV peak |

The tank compresses by more than 1 dB at -45 dBm on transistors at every corner, so the input-referred 1 dB point lies below the specification's -45 dBm. The model that carries the p1db row is not built yet.
