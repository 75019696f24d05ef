# Crossings and compression on transistors

These runs sit outside CI. Each uses the same netlists as `signoff/qtank.toml`: qtank_input, qtank_qenh and qtank_varbank extracted, qtank_bias and qtank_buffer from their schematics.

## Crossings of the specification's ranges

`make crossings` trims each crossing afresh with the `trim` bench (`benches/crossings.toml`). The trim exercises every block at once: the Q code must land the bandwidth in 45 to 75 MHz with the gain in 35.5 to 39.5 dB and positive Re(Y) at the centre, and the coarse code and vtune must put the centre on 5.25 GHz. The two crossings at 85 C use the corrected varactor model.

| Crossing | Process, supply, temperature, passives | Q code (spare) | Coarse, input code, vtune | Bandwidth | Gain | Noise figure | Step |
|---|---|---|---|---|---|---|---|
| slow and cold | ss, 1.14 V, -20 C, wcs | 15 (0) | 2, 1, 0.926 V | 47.0 MHz | 37.59 dB | 5.55 dB | 10.0 MHz |
| fast and hot at low supply | ff, 1.14 V, 85 C, bcs | 13 (2) | 4, 2, 0.784 V | 60.3 MHz | 38.58 dB | 5.17 dB | 11.0 MHz |
| slow transistors, fast passives | ss, 1.14 V, 85 C, bcs | 10 (5) | 2, 3, 0.855 V | 64.0 MHz | 36.79 dB | 5.53 dB | 12.2 MHz |
| fast transistors, slow passives | ff, 1.26 V, -20 C, wcs | none | | | | | |

Figures from `make crossings` on the design with both redrawn blocks extracted (each crossing run as its own `signoff sim` of `benches/crossings.toml`). Fast and hot at low supply now keeps two spare codes. Slow and cold takes the top Q code: code 14 gives 56.7 MHz but at most 36.43 dB (input code 3), under the trim's 36.5 dB target, so the trim goes on to code 15. At ff with wcs passives no Q code reaches the window: at code 15 the tank is 119.7 MHz wide at 33.7 dB with 336 uS of Re(Y) at its centre (coarse code 4); the DAC ends about six codes short there, as before the rescaling, because the tail reference follows wcs by only 3.6 % through its rsil-to-rppd ratio. Both stand in `signoff/pending`. The headroom, noise and admittance benches were not run at the crossings, because they read the committed codes of the three CI corners.

## Tones on transistors

`make p1db-transistors` runs the whole LNA from power-up with tones of -60 to -42 dBm at 5.25 GHz (`benches/tones.toml`, the function testbench with larger sources), at the committed codes; slow runs through the stand-in. Each bench and corner was run as its own `signoff sim ... --out build/tones/BENCH-CORNER`, side by side.

| Corner | -60 dBm | -51 dBm | -48 dBm | -45 dBm | -42 dBm | Compression at -45 dBm, transistors / model | 1 dB point, transistors / model |
|---|---|---|---|---|---|---|---|
| tt | 37.01 dB | 36.87 dB | 36.73 dB | 36.45 dB | 35.97 dB | 0.56 / 0.55 dB | -42.1 / -42.0 dBm |
| slow (stand-in) | 38.21 dB | 38.21 dB | 38.20 dB | 38.13 dB | 37.86 dB | 0.08 / 0.03 dB | above -42 / -39.1 dBm |
| fast | 36.46 dB | 36.29 dB | 36.10 dB | 35.77 dB | 35.22 dB | 0.69 / 0.69 dB | -43.3 / -43.1 dBm |

The transistor 1 dB points are interpolated between the tones; at slow the -42 dBm tone compresses 0.35 dB, so its 1 dB point lies above the range of the tones. The model figures are from `signoff run signoff/qtank.toml`.
