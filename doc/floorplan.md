# Floorplan of the core

The core is placed as one column of tank blocks with the bias and buffer beside them. The tank nets run as a pair of TopMetal1 rails down the column. Inside each drawn block the rails are the block's own tank buses, which its extraction carries, so only the rail between and beyond the blocks is estimated here. The figures below set the route loads in `spice/qtank_core.spice`, which stay estimates until the core itself is drawn.

| Block | Size (um) | Place |
|---|---|---|
| qtank_varbank | 106 x 118 | top of the column, the tank rails enter here from the external inductors |
| qtank_qenh | 97 x 83 | below the varactor bank |
| qtank_input | 57 x 22 | below qtank_qenh, its cascode drains reach the rails at the bottom |
| qtank_buffer | about 30 x 20 (not drawn) | beside qtank_qenh, on the rails |
| qtank_bias | about 60 x 40 (not drawn) | beside qtank_input |

Sizes of the drawn blocks are those of `make layout`. The undrawn ones are estimated from their device areas.

## Route loads

| Net | Route | Length | Load |
|---|---|---|---|
| tank_p, tank_n | rail between the blocks (about 20 um), taps to the buffer (40 um), the inductor pads (40 um) and past qtank_qenh while it is not drawn (20 um) | about 120 um a side | 10 fF a side |
| vb_tail, vb_var, vb_in, vb_buf | bias to each block | 100 to 200 um | 20 fF each, kept in qtank_bias |
| out_p, out_n | buffer to the mixer's edge of the core | about 100 um | 10 fF each, kept in qtank_buffer |

We take 0.08 fF/um for a 2 um TopMetal1 or a 0.3 um Metal3 line with its fringe to the substrate and its neighbours. Inside a drawn block the wiring comes from its extraction instead.
