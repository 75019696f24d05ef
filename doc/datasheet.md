# macaw-qtank datasheet

macaw-qtank is a 5.25 GHz differential low-noise amplifier for a direct-conversion 802.11a receiver on IHP SG13G2 (sg13_lv MOS, cap_cmim, 1.2 V). A cascoded common-source pair drives an LC tank whose loss is mostly cancelled by a cross-coupled NMOS pair, so the LNA is also a tunable pre-select filter ahead of the mixer: about 37 dB of voltage gain in 57 to 69 MHz. A 4-bit tail DAC trims the bandwidth, a 2-bit input-current code holds the gain near 36.5 dB where the noise figure allows, and a 3-bit varactor bank with one fine-tune varactor sets the centre. A source follower drives the mixer. The tank, tail and match inductors are lumped models with a Q of 10 at 5.25 GHz outside the drawn core.

The centre is meant to be held on chip by a replica oscillator built from the same tank cells and the locking logic in `rtl/qtank_lock.sv` (doc/logic.md). The Q and input codes must be trimmed at the operating supply and temperature. Codes trimmed at 27 C and 1.2 V and then held fail the bandwidth row at 85 C at the fast corner.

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
| gain, EMF to tank | at least 35 dB | 36.92 dB | 38.69 dB | 36.92 dB | extracted, `ac` and `standin` |
| bandwidth | at most 80 MHz | 61.8 MHz | 56.8 MHz | 69.0 MHz | extracted |
| reach, 5.15 to 5.35 GHz | at most 10 MHz | 4.09 MHz | 3.49 MHz | 4.86 MHz | extracted, `reach` |
| noise figure | at most 6 dB | 5.47 dB | 5.19 dB | 4.30 dB | extracted, `.noise` |
| least Re(Y), 4 to 7 GHz | above 0 | 105.0 uS | 58.3 uS | 147.7 uS | extracted, `admittance` |
| kick decay in 30 ns | at least 20 dB | 50.7 dB | 46.4 dB | 56.6 dB | extracted, transient |
| tone gain from power-up, -60 dBm | at least 35 dB | 36.90 dB | 38.69 dB | 36.85 dB | extracted, transient |
| supply power | at most 10 mW at tt | 9.50 mW | | | extracted, transient |
| input 1 dB compression | at least -45 dBm | -41.8 dBm | -39.1 dBm | -43.2 dBm | model |
| model against AC gain | at most 2 dB | 0.11 dB | 0.11 dB | 0.12 dB | model |
| tail headroom at 1.14 V (project row) | at least 50 mV | 93.6 mV | 18.4 mV, missed | 179.5 mV | extracted, `headroom` |
| bandwidth (stretch) | at most 40 MHz | 61.8 MHz | | 69.0 MHz | extracted |
| S11, 5.15 to 5.35 GHz (stretch) | at most -10 dB | -6.0 dB | -2.9 dB | -6.5 dB | extracted, `make datasheet-plots` |

