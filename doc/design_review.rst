Design review
=============

The plan was reviewed before any design work. The reviewers worked concrete cases by reading and arithmetic and reported only faults they could show. A second reading of the revised plan added cases S1 to S4. The table keeps every finding with the test or run that covers it as the project stands now. Figures are from ``signoff run signoff/qtank.toml`` on the schematic unless a row says that a run was made by hand. "Not yet run" means the covering run belongs to the corner work and has not been made.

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
     - Model to include the varbank's C against amplitude.
     - ``varbank`` bench prints C at 10, 150 and 300 mV (tt). The model and the p1db row are not built yet.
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
     - Buffer sink 0.45 mA a side. The model's block runs must include the loaded buffer.
     - A -45 dBm run of the function deck at tt, made by hand before the wire loads of the varactor gates, buffer and bias were added: the gain falls 0.86 dB from the -60 dBm run (37.4 against 38.2 dB, tank 263 mV peak). Model not built yet.
   * - S2
     - One DAC step is wider than the window that trim accepts at fast.
     - serious
     - Still open: a tail reference that tracks the corner, and a step of at most 1.5 % of negative conductance.
     - Trim at fast not yet run. At tt the step near the trimmed code is about 13 MHz (``make trim`` table).
   * - S3
     - The rising-loss branch is too small to keep the admittance positive at fast.
     - serious
     - Branch already larger than planned. Still open at fast.
     - ``admittance`` at fast with the typical codes (-433 uS). A Q-code scan at fast, made by hand before the wire loads were added: every code from 2 up gave net negative conductance, code 0 gave 52 uS at the centre.
   * - S4
     - The DAC range ignores the loss branch's corner spread, so slow cannot be trimmed.
     - serious
     - Still open. The slow corner cannot be simulated with the varactor bank at all (S-slow).
     - Not yet run.
   * - S-slow
     - The kit's sg13_hv_svaricap well diode (model dsubw, vj = 0.1 V) gives NaN in ngspice 45 from 60 C upwards, so every bench with the varactor bank fails at slow (85 C).
     - serious
     - None in the project: the kit model cannot be changed here. Listed as a tool row.
     - A lone dsubw diode and a lone svaricap in AC at 27, 40, 60, 70, 80 and 85 C (NaN from 60 C).
