# Logic flow

The width logic (width_select) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts flow for
ihp-sg13g2, with no step of its own. The flow reads flow/config.mk and flow/constraint.sdc, and
flow/logic_flow.tcl runs it step by step, checks the layout with the kit's minimal KLayout deck and times the
routed block at both Liberty corners. You can run it in two ways:

| command | work folder |
|---|---|
| `make flow` | build/flow |
| `signoff sim signoff/morbuck.toml logic_flow --out build/signoff/logic_flow` | the run folder of signoff ($SIGNOFF_DIR) |

Every file of the flow goes under the work folder (ORFS's WORK_HOME), and the folder is emptied at each run.
The script exits non-zero when a step fails or when a report it reads is missing or cannot be read.

## Constraints

The clock is clk at 64 MHz (15.625 ns) with 0.2 ns setup and 0.05 ns hold uncertainty. A 5% derate, early
and late, applies to cells and nets. S, dcm_flag, ea_high and rst_n come from the analog blocks at any time
and each enters through its own synchroniser, so they are given an input delay against clk (40% of the
period at most, 0 at least) and no exception. The outputs go to the level shifters of the power stage and
carry an output delay of 40% of the period at most and 0 at least. The inputs are driven by sg13g2_buf_4, the
outputs see 10 fF and the fanout is held to 8.

## Settings

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | Yosys's own reader stops at the return in level_of |
| CORNERS | slow fast | repair and timing at both Liberty corners (1.08 V, 125 C and 1.32 V, -40 C) |
| HOLD_SLACK_MARGIN | 0.1 ns | the hold figure after routing ends a little below the margin of repair |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.60 | a small block that routes at once |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 100 um | buffers the root of the tree within the same limit |
| MAKE_TRACKS | 0.48 um across, 0.42 um up on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing takes about a third of the time |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the decap cells of the platform's list are left out |
| NUM_CORES | 1 | one thread |

The layout is checked with the kit's minimal deck with its global density rules turned off
(`densityRules=false`). Those rules judge a whole chip after its fill, and the block without fill misses
all 15 of them (Activ, GatPoly, Metal1 to Metal5 and both top metals), which the stock `make drc` target
counts as errors. The platform's maximal deck, with the same switch, found no error either on the layout of
the `make flow` run of 2026-12-24, but it takes 77 s of CPU against 3 s, so the bench runs the minimal deck of the
stock flow.

## Figures

Bench logic_flow of signoff/morbuck.toml, routed layout, `signoff sim` run of 2026-12-24:

| figure | value |
|---|---|
| violations (routing, DRC, antenna) | 0 (0, 0, 0) |
| setup slack, slow and fast | 7.9948 ns and 8.6900 ns |
| hold slack, slow and fast | 0.2990 ns and 0.0934 ns |
| worst setup and hold slack | 7.9948 ns and 0.0934 ns |
| cells (fill left out) | 301, of which 55 registers and 17 hold delay cells |
| cell area | 5145.6 um² |
| die | 149.66 um square, core 114.24 by 109.62 um |
| cost | 119.3 s of CPU, 114.7 s of wall time, one thread |

The worst setup path runs from S into its synchroniser, and the worst hold path is between two registers of
the same synchroniser at the fast corner. check_setup reports no unconstrained endpoint. The flow's own final
report gives the same worst slacks (7.99 ns and 0.09 ns). The `make flow` run of the same day gave identical
figures, with 118.2 s of CPU and 113.3 s of wall time.

## Failures met

- Synthesis with Yosys's own Verilog reader stopped with a syntax error at the `return` in the function
  level_of. The flow now reads the RTL with the slang front end, which the installed Yosys carries.
- The stock `make drc` target counted 15 errors, all of them global density rules of the whole chip. The
  script now runs the same deck with the density rules off, and every other rule is clean.
