* qtank_core: the drawn core, five leaf cells joined

.subckt qtank_core g_p g_n cs tank_p tank_n out_p out_n q0 q1 q2 q3 c0 c1 c2 vtune i0 i1 iref vdd vss
xinput g_p g_n cs tank_p tank_n vb_in vb_cas vss qtank_input
xqenh tank_p tank_n vb_tail q0 q1 q2 q3 vdd vss qtank_qenh
xvarbank tank_p tank_n c0 c1 c2 vtune vb_var vss qtank_varbank
xbias iref vb_in vb_cas vb_tail vb_var vb_buf vdd vss i0 i1 qtank_bias
xbuffer tank_p tank_n out_p out_n vb_buf vdd vss qtank_buffer

* ROUTES BETWEEN BLOCKS
* Estimated from the floorplan in doc/floorplan.md: 120 um of tank rail a side between and
* beyond the blocks at 0.08 fF/um. The rails inside a drawn block come from its extraction,
* and the bias lines carry their route estimates in qtank_bias until that cell is drawn.
xroute_p tank_p vss cparasitic C=10f
xroute_n tank_n vss cparasitic C=10f
.ends
