# M1 width sweep

`make sweep` steps M1 over 72, 90, 108, 126 and 144 fingers of 2.5 µm (180 to 360 µm) at a fixed bias current, re-fits the input network at each width by simulation at tt, and then takes the noise figure, least gain, S11, group delay variation and mu at tt and ss_hot from `signoff sim` of the ac, noise and sp benches. It does this in two branches:

| Branch | Fitted elements |
|---|---|
| `cs2` | LP1, CP1, Lg, Ls and Cs2; no Cex |
| `cex` | LP1, CP1, Lg, Ls, Cs2 and Cex |

The cells are not changed. Each width and branch (a case, named like `cs2_90`) gets its own variant under `build/sweep/<case>/`.

## Running it

```
make sweep PYTHON=build/venv/bin/python
```

The script needs scipy, so run it with the project's environment, or put `build/venv/bin` first on PATH as CI does and type plain `make sweep`. The Makefile sets PDK=ihp-sg13g2. The ac, noise and sp benches hold the macro enabled with tie cells in place of the sequencer, so `make logic` is not needed first.

The target runs `python -m orthoband.sweep` with `SWEEP_OPTIONS` from the Makefile (every width, both branches, 15 fit runs a case, three cases at once). For another run, set `SWEEP_OPTIONS` or call the script yourself:

| Option | Default | Meaning |
|---|---|---|
| `--fingers` | `72,90,108,126,144` | M1 finger counts, each a multiple of 9 |
| `--branches` | `cs2,cex` | branches to fit |
| `--evaluations` | 15 | fit runs of ngspice at each width, at least 13 |
| `--workers` | 3 | cases at once, at most 3 |

Each case is one process running one ngspice at a time, so no more than three simulations run at once. The script prints one line per fit run with the values tried and their noise figure, least gain, S11 and group delay, then the `signoff sim` figures of each case, and at the end the table below. It exits non-zero if any case failed to simulate, listing those cases under the table.

| Output | Contents |
|---|---|
| `build/sweep/sweep.md` | the table, the case with the least noise figure at ss_hot, run time and a digest of the cells read |
| `build/sweep/sweep.csv` | the same rows with every figure at both corners, the fitted Cs2 and Cex in fF, M1's current, the fit's own tt figures, and the start the search was centred on |
| `build/sweep/<case>/cells/`, `benches/` | the variant: copies of cells/ and benches/ with the case's values |
| `build/sweep/<case>/sweep.toml` | the variant's signoff configuration |
| `build/sweep/<case>/history.csv` | every fit run of the case |
| `build/sweep/<case>/fit.cir`, `fit.log` | the last fit deck and its log |
| `build/signoff/sweep_<case>/` | the `signoff sim` runs of the variant |

## What a variant changes

The script reads the cells once at the start of a run, so edits made to cells/ while it runs do not reach it; it prints a digest of what it read. In each variant it replaces only these lines and leaves every other line as read:

| Cell | Lines replaced |
|---|---|
| `lna_stage1` | the `xm1_N` lines, one finger an instance as the first of them is written; `xcs2`; `xcex` (commented out in the `cs2` branch) |
| `lna_bias` | the `xreplicaN` lines, M1 fingers / 9 of them, so that the fixed 0.6 mA mirror keeps M1 near 5.4 mA |
| `lna_passives` | `llp1`, `xcp1`, `llg`, `lls` and their series resistors, 2π·8 GHz·L/10 |

The script refuses cells whose M1 and replica counts are not 9 to 1, or whose replica finger differs from M1's. The replica's degeneration resistor stays at 14 ohm while Ls moves, so M1's current drifts a little with width; the CSV gives it for every case, taken from the operating point with the fitted network.

The variants run on the schematic, with no wire loads: the drawn core has one width of M1, so a sweep over widths cannot use its extraction. The figures below therefore read 1.7 to 2.7 dB more gain than the extracted core (README), and they rank the widths rather than predict the product.

