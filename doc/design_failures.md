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

## Corner spread from the rising-loss branch
The first Q-enhancement cell could not be trimmed at fast or slow. Runs of the LNA with the pair's tails replaced by ideal currents, made with scratch decks at each corner and not kept in the project, showed why. The tank's differential loss with the pair off was 3.08 mS at tt, 3.71 mS at slow and 2.63 mS at fast, while the pair's negative conductance at a fixed current moved only about 6 %. Without the rising-loss branch the loss stayed within 1.77 to 1.85 mS at every corner. The branch (an rsil resistor in series with a cap_cmim, about 1.6 mS at the centre) carried the whole spread, because its loss goes as R C^2 and both rise at wcs.

Fix: the branch capacitor is now an sg13_hv_svaricap held in accumulation with its well on vss. Its oxide corner moves C by 4 % and against the cmim (less at ss, more at ff). The series resistors are rppd (170 ppm/K) instead of rsil (3100 ppm/K), so the branch keeps its loss from -20 to 85 C. The pair was shrunk in current accordingly.

## Tails in triode at 1.14 V
The first redesign used 4 um tail units at 0.1 mA and a 0.1 V degeneration drop. At slow the pair's sources sat at 0.39 V, which left about 20 mV of Vds - Vdsat on the tails. Their output conductance then shunted the degeneration resistor, so the slow corner needed less current than tt and one code moved the bandwidth by up to 30 MHz.

Fix: the pair is 40 um wide, the tail devices run at a lower current density (15.9 um of width per 0.1 mA) and the degeneration drop is 75 mV. At slow the always-on tail now has about 0.25 V across it at 0.5 V of gate-source voltage.

## A Widlar reference that cancels its own tracking
A Widlar leg from iref with an rppd resistor was tried as the tail reference, because its current rises when the mobility falls. Operating-point runs of the bias cell alone gave 1.03 times the typical current at slow and 0.99 at fast. The resistor's corner (plus 10 % at wcs, which the slow corner carries) cancelled the mobility term.

Fix: the reference diode XMR is degenerated by an rsil resistor while the tails keep rppd. The ratio of the two rises by about 17 % from 27 to 85 C and by 3.6 % at wcs. A bleed resistor XRBL takes Vgs/R off iref, so the tails rise further where Vgs falls (ff and hot) and at wcs.

## Noise figure at slow over 6 dB
With the new Q-enhancement cell and the old input current, the slow stand-in read 6.15 dB at q=12, c=2. The Q-enhancement cell made a third of the output noise (tails 15 %, degeneration resistor 5 %, pair 8 %, branch resistors 4 %).

Fix: the replica leg XMPI is 3.2 um instead of 2.6 um, so the input pair carries about 23 % more current. The same scratch run then read 5.51 dB at slow and the gain at 60 MHz rose to about 39 dB, still inside the trim's window.

## Input cascode node in the first input layout
The first drawn qtank_input placed the cascodes in a row of their own, joined to the input fingers by eight Metal3 lines. Magic found 47 and 55 fF on x_p and x_n (21 fF of it between them), and with the block extracted the slow stand-in read 5.98 dB of noise figure.

Fix: every input finger shares its diffusion with one cascode finger, so the signal current never leaves the silicon, and only a thin Metal2 line ties the x diffusions of a side together for LVS. The cascodes are drawn as 50 fingers of 1.2 um (60 um, as in the schematic). x_p and x_n now carry 14 fF each and the slow stand-in reads 5.6 dB (`signoff run signoff/qtank_input.toml`).

## Source-node coupling in the first Q-enhancement layout
With the first drawn qtank_qenh extracted the tank oscillated (Re(Y) of -696 uS at tt). The s_p and s_n straps ran side by side in every tail row, which put 58 fF between them and 145 to 171 fF on each, a pole near 5 GHz across the 300 ohm degeneration.

Fix: s_p and s_n run on separate Metal3 tracks (the p slots at the outer edges, s_n on a centre spine), so each carries about 60 fF in all and 0.5 fF between them. Re(Y) is positive again at tt and fast.

