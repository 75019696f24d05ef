# Floorplan of the core

The core is placed as one column of tank blocks with the bias and buffer beside them. The tank nets run as a pair of TopMetal1 rails down the column. Inside each drawn block the rails are the block's own tank buses, which its extraction carries, so only the rail between and beyond the blocks is estimated here. The figures below set the route loads in `spice/qtank_core.spice`, which stay estimates until the core itself is drawn.

| Block | Size (um) | Place |
|---|---|---|
| qtank_varbank | 140 x 126 | top of the column, the tank rails enter here from the external inductors |
| qtank_qenh | 81 x 65 | below the varactor bank |
| qtank_input | 90 x 12 | below qtank_qenh, its cascode drains reach the rails at the bottom |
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

## Matching in the drawn blocks

`make layout` prints each matched group's centroid offset from its centre (`layout/qtank_qenh.py`, `layout/qtank_varbank.py`). In the last run every offset was 0.000 um in x and y:

| Block | Group | Units | Centroid offset |
|---|---|---|---|
| qtank_qenh, each side about its own centre | always-on tails | 8 | 0.000, 0.000 um |
| qtank_qenh, each side | bits 0, 1, 2, 3 | 1, 2, 4, 8 | 0.000, 0.000 um each |
| qtank_qenh | pair M5 against M6 | | 0.000, 0.000 um |
| qtank_varbank, about the array centre | bits 0, 1, 2 | 2, 4, 8 | 0.000, 0.000 um each |
| qtank_varbank | fine tune | 3 | 0.000, 0.000 um |

Each side of the Q cell has three rows of eleven unit columns with dummy units at the row ends and in the middle of the outer rows, and the two sides are mirrors of each other. The varactor bank is three rows of nine unit cells, ten of them dummies at the row ends. The offsets are of the unit centres as placed; they say nothing of gradients across the array beyond first order.

The Q cell's source nodes, from `build/extracted_own/qtank_qenh.spice` (`make extracted`):

| Net | To vss | To the other source node | In all |
|---|---|---|---|
| s_p | 6.91 fF | 0.62 fF | 35.82 fF |
| s_n | 7.06 fF | 0.62 fF | 35.93 fF |

The first drawn cell had 59.1 and 52.7 fF on s_p and s_n, 14.2 and 6.8 fF of it to vss.
