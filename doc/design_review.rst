Design review
=============

The plan was reviewed before any design work. The reviewers worked concrete cases by reading and arithmetic and reported only faults they could show. A second reading of the revised plan added cases S1 to S4. The table keeps every finding with the test or run that covers it as the project stands now. Figures are from ``signoff run signoff/qtank.toml`` with the three drawn blocks extracted, unless a row says that a run was made by hand. "Not yet run" means the covering run belongs to the corner work and has not been made.

Severity: serious means a binding row fails at some corner as planned. Minor means margin is lost but no row fails on its own.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - R1
     - Varactor gates on the tank at vdd move Vgw only between 1.2 V and 0, a C ratio near 1.2, so coarse and fine cannot span 5.13 to 5.37 GHz.
     - serious
     - Gates AC-coupled through cap_cmim of five times the varactor and biased at vb_var, wells on the code lines and vtune.
     - ``reach`` bench (tt: 4909 to 5469 MHz, gap 5.3 MHz); ``varbank`` bench (C against code and vtune). Slow and fast not yet run.
   * - R2
     - Input pair, tank loss, split tails and degeneration push the noise figure past 6 dB at slow.
     - serious
     - Lt 1 nH, degenerated tail mirrors, source resistors at 290 K, contribution table.
     - ``noise`` bench with its share of each block (tt 5.2 dB). Slow not yet run (see S-slow below).
   * - R3
     - Real admittance turns negative above the centre: the inductor's parallel loss falls as 1/f^2 while the pair, follower and split-source capacitance add negative conductance.
     - serious
     - A series R and cap_cmim branch across the tank whose loss rises with frequency, sized larger than planned (about 2.4 mS a side).
     - ``admittance`` bench, 4 to 7 GHz with buffer and mixer load (tt 172 uS). Fast shows net negative conductance at the typical codes (S3).
   * - R4
     - Kick and function benches measured the wrong interval, and gear or a coarse step damps a Q near 85.
     - serious
     - Trapezoidal, 2 ps step, kick at 40 ns, envelope from the end of the pulse, tail current printed against its settled value.
     - ``kick`` bench (tt 50.9 dB, tail error under 0.01 %); ``test_ring_decay_from_the_pulse_end`` and ``test_pulse_end_is_the_falling_edge`` on an ideal ring.
   * - R5
     - The tail inductor's DC drop starves the input pair when the replica ignores it.
     - minor
     - The vb_in replica (XMI, XRI) carries a copy of the drop.
     - ``power`` bench prints input_ma; ``ac`` gain at every corner.
   * - L1
     - A 4-bit DAC cannot give a 3 % step and a wide span, and a trim on bandwidth alone lets the gain leave its window.
     - serious
     - Trim accepts a code only inside both windows and fails loudly otherwise. The DAC step was halved to 0.1 mA.
     - ``make trim``; ``test_nothing_qualifies_raises_with_the_table``.
   * - L2
     - The top of the range at fast falls short of 5.35 GHz.
     - serious
     - Range stated at the corners, off state biased into depletion.
     - ``reach`` bench at fast: not yet run with trimmed fast codes. Crossings run not yet built.
   * - L3
     - The kick lands while the bias is still starting.
     - serious
     - Kick at 40 ns, tail current checked before it.
     - ``kick`` bench prints tail_error_pct and gate_bias_error_mv.
   * - L4
     - Off varactors detune under large swing and eat the compression budget.
     - serious
     - The model includes every block's C and G against swing, the varactor bank's among them.
     - ``model`` bench at every corner: at 200 mV of swing the bank's C moves 0.07 fF and its G 0.4 uS at tt, against 20.5 uS for the Q-enhancement cell, so detuning is a small part of the compression (doc/compression.md). The ``p1db`` row is missed at every corner and stays open.
   * - L5
     - A narrow sweep misses the -3 dB points, and a tank with net negative conductance looks narrow.
     - serious
     - Sweep 4 to 7 GHz, wider-than-sweep is a result, positive Re(Y) required at the centre. Seen for real in the first sizing (doc/design_failures.md).
     - ``test_wider_than_sweep_codes_are_results``, ``test_negative_conductance_is_never_chosen``, ``test_only_negative_conductance_fails``.
   * - B1
     - At fast the pair still cancels most of the loss at code 0, so no code lands in the window. At slow the top code falls short.
     - serious
     - Always-on tail below the typical current and a DAC that reaches about twice it, planned. Not yet enough (S2, S4).
     - Trim at slow and fast not yet run. At fast with the typical codes the tank has net negative conductance (S3). ``power`` prints tail_vds_v.
   * - B2
     - Varactor gates settle with 80 ns after power-up, so the function bench measures a detuned tank.
     - serious
     - Gate resistors sized for 7 ns, and vb_var driven by a complementary follower because the divider alone settled with 100 ns.
     - ``function`` and ``kick`` benches print gate_bias_error_mv (tt 18 mV at 70 ns, function_tt met at 37.0 dB).
   * - B3
     - Noise at slow is 5.7 to 6.1 dB because the tank and Q-enhancement terms scale as T/gm^2.
     - serious
     - Input gm held by the Widlar-set replica, degenerated tail mirrors, contribution table.
     - ``noise`` bench share table (tt: source 0.30, input 0.23, Q-enhancement 0.25, match 0.12). Slow not yet run.
   * - B4
     - A 1.1 margin of loss over negative conductance cannot hold at the centre.
     - serious
     - Margin applies above 5.6 GHz, net positive Re(Y) required at the centre.
     - ``admittance`` bench; ``test_negative_conductance_is_never_chosen``.
   * - B5
     - EMF to gate is 2.84, not 3, and the gate bias resistor costs more.
     - minor
     - Gain chain restated, 24 kohm gate resistors.
     - ``ac`` bench gain.
   * - B6
     - Taking the first qualifying code lands at a window edge.
     - minor
     - Trim takes the qualifying code nearest 60 MHz.
     - ``test_nearest_60_mhz_wins_among_several``; ``make trim`` (tt took code 10 at 62 MHz).
   * - B7
     - The input has no real part but the losses, so S11 is about -7 dB at best.
     - minor
     - Expected miss of a stretch row.
     - ``ac`` bench s11_db (tt -4.8 dB), printed.
   * - B8
     - 40 MHz bandwidth lies outside the trim window.
     - minor
     - Expected miss of a stretch row.
     - ``ac`` bench bw_mhz, printed.
   * - S1
     - At -45 dBm the buffer's load current nearly reaches its sink current, and its input admittance moves with swing. The model leaves the buffer out.
     - serious
     - Buffer sink 0.45 mA a side. The model's block runs include the buffer with the mixer load in place.
     - ``model`` bench: the loaded buffer's conductance rises 1.4 uS at 200 mV of swing at tt, 7 % of the tank's change; ``make p1db-transistors`` and the model agree within 0.3 dB on the 1 dB point at tt and fast (doc/crossings.md).
   * - S2
     - One DAC step is wider than the window that trim accepts at fast.
     - serious
     - The tails are set by a reference that tracks the corner (C1), and one LSB is 128 uA on 1.02 mA always-on at tt. The step is at most 14.4 MHz at tt, slow and fast.
     - ``trim`` bench at every corner prints step_mhz, held at 15 MHz or less by ``trim_step``; ``make crossings`` for the crossings.
   * - S3
     - The rising-loss branch is too small to keep the admittance positive at fast.
     - serious
     - The branch is now a varactor held in accumulation with rppd series resistors, whose loss barely moves with the corner, sized at the corner with the least (C1 note in doc/design_failures.md). With the blocks extracted the pair's source nodes bypassed 300 ohm of degeneration near 7 GHz, so the degeneration was cut to 250 ohm with 22 ohm branch resistors (doc/design_failures.md); the short unit tails later allowed about 290 ohm and 13 ohm (doc/compression.md). Least Re(Y) 105.0, 58.3 and 147.7 uS at tt, slow and fast.
     - ``admittance`` at tt and fast (``admittance_tt_fast``), the stand-in at slow (``standin_admittance``), 20 mismatch samples (``admittance_mismatch``).
   * - S4
     - The DAC range ignores the loss branch's corner spread, so slow cannot be trimmed.
     - serious
     - The branch no longer carries the spread, and the tail reference rises at hot and wcs.
     - ``trim`` bench at slow through the corrected varactor model, spare codes held by ``trim_spare_codes``.
   * - S-slow
     - The kit's sg13_hv_svaricap well diode gives NaN in ngspice 45 above 52.5 C, so every bench with the varactor bank fails at slow (85 C). Same as K1.
     - serious
     - The stand-in (K1 to K3 below).
     - ``make kit-defects``; the ``standin`` bench at slow.
   * - C1
     - The Q DAC cannot reach the corners: 58 % of the tail is always on and a fixed mirror holds it, while the pair's conductance follows mobility. Fast oscillates from code 2, slow needs 4 units beyond code 15.
     - serious
     - The spread came mostly from the cmim rising-loss branch (C R^2 loss, plus or minus 35 % with the passives), which is replaced. The tails copy a diode degenerated with rsil against the tails' rppd, with a bleed resistor on iref, so they rise at hot, ff and wcs. Always-on 1.02 mA at tt (0.40, 0.40 and 0.47 of the trimmed current at tt, slow and fast), LSB 128 uA. The trimmed codes are 12, 12 and 9, with three or more spare codes above each.
     - ``trim`` bench at tt, slow and fast (codes, step_mhz, spare codes, codes_differing); ``make crossings``, which misses at ff with wcs passives (``crossing_fast_wcs`` in signoff/pending).
   * - C2
     - The Q tails leave saturation at 1.14 V.
     - serious
     - Pair 40 um, tails at a lower current density with a 66 mV degeneration drop at tt. At slow they keep 18.4 mV, under the 50 mV aim (``standin_tail_headroom`` in signoff/pending).
     - ``headroom`` bench (least Vds - Vdsat with the supply at 1.14 V), held at 50 mV by ``tail_headroom`` and ``standin_tail_headroom``.
   * - C3
     - Noise figure at slow is 6.4 dB.
     - serious
     - Smaller loss to cancel (the pair now cancels about 2.3 mS instead of 3.1 mS), input current raised by 23 % through XMPI, degeneration resistor sized for the -45 dBm swing (its noise is 5 % of the output noise at slow).
     - ``noise`` bench at tt and fast, ``standin`` at slow, with the share of each block.
   * - C4
     - Figures are printed as met on an oscillating tank, and reach stays at one Q code.
     - serious
     - Every post refuses a tank with non-positive Re(Y) at its centre; the function gain is printed beside the AC gain; reach chooses the Q code for each coarse code.
     - ``test_*_refuses_a_tank_with_net_gain`` in tests/test_post.py; ``function_against_ac`` row; reach prints the refused points.
   * - C5
     - Supply power was averaged while the bias settled.
     - minor
     - Power, function and kick measure from 100 ns, once every bias node and varactor gate is within 0.5 % of its operating point, and print bias_settle_pct.
     - ``power`` bench (8.26 mW at tt); ``test_power_refuses_an_early_window``.
   * - C6
     - The kick landed on a moving bias and rang the tank at only 2.2 mV.
     - minor
     - One 5.25 GHz sine cycle of 1.25 mA peak at 100 ns, about 250 mV of ring, the bias checked just before it.
     - ``kick`` bench prints ring_mv and bias_settle_pct.
   * - C7
     - The admittance and noise figures came from ngspice measures, so mutations of the post code or decks passed.
     - serious
     - Every figure comes from qtank/post.py. The noise post checks that the source makes the noise of 50 ohm at 290 K.
     - tests/test_post.py. Mutations applied to a scratch copy, one at a time: bandwidth halved (``test_ac_figures_of_a_known_tank``), admittance sign flipped (``test_admittance_least_conductance_keeps_its_sign``), 290 K reference removed from the post (``test_noise_refuses_a_source_at_room_temperature``), temp=-10.15 removed from the deck (post refuses, 1.035 times the noise of 50 ohm at 290 K).
   * - C8
     - The tank's wire load was 10 fF on a net that spans four blocks.
     - minor
     - Drawn blocks take their wiring from extraction; the routes between blocks are 28 fF a side in qtank_core, from the floorplan in doc/floorplan.md.
     - ``reach`` and ``ac`` rows after the change (``make trim`` retrims).
   * - C9
     - The degeneration resistor had no sizing reason, and the transistors compress 0.65 dB at -45 dBm.
     - minor
     - RD is 250 ohm. Less would let one DAC step move the bandwidth by more than 15 MHz, more lets Re(Y) fall below zero near 7 GHz at slow (the reason is on the schematic). The compression is recorded on transistors.
     - ``make tone45`` (doc/crossings.md). The model and the p1db row are not built yet.
   * - C10
     - The follower's gain into the mixer load is 0.56.
     - minor
     - Carried in the datasheet's receiver budget.
     - ``model`` bench prints buffer_gain_db (-5.1 dB at tt); doc/datasheet.md.
   * - C11
     - The README named no prerequisite, the Makefile had no PDK_ROOT default, make pytest failed in a fresh clone, nothing checked the trim table.
     - minor
     - Prerequisites in the README, PDK_ROOT defaults to /opt/pdk, make pytest builds the netlists, codes_differing is a row.
     - ``.ci/run`` on a fresh clone with an empty HOME; ``trim_codes_differing``.
   * - E1
     - The input 1 dB point was -47.3, -45.5 and -49.2 dBm at tt, slow and fast; the pair cancelled 94 % of the tank's loss, 1.35 mS of it the rising-loss branch.
     - serious
     - Unit tails at l = 0.13 um cut the pair's conductance rise to 7 GHz from about 12.5 % to about 6 %, so the rising-loss branch is smaller (about 13 ohm, 14 um); an input-current code chosen by the trim by gain and by the ``.noise`` figure; the widest Q code under a 70 MHz ceiling; more pair current within 10 mW. Every attempt is in doc/compression.md.
     - ``model`` bench p1db at every corner (row ``p1db``, doc/compression.md); ``make p1db-transistors`` (doc/crossings.md); Re(Y) and kick at every corner (rows ``admittance_tt_fast``, ``standin_admittance``, ``kick_tt_fast``, ``standin_kick``); planted fault ``input_code_gates_high.patch``, which no longer moves ``p1db`` past its limit (-44.92 dBm at fast) and is a listed miss. Re(Y) and kick at the crossings were not run.
   * - E2
     - The Q DAC was not common-centroid: each bit in its own row, single p and n tail resistors 81 um apart, the p slots at the row ends.
     - serious
     - layout/qtank_qenh.py builds each side's DAC from unit tail cells (device, switch, resistor), three rows of eleven columns, each bit's units placed symmetrically about that side's centre with the always-on units, dummies at the row ends and in the middle of the outer rows; the tail resistors are unit instances in the schematic.
     - DRC and LVS in ``signoff run signoff/qtank_qenh.toml``; the layout script prints each group's centroid offset (all 0.000 um, doc/floorplan.md).
   * - E3
     - The varactor bank was not common-centroid: one varactor size a bit, stacked top to bottom; cmim perimeters not binary; unlike dummies.
     - serious
     - layout/qtank_varbank.py builds the bank from 17 unit cells (one varactor, two unit cmim, two gate resistors), each binary group symmetric through the array centre, ten dummy units of the same cell at the row ends. The units are 0.83 of their first drawn size and the fixed caps are gone, so the band centres (doc/design_failures.md).
     - DRC and LVS in ``signoff run signoff/qtank_varbank.toml``; reach at tt and fast (``reach_tt_fast``) and slow (``standin_reach``); the centroid print (all 0.000 um, doc/floorplan.md).
   * - E4
     - s_p and s_n were routed differently: 59.1 against 52.7 fF, 14.2 against 6.8 fF to vss.
     - moderate
     - The two sides are mirrored and s_p and s_n run on separate spines.
     - Extracted net capacitances in doc/floorplan.md (from build/extracted_own/qtank_qenh.spice).
   * - E13
     - Crossings: at ff, -20 C, 1.26 V with wcs passives Q code 15 left 117.5 MHz; at ff, 85 C, 1.14 V the trim took code 15 with no spare.
     - moderate
     - Not fixed at ff with wcs passives: code 15 leaves 100.9 MHz, because the tail reference follows wcs by only 3.6 %. ff, 85 C, 1.14 V keeps four spare codes, and ss, -20 C, 1.14 V with wcs passives three.
     - ``make crossings`` (doc/crossings.md); the miss is ``crossing_fast_wcs`` in signoff/pending.
   * - E14
     - The extraction takes 49 fF (bank) and 17.5 fF (Q cell) of Magic's capacitance inside lone varactor PCells off as the model's own; about 3 % of the centre rides on it.
     - minor
     - Kept: the kit's model holds that capacitance. One run with it restored is recorded here.
     - Reach with the capacitance restored (layout/extracted.py edited in a scratch copy to take nothing off, 38.8 fF in the bank and 17.5 fF in the Q cell, then ``signoff sim`` of the ``reach`` bench on the design of commit 0d7cb14): at tt no Q code qualified at any coarse code (code 15 at coarse code 0 gave 102.7 MHz), and at fast the largest gap was 18.2 MHz against the 10 MHz limit. Where the added loss comes from was not separated.
   * - F1
     - An input code chosen by gain alone would raise the noise figure at slow past 6 dB.
     - serious
     - The trim chooses the input code by gain and by the ``.noise`` figure at the tuned point, at most 5.6 dB.
     - ``trim`` bench at every corner (``trim_nf_db``); ``noise_figure_tt_fast`` and ``standin_noise_figure``; ``tests/test_trim.py`` (the noise limit passes to the next setting).
   * - F2
     - A trim to the code nearest 68 MHz lands anywhere within half a step.
     - serious
     - The trim takes the widest Q code whose bandwidth is not above 70 MHz.
     - ``tests/test_trim.py`` (a code over the ceiling is not taken); ``trim`` bench; the mismatch run's spread (README).
   * - F3
     - With a 36 dB floor a mismatch sample 2 sigma wide reads about 34.6 dB without a retrim.
     - serious
     - Mismatch is left to a per-die trim; the mismatch run's samples below 35 dB or above 80 MHz without a retrim are counted in the README, and every sample is stable.
     - The 20 fixed-seed samples of the ``ac`` bench at tt (README) and ``admittance_mismatch``.
   * - F4
     - Lever 1 had no realisation; levers 2 and 3 alone give only about 2.2 to 2.9 dB at fast.
     - serious
     - The source-node split was measured first (doc/compression.md); short unit tails carry it. The tails' headroom at slow is not met (18.4 mV against 50 mV); three attempts on the unit resistor are in doc/design_failures.md.
     - ``model`` bench prints ``pair_g_5250_us``, ``pair_g_7000_us`` and ``pair_rise_pct`` at every corner; ``tail_headroom`` and ``standin_tail_headroom``. The tails at the 1 dB swing at slow were not checked by a bench of their own.
   * - F5
     - A redraw interleaving p and n tail units about one centre would put s_p and s_n side by side again.
     - serious
     - Each side is common-centroid about its own centre, the sides mirrored, s_p and s_n on separate spines.
     - Extracted s_p and s_n capacitances in doc/floorplan.md; admittance extracted at tt and fast and through the stand-in at slow.
   * - G1
     - Slow transistors at 85 C and 1.26 V: no Q code gave 35 dB within 80 MHz.
     - moderate
     - Eight always-on units and a unit tail 1.15 times larger.
     - ``gain_slow_high_supply`` and ``bandwidth_slow_high_supply`` (37.92 dB, 62.3 MHz); no spare code, ``crossing_slow_high_supply``.
   * - G2
     - Codes trimmed at 27 C and 1.2 V, then held, fail the bandwidth row at 85 C at fast.
     - minor
     - The datasheet says to trim at the operating supply and temperature.
     - doc/datasheet.md.
   * - K1
     - The kit's svaricap well diode (dsubw, vj = 0.1 V, no tlevc) gives NaN from 52.5 C with a positively biased well.
     - serious
     - spice/svaricap_corrected.lib sets vj = 0.3357 V, the maintainers' own value. Only the stand-in and the trim at slow include it. The locked rows at slow stay pending with a tool: reason.
     - ``make kit-defects`` (doc/kit_defects.md); ``standin`` and ``trim`` at slow.
   * - K2
     - The mosvar card's accumulation-resistance noise (racnoise 1) ignores bias: a lone varactor reads 1143 times 4kT Re(Z) at 85 C in the kit-defects deck.
     - serious
     - The corrected copy sets racnoise = 2, which agrees with 4kT Re(Z).
     - ``make kit-defects``; the noise figure through the stand-in.
   * - K3
     - The wrapper's well resistor is a noiseless behavioural resistor.
     - minor
     - The corrected copy writes it as a plain resistor.
     - ``make kit-defects`` (its noise against 4kT R).
