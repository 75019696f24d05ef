# macaw-qtank datasheet

macaw-qtank is a 5.25 GHz differential low-noise amplifier for a direct-conversion 802.11a receiver on IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.2 V). A cascoded common-source pair drives an LC tank whose loss is mostly cancelled by a cross-coupled NMOS pair, so the LNA is also a tunable pre-select filter ahead of the mixer: about 37 dB of voltage gain in about 61 MHz. A 4-bit tail DAC trims the bandwidth, a 2-bit input-current code holds the gain near 36.5 dB where the noise figure allows, and a 3-bit varactor bank with one fine-tune varactor sets the centre. A source follower drives the mixer. The tank, tail and match inductors are lumped models with a Q of 10 at 5.25 GHz outside the drawn core.

The centre is meant to be held on chip by a replica oscillator built from the same tank cells and the locking logic in `rtl/qtank_lock.sv` (doc/logic.md). The bandwidth code comes from trim at production test.

## Ports

| Pin | Direction | Function |
|---|---|---|
| rf_p, rf_n | in | RF input, 50 ohm differential source through the match inductors |
| tank_p, tank_n | inout | tank nodes, to the tank inductors (1 nH each, to vdd) |
| out_p, out_n | out | follower outputs to the mixer (100 fF a side and 2 kohm across) |
| q0 to q3 | in | Q DAC code, CMOS levels, binary, q0 least significant |
| i0, i1 | in | input-current code, CMOS levels, binary, i0 least significant |
| c0 to c2 | in | coarse varactor code, CMOS levels, binary, c0 least significant |
| vtune | in | fine tune, 0 to vdd |
| iref | in | 100 uA reference current into the bias cell |
| vdd, vss | supply | 1.14 to 1.26 V |

Operating temperature is -20 to 85 C. The inductors Lg (3 nH, match), Lt (1 nH, tank) and Ls (1 nH, common source) are outside the core.

## Performance

Every figure is after trim at the codes below, with a 50 ohm source, from `signoff run signoff/qtank.toml` with qtank_input, qtank_qenh and qtank_varbank extracted and qtank_bias and qtank_buffer from their schematics. The kit's varactor model gives NaN above 52.5 C, so the slow corner (ss, 1.14 V, 85 C, wcs passives) runs through the corrected varactor model of the stand-in (doc/kit_defects.md). Tt is 1.2 V and 27 C; fast is ff, 1.26 V, -20 C with bcs passives.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| gain, EMF to tank | at least 35 dB | 37.04 dB | 38.25 dB | 36.55 dB | extracted, `ac` and `standin` |
| bandwidth | at most 80 MHz | 60.9 MHz | 59.7 MHz | 61.1 MHz | extracted |
| reach, 5.15 to 5.35 GHz | at most 10 MHz | 3.76 MHz | 3.34 MHz | 4.78 MHz | extracted, `reach` |
| noise figure | at most 6 dB | 5.49 dB | 5.21 dB | 4.96 dB | extracted, `.noise` |
| least Re(Y), 4 to 7 GHz | above 0 | 108.7 uS | 73.8 uS | 119.8 uS | extracted, `admittance` |
| kick decay in 30 ns | at least 20 dB | 49.9 dB | 48.8 dB | 50.2 dB | extracted, transient |
| tone gain from power-up, -60 dBm | at least 35 dB | 37.01 dB | 38.21 dB | 36.46 dB | extracted, transient |
| supply power | at most 10 mW at tt | 9.65 mW | | | extracted, transient |
| input 1 dB compression | at least -45 dBm | -42.0 dBm | -39.1 dBm | -43.1 dBm | model |
| model against AC gain | at most 2 dB | 0.11 dB | 0.11 dB | 0.11 dB | model |
| tail headroom at 1.14 V (project row) | at least 50 mV | 91.9 mV | 16.4 mV, missed | 175.1 mV | extracted, `headroom` |
| bandwidth (stretch) | at most 40 MHz | 60.9 MHz | | 61.1 MHz | extracted |
| S11, 5.15 to 5.35 GHz (stretch) | at most -10 dB | -5.8 dB | -3.5 dB | -7.4 dB | extracted, `make datasheet-plots` |

The kick, power and function figures and the slow column are from `signoff sim signoff/qtank.toml BENCH --corner C` on the same build, the rest from `signoff run signoff/qtank.toml`. The S11 figures are the worst over the band (at 5245, 5244 and 5150 MHz), from `make datasheet-plots`; the reach's gain and bandwidth ranges were not re-read for this build.

The model's 1 dB points agree with tones on transistors within 0.2 dB at tt and fast; at slow the tones up to -42 dBm compress 0.35 dB at most, so the transistors place its 1 dB point above -42 dBm (doc/crossings.md, doc/compression.md). The tails' headroom at slow is open in `signoff/pending`.

![AC response](datasheet_ac.png)

![Noise figure](datasheet_noise.png)

![Real admittance of the tank](datasheet_admittance.png)

![Compression](datasheet_compression.png)