The variant's configuration includes the locked limits, names itself `sweep_<case>`, points its `[library]` schematic at the variant's cells, copies `[spice]` and the ac, noise and sp `[[bench]]` posts from `signoff/orthoband.toml`, and points the decks at the variant's copies of the benches. `signoff sim` of a variant exits with status 1 when one of its rows misses; the sweep takes that as a result, lists the rows in the table, and treats any other failure as an error.

## The fit

Every fit run is one ngspice run at tt of a deck in `build/sweep/<case>/`, with the kit's `.spiceinit` beside it, the corner lines that signoff writes at the top of its run decks, and the macro held enabled as the benches hold it. The deck evaluates, in order:

1. `.ac` from 6.5 to 9.5 GHz in 31 points for the least gain and the group delay variation, as the ac bench's post script takes them.
2. `.noise` at 7 points over the same band for the worst noise figure, referred to 290 K as the noise bench's post script does.
3. `.ac` again with 50 ohm on vout behind 1 nF, the sp bench's port 2, for S11 = 2·V(port)/EMF − 1 at the source side of the bond wire.

During the first two analyses the port-2 resistor is 1 Tohm. A first run of each case finds the operating point and passes its node voltages to the fit runs as `.nodeset`, which halves the time of each analysis's operating point; a wider M1 does not move the bias, since the network only touches it through the series resistance of Ls.

The fit deck holds every project netlist inline, with no `.include`. ngspice looks for a relative include in the working folder before the including file's folder, so a deck run beside a variant's cells/ would read those cells and not the trial ones.

With the cells' own network (108 fingers, `cs2`) the first fit run gave a noise figure of 3.014 dB, a least gain of 23.53 dB, 16.0 ps of group delay variation and S11 of −10.65 dB, against 3.014 dB, 23.53 dB, 16.0 ps and −10.78 dB from `signoff sim` on the schematic at tt. The S11 figures differ because the sp bench's nearest point to 9.5 GHz is 9.476 GHz.

The fit minimises the worst noise figure over 6.5 to 9.5 GHz while S11 stays at −10 dB or better and the group delay variation at 35 ps or less, both at tt only. Inductors run from 0.05 to 2 nH and are typed to 1 pH; MIM sides run from 7 to 75 µm and are typed to 0.01 µm. The fit works in the logarithm of each value between its bounds. Each case spends exactly its fit runs:

1. The start. For the `cs2` and `cex` cases it is the cells' network scaled to the width: Ls grows as width to the power 0.7, Lg keeps Lg + Ls, and Cs2 keeps the series capacitance of the cells' network with M1's input taken as 1.6 fF/µm. A `cex` case also runs the `cs2` fit of its width with a 7 µm Cex, and centres its search there. That network usually sits just past the S11 bound, because S11 bounds the `cs2` fit.
2. Eleven samples drawn with seed 1 within 0.08 of each value's log range around the centre.
3. COBYLA from the best run so far, with a step of 0.05, restarted from the best run with half the step whenever it stops, until the runs are spent.

The chosen network is the run with the least noise figure among those that hold S11 and group delay; if none holds them, it is the run with the least excess (dB of S11 plus tens of ps of group delay). The fit does not hold the gain. Each progress line prints the least gain of the run and of the best run so far, the final line of each case says how far its gain moved from the start, and the table gives it at both corners.

The fit is local, and 15 runs a case are few: one goes to the start, eleven to the seeded samples and the rest to COBYLA. Nothing in it proves that a case's network is the best for that width. Several fits end on LP1's 2 nH bound or Cs2's 75 µm bound.

## Results

These are the figures of one `make sweep` (schematic, 15 fit runs a case at tt, seed 1, three processes, 62 minutes), copied from `build/sweep/sweep.md`. M1 drew 5.50 to 5.67 mA over the fitted cases.

