# Signal path

The signal path runs from the 50 ohm port through the bond wire, the fitted second-order ladder and the stage-1 cascode into the stage-2 common-source stage and the detector's input pair. The values below are in `cells/lna_passives.spice`, `cells/lna_stage1.spice` and `cells/lna_stage2.spice`. The signoff figures of the whole macro are in the README.

## How the devices are written

M1, M2 and M3 are written one finger an instance on the kit's RF calibration, `rfmode=1` with `pre_layout=0`, which is the form that signoff's extraction gives the drawn core. The model adds its gate resistance offset once per instance, so a multi-finger instance or the model's own pre-layout charge estimate would read several dB less gain than the drawn core gives (`notes/signal-rf-model-forms.md`). M4 is written the same way on `rfmode=0`, because its RF model stalls the start-up transient near zero supply (`notes/signal-m4-rf-stall.md`). No instance carries m=.

## Values

| Element | Value | Reason |
|---|---|---|
| LP1 | 1.732 nH, 8.71 ohm | fitted shunt branch, with the bond wire and the pad in the network |
| CP1 | 83 fF (7.37 µm square) | trims the shunt branch with the 60 fF pad |
| Lg | 0.205 nH, 1.03 ohm | series branch; the bond wire carries most of the series inductance |
| Ls | 0.305 nH, 1.53 ohm | sets R_IN = gm1·Ls/Cgs1 for the match |
| Cs2 | 4.6 pF (55.1 µm square) | the fitted series capacitor; the fit for least noise drives it toward a DC block |
| Rb1 | 2 kohm (rppd 0.5 µm by 3.6 µm) | g1 follows vb1 by rdy after a one-cycle precharge with 4.6 pF on g1 |
| M1 | 270 µm, 108 fingers of 2.5 µm, L 0.13 µm | 5.5 mA at 20 µA/µm; the least noise figure of the width sweep |
| M2 | 202.5 µm, 81 fingers of 2.5 µm | low VGS, so M1 keeps 100 mV above saturation at ss |
| vcas decoupling | 2 pF (36.5 µm square) | RF ground for the cascode gate |
| L3 | 1.35 nH, 6.79 ohm | resonates with the d2 capacitance near 9.5 GHz, so its peak offsets stage 2's roll-off |
| Cc | 1.45 pF (30.9 µm square) | coupling into g3, fitted with L3 and Rfb |
| M3 | 80 µm, 32 fingers of 2.5 µm | 2.8 mA at 35 µA/µm |
| M4 | PMOS 75 µm, 30 fingers of 2.5 µm, L 0.13 µm | 117 mV above saturation at ss_hot, with less drain capacitance on vout |
| Rfb | about 2.3 kohm (rppd 2 µm by 17.4 µm) | high enough to spare the tank, low enough to hold mu above 1 |

Every inductor carries 2π·8 GHz·L/10 in series. Junction areas and perimeters follow the fingers.

The ladder, the stage-1 tank and stage 2 were first fitted on the schematic with estimated plate and route loads on g1, s1, d2, g3 and vout. Once the core was drawn, LP1, CP1, Lg, Ls and L3, which lie outside it, were fitted again against the extracted core from `signoff extract`; that fit found no values better than those above.

## M1's width and Cex

The chapter "Design of CMOS UWB LNA" (Gaubert, Battista, Fourquin, Bourdel, section 4.2) lets M1 sit at its noise-optimal width when its equation 38 holds, and adds a gate-source capacitor Cex when it does not. With the kit's noise parameters the equation fails (`notes/size-equation-38.md`). The first cut therefore took Cex and M1 at 180 µm.

`make sweep` (`sweep.md`) settles the choice by simulation instead: it steps M1 at fixed current, re-fits the input network at each width with and without Cex, and simulates the noise figure and gain at tt and ss_hot. M1 now has 108 fingers and no Cex. Cs2 stays the fitted series element, and the fit drives it to 4 to 7 pF, where it acts mostly as a DC block.

## Bias the blocks supply

Figures from the op bench on the schematic (`signoff run`, every corner).

| Node | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| vb1 | 0.617 V | 0.640 V | 0.696 V | 0.542 V |
| vcas | 1.028 V | 0.986 V | 1.041 V | 0.885 V |
| vdd1 | 1.181 V | 1.056 V | 1.058 V | 1.305 V |
| M1 current | 5.55 mA | 5.03 mA | 5.09 mA | 5.91 mA |
| M1 VDS above VDSAT | 174 mV | 111 mV | 136 mV | 103 mV |
