* qtank_lna: the core with its lumped inductors and the mixer input load

* INDUCTOR
* Ideal L with a series R that gives Q = 10 at 5.25 GHz. The resistor is the inductor's only noise.
.subckt ind_q10 a b l=1n
l1 a mid {l}
r1 mid b {2*3.141592653589793*5.25e9*l/10}
.ends

* MIXER INPUT
.subckt mixer_load in_p in_n vss
c1 in_p vss 100f
c2 in_n vss 100f
r1 in_p in_n 2k
.ends

* LNA
* Lg resonates the gate capacitance, including the gate-source caps of qtank_input, near 5.2 GHz.
.subckt qtank_lna rf_p rf_n tank_p tank_n out_p out_n q0 q1 q2 q3 c0 c1 c2 vtune i0 i1 iref vdd vss
xlg_p rf_p g_p ind_q10 l=3n
xlg_n rf_n g_n ind_q10 l=3n
xlt_p vdd tank_p ind_q10 l=1n
xlt_n vdd tank_n ind_q10 l=1n
xls cs vss ind_q10 l=1n
xcore g_p g_n cs tank_p tank_n out_p out_n q0 q1 q2 q3 c0 c1 c2 vtune i0 i1 iref vdd vss qtank_core
xmixer out_p out_n vss mixer_load
.ends