The curves are from `make datasheet-plots` (the `ac`, `noise`, `admittance` and `replica` benches at each corner, slow through the stand-in) and `make compression-plot` (the `model` bench at each corner with the tones of `make p1db-transistors`).

## Trim codes

| Corner | Q code | Coarse code | Input code | vtune | Centre, bandwidth, gain, noise figure |
|---|---|---|---|---|---|
| tt | 14 | 3 | 1 | 0.8625 V | 5.2506 GHz, 60.9 MHz, 37.04 dB, 5.50 dB |
| slow | 14 | 2 | 3 | 0.9619 V | 5.2493 GHz, 59.7 MHz, 38.25 dB, 5.21 dB |
| fast | 11 | 4 | 0 | 0.7875 V | 5.2482 GHz, 61.1 MHz, 36.55 dB, 4.96 dB |

The trim takes, at the tuned centre, the widest Q code whose bandwidth is not above 70 MHz with at least 36.5 dB of gain, within 45 to 75 MHz and 36 to 39.5 dB and with positive Re(Y) at the centre, and then the lowest input code whose noise figure is at most 5.6 dB; the coarse code and vtune put the centre within 2 MHz of 5.25 GHz (`make trim`, `spice/trim.spice`). One Q step moves the bandwidth by at most 9.6, 11.7 and 10.5 MHz at tt, slow and fast, and the trimmed Q codes leave one, one and four spare codes above them.

Centre against coarse code and vtune at the trimmed Q code, from the `replica` bench:

![Centre against coarse code and vtune](datasheet_replica.png)

## Matching

Twenty fixed-seed mismatch samples at the trimmed tt codes give a centre spread of 3.90 MHz and a bandwidth spread of 7.36 MHz (sigma). Every sample keeps Re(Y) above 98.1 uS from 4 to 7 GHz. Without a retrim four samples fall below 35 dB (down to 33.65 dB) and one is above 80 MHz (80.8 MHz); each die is trimmed.

## Crossings

Outside CI the trim was run at the crossings of the supply, temperature and passive ranges (doc/crossings.md). Fast and hot at 1.14 V trims at Q code 13 with two spare codes, slow transistors with fast passives at code 10. Slow and cold needs code 15, with no spare. At ff with wcs passives no Q code reaches the window (119.7 MHz at code 15).

## Receiver budget

The follower's gain into the mixer load is -5.25, -5.65 and -4.92 dB at tt, slow and fast (`buffer_gain_db` of the `model` bench), so the voltage gain from the source EMF to the mixer input is 31.8, 32.6 and 31.6 dB. The mixer's own noise is not modelled here, and its share of the receiver's noise figure must be added with the LNA's available gain into the mixer's 2 kohm input.

The tank is the receiver's first filter. At tt it is 0.4 to 0.5 dB down at 10 MHz from the centre, 1.5 to 1.6 dB at 20 MHz, 4.3 to 4.4 dB at 40 MHz and 6.9 dB at 60 MHz (the `ac` bench at tt, `make response`), so the adjacent 802.11a channels are only lightly attenuated and the baseband filters do the channel selection.

S-parameters of the whole LNA at each corner, for a system simulation, are written by `make touchstone` to `build/touchstone/qtank_<corner>.s4p` (four ports at 50 ohm each, with the mixer load in place). Sdd21 at 5.25 GHz, referred to 100 ohm differential at the input and the output, was 20.9, 19.9 and 21.8 dB at tt, slow and fast on the build of commit f261ee9; `make touchstone` was not rerun for this build. `make touchstone` reads the typical file back and checks its differential input impedance with the outputs open against the `ac` bench, and fails beyond 1 %. On the files of that run both gave 17.36 + j32.34 ohm at 5.25 GHz.

## Layout

The sizes are the bounding boxes of the GDS that `make layout` writes. The three drawn blocks pass the kit's DRC and LVS (`signoff run` on `signoff/qtank_input.toml`, `signoff/qtank_qenh.toml` and `signoff/qtank_varbank.toml`). The varactor blocks sign off on the project's own extraction (layout/extracted.py). The Q cell's tail DAC and the varactor bank are built of unit cells in common-centroid groups; each group's centroid offset is printed by `make layout` and recorded in doc/floorplan.md.

| Block | Width | Height | Area |
|---|---|---|---|
| qtank_input | 89.7 um | 11.7 um | 1046 um^2 |
| qtank_qenh | 80.5 um | 62.9 um | 5063 um^2 |
| qtank_varbank | 139.7 um | 125.6 um | 17536 um^2 |

![qtank_input](layout_qtank_input.png)

![qtank_qenh](layout_qtank_qenh.png)

![qtank_varbank](layout_qtank_varbank.png)

## Open rows

Every row not met is listed with its reason in `signoff/pending`. At this version they are the tails' headroom at slow, the two crossings above (ff with wcs passives, ss cold with wcs passives), and the locked rows at slow that the kit's varactor model cannot simulate (held by the stand-in rows).
