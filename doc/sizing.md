# Device tables and input network sizing

`make tables` characterizes the kit's sg13_lv transistors against drain current density, and `make size` turns those tables and the second-order Chebyshev ladder into starting values for the input network and M1. The cells do not read either result. You type the chosen values into the cells, each with a comment on its reason, and the ngspice benches then give the figures of the real circuit.

## Tables

```
python -m orthoband.tables build/tables [--corner tt|ss|ff]
```

Each device is 40 fingers of 2.5 µm at L = 0.13 µm (100 µm in all) with VDS = 0.6 V (−0.6 V for the PMOS) and the kit's own junction estimate written out as `as`, `ad`, `ps` and `pd`. A VGS sweep finds the gate voltage of 25 densities spaced evenly in log from 1 to 300 µA/µm. The PMOS table stops at the density reached at |VGS| = 1.32 V, about 187 µA/µm at tt. At each density one deck measures gm and Cgg with an AC drive on the gate at 100 MHz and gds with an AC drive on the drain. A second deck runs `.noise` from eight source impedances and takes the shorted drain current as its output. The noise parameters are fitted from F = Fmin + Rn/Gs·|Ys − Yopt|² at every frequency from 1 to 20 GHz in 0.5 GHz steps. The fit must match every noise factor within 1e-3 or the command fails, and at tt it matches within 1.4e-7. Six ngspice runs take 0.8 s of CPU in all, at most three at once and one thread each. The decks and logs are kept in `build/tables/ngspice/`. Every process corner is run at 27 C.

| File | Contents |
|---|---|
| `sg13_lv_nmos_tt.csv`, `sg13_lv_pmos_tt.csv` | one row per density, noise parameters at 8 GHz for 100 µm |
| `sg13_lv_nmos_tt_noise.csv`, `sg13_lv_pmos_tt_noise.csv` | Fmin, Rn, Gopt and Bopt for 100 µm at every density and frequency |

| Column | Meaning |
|---|---|
| `density_uA_per_um` | measured drain current over width |
| `vgs_V` | gate-source voltage (negative for the PMOS) |
| `id_mA` | drain current of the 100 µm device |
| `gm_over_id_per_V` | gm/ID |
| `ft_GHz` | gm/(2π·Cgg) |
| `cgg_fF_per_um`, `gds_uS_per_um` | Cgg and gds per µm of width |
| `fmin_dB`, `rn_ohm`, `gopt_mS`, `bopt_mS` | noise parameters of the 100 µm device at 8 GHz, F referred to 290 K |
| `a_eq29`, `b_eq29` | A and B of equation 29 of the chapter "Design of CMOS UWB LNA" (Gaubert, Battista, Fourquin, Bourdel), section 4.2 |

The chapter writes the optimum noise impedance of the degenerated stage as Zopt = A/(ωCgs1) − B/(jωCgs1) − jωLs. For the device alone this gives A = ω·Cgs1·Re(1/Yopt) and B = ω·Cgs1·Im(1/Yopt). Cgs1 is taken as the measured Cgg, so A does not depend on width.

| NMOS at tt | 27.9 µA/µm | 42 µA/µm |
|---|---|---|
| VGS | 0.624 V | 0.672 V |
| gm/ID | 9.24 /V | 7.96 /V |
| fT | 33.0 GHz | 41.7 GHz |
| Cgg | 1.24 fF/µm | 1.27 fF/µm |
| Fmin at 8 GHz | 0.35 dB | 0.32 dB |
| A | 0.235 | 0.264 |

Note that the kit's PSP model gives a very low Fmin at 8 GHz with Yopt close to −jωCgg. Its Fmin − 1, Gopt and Bopt grow in proportion to frequency, and Rn falls by about 8 % from 1 to 20 GHz.

## Sizing

```
python -m orthoband.size --band 6e9:10e9 --tables build/tables [--ripple 0.2] [--fit-band 6.5e9:9.5e9] [--out build/size.json]
```

The band sets f0 = √(f1·f2) and b = (f2 − f1)/f0. The ripple must be 0.2 dB or less, because the lossless ladder's group delay variation over 6.5 to 9.5 GHz grows from 26 ps at 0.1 dB to 35 ps at 0.2 dB and 59 ps at 0.5 dB. A band that is reversed, empty, non-numeric or outside 1 to 20 GHz ends the command with one line on standard error and status 2. The fit band defaults to the band narrowed by an eighth of its width at each edge.

