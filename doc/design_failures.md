# Design failures met on the way

Each note gives what was seen, its cause and the fix. The figures come from ngspice runs of the schematic at tt made by hand during the first sizing, unless a note names a make target or a bench.

## Tail mirrors in triode
The first Q-enhancement tails were 2 um devices at 0.5 um length with a 0.22 V drop on their degeneration resistors. The pair's sources sit near 0.45 V, so only 0.17 V was left across the mirrors and they ran in triode. The negative conductance then followed the source voltage instead of the code, and the gain fell as the code rose.

Fix: each 0.1 mA unit is now 4 um wide at 0.5 um with a 0.1 V degeneration drop (1 kohm), which leaves 0.31 V across the always-on tail (`make power`, tail_vds_v).

## A tank with net negative conductance taken for a narrow one
With 130 ohm of degeneration the cross-coupled pair cancelled all the loss by code 4. The AC response above that code was narrow (5 to 65 MHz) while its gain fell as the code rose. The tank had net negative conductance and the small-signal analysis around an unstable point only looked like a high-Q filter.

Fix: the trim accepts a code only with positive real admittance at the centre (`qtank/trim.py`), and the degeneration and the rising-loss branch were resized so that the typical code sits near the middle of the DAC.

## Input match tuned to 9 GHz
The 3 nH match inductors resonated with the gate capacitance of the input pair alone (about 80 fF) near 9 GHz. The gate gain at 5.25 GHz was 1.76 instead of 2.84, which cost 4 dB.

Fix: a 7.5 um square cap_cmim from each gate to the common source tops the input capacitance up, so the match peaks near 5.2 GHz with a gate gain of 2.6.

## Input pair at 1.85 mA a side
The replica for vb_in was one 2.5 um finger against 2 um fingers in the input pair. Its narrow-width threshold made the pair carry 50 % more than the ratio gave, and the supply power passed 10 mW.

Fix: the replica is two 2 um fingers of the input device with its own copy of the tail inductor's DC drop.

## DAC step as wide as the bandwidth window
With 0.2 mA steps on 1 mA always-on, one code moved the bandwidth by about 30 MHz, which is the whole 45 to 75 MHz window. At tt only one code qualified, at the gain limit.

Fix: the DAC step is 0.1 mA on 1.4 mA always-on. Near the typical code a step now moves the bandwidth by about 13 MHz, and two codes qualify at tt. The range is narrower as a result (see the departures in the README).

## Varactor gates still settling at 70 ns
The function bench gave 25 dB where the AC run gave 35 dB. The tank reaches vdd within the 1 ns supply ramp and pulls every varactor gate up through the coupling caps. All that charge (about 7 pF of gate nodes) had to leave through the 15 kohm vb_var divider, which is a time constant near 100 ns. At 70 ns vb_var was still 0.23 V high and the centre was far off.

Fix: vb_var is driven by a complementary source follower (XMON, XMOP in qtank_bias) that sinks and sources current, so the gates settle within about 40 ns of power-up. The function and kick benches print the gate bias error before they measure.

## Noise source at the wrong temperature
ngspice 45 reads the instance parameter temp of a resistor as an offset from 27 C when it computes the resistor's noise. With temp=16.85 the source resistors made the noise of 317 K, and the noise figure read 0.4 dB high.

Fix: the source resistors of the noise bench carry temp=-10.15, which gives 290 K at every corner. This was seen on a lone 25 ohm resistor, and the bench checks it by printing nf_from_share_db, the noise figure from the source's own share of the output noise, next to nf_db.
