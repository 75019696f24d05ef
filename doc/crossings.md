# Crossings and compression on transistors

These runs sit outside CI, except the last row of the crossings table. Each uses the same netlists as `signoff/qtank.toml`: qtank_input, qtank_qenh and qtank_varbank extracted, qtank_bias and qtank_buffer from their schematics.

## Crossings of the specification's ranges

`make crossings` trims each crossing afresh with the `trim` bench (`benches/crossings.toml`). The trim exercises every block at once: the Q code must land the bandwidth in 45 to 75 MHz with the gain in 36 to 39.5 dB and positive Re(Y) at the centre, and the coarse code and vtune must put the centre on 5.25 GHz. The crossings at 85 C use the corrected varactor model.

| Crossing | Process, supply, temperature, passives | Q code (spare) | Coarse, input code, vtune | Bandwidth | Gain | Noise figure | Step |
|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 12 (3) | 2, 3, 0.926 V | 55.9 MHz | 36.63 dB | 5.20 dB | 12.1 MHz |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 11 (4) | 4, 1, 0.713 V | 64.1 MHz | 37.08 dB | 5.57 dB | 13.2 MHz |
| slow transistors, fast passives | ss, 1.14 V, 85 C, bcs | 9 (6) | 2, 3, 0.819 V | 59.6 MHz | 37.41 dB | 5.52 dB | 14.6 MHz |
| fast transistors, slow passives | ff, 1.26 V, -20 C, wcs | none | | | | | |
| slow at the top of the supply | ss, 1.26 V, 85 C, wcs | 15 (0) | 2, 2, 0.866 V | 62.3 MHz | 37.92 dB | 5.34 dB | 10.2 MHz |

The first four rows are from `make crossings` (each crossing run as its own `signoff sim` of `benches/crossings.toml`, side by side). The last row is the `trim` bench at the slow corner with vdd at 1.26 V, which `signoff run signoff/qtank.toml` holds to the specification's gain and bandwidth (rows `gain_slow_high_supply` and `bandwidth_slow_high_supply`); it meets both, but code 14 gives 72.3 MHz, above the trim's 70 MHz ceiling, so the trim takes the top code and no spare is left. At ff with wcs passives no Q code reaches the window: at code 15 the tank is 100.9 MHz wide at 35.21 dB with 282 uS of Re(Y) at its centre (coarse code 4), about three DAC steps short, because the tail reference follows wcs by only 3.6 % through its rsil-to-rppd ratio. Both stand in `signoff/pending`. The headroom, noise and admittance benches were not run at the crossings, because they read the committed codes of the three CI corners.

## Tones on transistors

`make p1db-transistors` runs the whole LNA from power-up with tones of -60 to -42 dBm at 5.25 GHz (`benches/tones.toml`, the function testbench with larger sources), at the committed codes; slow runs through the stand-in. Each bench and corner was run as its own `signoff sim ... --out build/tones/BENCH-CORNER`, side by side.

| Corner | -60 dBm | -51 dBm | -48 dBm | -45 dBm | -42 dBm | Compression at -45 dBm, transistors / model | 1 dB point, transistors / model |
|---|---|---|---|---|---|---|---|
| tt | 36.90 dB | 36.76 dB | 36.62 dB | 36.36 dB | 35.89 dB | 0.54 / 0.53 dB | -42.0 / -41.8 dBm |
| slow (stand-in) | 38.69 dB | 38.74 dB | 38.79 dB | 38.80 dB | 38.52 dB | -0.11 / -0.19 dB | above -42 / -39.1 dBm |
| fast | 36.85 dB | 36.67 dB | 36.48 dB | 36.13 dB | 35.57 dB | 0.72 / 0.71 dB | -43.5 / -43.2 dBm |

The transistor 1 dB points are interpolated between the tones. At slow the gain rises by up to 0.11 dB with the tone and the -42 dBm tone compresses 0.17 dB, so its 1 dB point lies above the range of the tones. The model figures are from `signoff run signoff/qtank.toml`.