## Tank tuned low once every block was extracted
With qtank_input, qtank_qenh and qtank_varbank all extracted, the tank's range fell to 4.76 to 5.23 GHz at tt, so no coarse code reached 5.25 GHz. The varactor bank's tank buses and gate wiring (about 230 fF in all) and the Q cell's tank and gate wiring add to the tank, and part of Magic's capacitance over the varactors may repeat the model's own (about 90 fF over both cells, not separated).

Fix: the rising-loss varactor is Nx 6 instead of 8, and its rppd resistors 19 ohm instead of 10, so the branch keeps about the same loss with 25 % less capacitance. The inter-block route estimate in qtank_core is 10 fF a side once the rails inside drawn blocks come from their extraction (doc/floorplan.md). `make trim` then trims every corner and reach is met at tt and fast.

## The varactors' own capacitance counted twice
The project's extraction (layout/extracted.py) kept all of Magic's capacitance over each sg13_hv_svaricap. Run on a lone Nx 8 PCell, Magic finds 7.7 fF from each gate to the well and 7.9 fF between the two gates, all of it inside the device: its interleaved gate fingers, well strips and their Metal1. The kit's model is fitted to that drawn device, so this capacitance was counted twice, 49 fF in qtank_varbank and 17 fF in qtank_qenh.

Fix: layout/extracted.py runs Magic on a lone PCell of each varactor size and takes its gate-to-well and gate-to-gate capacitance off the same nets of the cell (gate to substrate, from the poly beyond the active area, is kept). The extracted tank then ranged 5.10 to 5.67 GHz at tt and 5.15 to 5.69 GHz at slow through the stand-in: 5.15 GHz was reached with 5 MHz to spare, and not at all (131 MHz short) in signoff/qtank_varbank.toml, where qtank_qenh is its schematic without wiring (`signoff sim` on the reach bench and on the stand-in with `--benches reach`).

## Tuning range centred above the band
The bank's range had about 5 MHz of margin below 5.15 GHz and 330 MHz above 5.35 GHz at slow, so any capacitance the extraction missed would lose the band's low end.

Fix: four fixed 25 fF cap_cmim in qtank_varbank, a pair in a row above the bank and a pair below it, add 50 fF a side. The extracted tank now ranges 4.98 to 5.51 GHz at tt, 4.93 to 5.48 GHz at fast and 5.01 to 5.50 GHz at slow (stand-in), and 5.13 to 5.67 GHz at slow in signoff/qtank_varbank.toml (same runs as above).

## Tank tuned low once both redrawn cells were extracted
With the Q cell redrawn from unit tails and the varactor bank redrawn from unit cells (34 unit caps, 17 unit varactors, ten dummy units, Topmetal2 straps over each row of caps), no coarse code reached 5.25 GHz at fast: code 7 at the top of vtune gave 5.2465 GHz, and code 4 at mid-vtune about 4.98 GHz (`signoff sim signoff/qtank.toml trim --corner fast`). A scratch AC deck of the bank alone (not in the project) read 23 to 25 fF a side more than the first drawn bank at every code, most of it wiring: Magic found 52 fF from each tank net to vss against 31 fF before, and 60 fF from the gate nets to vss against 29 fF. The redrawn Q cell had already moved the trims up by about one coarse code (c6, c6 and c7 with the first bank).

Fix: the bank's units at 0.83 of their size (unit cap 10 um square instead of 10.96 um, unit varactor 8.1 um wide instead of 9.74 um) and no fixed caps, chosen with the same scratch deck on the extracted netlist edited to the new sizes: code 0 to 7 then spans 5.03 to 5.49 GHz at tt. Redrawn and extracted, the trim lands on coarse codes 3, 2 and 4 at tt, slow and fast (`make trim`). The bank's own loss falls with its size, so the trimmed Q codes rose to 14, 14 and 11.

