# Kit defects of sg13_hv_svaricap

The varactor bank is built from the kit's `sg13_hv_svaricap`. In ngspice 45 its wrapper has three defects, and we show each of them on a lone device. The project keeps a copy of the wrapper, `spice/svaricap_corrected.lib`, that differs from the kit in exactly those three places. ngspice keeps the first definition of a subcircuit, so the copy reaches only a deck that includes it ahead of the kit's libraries. The trim bench does so at slow, and the slow-corner stand-in bench does so for every deck it runs.

## Running the bench

`make kit-defects` runs the bench `benches/kit_defects.py` once at tt. It is kept out of CI: the Makefile writes a configuration under `build/kit-defects/` that adds this one bench to the project's and calls `signoff sim` on it, so the models come from signoff's header like every other run. The bench writes two variants of the kit wrapper into its run folder (the well diode's vj fixed alone, and vj with racnoise fixed) and runs the lone device below against each. The whole bench takes about 3 s.

| Item | Value |
|---|---|
| Device | w = 9.74 um, l = 0.8 um, Nx = 8, the largest coarse varactor of qtank_varbank |
| Gates | 0.6 V |
| Well | 1.2 V, so the device is in depletion as with a coarse bit set |
| Substrate | 0 V |
| Frequency | 5.25 GHz |

Each noise ratio below is the ratio of the output noise power density to 4kT Re(Z), with Z taken at the same port and T the analysis temperature. A passive device in equilibrium gives exactly 1. The gates are biased through 1 H, which is open at 5.25 GHz and adds no noise.

## Well diode without a temperature limit (K1)

The well diode `dsubw` has vj = 0.1 V and no tlevc. ngspice's temperature update takes the junction potential through zero at 52.5 C, and from there the depletion capacitance of a reverse-biased well is undefined. The nodes on the well then read NaN, so each bench with the varactor bank fails at slow (85 C). The copy uses vj = 0.3357 V, the value of the kit's other n-well to substrate junction.

We scan the AC well current from 27 to 85 C in 0.1 C steps with the kit's wrapper, repeat the 85 C point with the well at 0 V, and scan the copy from 27 to 125 C in 1 C steps.

| Figure | Printed |
|---|---|
| k1_nan_from_c, lowest temperature with NaN | 52.5 |
| k1_finite_points_from_onset, finite points from there to 85 C | 0 |
| k1_zero_well_nan_points, NaN at 85 C with the well at 0 V | 0 |
| k1_corrected_nan_points, NaN with the copy up to 125 C | 0 |

The wrapper is finite at 52.4 C. A well at 0 V stays finite at 85 C, because the diode then has no reverse bias.

## Accumulation-resistance noise at zero bias (K2)

The mosvar card leaves racnoise at its default of 1, with stuac = 40. The model then takes the noise of the accumulation resistance from its zero-bias conductance, whatever the bias, while Re(Z) follows the bias. In depletion, and more so at high temperature, the device is far noisier than its own impedance allows. With racnoise = 2 the model uses the bias-dependent conductance. The port is across the two gates.

| Wrapper | 27 C | 85 C |
|---|---|---|
| kit | 6.3264 | NaN (K1) |
| vj fixed, racnoise 1 | 6.3264 | 1142.6079 |
| vj fixed, racnoise 2 | 1.0000 | 1.0000 |

The excess grows steeply with the depletion depth, so the ratio at 85 C holds for this bias only.

## Noiseless well resistance (K3)

The well resistance `rww` is written with terms in v(2, 4) whose coefficients (rwellvw, rwellwvw, rwellnxvw) are all zero. ngspice makes a resistor whose value holds node voltages into a behavioural source, which has no thermal noise. The copy writes the same value without those terms. The port is from gate 1 to the well, with gate 2 and the well held by their sources, so rww lies in series with the port.

| Wrapper | 27 C | 85 C | rww among the noise sources |
|---|---|---|---|
| vj and racnoise fixed, rww as in the kit | 0.0484 | 0.0472 | no |
| the project's copy | 1.0000 | 1.0000 | yes |

Across the two gates rww carries only common-mode current, so K3 does not show in the K2 figures.

## Effect on the LNA

Below 52.5 C the copy changes only noise. In one run of the stand-in and the plain decks at tt on the same netlists, the figures of ac, admittance, kick, function and reach all agreed, and the noise figure read 4.59 dB with the copy against 4.81 dB with the kit (the varactor bank's share of the output noise fell from 3.3 % to 1.1 %). The stand-in's noise figure at slow is therefore slightly lower than the kit would give if it could run there.