The figures of the rows are from `signoff run signoff/qtank.toml`, except the tail headroom, which is from `signoff sim` of the `headroom` bench (at slow, of the stand-in's headroom deck) after the bench's replica device took the new always-on tail's size. The S11 figures are the worst over the band (at 5246, 5247 and 5233 MHz), from `make datasheet-plots`; the reach's gain and bandwidth ranges were not re-read for this build.

The model's 1 dB points agree with tones on transistors within 0.3 dB at tt and fast; at slow the tones up to -42 dBm compress 0.17 dB at most, so the transistors place its 1 dB point above -42 dBm (doc/crossings.md, doc/compression.md). The tails' headroom at slow is open in `signoff/pending`.

![AC response](datasheet_ac.png)

![Noise figure](datasheet_noise.png)

![Real admittance of the tank](datasheet_admittance.png)

![Compression](datasheet_compression.png)

The curves are from `make datasheet-plots` (the `ac`, `noise`, `admittance` and `replica` benches at each corner, slow through the stand-in) and `make compression-plot` (the `model` bench at each corner with the tones of `make p1db-transistors`).

## Trim codes

The trim runs at each corner's own supply and temperature (tt 1.2 V and 27 C, slow 1.14 V and 85 C, fast 1.26 V and -20 C), and each row's codes hold only there.

| Corner | Q code | Coarse code | Input code | vtune | Centre, bandwidth, gain, noise figure |
|---|---|---|---|---|---|
| tt | 12 | 3 | 1 | 0.8250 V | 5.2520 GHz, 61.8 MHz, 36.92 dB, 5.47 dB |
| slow | 12 | 2 | 3 | 0.9263 V | 5.2508 GHz, 56.8 MHz, 38.69 dB, 5.19 dB |
| fast | 9 | 4 | 1 | 0.7875 V | 5.2483 GHz, 69.0 MHz, 36.92 dB, 4.30 dB |

The trim takes, at the tuned centre, the widest Q code whose bandwidth is not above 70 MHz with at least 36.5 dB of gain, within 45 to 75 MHz and 36 to 39.5 dB and with positive Re(Y) at the centre, and then the lowest input code whose noise figure is at most 5.6 dB; the coarse code and vtune put the centre within 2 MHz of 5.25 GHz (`make trim`, `spice/trim.spice`). One Q step moves the bandwidth by at most 11.2, 14.4 and 13.0 MHz at tt, slow and fast, and the trimmed Q codes leave three, three and six spare codes above them.

Centre against coarse code and vtune at the trimmed Q code, from the `replica` bench:

![Centre against coarse code and vtune](datasheet_replica.png)

## Matching

Twenty fixed-seed mismatch samples at the trimmed tt codes give a centre spread of 3.29 MHz and a bandwidth spread of 6.24 MHz (sigma). Every sample keeps Re(Y) above 89.4 uS from 4 to 7 GHz. Without a retrim the samples stay within 35.24 dB and 75.3 MHz; each die is still trimmed.

## Crossings

The trim was run at the crossings of the supply, temperature and passive ranges (doc/crossings.md). Fast and hot at 1.14 V trims at Q code 11 with four spare codes, slow and cold at code 12 with three, and slow transistors with fast passives at code 9. Slow transistors at 85 C and 1.26 V trim at code 15 (62.3 MHz, 37.92 dB) with no spare code; CI holds this case to the gain and bandwidth rows. At ff with wcs passives no Q code reaches the window (100.9 MHz at code 15).

## Receiver budget

The follower's gain into the mixer load is -5.25, -5.65 and -4.92 dB at tt, slow and fast (`buffer_gain_db` of the `model` bench), so the voltage gain from the source EMF to the mixer input is 31.7, 33.0 and 32.0 dB. The mixer's own noise is not modelled here, and its share of the receiver's noise figure must be added with the LNA's available gain into the mixer's 2 kohm input.

The tank is the receiver's first filter. At tt it is 0.4 dB down at 10 MHz from the centre, 1.5 dB at 20 MHz, 4.2 to 4.3 dB at 40 MHz and 6.7 to 6.9 dB at 60 MHz (the `ac` bench at tt, `make response`), so the adjacent 802.11a channels are only lightly attenuated and the baseband filters do the channel selection.

S-parameters of the whole LNA at each corner, for a system simulation, are written by `make touchstone` to `build/touchstone/qtank_<corner>.s4p` (four ports at 50 ohm each, with the mixer load in place). Sdd21 at 5.25 GHz, referred to 100 ohm differential at the input and the output, was 20.9, 19.9 and 21.8 dB at tt, slow and fast on the build of commit f261ee9; `make touchstone` was not rerun for this build. `make touchstone` reads the typical file back and checks its differential input impedance with the outputs open against the `ac` bench, and fails beyond 1 %. On the files of that run both gave 17.36 + j32.34 ohm at 5.25 GHz.

## Layout

The sizes are the bounding boxes of the GDS that `make layout` writes. The three drawn blocks pass the kit's DRC and LVS (`signoff run` on `signoff/qtank_input.toml`, `signoff/qtank_qenh.toml` and `signoff/qtank_varbank.toml`). The varactor blocks sign off on the project's own extraction (layout/extracted.py). The Q cell's tail DAC and the varactor bank are built of unit cells in common-centroid groups; each group's centroid offset is printed by `make layout` and recorded in doc/floorplan.md.

| Block | Width | Height | Area |
|---|---|---|---|
| qtank_input | 89.7 um | 11.7 um | 1046 um^2 |
| qtank_qenh | 80.5 um | 65.0 um | 5232 um^2 |
| qtank_varbank | 139.7 um | 125.6 um | 17536 um^2 |

![qtank_input](layout_qtank_input.png)

![qtank_qenh](layout_qtank_qenh.png)

![qtank_varbank](layout_qtank_varbank.png)

## Open rows

Every row not met is listed with its reason in `signoff/pending`. At this version they are the tails' headroom at slow, the crossing with ff and wcs passives, the missing spare code at ss, 85 C and 1.26 V, and the locked rows at slow that the kit's varactor model cannot simulate (held by the stand-in rows).
