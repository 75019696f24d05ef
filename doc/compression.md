# Compression

The model (`qtank/model.py`, run by the `model` bench) takes every block's admittance across the tank from an AC block run at the trimmed codes, and its change with swing from transient block runs in which the tank is held by a 5.25 GHz tone of 5 to 800 mV peak (differential). The swing at each input power follows from A |Y(A)| = |Gm| EMF, and the 1 dB point is where the tone gain has fallen by 1 dB. The tones on transistors are the function testbench from power-up with larger sources (`make p1db-transistors`, slow through the stand-in).

The plan's law for the 1 dB point is P1dB ~ (G_net / G_m)^3 (I / G_in)^2: the pair must cancel the tank's loss G_L with a negative conductance G_m, the trim holds the net conductance G_net, and the pair's loss of conductance with swing scales with its current I. The levers below act on each term.

## Where the pair's conductance rise comes from

Before any change, scratch block decks of qtank_qenh alone (not in the project) drove the tank nodes of the first drawn Q cell, extracted, at its trimmed codes and measured its differential conductance at 5.25 and 7 GHz, first with the real tails and then with the tails replaced by ideal current sources of the same DC current. Rise of the pair's negative conductance from 5.25 to 7 GHz:

| Case | tt | slow | fast |
|---|---|---|---|
| First drawn cell, extracted, real tails | +12.5 % | +13.2 % | +11.6 % |
| Same wiring, ideal tails | +1.8 % | +2.1 % | +1.5 % |
| Ideal tails, no wiring on the source nodes | +0.7 % | +0.9 % | +0.5 % |

So nearly all of the rise came from the tail devices' capacitance on the source nodes, which bypasses the degeneration resistor at high frequency; the wiring gave about 1 %. With ideal tails and a capacitor added on each source node at tt, the rise was +4.7 % at 50 fF, +7.9 % at 100 fF, +10.8 % at 150 fF, +13.3 % at 200 fF and +16.2 % at 300 fF, so the first cell's long tails (l = 0.5 um) acted as about 180 fF on each source node. On the schematic without wiring the rise at tt was +9.7 % with tails of l = 0.5 um, +4.6 % at 0.25 um and +1.9 % at 0.13 um.

The redrawn cell uses unit tails of l = 0.13 um (each unit a 6.44 um device, a 6.435 um switch and its own rppd resistor), with s_p and s_n on separate spines. Its model block run (`signoff run signoff/qtank.toml`, `model` bench, drawn blocks extracted) prints the pair's conductance:

| Corner | Pair at 5.25 GHz | Pair at 7 GHz | Rise |
|---|---|---|---|
| tt | -2564 uS | -2728 uS | 6.40 % |
| slow (corrected varactor) | -2541 uS | -2721 uS | 7.07 % |
| fast | -2571 uS | -2724 uS | 5.95 % |

The rise is near the plan's 5 % and not below it. It was not split into tails and wiring for the redrawn cell; its source nodes carry 6.9 to 7.1 fF of wiring to vss and 0.62 fF between them (doc/floorplan.md). With the smaller rise the rising-loss branch's resistors are 14 um wide instead of 9 um (about 13 ohm instead of 22 ohm), and Re(Y) from 4 to 7 GHz stays positive at every corner.

## The 1 dB point now

From `signoff run signoff/qtank.toml` (drawn blocks extracted, committed trim codes):

| Corner | Trim (Q, coarse, input, vtune) | Gain | Bandwidth | Compression at -45 dBm | 1 dB point, model |
|---|---|---|---|---|---|
| tt | 12, 3, 1, 0.8250 V | 36.92 dB | 61.8 MHz | 0.53 dB | -41.8 dBm |
| slow (corrected varactor) | 12, 2, 3, 0.9263 V | 38.58 dB | 55.9 MHz | -0.19 dB | -39.1 dBm |
| fast | 9, 4, 1, 0.7875 V | 36.92 dB | 69.0 MHz | 0.71 dB | -43.2 dBm |

Gain and bandwidth are the AC bench's at tt and fast and the model's small-signal run at slow. A negative compression is a gain that rises with the tone. The row p1db (at least -45 dBm) is met at every corner, with 1.8 dB to spare at fast. The tones on transistors are in `doc/crossings.md`.

