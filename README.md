# orthoband-lna

orthoband-lna is a power-gated low-noise amplifier macro for the 6 to 10 GHz impulse-radio UWB receiver on IHP SG13G2. It amplifies the antenna signal into the high-impedance input pair of the receiver's pulse detector and is switched on only around expected pulses. A clocked sequencer turns the stages on, precharges their bias nodes and flags the amplifier ready within a guaranteed time.

The input match is a second-order Chebyshev LC ladder in which M1's gate-source capacitance is the series capacitor and its inductive degeneration the resistive termination. The gate capacitor Cs2 only blocks DC. At the design's 5.5 mA, `make sweep` drives Cs2 to its DC-block limit at every M1 width from 72 to 144 fingers, and a plain DC block matches it to 0.02 dB of noise figure, so the series capacitor does not set M1's width here. It would begin to set the match past about 144 fingers, where the bond wire alone carries more series inductance than the ladder wants. Stage 1 is an sg13_lv cascode with a parallel-resonant load, and stage 2 is a common-source stage with a PMOS load and a resistive DC bias loop. The core (stages, bias, headers and capacitors) is drawn; the inductors stay lumped outside it.

```
             package          macro (orthoband_lna)
 50 ohm ──Lbw 0.5nH──┬── rfin ──Lg──┤Cs2├──┬─ g1      d2 ──┤Cc├── g3 ─┬─ M3/M4 ── vout ──▶ detector
 port                │              │      │ M1─M2 cascode ─┤          Rfb (vout to g3)      input pair
                   Cpad 60fF     LP1 ∥ CP1   │           L3 to vdd1
                                            Ls
 iref ──▶ lna_bias (mirrors, replica) ──▶ vb1 (M1 gate via Rb1), vcas (M2 gate), vbp (M4 gate)
 clk rst_n en tpre[1:0] ──▶ lna_seq ──▶ pwr_n (headers H1, H2), pre (precharge switches), rdy
```

## Results

