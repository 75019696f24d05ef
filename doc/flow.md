# Flow of the locking logic

The locking logic (`rtl/qtank_lock.sv`) is taken through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis to a routed block with filler cells, metal fill and a GDS. `flow/run.py` runs the flow and then times the final database on its own, one Liberty corner at a time. The testbenches under `rtl/bench/` are not part of the design.

```
python3 flow/run.py
```

The script is run from the project root. Work, results, logs and reports go to `$SIGNOFF_DIR/orfs` under signoff and to `build/flow` otherwise, and the folder is emptied at the start of every run so that no stale report can be read. Make is started in that folder, because the extraction in the final report writes a scratch file in its working folder. Nothing under the flow's installation is changed.

## Settings

The design settings are in `flow/config.mk`. What differs from the platform's defaults is listed below.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog |
| `NUM_CORES` | 2 | two threads for every OpenROAD step |
| `CORE_UTILIZATION`, `PLACE_DENSITY` | 40 %, 0.60 | a small core with room for repair buffers |
| `MAKE_TRACKS` | `flow/make_tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl` | layer adjustment 0.3 instead of 0.05 |
| `CORNERS` | slow fast | timing repair sees both Liberty corners |
| `HOLD_SLACK_MARGIN` | 0.1 ns | hold is repaired with some margin at the fast corner |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 um | Liberty's fanout limit of 8 binds the clock tree too |
| `FILL_CELLS` | `sg13g2_fill_1` to `sg13g2_fill_8` | no decap cells |
| `USE_FILL` | 1 | metal fill after routing |

The platform's own tracks miss the cells' grid, which slows the detailed router. The flow's `make lvs` does not work as installed, so it is not called.

## Constraints

`flow/constraint.sdc` holds the constraints for the flow and for the timing run.

| Item | Value |
|---|---|
| `clk` | 25 ns (40 MHz reference) |
| `replica_div` | 5 ns (the replica divided by 32 reaches about 171 MHz at its fastest) |
| Clock groups | `clk` and `replica_div` asynchronous |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold |
| Inputs `rst`, `request`, `target_count` | on `clk`, 5.0 ns max, 0.5 ns min |
| Outputs | on `clk`, 5.0 ns max, 0.0 ns min |
| Driving cell | `sg13g2_buf_4` on every input |
| Load | 10 fF on every output |
| Derate | 0.95 early, 1.05 late, on cells and nets |

Every crossing between the two clocks goes through a two-flop synchroniser in the RTL, and the count crosses in Gray code, so the clocks are declared asynchronous instead of bounding each crossing.

## Timing

After the flow, `flow/timing.tcl` reads `6_final.odb` and the flow's extracted `6_final.spef` in one OpenROAD session for each corner, with only that corner's Liberty loaded:

- slow: `sg13g2_stdcell_slow_1p08V_125C`
- fast: `sg13g2_stdcell_fast_1p32V_m40C`

Clocks are propagated and the 5 % derate is set again after the SDC is read. The session fails the run when `check_setup` finds an unclocked register or an unconstrained endpoint. It reports the worst setup and hold slack of each clock and counts the signal nets that have more than one pin and no wire. The parasitics come from the flow's single OpenRCX rule set at both corners.

## Results

The script prints three figures:

| Figure | Meaning |
|---|---|
| `violations` | detailed router's DRC violations, nets with antenna violations, unrouted nets |
| `setup_slack_ns` | worst setup slack over both corners and both clocks |
| `hold_slack_ns` | worst hold slack over both corners and both clocks |

It exits non-zero with the reason when make or OpenROAD fails, a report or metric is missing, the router's report and its metrics disagree on the count, or a slack cannot be read.

The last run of `python3 flow/run.py` on two cores took 3 min 50 s, of which detailed routing took 2 min 24 s.

| Corner | Clock | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| slow | clk | 17.658 | 0.158 |
| slow | replica_div | 1.773 | 0.343 |
| fast | clk | 18.930 | 0.110 |
| fast | replica_div | 3.546 | 0.116 |

It printed `violations = 0`, `setup_slack_ns = 1.773` and `hold_slack_ns = 0.110`. The block has 1300 cells (17,210 um2) in a core of 37,850 um2.

The kit's minimal KLayout deck (`make drc` in the work folder, outside the bench) reported only density rules on the whole block: Metal1 to Metal5 density (`M1.j/k` to `M5.j/k`), the fill rules `M1Fil.h/k` to `M3Fil.h/k`, and active fill (`AFil.g/g1`, `AFil.g2/g3`). These are not in the figures above.