## Re(Y) below zero near 7 GHz once the varactors' capacitance was counted once
With the double count gone and the fixed caps in, the trimmed tank read -7 uS at tt and -63 uS at slow (stand-in) near 7 GHz, and +24 uS at fast. A scratch deck that measured each block's share of the tank admittance at slow (not in the project) showed why, in differential uS from 5.25 to 7 GHz: the inductors' loss falls from 1501 to 848 (their series R over (wL)^2), the pair's negative conductance grows 16 % (3016 to 3506), because its source nodes, about 60 fF of wiring and the tail drains, bypass the 300 ohm degeneration, while the rising-loss branch only grows from 1351 to 2182, and the varactor bank, input stage and buffer move by +101, +47 and -24.

Attempts: the rising-loss resistors at 25 instead of 19 ohm raised slow to -25 uS, but took Q code 15 at slow and left no code at tt and fast. Less degeneration tames the source-node pole: at 167 ohm with 28.6 ohm resistors Re(Y) stayed above 150 uS, but one DAC step then moved the bandwidth by 16 to 19 MHz.

Fix: 250 ohm between the split sources (rppd 1.2 by 0.9 um), 22 ohm rising-loss resistors (9 um wide), a 6-finger DAC LSB of 75 uA, and 0.93 mA always on (74 fingers), so the trimmed code stays under half always-on. Re(Y) is now at least 93, 41 and 130 uS at tt, slow and fast, and a step moves the bandwidth by at most 10.5, 12.5 and 11.5 MHz (`signoff sim signoff/qtank.toml trim` at each corner, and the admittance through the stand-in). The cost is a narrow DAC window: the trimmed codes are 14, 13 and 13, one or two codes below the top.

## Input 1 dB point below -45 dBm
The model puts the input 1 dB point at -47.3, -45.5 and -49.2 dBm at tt, slow and fast, and tones on transistors agree within 0.2 dB. An earlier scratch deck of the Q pair alone, with ideal tails, had suggested that the pair lost too little conductance to matter and that the varactors and buffer compressed the tank. The model's block runs show the opposite: at 200 mV of swing the Q-enhancement cell gives up 20.5 uS of the tank's 173 uS net conductance at tt, and every other block together about 2 uS.

Attempt: the trim's bandwidth target at 70 MHz instead of 60 raised the 1 dB point by about 1.9 dB at every corner, but left 35.6 dB of gain at slow, 0.1 dB above the trim's own window, and still missed at tt and fast. It was reverted. Two more attempts at fast widened the always-on tail (1.5 and 2 times) with more degeneration (326 and 400 ohm). The first trimmed at Q code 8 with only 4 % more pair current and reached -48.3 dBm. The second could not be trimmed, because at Q code 0 the tank was already 45.4 MHz wide. Not fixed: the extra tail fingers bring source capacitance that adds negative conductance faster than the degeneration removes it, and the 10 mW supply limit leaves little room for more current (doc/compression.md).

## Input-code switches starved at slow
The first input-current code in qtank_bias switched its PMOS legs with NMOS switches 1 um wide. At slow, with vb_in at their sources, they could not carry the legs' current, so codes 1 to 3 added less current than the code-2 design point and the trim at slow could not reach its gain target with the noise figure under 5.6 dB (scratch configuration with the Q cell's schematic, `trim` bench at slow).

Fix: XSI0 and XSI1 are 4 um wide in two fingers; the codes now give 0.69, 0.84, 1.00 and 1.16 of the code-2 replica current.

## Input current raised by the shorter tail reference
Moving the tail reference MR to l = 0.13 um, to match the short unit tails, lowered V(iref), which the input replica's Widlar leg shares, so the input pair's current rose with it and the gain moved out of the trim's window at fast (same scratch configuration).

Fix: the Widlar leg's MW is l = 0.13 um and 2.6 um wide, which puts vb_in back where it was.