The figures below come from `signoff run signoff/orthoband.toml`, the run that `make check` makes in CI, on the sources of this release. It ended SIGNOFF OPEN, so the macro is not signed off: it missed the rows `precharge_g1`, `mu_margin`, `bias_margin`, `mirror_mismatch_corners` and `gain_margin` and the IIP3 stretch row, and all six stand on the pending list. The run simulates the drawn core (lna_core) from its extraction, with the lumped inductors, the package and the sequencer's kit cells (converted from the OpenROAD flow's final netlist) around it. signoff's own table marks each row "on the schematic", because the lumped passives and the sequencer's cells have no layout; the core inside those runs is the extracted one. The loop, mirror and op benches open the circuit inside the core or probe its devices, so they run on the schematic. Each figure is the worst over the corners that the row names. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs). A range row runs at every corner of 1.08 to 1.32 V and -40 to 85 C, and shows under tt, ss_hot and ff_hot its worst over that range at the process, so ss_hot stands for ss_cold too.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Voltage gain, least over 6.5 to 9.5 GHz | ≥ 18 dB | 20.50 | 19.10 | 20.05 | 20.57 |
| Noise figure, worst over the band, referred to 290 K | ≤ 5.5 dB | 3.12 | 3.85 | 2.62 | 3.63 |
| S11, worst over the band | ≤ -7 dB | -10.44 | -9.63 | -10.08 | -10.42 |
| Group delay variation | ≤ 60 ps | 28.6 | 36.1 | 34.5 | 28.1 |
| Stability mu, least over 0.1 to 20 GHz | ≥ 1 | 1.056 | 1.077 | 1.051 | 1.067 |
| Stability mu, range (own row) | ≥ 1.05 | 1.021 (missed) | 1.003 (missed) | | 1.034 (missed) |
| Supply power, enabled, `vdda` and `vddd` (the reference's 50 µA beside it) | ≤ 12 mW | 11.56 | | | |
| Power-down current, clk running, `vdda` and `vddd` (the reference's 50 µA beside it) | ≤ 10 µA | | | | 5.21 |
| Wake-up supply current error at 100 ns, tpre 1 and 4 cycles | ≤ 2 % | 0.238 | 0.412 | 0.317 | 0.162 |
| Wake-up 8 GHz gain error at 100 ns, tpre 1 and 4 cycles | ≤ 1 dB | 0.015 | 0.021 | 0.016 | 0.011 |
| Supply current error after rdy rises, tpre 1 and 4 (own row) | ≤ 2 % | 0.898 | 1.236 | 0.429 | 0.271 |
| 8 GHz gain error after rdy rises, tpre 1 and 4 (own row) | ≤ 1 dB | 0.045 | 0.053 | 0.020 | 0.013 |
| vdda droop inside the macro through 1 nH of supply wire (own row) | ≤ 30 mV | 15.8 | 7.5 | 9.0 | 24.1 |
| Peak supply current against its final value (own row) | ≤ 2 | 1.15 | 1.08 | 1.06 | 1.17 |
| Stage-2 bias loop phase margin (schematic) | ≥ 45° | 91.8 | 93.9 | 92.3 | 91.8 |
| Start-up supply current error | ≤ 2 % | 0.004 | 0.026 | 0.022 | 0.002 |
| M1 current error, 20 mismatch samples at tt (schematic) | ≤ 10 % | 4.12 | | | |
| M1 current error, 20 mismatch samples at ss_cold and ff_hot (own row, schematic) | ≤ 10 % | | | 11.11 (missed) | 9.79 |
| M1 VDS above VDSAT (own row, schematic) | ≥ 100 mV | 194.4 | 111.3 | 134.3 | 140.4 |
| M1 VDS above VDSAT, range (own row, schematic) | ≥ 100 mV | 114.2 | 111.3 | | 108.7 |
| Bias sources and cascodes, VDS above VDSAT, range (own row, schematic) | ≥ 50 mV | -157.6 (missed) | -197.1 (missed) | | -120.9 (missed) |
| Cascode bias branch current against its 100 µA, range (own row, schematic) | ≥ 0.15 | 0.351 | 0.174 | | 0.597 |
| Least gain, 20 mismatch samples at ss_hot (own row) | ≥ 18 dB | | 18.93 | | |
| Least gain at ss_hot, budget for the package (own row) | ≥ 19.5 dB | | 19.10 (missed) | | |
| UWB pulse energy gain after wake-up | ≥ 18 dB | 23.39 | 21.71 | 22.88 | 23.43 |
| Pulse energy gain in two enable windows | ≥ 18 dB | 23.39 | | | |
| vcas drop below vdd1 with the precharge held, as a share of its drop once released (own row, precharge bench) | ≤ 0.5 | < 0.001 | < 0.001 | 0.001 | < 0.001 |
| g1 distance from its settled value when the precharge ends, tpre 1 and 4 (own row) | ≤ 10 mV | 18.9 (missed) | 3.1 | 44.6 (missed) | 17.6 (missed) |
| Precharge length against the tpre count, tpre 1 and 4 (own row) | ≤ 0.25 cycles | 0.010 | 0.014 | 0.013 | 0.003 |
| Verilog-A model's 8 GHz gain against the extracted macro, fitted at each corner | ≤ 1 dB | 0.133 | 0.135 | 0.125 | 0.124 |
| Verilog-A model's own 8 GHz gain (own row) | ≥ 18 dB | 23.85 | 22.19 | 23.35 | 23.87 |
| Sequencer bench failures, RTL and the flow's final netlist in Icarus (no corner) | 0 | 0 | | | |
| Unknown sequencer outputs after reset, every tpre code (no corner) | 0 | 0 | | | |
| Sequencer setup slack, routed, slow and fast Liberty, 5 % derate (no corner) | ≥ 0 ns | 3.81 | | | |
| Sequencer hold slack, routed, slow and fast Liberty, 5 % derate (no corner) | ≥ 0 ns | 0.12 | | | |
| Sequencer detailed-route violations (no corner) | 0 | 0 | | | |
| Noise figure at typical (stretch) | ≤ 4.5 dB | 3.12 | | | |
| IIP3, two-tone at typical (stretch) | ≥ -12 dBm | -13.94 (missed) | | | |

The RF rows on the schematic alone (`signoff sim signoff/orthoband.toml ac sp noise --corner tt,ss_hot,ss_cold,ff_hot --schematic --samples 0`, the run that `make datasheet` made on the same sources: the same cells with no wire loads) show what the drawn core costs. `doc/layout.md` gives the reasons.

| Row | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| Voltage gain, least (dB) | 23.51 | 21.19 | 22.53 | 23.67 |
| Noise figure, worst (dB) | 2.97 | 3.79 | 2.51 | 3.44 |
| S11, worst (dB) | -10.66 | -10.26 | -11.18 | -10.57 |
| Group delay variation (ps) | 15.3 | 24.4 | 24.0 | 10.5 |
| mu, least | 1.059 | 1.078 | 1.053 | 1.073 |

The extracted core loses about 2.1 to 3.1 dB of gain against the schematic, which leaves 1.10 dB above the limit at ss_hot and misses the 19.5 dB budget that `gain_margin` keeps for the package. The IIP3 stretch row misses by 1.9 dB; the first cut, whose pulse gain at tt was 1.8 dB lower, read -11.67 dBm. mu has the thinnest margin: 1.051 at ss_cold, and 1.003 at ss, 1.32 V and -40 C within the range.

The ac, sp and transient benches run on the KLU solver, which made the whole check about twice as fast; the pulse benches set trtol to 1 so that their step control follows the pulse (`doc/notes/extract-pulse-step-control.md`).

`signoff/pending` lists what is still open, and CI prints it: the five rows and the stretch row that the run above missed. The Verilog-A model (`doc/model.md`) is fitted at each corner from block runs of the extracted core by the `model` bench, whose planted fault (`fault_stage1_sizing`, Ls typed ten times too large in `lna_passives`) pulls the model's own gain below its floor. The short precharge bench (`benches/precharge.sp`) solves the core's operating point with the precharge held and released; its planted fault (`fault_precharge`, the vcas bypass on the wrong phase in the schematic and the layout script alike) is caught by its row. The sequencer's bench and reset test run in signoff as the `logic` bench (`doc/sequencer.md`), and its OpenROAD flow as the `flow` bench (`doc/flow.md`); the planted off-by-one in its count (`fault_sequencer_count`) is caught by the logic bench.

### How the design was sized

- **RF model.** M1, M2 and M3 are written one finger an instance on the kit's RF calibration (`rfmode=1`, `pre_layout=0`), the form that the extraction gives them. M4 stays on the low-frequency calibration, one finger an instance, because its RF model stalls the start-up transient near zero supply; at ss_hot on the schematic that reads 0.25 dB more gain than `rfmode=1` on M4 (`doc/notes/signal-m4-rf-stall.md`).
- **M1 width.** `make sweep` steps M1 at fixed current and re-fits the input network at each width with Cs2 fitted, with Cs2 as an ideal DC block, and with Cex (`doc/sweep.md`, curve in `doc/sweep.png`). Every fit converges off its bounds. The least noise figure at ss_hot is at 90 fingers, 0.03 to 0.05 dB under 108, which is within what the fits resolve, so M1 keeps 108 fingers of 2.5 µm (270 µm). Cs2 is a 4.6 pF DC block, kept that small because the precharge must charge it within one cycle. Cex is gone.
- **Passives.** LP1, CP1, Lg, Ls and L3 lie outside the drawn core, and were re-fitted against the extracted core with `signoff extract`.
- **Headroom.** M2 is 81 fingers wide with a low VGS, vcas comes from a diode branch that carries 16 to 106 µA over the corners, and the op bench prints every cascode's margin (`doc/notes/bias-headroom-at-ss.md`).
- **Wake.** The headers turn on through resistor-ramped gates, so the supply current peaks at 1.17 times its final value at most, and rdy rises only after the current and gain have settled within the wake limits.

## Using it

You need the machine's tools on PATH: ngspice 45, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To simulate every bench at typical and print its figures and rows:

```
make sim
```

Add `CORNER=ss_hot` (or `ss_cold`, `ff_hot`) for another corner and `BENCHES="ac noise"` for a subset. On a fresh clone it first makes the Python environment in `build/venv` from `requirements.txt`; every make target puts that environment first on PATH.

To run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

It installs the Python packages into `build/venv` and calls `make check`, which maps the sequencer, runs the extractor tests and the sequencer's Icarus benches, draws the core, signs off the drawn core alone (`signoff run signoff/lna_core.toml`: DRC, LVS, extraction, one gain row and a planted layout fault) and then the whole macro (`signoff run signoff/orthoband.toml`).

| Target | What it does |
|---|---|
| `make tables` | sweeps sg13_lv NMOS and PMOS against current density into `build/tables/` (gm/ID, fT, Cgg, noise parameters, A) |
| `make size BAND=6e9:10e9` | fits the input network and prints both sides of equation 38, writes `build/size.json` |
| `make logic` | takes `rtl/lna_seq.sv` through the OpenROAD flow and converts its final netlist into `build/logic/lna_seq.spice` |
| `make sim CORNER=tt` | runs the benches at one corner through `signoff sim` |
| `make test` | pytest on the extractors and sizing, and the RTL and gate-level Icarus benches |
| `make check` | `make test`, then the whole sign-off |
| `make model` | fits the Verilog-A model at tt and runs its long records: a train of UWB pulses, the pulse against the transistors, a compression sweep (`doc/model.md`) |
| `make datasheet` | writes `doc/datasheet.md`, its plots and Touchstone files in `build/datasheet/` from the last `signoff run` (made first if missing) and a schematic run of the RF benches |
| `flow/run.sh` | takes the sequencer through the kit's OpenROAD flow and prints its slack and route violations (`doc/flow.md`); signoff runs it as the `flow` bench |

## Ports

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | RF input at the pad, fed from the 50 ohm source through the bond wire |
| `vout` | output | RF output into the detector input pair |
| `iref` | input | 50 µA reference current, sunk by the mirror; keep it flowing at all times, power-down included, since with it opened while the macro is off the wake-up supply current row fails with tpre 1 |
| `clk` | input | 124.8 MHz sequencer clock |
| `rst_n` | input | asynchronous reset, active low |
| `en` | input | enable request, launched on a rising clk edge |
| `tpre1`, `tpre0` | input | precharge length code: 00, 01, 10, 11 give 1, 2, 3, 4 cycles |
| `rdy` | output | high once the amplifier has settled |
| `vdda`, `vddd` | supply | 1.08 to 1.32 V, analog core and sequencer |
| `vss` | ground | one ground for core, sequencer and substrate |

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the generated sequencer netlist |
| `benches/` | ngspice decks of the signoff benches and their fixtures (package, detector copy, reference, drivers) |
| `orthoband/` | extractors, bench post scripts, device tables, input network sizing, the model's fits and bench, the datasheet generator |
| `rtl/`, `logic/` | the sequencer's SystemVerilog, its Icarus bench, the logic bench script and the netlist converter |
| `model/` | the Verilog-A model of the macro (`doc/model.md`) |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the failures met on the way |
