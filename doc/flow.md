# Sequencer place and route

`flow/run.sh` takes the wake-up sequencer `rtl/lna_seq.sv` through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from synthesis to a routed and filled layout, and then times the final database at the slow and fast Liberty corners. It prints three figures, which the rows `slack_setup`, `slack_hold` and `route_violations` judge:

| Figure | Meaning |
|---|---|
| `setup_slack_ns` | worst setup slack over both corners, recovery and the clock gate's enable included |
| `hold_slack_ns` | worst hold slack over both corners, removal and the clock gate's enable included |
| `route_violations` | violations left after detailed routing |

## Running it

From the project root:

```
flow/run.sh [WORK_FOLDER]
```

You need Yosys, OpenROAD and KLayout on PATH, the flow under `$FLOW_HOME` (default `/opt/orfs/flow`) and the kit under `$PDK_ROOT`. The flow runs on one thread. Hold it to one core with `taskset -c N flow/run.sh` when other jobs share the machine.

The work folder defaults to `build/flow/lna_seq`. Under signoff the script works in `$SIGNOFF_DIR/flow` instead, so that a bench run never reads or overwrites another. Each run empties its work folder's results, logs, reports and objects first, so no figure comes from an earlier run.

The script prints a line as each flow step starts and ends, then the slack at each corner, the path of the final netlist and the three figures. If a step fails, a result file is missing, the clock gate has left the netlist, the final SDC has lost its derates, an endpoint is untimed, or a figure cannot be read, it prints the reason on standard error and exits with status 1.

| Output | Path under the work folder |
|---|---|
| Final gate-level netlist | `results/ihp-sg13g2/lna_seq/base/6_final.v` |
| Routed database, GDS, SPEF | `results/ihp-sg13g2/lna_seq/base/6_final.odb`, `6_final.gds`, `6_final.spef` |
| Synthesised netlist | `results/ihp-sg13g2/lna_seq/base/1_2_yosys.v` |
| Final timing, worst paths | `final_timing.log` |
| Log of each step | `step_synth.log` to `step_finish.log`, and the flow's own logs under `logs/` |

The flow's `make lvs` is not used.

## How the figures are read

After the flow's finish step, `flow/report.tcl` opens `6_final.odb` in OpenROAD with both Liberty corners, the final SDC and the flow's extracted `6_final.spef`, and propagates the clock. It stops if `check_setup` finds an unconstrained endpoint, a missing input or output delay, an unclocked register or a loop. It then takes the worst setup and hold slack at each corner. One nominal extraction serves both corners, because the kit's extraction rules have one corner; the 5 % net derate covers part of the spread.

The violation count is the router's own count, `detailedroute__route__drc_errors` in the route step's metrics, and it must agree with the number of violations listed in the route report `reports/ihp-sg13g2/lna_seq/base/5_route_drc.rpt`.

## Settings

`flow/config.mk` holds the design's settings and `flow/constraint.sdc` its timing constraints.

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | `slang` | the RTL is SystemVerilog; the flow reads the kit cells first, so `read_slang` knows `sg13g2_lgcp_1` |
| `CORNERS` | `slow fast` | the flow repairs every corner it is given, not one |
| `SLOW_LIB_FILES`, `FAST_LIB_FILES` | the kit's `slow_1p08V_125C` and `fast_1p32V_m40C` | the platform carries an older revision of the same Liberty; the kit's is the one that the rest of the project uses |
| `TYP_LIB_FILES` | the kit's `typ_1p20V_25C` | synthesis maps on this one, from the same revision |
| `DIE_AREA`, `CORE_AREA` | 116 by 116 um, core 80.16 by 79.38 um | the stock power grid's TopMetal1 straps are 75.6 um apart and stop the floorplan on a narrower core; the core corners sit on the site and row grid |
| `MAKE_TRACKS` | `flow/tracks.tcl`, 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' pin grid |
| `FASTROUTE_TCL` | `flow/fastroute.tcl`, layer adjustment 0.3 | with the tracks above it cuts routing time |
| `CTS_CLUSTER_SIZE` | 8 | the Liberty's fanout limit of 8 binds the clock tree's leaves |
| `CTS_BUF_DISTANCE` | 100 um | keeps the tree's root within the same fanout limit |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | the flow repairs to a margin, so routing parasitics do not undo a repair |
| `FILL_CELLS` | `sg13g2_fill_1 sg13g2_fill_2` | the platform's default adds decap cells |
| Clock | `clk`, 8.013 ns (124.8 MHz) | the sequencer's clock |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | jitter of the clock source, which the design does not model |
| Input delay | 1.6 ns max, 0 min, against `clk` at the port | 20 % of the period for the sending register and its wire; 0 ns is the strictest hold case |
| Output delay | 1.6 ns max, 0 min | 20 % of the period for the receiving register or the core's gates |
| `rst_n` | timed like the other inputs | its release must come away from a `clk` edge, which a register on `clk` gives |
| Drivers and loads | `sg13g2_buf_4` on every input, 10 fF on every output | the wake bench drives the inputs from kit buffers; the outputs drive a few small gates in the core |
| Derate | 0.95 early, 1.05 late, on cells and nets | on-chip variation |

The Liberty marks `sg13g2_lgcp_1` as dont_use, and the platform lists it in `DONT_USE_CELLS`. Both only stop synthesis and the resizer from choosing the cell, so the instance from the RTL stays. The script checks that it is still in the final netlist.

The input and output delays count from `clk` at the port, not from the mean clock arrival at the registers. The sequencer's environment sees the clock at the port, and `en` gates the clock ahead of the registers, where a reference pin behind the gate would stop the flow's timing reports from ending.

## Results

The figures below come from one run of `taskset -c 6 flow/run.sh` on this machine, which took 73 s of wall time on one core (68 to 73 s over three runs). A run through signoff gave the same figures.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow, 1.08 V, 125 C | 3.8065 ns | 0.3815 ns |
| fast, 1.32 V, -40 C | 5.2148 ns | 0.1234 ns |

| Figure | Value | Limit |
|---|---|---|
| `setup_slack_ns` | 3.8065 | ≥ 0 |
| `hold_slack_ns` | 0.1234 | ≥ 0 |
| `route_violations` | 0 | ≤ 0 |

The worst setup path runs from `tpre[0]` to the `count[0]` register at the slow corner; the worst hold path runs from `en` to the `pre` register at the fast corner. The routed sequencer has 56 cells and 818 um² of cell area, 12.9 % of the core: the 39 cells from the flow's synthesis (610 um², 6 `sg13g2_dfrbpq_1` and the `sg13g2_lgcp_1` among them), 7 port buffers, 3 clock buffers and 7 hold delay cells. `make logic` converts this final netlist into `cells/lna_seq.spice`, so the transistor benches simulate the routed sequencer's cells, hold delays and buffers included. The router left 12 violations after its first pass and none after its third. The logic bench runs the flow itself and then `rtl/lna_seq_tb.sv` with `-DKIT_CELLS` on the final netlist and the kit's Verilog cell models (`doc/sequencer.md`).