## Bandwidth left narrow by choosing the input code after the Q code
The first trim with an input code chose the Q code at the middle input code and then the input code at that Q code. Where the middle code already met the gain, the trim kept a narrow Q code and a high input current, the opposite of what the 1 dB point needs.

Fix: the trim measures every Q code at every input code at the tuned point and takes, among the settings within the bandwidth ceiling and the 36.5 dB target, the widest Q code and then the lowest input code whose `.noise` figure is at most 5.6 dB (`qtank/trim.py`, `choose_setting`; tests in `tests/test_trim.py`).

## Trimmed bandwidth set by where the DAC step falls
With a 70 MHz ceiling and a DAC step of 9.6 to 11.7 MHz, the widest code under the ceiling lands anywhere from about 59 to 70 MHz. At this build all three corners landed near 60 MHz (`make trim`), so the ceiling gave no compression headroom. Not fixed: the 1 dB point is met without it; a finer LSB would cost DAC range, which the crossings already lack (doc/crossings.md).

## The pair's conductance run gave one frequency
The model's run of the Q cell with its tails on and off asked ngspice 45 for `ac lin 2` between 5.25 and 7 GHz, which returns one point, so the model bench failed at every corner (`signoff sim ... model`).

Fix: `ac lin 3`, of which the first and last points are read, and the reader refuses any other frequencies (`tests/test_model.py`).

## Varactor gate probes named after the first bank
The kick, power and function decks read the varactor gate nodes g0p, g1p, g2p and gfp of the first bank to check that the gates settle. The redrawn bank names its gates per unit (g00p, ...), so the three decks failed at every corner in the first full run after the redraw.

Fix: the decks probe the first unit of each group (g00p, g10p, g20p, gf0p); every unit has the same gate network.

## Tails near triode at slow with the trimmed current
With the Q code at 14 of 15 at slow, the always-on tails read 16.4 mV of Vds - Vdsat at 1.14 V against the project's 50 mV (`signoff sim signoff/qtank.toml standin --corner slow`). At tt the tails' unit resistors drop 64 mV and the switches 15 mV, and the tails' Vdsat is about 0.19 V at tt and 0.21 V at slow (scratch operating-point deck on signoff's tt cells, and the headroom bench's printout).

Attempts, each on a scratch copy with the extracted netlist edited to the new sizes (`signoff sim` of the `trim` bench at slow, and of the `standin` bench with the headroom bench alone at the committed codes):

| Attempt | Unit resistor | Reference rsil RR | Headroom at slow | Trim at slow |
|---|---|---|---|---|
| 1 | 0.875 um (half) | 35 um (half) | 56.1 mV (119.3 mV at tt) | no setting: Q code 15 needed, noise figure 5.88 dB at input code 3, over 5.6 dB |
| 2 | 0.875 um | 50 um | 28.6 mV | Q code 12, input code 3, 5.54 dB |
| 3 | 0.875 um | 70 um | -6.4 mV | Q code 9, input code 3, 5.21 dB |

With half the degeneration the tails' noise reaches the tank less degenerated, and the noise figure at slow rises unless the units carry more current, which takes back the headroom. Not fixed: the design keeps the 1.75 um unit resistor and the 70 um RR, and `standin_tail_headroom` stands in `signoff/pending`. The lever left is a lower current density in the tails (wider unit tails with the reference widened alike) or a wider pair to lift the source nodes, both changes to the drawn unit cell.

## Slow transistors at the top of the supply beyond the Q DAC
At ss with wcs passives, 85 C and 1.26 V the trim found no setting: at coarse code 4 and mid vtune Q code 15 gave 78.9 MHz, and every lower code was wider (`signoff sim signoff/qtank.toml trim --corner slow --at vdd=1.26`, rows `gain_slow_high_supply` and `bandwidth_slow_high_supply`). The three corners and the four crossings of `make crossings` have no case with slow transistors, hot, at 1.26 V.