The command computes the chapter's element values (equations 14 to 18) and M1's noise-optimal width from equation 31, ω0·Cgs1·R_IN = A, at 5.5 mA. It prints both sides of equation 38, A·g3 ≥ b/g2. It then fits the whole input network twice by differential evolution with a fixed seed, starting from the Chebyshev values. The network model holds the 0.5 nH bond wire with 2.51 Ω, the 60 fF pad, LP1 with CP1, Lg, Cs2, M1 as Cgg, gm and gds from the tables with its noise parameters scaled to its width, Cex and Ls. Every inductor carries 2π·8 GHz·L/10 in series, and the passives are at 27 C. The fit minimizes the worst noise figure over the fit band, with penalties for S11 above −10 dB (heavier above −7 dB) and for a group delay variation above 35 ps. The group delay is that of M1's drain current per source EMF with the drain shorted. The model leaves out Cgd, M1's gate resistance (about 1 Ω for 100 µm at 8 GHz), Rb1 and the later stages.

| Choice | Free elements |
|---|---|
| `cs2` | LP1, CP1, Lg, Ls, Cs2 and M1's width, no Cex |
| `cex` | LP1, CP1, Lg, Ls, Cs2 and Cex, M1 at its noise-optimal width |

Inductors are bounded to 2 nH, Cs2 to 4 pF and Cex to the smallest cap_cmim (75 fF) or more. A fitted CP1 below 75 fF is left out and the fit is run again. M1's density is held between 10 and 200 µA/µm. `build/size.json` holds the ladder, A, both sides of equation 38, the branch that equation 38 calls for, the choice with the lower noise figure, and both choices' values and figures.

## Results at tt for 6 to 10 GHz

The 0.2 dB prototype is g1 = 1.0378, g2 = 0.6746, g3 = 1.5386 with b = 0.5164 and f0 = 7.746 GHz. The ladder needs a shunt 0.511 nH with 826 fF, a series 1.342 nH with 315 fF and R_IN = 32.5 Ω. The noise-optimal M1 is 131 µm at 42 µA/µm with Cgg = 167 fF and A = 0.264. Equation 38 reads A·g3 = 0.406 against b/g2 = 0.766, so it fails (A of 0.498 would be needed). Cs2 cannot set M1 at its noise-optimal width, and Cex is needed to reach that width.

| Element | Chebyshev start (`cex`) | `cs2` fit | `cex` fit |
|---|---|---|---|
| LP1 | 0.511 nH | 2.00 nH (10.0 Ω) | 2.00 nH (10.0 Ω) |
| CP1 | 766 fF | 196 fF | 188 fF |
| Lg | 1.03 nH | 0.916 nH (4.6 Ω) | 0.929 nH (4.7 Ω) |
| Ls | 0.312 nH | 0.239 nH (1.2 Ω) | 0.274 nH (1.4 Ω) |
| Cs2 | 1.26 pF | 4.0 pF | 4.0 pF |
| Cex | 253 fF | none | 75 fF |
| M1 | 131 µm | 199 µm (27.6 µA/µm, Cgg 247 fF, gm 51 mS) | 131 µm (42 µA/µm, Cgg 167 fF, gm 44 mS) |

| Figure over 6.5 to 9.5 GHz | `cs2` fit | `cex` fit |
|---|---|---|
| S11, worst | −10.0 dB at 6.5 GHz | −10.0 dB at 6.5 GHz |
| S11 over 6 to 10 GHz | −8.0 dB | −8.0 dB |
| Noise figure | 1.57 to 1.71 dB, worst at 9.5 GHz | 1.65 to 1.84 dB, worst at 9.5 GHz |
| Noise figure of the passives alone | 1.14 dB | 1.17 dB |
| Group delay variation | 19.9 ps | 20.2 ps |

Both fits settle on a series capacitance of about 230 fF, below the ladder's 315 fF, because the bond wire takes part in the match. The `cex` fit holds Cex at its 75 fF floor, and `cs2` reaches a 0.13 dB lower noise figure with a wider M1. The command takes about 20 s.
