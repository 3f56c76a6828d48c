# Wake-up sequencer

`lna_seq` turns the amplifier on when `en` rises, holds the bias nodes in precharge for one to four clock cycles, and raises `rdy` seven cycles after precharge ends. It is written in `rtl/lna_seq.sv` and taken through the kit's OpenROAD flow (see Sequencer place and route) to routed sg13g2 standard cells. The cell netlist `cells/lna_seq.spice` is generated from the flow's final netlist, so you edit the RTL and run `make logic` again.

## Ports

| Port | Direction | Description |
|---|---|---|
| `clk` | input | 124.8 MHz clock, loaded only by the clock gate |
| `rst_n` | input | asynchronous reset, active low |
| `en` | input | enable request, launched on a rising `clk` edge |
| `tpre1`, `tpre0` | input | precharge length code |
| `pwr_n` | output | low while the amplifier is on (header gates) |
| `pre` | output | high during precharge |
| `rdy` | output | high once the amplifier has settled |
| `vddd`, `vss` | supply | sequencer supply and ground |

After reset `pwr_n` is high and `pre` and `rdy` are low.

## Timing

The first `clk` edge that samples `en` high turns the amplifier on. Times below count from the edge that launches `en`, one cycle before that sampling edge.

| tpre1 tpre0 | Precharge | pwr_n falls, pre rises | pre falls | rdy rises |
|---|---|---|---|---|
| 0 0 | 1 cycle | 8.0 ns | 16.0 ns | 72.1 ns |
| 0 1 | 2 cycles | 8.0 ns | 24.0 ns | 80.1 ns |
| 1 0 | 3 cycles | 8.0 ns | 32.1 ns | 88.1 ns |
| 1 1 | 4 cycles | 8.0 ns | 40.1 ns | 96.2 ns |

When `en` falls, the next edge raises `pwr_n` and clears `pre` and `rdy`, whatever state the sequence had reached. If `en` rises again one cycle later, the whole sequence starts over with a full precharge. A reset with `en` high starts the sequence on the first edge after `rst_n` is released. Release `rst_n` away from a rising `clk` edge, because the release is not synchronised.

## Clock gate

Every flip-flop is clocked through one kit clock gate, `sg13g2_lgcp_1`, instantiated by name in the RTL. Its enable is high only while `en` differs from the on state or the settling count is running, so the clock stops in power-down and during reception. The gate latches its enable while `clk` is low, so an `en` edge launched just after a rising edge always opens the next edge.

The Liberty marks `sg13g2_lgcp_1` as dont_use. The flow keeps the instance because it comes from the RTL, and `flow/run.sh` stops if the final netlist has lost it.

In the final netlist the flip-flops are clocked through the gate and two levels of `sg13g2_buf_4`. `en` reaches the D input of the on flip-flop through an input buffer and two hold delay cells (`sg13g2_dlygate4sd3_1`), which the flow adds because the constraints let `en` change as early as the `clk` edge itself. Launch `en` from a flip-flop on `clk` all the same.

## Build and check

`make logic` runs `flow/run.sh` into `build/flow/lna_seq` (about a minute on one core), reads the final netlist `6_final.v` into Yosys with the kit Liberty as black boxes (`logic/flow_netlist.tcl`), and writes `build/logic/lna_seq.spice` through `logic/netlist_to_spice.py`. The converter takes each cell's pin order from the kit SPICE library, and it fails on a constant, an unconnected input or a net with two drivers. signoff checks that `cells/lna_seq.spice` matches the built copy, so commit the regenerated file with the RTL.

The flow writes `6_final.v` without physical-only cells. In this design those are fillers alone (34 `sg13g2_fill_1` and 1511 `sg13g2_fill_2` in `6_final.def`; the flow places no tap, decap or antenna cells), and the kit SPICE defines the fillers as empty subcircuits, so the SPICE netlist loses nothing by their absence.

The Icarus bench `rtl/lna_seq_tb.sv` checks the timing table for all four codes, `en` falling during precharge and during settling, `en` rising again one cycle after it fell, a shortened code during precharge, the stopped clock, and unknown outputs during and after reset. It prints one line per check and ends with `bench_failures` and `reset_unknowns`. It exits non-zero when a check fails. With `-DKIT_CELLS` the same bench runs a gate netlist on the kit's Verilog cell models.