Cause: at a fixed code the Q cell's conductance at 5.25 GHz fell by 5.3 % between 1.14 and 1.26 V at slow (-1651 to -1564 uS at code 15), against 1.9 % at tt and 0.8 % at fast. The tank, and with it the pair's sources, sits about 0.1 V higher at 1.26 V. At slow and 1.14 V the tails are at the edge of triode, and their output conductance shunts the split-source resistor and adds to the pair's conductance; 0.1 V higher it adds much less. With ideal current sources in place of the tails the pair's conductance moved by 0.1 % over the same range. The same output conductance carries most of a DAC step (5 % more current in ideal tails moves the conductance by 0.6 %), so the dependence stays, and the DAC's range had been set at slow and 1.14 V. These figures are from scratch decks of qtank_qenh and qtank_bias alone at code 15, not kept in the project.

Attempts, each on a scratch copy with the extracted and schematic netlists edited to the new sizes (`signoff sim` of the `trim` bench at tt, slow, fast, slow at 1.26 V and the four crossings):

| Attempt | Always-on units | Unit | Result |
|---|---|---|---|
| 1 | 8 | 1.15 times the current at 1/1.15 of the density (7.4 um), MR 3.68 um, RD 1.1 um long | slow at 1.26 V trimmed at code 15 (60.8 MHz, 37.71 dB), but slow and cold and slow with bcs passives no longer trimmed, and at the same input code the noise figure rose by 0.16 to 0.25 dB at slow, fast and slow with bcs passives (5.76 dB there) |
| 2 | 9 | 1.1 times the current at the same density | every case but ff with wcs passives trimmed (slow at 1.26 V at code 15, 63.8 MHz), but an odd always-on group cannot share the array's centre with the single q0 unit |
| 3 | 8 | 1.15 times the current at the same density | every case but ff with wcs passives trimmed; taken |

Fix: eight always-on units and a unit of 6.44 um with a 1.01 um wide resistor, so that the unit keeps its current density and its 66 mV drop at tt and carries 1.15 times the current. The always-on share of the trimmed current is 0.40 at tt and slow and 0.47 at fast, and the top code reaches slow at 1.26 V. Drawn and extracted, the trim takes Q code 15 there with 62.3 MHz and 37.92 dB; code 14 gives 72.3 MHz, inside the specification but above the trim's 70 MHz ceiling, so no spare code is left there (`crossing_slow_high_supply` in `signoff/pending`). One step now moves the bandwidth by up to 14.4 MHz at slow, against 11.7 MHz before.

## Logic block below the kit's density rules
The kit's minimal KLayout deck, run once on the flow's GDS, reported ten density and fill items: Activ at 24.3 %, Metal1 to Metal5 at 18.7 to 32.0 % against at least 35 %. The block is small, so the deck measures each layer over its own outline, and the stock flow fills only the core with coarse shapes. The kit's filler macros alone still left six items, and they fill only inside an EdgeSeal ring that a block does not have.

Fix: decap cells back in the filler list (the platform's own list), a denser flow fill on Metal1 to Metal5 (`flow/fill.json`), and the kit's three filler macros run after the flow inside a temporary ring (`flow/fill.py`). `python3 flow/run.py` now checks the filled GDS with the same deck and counts its items in `violations`. The last run printed 0, with Metal2 the closest at 37.9 % (doc/flow.md).

## Checks that could not fail
Two checks written for the logic and the S-parameters passed whatever the design did. The lock testbench compared the chosen fine code only with its two neighbours. A code several steps off the target could pass, because the neighbour one step nearer is usually less than the two-count tolerance nearer. The Touchstone read-back compared the file's gain from a 100 ohm source into 50 ohm loads with the `ac` bench's gain from a 50 ohm source into open outputs. It printed a difference of 23 dB and had no limit.

Fix: the nearest check now scans every fine code of the chosen coarse code (1479 checks, 0 failures, and 320 with the planted window fault, `python3 benches/logic.py`). The read-back compares the file's differential input impedance with the outputs open against the `ac` bench's, and fails beyond 1 %. Even so, the nearest check is about as wide as one fine step (doc/logic.md).
