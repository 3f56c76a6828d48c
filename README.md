# orthoband-lna

orthoband-lna is a power-gated low-noise amplifier macro for the 6 to 10 GHz impulse-radio UWB receiver on IHP SG13G2. It amplifies the antenna signal into the high-impedance input pair of the receiver's pulse detector and is switched on only around expected pulses. A clocked sequencer turns the stages on, precharges their bias nodes and flags the amplifier ready within a guaranteed time.

The input match is a second-order Chebyshev LC ladder in which M1's gate-source capacitance is the series capacitor and its inductive degeneration the resistive termination. A series gate capacitor Cs2 and a small gate-source capacitor Cex let M1 sit at its noise-optimal width while the match holds. Stage 1 is an sg13_lv cascode with a parallel-resonant load, and stage 2 is a common-source stage with a PMOS load and a resistive DC bias loop.

```
             package          macro (orthoband_lna)
 50 ohm ──Lbw 0.5nH──┬── rfin ──Lg──┤Cs2├──┬─ g1      d2 ──┤Cc├── g3 ─┬─ M3/M4 ── vout ──▶ detector
 port                │              │   Cex│ M1─M2 cascode ─┤          Rfb (vout to g3)      input pair
                   Cpad 60fF     LP1 ∥ CP1   │           L3 to vdd1
                                            Ls
 iref ──▶ lna_bias (mirrors, replica) ──▶ vb1 (M1 gate via Rb1), vcas (M2 gate), vbp (M4 gate)
 clk rst_n en tpre[1:0] ──▶ lna_seq ──▶ pwr_n (headers H1, H2), pre (precharge switches), rdy
```

## Results

All figures below are from one `signoff run signoff/orthoband.toml` on the schematic (transistor netlists with estimated wire loads, no layout yet), with the sequencer acting as kit standard cells in every transient. Each is the worst over the corners that the row names. The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C, passives wcs), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Voltage gain, least over 6.5 to 9.5 GHz | ≥ 18 dB | 19.84 | 18.65 | 19.56 | 19.66 |
| Noise figure, worst over the band, referred to 290 K | ≤ 5.5 dB | 3.16 | 3.93 | 2.69 | 3.63 |
| S11, worst over the band | ≤ -7 dB | -15.4 | -13.4 | -14.5 | -15.6 |
| Group delay variation | ≤ 60 ps | 16.3 | 13.3 | 15.4 | 21.6 |
| Supply power, enabled | ≤ 12 mW | 10.87 | | | |
| Power-down current, clk running | ≤ 10 µA | | | | 3.79 |
| Wake-up supply current error at 100 ns, tpre 1 and 4 cycles | ≤ 2 % | 0.008 | 0.094 | 0.217 | 0.036 |
| Wake-up 8 GHz gain error at 100 ns, tpre 1 and 4 cycles | ≤ 1 dB | 0.001 | 0.003 | 0.005 | 0.001 |
| Stability mu, least over 0.1 to 20 GHz | ≥ 1 | 1.34 | 1.32 | 1.31 | 1.39 |
| Stage-2 bias loop phase margin | ≥ 45° | 93.4 | 95.4 | 94.4 | 93.5 |
| Start-up supply current error | ≤ 2 % | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| M1 current error, 20 mismatch samples at tt | ≤ 10 % | 5.76 | | | |
| UWB pulse energy gain after wake-up | ≥ 18 dB | 21.62 | 20.24 | 21.35 | 21.47 |
| Pulse energy gain in two enable windows | ≥ 18 dB | 21.62 | | | |
| Precharge length against the tpre count, tpre 1 and 4 (own row) | ≤ 0.25 cycles | 0.003 | 0.004 | 0.004 | 0.001 |
| Noise figure at typical (stretch) | ≤ 4.5 dB | 3.16 | | | |
| IIP3, two-tone at typical (stretch) | ≥ -12 dBm | -11.67 | | | |

The whole `make check` took 224 s of wall time on 8 cores (the signoff spec check itself 216 s), and `.ci/run` under 5 minutes with the Python install.

Rows still open are listed in `signoff/pending`, which CI prints: the Verilog-A model and its gain row, the sequencer's signoff bench, reset test and OpenROAD flow, the drawn and extracted core, and the planted faults. No row is yet met on an extracted layout, which the specification asks of gain, noise figure, S11 and group delay.

The first cut uses the Cex branch. With the kit's noise parameters the chapter's equation 38 (A·g3 ≥ b/g2) fails: `make size` reports A = 0.264 at the noise-optimal density, so A·g3 = 0.41 against b/g2 = 0.77. Cs2 therefore stays a fitted series element and DC block, and an 89 fF MIM capacitor from gate to source makes up the ladder's capacitance with M1 at 180 µm. A design-time bench with ideal bias sources (not kept in the project) found that a wider M1 (268 µm) without Cex would give about 0.2 dB less noise figure, and `make size` leans the same way by 0.13 dB. That choice is left for the next revision.

## Using it

You need the machine's tools on PATH: ngspice 45, Yosys with read_slang, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages of `requirements.txt`, and `signoff`. `signoff` is the project's sign-off tool. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

To simulate every bench at typical and print its figures and rows:

```
make sim
```

Add `CORNER=ss_hot` (or `ss_cold`, `ff_hot`) for another corner and `BENCHES="ac noise"` for a subset.

To run the tests and the whole sign-off, as CI does:

```
bash .ci/run
```

It installs the Python packages into `build/venv` and calls `make check`, which maps the sequencer, runs the extractor tests and the sequencer's Icarus benches, and then `signoff run signoff/orthoband.toml`.

| Target | What it does |
|---|---|
| `make tables` | sweeps sg13_lv NMOS and PMOS against current density into `build/tables/` (gm/ID, fT, Cgg, noise parameters, A) |
| `make size BAND=6e9:10e9` | fits the input network and prints both sides of equation 38, writes `build/size.json` |
| `make logic` | maps `rtl/lna_seq.sv` onto sg13g2 cells and writes `build/logic/lna_seq.spice` |
| `make sim CORNER=tt` | runs the benches at one corner through `signoff sim` |
| `make test` | pytest on the extractors and sizing, and the RTL and gate-level Icarus benches |
| `make check` | `make test`, then the whole sign-off |

## Ports

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | RF input at the pad, fed from the 50 ohm source through the bond wire |
| `vout` | output | RF output into the detector input pair |
| `iref` | input | 50 µA reference current, sunk by the mirror and opened in power-down |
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
| `orthoband/` | extractors, bench post scripts, device tables and input network sizing |
| `rtl/`, `logic/` | the sequencer's SystemVerilog, its Icarus bench and its Yosys mapping |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design notes, the design review table and the failures met on the way |