## Attempts

| Attempt | Change | Run | tt | slow | fast | What stopped it, or its cost |
|---|---|---|---|---|---|---|
| 0 | The first drawn design, trim to 60 MHz | `signoff run signoff/qtank.toml` at commit f261ee9 | -47.3 dBm | -45.5 dBm | -49.2 dBm | the pair cancels 94 % of the tank's loss |
| earlier | trim to 70 MHz; always-on tail 1.5 and 2 times wider with more degeneration | recorded below | | | | |
| 1 | Unit tails at l = 0.13 um (9 always on, 6 um units), smaller rising-loss branch, trim to the widest code under 70 MHz | scratch configuration with the Q cell's schematic and 25 fF estimated on each source node, `model` bench | -42.67 dBm | -38.91 dBm | -44.83 dBm | fast below the -44 dBm aim; superseded by attempt 2, its noise figure was not recorded |
| 2 | 10 always-on units of 5.6 um, bits of 1, 2, 4 and 8 units, 290 ohm between the split sources | same scratch configuration | -42.97 dBm | -38.34 dBm | -44.12 dBm | noise figure 5.13, 5.72 and 4.08 dB: slow over 5.6 dB |
| 3 | Attempt 2 with the input-current code in qtank_bias, chosen by the trim by gain and by the `.noise` figure | same scratch configuration, `trim` bench | | | | trims q13 c5 i1 (36.98 dB, 5.46 dB NF), q13 c5 i2 (37.52 dB, 5.59 dB), q10 c5 i1 (37.20 dB, 4.29 dB); the model was not run on it |
| 4 | Attempt 3 with the redrawn Q cell and the redrawn varactor bank, both extracted | `signoff sim signoff/qtank.toml trim --corner fast` | | | no trim | no coarse code reached 5.25 GHz (doc/design_failures.md) |
| 5 | Attempt 4 with the bank's units at 0.83 of their size and no fixed caps | `make trim`, then `signoff run signoff/qtank.toml` | -42.0 dBm | -39.1 dBm | -43.1 dBm | met |

Attempt 0's earlier levers, kept from the first revision: a 70 MHz trim target gave -45.5, -43.6 and -47.2 dBm with 35.6 dB of gain at slow; an always-on tail 1.5 times wider with 326 ohm gave -48.3 dBm at fast at Q code 8; twice as wide with 400 ohm could not be trimmed at fast.

What moved the 1 dB point, lever by lever:

- Less loss for the pair to cancel: the short unit tails cut the pair's rise from about 12.5 % to about 6 %, so the rising-loss branch could shrink; the smaller varactor bank (attempt 5) also carries less loss.
- Gain nearer 36.5 dB: the input code lowers the input pair's current where the noise figure allows (tt and fast: input code 1, gains 36.92 and 36.92 dB). At slow the noise figure needs code 3 (5.19 dB; code 2 gives 5.61 dB), so slow keeps 38.69 dB of gain, and it still has the widest margin because its pair compresses least.
- The bandwidth ceiling: the trim takes the widest Q code whose bandwidth is not above 70 MHz. With a DAC step of 11.2 to 14.4 MHz the trimmed bandwidth lands anywhere from about 56 to 70 MHz; at this build it landed at 61.8, 56.8 and 69.0 MHz at tt, slow and fast.
- More pair current within 10 mW: the trimmed pair carries 2.55 mA a side at tt (20 units of 128 uA, from a scratch operating-point deck of qtank_qenh and qtank_bias, not in the project), and the supply takes 9.50 mW at tt (`power` bench).

## Planted fault

`tests/faults/input_code_gates_high.patch` ties the gates of the input-code switches to vdd, so every corner runs at input code 3. The model's 1 dB point falls from -41.8 to -43.8 dBm at tt and from -43.2 to -44.92 dBm at fast (`signoff run signoff/qtank.toml`, faults), so the p1db row is still met and the fault is not caught. Fast trims at input code 1, and moving it to code 3 adds 1.6 dB of gain. The fault stays in `signoff/pending` as a listed miss.
