# Signal path

The signal path runs from the 50 ohm port through the bond wire, the fitted second-order ladder and the stage-1 cascode into the stage-2 common-source stage and the detector's input pair. The values below are in `cells/lna_passives.spice`, `cells/lna_stage1.spice` and `cells/lna_stage2.spice`. The values were fitted on a design-time bench in which vdd1 and vdd2 are ideal sources 30 mV under the supply, vb1 and vbp are ideal voltages found at each corner for 5.5 mA and 2.8 mA (what the mirrors do), and vcas sits at vdd1. That bench is not kept in the project, and its figures below are marked as such. The signoff figures of the whole macro, with its own bias, headers and sequencer, are in the README.

## Values

| Element | Value | Reason |
|---|---|---|
| LP1 | 1.36 nH, 6.84 ohm | fitted shunt branch, resonant at 7.4 GHz with CP1 and the pad |
| CP1 | 0.28 pF (13.6 µm square) | tunes the shunt branch near f0 = 7.75 GHz |
| Lg | 0.74 nH, 3.72 ohm | series branch |
| Ls | 0.46 nH, 2.31 ohm | sets R_IN = gm1·Ls/(Cgs1 + Cex), 44 to 48 ohm over the band |
| Cs2 | 5.0 pF (57.7 µm square) | fitted series element and DC block |
| Cex | 89 fF (7.65 µm square) | makes up the series capacitance with M1 at its noise-optimal width |
| Rb1 | 2 kohm (rppd 0.5 µm by 3.6 µm) | lets g1 settle by 100 ns after a one-cycle precharge, at 0.14 dB of noise figure |
| M1 | 180 µm, 72 fingers of 2.5 µm, L 0.13 µm | Ropt of 33 ohm in the cascode at 7.75 GHz |
| M2 | 120 µm, 48 fingers of 2.5 µm | keeps M1 saturated at 1.05 V with vcas at vdd1 |
| vcas decoupling | 2 pF (36.5 µm square) | RF ground for the cascode gate |
| L3 | 1.86 nH, 9.35 ohm | resonates with C3 at 9.8 GHz, Q3 of 1.5 |
| Cc | 1.25 pF (28.8 µm square) | coupling into g3 |
| M3 | 80 µm, 32 fingers of 2.5 µm | 2.8 mA at 35 µA/µm |
| M4 | PMOS 100 µm, 40 fingers of 2.5 µm, L 0.13 µm | stays saturated at 1.05 V and ss |
| Rfb | 0.81 kohm (rppd 2 µm by 6 µm) | sets vout to VGS3 and keeps mu above 1 |

Every inductor carries 2π·8 GHz·L/10 in series. Junction areas and perimeters follow the fingers, with sources on the outside and 0.3 µm of diffusion per region.

## Bias the blocks must supply

| Node | tt | ss_hot | ss_cold | ff_hot | DC gate current |
|---|---|---|---|---|---|
| vb1 (M1 at 5.5 mA) | 0.659 V | 0.703 V | 0.753 V | 0.562 V | under 0.2 nA |
| vcas | vdd1 (1.17 V) | 1.05 V | 1.05 V | 1.29 V | under 0.3 nA |
| vbp (M4 at 2.8 mA) | 0.465 V | 0.274 V | 0.236 V | 0.698 V | under 0.4 nA |
| vout (set by Rfb) | 0.647 V | 0.678 V | 0.727 V | 0.567 V | |

vcas must not fall below 1.0 V at ss, or M1 leaves saturation (see `notes/signal-ss-headroom.md`).

## Equation 38 and Cex

The 0.2 dB ladder for 6 to 10 GHz (g1 = 1.0379, g2 = 0.6746, g3 = 1.5386, b = 0.5164) wants R_IN = 32.5 ohm and a series capacitance of 315 fF. With the drain of a 180 µm M1 held at a fixed voltage the kit gives A = 0.27 at 7.75 GHz and 29 µA/µm. In the cascode with M2, Re(Zopt) rises to 32.8 ohm, so A = 0.36 on Cgg (227 fF) or 0.47 on the measured input capacitance (292 fF). A·g3 is 0.41, 0.56 or 0.72 against b/g2 = 0.766, so equation 38 of the chapter "Design of CMOS UWB LNA" (Gaubert, Battista, Fourquin, Bourdel, section 4.2) fails in every reading. The cells therefore take the Cex branch, with M1 at the width whose Ropt equals 32.5 ohm (180 µm).

The noise figures of the three choices come from the design-time bench with Rb1 of 9.8 kohm.

| Choice | M1 | Cex | Noise figure, tt | Noise figure, ss_hot |
|---|---|---|---|---|
| Cex branch (in the cells) | 180 µm | 89 fF | 2.64 dB | 2.87 dB |
| Cs2 alone, refitted | 180 µm | none | 2.82 dB | 2.97 dB |
| Cs2 alone, width fitted | 268 µm | none | 2.42 dB | 2.60 dB |

Note that the bond wire lowers the series capacitance that the fitted network needs to about 240 fF, and that the widest M1 without Cex gives the lowest noise figure on this bench. Its other figures are close to the Cex branch (least gain 21.76 dB, S11 −15.3 dB, group delay variation 6.8 ps, mu 1.19 at tt). The fitted Cex settles near the smallest cap_cmim.