| Fingers | Width (µm) | Branch | LP1 (nH) | CP1 side (µm) | Lg (nH) | Ls (nH) | Cs2 side (µm) | Cex side (µm) | NF tt (dB) | Gain tt (dB) | NF ss_hot (dB) | Gain ss_hot (dB) | S11 tt / ss_hot (dB) | gd tt / ss_hot (ps) | mu tt / ss_hot | Fit met S11, gd | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 72 | 180 | cs2 | 2 | 7.88 | 0.334 | 0.305 | 75 | none | 2.987 | 23.87 | 3.896 | 21.24 | -7.74 / -7.34 | 22.9 / 33.3 | 1.052 / 1.074 | no | none |
| 72 | 180 | cex | 2 | 7.61 | 0.414 | 0.231 | 75 | 7.1 | 2.823 | 24.50 | 3.703 | 21.74 | -10.39 / -9.14 | 15.6 / 24.7 | 1.058 / 1.079 | yes | none |
| 90 | 225 | cs2 | 2 | 8.33 | 0.338 | 0.218 | 75 | none | 2.719 | 25.01 | 3.539 | 22.34 | -9.72 / -8.93 | 14.9 / 24.5 | 1.064 / 1.085 | no | none |
| 90 | 225 | cex | 2 | 9.88 | 0.329 | 0.284 | 69.83 | 7 | 2.944 | 23.61 | 3.879 | 20.94 | -10.29 / -9.11 | 15.4 / 25.8 | 1.058 / 1.079 | yes | none |
| 108 | 270 | cs2 | 2 | 7.49 | 0.216 | 0.25 | 65.86 | none | 2.788 | 24.33 | 3.629 | 21.77 | -10.67 / -9.94 | 14.8 / 24.5 | 1.065 / 1.086 | yes | none |
| 108 | 270 | cex | 2 | 7 | 0.235 | 0.285 | 74.8 | 7 | 2.959 | 23.52 | 3.833 | 20.96 | -10.82 / -9.85 | 14.6 / 24.3 | 1.062 / 1.083 | yes | none |
| 126 | 315 | cs2 | 2 | 7.49 | 0.179 | 0.278 | 41.56 | none | 2.968 | 23.53 | 3.847 | 21.04 | -10.46 / -10.03 | 14.5 / 24.2 | 1.066 / 1.086 | yes | none |
| 126 | 315 | cex | 2 | 7.49 | 0.179 | 0.278 | 41.56 | 7 | 3.078 | 23.12 | 4.005 | 20.58 | -10.54 / -9.58 | 13.8 / 23.6 | 1.066 / 1.087 | yes | none |
| 144 | 360 | cs2 | 2 | 7.4 | 0.191 | 0.303 | 32.57 | none | 3.177 | 22.81 | 4.087 | 20.40 | -10.37 / -10.22 | 13.7 / 23.3 | 1.068 / 1.088 | yes | none |
| 144 | 360 | cex | 2 | 7.4 | 0.23 | 0.303 | 32.57 | 7 | 3.285 | 22.48 | 4.247 | 20.01 | -10.83 / -9.90 | 12.4 / 22.1 | 1.068 / 1.088 | yes | none |

- **Least noise figure.** The least noise figure at ss_hot is 90 fingers without Cex (3.54 dB), but its fit missed the fit's S11 target of −10 dB at tt (−9.72 dB, and −8.93 dB at ss_hot). Among the fits that held S11 and group delay, 108 fingers without Cex has the least noise figure at both corners (2.79 dB at tt, 3.63 dB at ss_hot) and the most gain at ss_hot. 90 fingers lies 0.09 dB lower at ss_hot, which is within what a 15-run local fit can tell apart.
- **Cex.** Cex wins only at 72 fingers, where the fit without it cannot hold S11. From 90 fingers up, a 7 µm Cex costs 0.16 to 0.34 dB of noise figure at ss_hot. The fits put every Cex at or next to its smallest side, 7 µm (about 75 fF).
- **Cs2.** The fit drives Cs2 large as M1 narrows: to its 75 µm bound (8.4 pF) at 72 and 90 fingers, 6.5 pF at 108, 2.6 pF at 126 and 1.6 pF at 144 fingers.

The cells take 108 fingers without Cex. Their network is not the sweep's: it was fitted with the estimated plate and route loads in place, and LP1, CP1, Lg, Ls and L3 were then fitted again against the extracted core (`signal_path.md`), which puts Cs2 at 4.6 pF.