### Logic bench

`logic/run_bench.sh` runs `rtl/lna_seq_tb.sv` in Icarus twice: on the RTL, and on the flow's final netlist `6_final.v` with the kit's Verilog cell models. It makes that netlist itself, by running `flow/run.sh` in its own folder, so it reads nothing that `make logic` built and takes about 75 s on one core. The kit's Verilog models include the filler, decap and antenna cells, so a netlist that keeps them compiles too. The script prints progress, the flow's progress lines and each failed check, then two figures summed over both runs, which the signoff bench `logic` judges:

| Figure | Meaning | Limit |
|---|---|---|
| `bench_failures` | failed checks | 0 |
| `reset_unknowns` | unknown outputs sampled after reset | 0 |

A failed compilation or flow run, a crashed or unfinished run, or a missing figure ends the script with a non-zero exit. Failed checks show in the figure instead. Logs go to `$SIGNOFF_DIR`, or to `build/logic/bench` when you run the script yourself; the flow works in `flow` below that folder and writes its whole output, slack figures included, to `flow.log`. The slack and route figures themselves are judged by the signoff bench `flow`.

The bench puts the sequencer around `rtl/lna_settle_model.sv`, whose `settled` output rises once the amplifier is as settled as the ss_cold wake run (tpre code 00, extracted core) showed it at `rdy`:

| Condition | Time | From that run |
|---|---|---|
| `pwr_n` low | 63.55 ns | rdy at 82.5 ns less pre's rise at 18.95 ns, which stands in for `pwr_n`'s fall |
| `pre` high | 7.95 ns | pre high for 0.992 cycles |
| `pre` low | 55.6 ns | rdy at 82.5 ns less pre's fall at 26.9 ns |

At rdy in that run, the supply current error was 1.08 % (limit 2 %) and the 8 GHz gain error 0.054 dB (limit 1 dB). The bench checks every `rdy` edge against the model, and prints a margin of 0.49 ns at each tpre code. If the wake results move, type the new figures into the model. The reset test resets the sequencer part-way through a wake-up at every tpre code. It checks for unknown outputs while reset is held and at every edge after release, then checks the timing that follows.

## Results

The routed sequencer has 56 cells and 818 um² of cell area, and its SPICE netlist has 476 transistors:

| Cells | Count |
|---|---|
| `sg13g2_dfrbpq_1` flip-flops | 6 |
| `sg13g2_lgcp_1` clock gate | 1 |
| logic gates | 32 |
| `sg13g2_buf_1` port buffers | 7 |
| `sg13g2_buf_4` clock buffers | 3 |
| `sg13g2_dlygate4sd3_1` hold delay cells | 7 |

| Run | Result |
|---|---|
| Icarus, RTL (`logic/run_bench.sh`) | 109 checks, 0 failures, 0 unknown outputs |
| Icarus, flow's final netlist on kit cell models (`logic/run_bench.sh`) | 109 checks, 0 failures, 0 unknown outputs |

With the planted fault `tests/faults/sequencer_count.patch` (settling count one cycle short), the bench reports 40 failures, 20 in each run.

The sequencer also acts as transistors in every transient bench of the signoff run. The wake bench measures its edges inside the whole macro, from the en edge, with clk, en and rst_n from kit buffers with 100 ps edges. The times below are from the `signoff run signoff/orthoband.toml --release` that the README quotes, with the sequencer converted from the flow's final netlist and the extracted core.

| Corner | pre falls, tpre 1 | rdy rises, tpre 1 | pre falls, tpre 4 | rdy rises, tpre 4 |
|---|---|---|---|---|
| tt | 16.64 ns | 72.46 ns | 40.68 ns | 96.49 ns |
| ss_hot | 17.16 ns | 72.79 ns | 41.18 ns | 96.83 ns |
| ss_cold | 17.14 ns | 72.80 ns | 41.17 ns | 96.84 ns |
| ff_hot | 16.42 ns | 72.29 ns | 40.46 ns | 96.33 ns |

In the powerdown bench of the same run (ff_hot, en low, clk running) the sequencer's supply draws 2.69 uA. That current comes from the clock gate's own input stage and stays within the 3 uA that the power-down budget gives the sequencer.
