# Verilog-A model

`model/orthoband_lna.va` is a behavioural model of the enabled macro for receiver simulations: its input impedance, its band-pass voltage gain into the detector, its input-referred noise, a soft output limit and its enable settling. OpenVAF compiles it and ngspice loads it as OSDI. Every parameter is fitted at each corner from block runs of the extracted core by the signoff bench `model`, and the model's 8 GHz gain is compared there with a separate ac run of the whole macro.

## Ports

| Port | Direction | Description |
|---|---|---|
| `rfin` | input | RF input at the pad; the bond wire and the source stay outside the model |
| `vout` | output | RF output; load it with the detector, as the macro |
| `pwr_n` | input | low turns the amplifier on, as the sequencer's output |
| `pre` | input | high while the bias nodes are precharged |
| `vdda` | supply | the model draws the macro's supply current from it; `pwr_n` and `pre` switch at half of it |
| `vss` | ground | |

The model stands for the analog macro and not for its sequencer: you drive `pwr_n` and `pre` from the RTL, from `cells/lna_seq.spice`, or from sources.

## Equations

| Part | Equation | Parameters |
|---|---|---|
| Input network | Z_in = C_sh ∥ (R_sh + L_sh) ∥ (L_g to a node with C_g ∥ (R_se + L_se + C_se)) | `c_shunt`, `l_shunt`, `r_shunt`, `l_gate`, `c_gate`, `r_series`, `l_series`, `c_series` |
| Band-pass gain, rfin to open-circuit output | h(s) = Σ (b1·S + b0)/(S² + a1·S + a0) over four sections, S = s/(2π·f_norm) | `a0_k`, `a1_k`, `b0_k`, `b1_k`, `f_norm` |
| Noise | e_n² added to V(rfin) before the band-pass | `noise_density` (V²/Hz) |
| Soft limit | v_open = s·(V_dc + V_lim·tanh(y/V_lim)), y the band-pass output | `v_limit`, `v_out_dc` |
| Output | Thevenin v_open behind Z_out = R_out ∥ C_out | `r_out`, `c_out` |
| Enable | on = 1/(1 + exp((V(pwr_n) − V(vdda)/2)/w)), p = on/(1 + exp((V(vdda)/2 − V(pre))/w)) | `v_switch_width` |
| Bias state | b′ = rate·(target − b), target = on − p·(1 − level), rate = (on − p)/τ_rel + p/τ_pre + (1 − on)/τ_off | `level_precharge`, `tau_release`, `tau_precharge`, `tau_off` |
| Slow tail | t′ = (b − t)·(on/τ_tail + (1 − on)/τ_off), s = (1 − share)·b + share·t | `share_tail`, `tau_tail` |
| Supply current | I(vdda) = i_off + i_supply·s | `i_supply`, `i_off` |

The sections are state equations on internal nodes with `ddt`, and the inductors are gyrators with current-only contributions. The model uses no `cross`, `timer`, `transition`, `idtmod` or `absdelay`. The settled share s scales the whole output, so the gain follows the supply current while the macro wakes.

`tests/test_model_va.py` compiles the model and checks it in ngspice against the same equations in Python (`orthoband/model_fit.py`): the input impedance and the open-circuit gain from ac, the output impedance, the input noise from `.noise`, and the supply current through an enable, a precharge and a disable.

## The model bench

`signoff run` runs `python3 -m orthoband.model_bench` at each corner as the bench `model`, with the extracted core and the lumped passives (`cell = ["lna_core", "lna_passives"]`). Its decks are in `benches/model/`. It runs the blocks, fits every parameter, writes `model_card.spice`, compiles the model with OpenVAF into its own run folder, and simulates it. Nothing is kept between runs.

| Deck | Block and run | Fits |
|---|---|---|
| `input.sp` | the input network with M1, 1 A of ac current into rfin, the whole core enabled behind it | input network, 3 to 13 GHz |
| `stage1.sp` | stage 1 to d2 from the 50 ohm source and bond wire, its real load in place | v(d2)/v(rfin), the source divider, vout's DC level |
| `stage2.sp` | stage 2 with its PMOS load, d2 forced through 100 pF, vout open; then a current into vout with d2 held | v(vout)/v(d2) open, Z_out |
| `noise1.sp`, `noise2.sp` | `.noise` at 8 GHz, at d2 against the source and at vout against the d2 drive | `noise_density` |
| `compress.sp` | stage 2 driven at 8 GHz at 0.15 and 0.3 V into the detector | `v_limit` |
| `settle.sp` | supply current through an enable, one 8 ns precharge and a disable | the enable constants, `i_supply`, `i_off` |
| `macro.sp` | the whole macro, source to vout, 6.5 to 9.5 GHz | nothing: the comparison |
| `model.sp` | the fitted model in the macro's place, the same source, bond wire and detector | nothing: the model's gain |

The band-pass is fitted by vector fitting to the product of the stage-1 and open stage-2 gains over 2 to 16 GHz with eight poles. Stage 2's noise is referred to rfin through stage 1's gain and added to stage 1's, from which the source resistor's own noise is taken out. The soft limit is fitted so that the tanh of the open-circuit tone compresses as stage 2 did into the detector. Stage 1's own compression is not in the model.

| Figure | Meaning | Row |
|---|---|---|
| `model.gain_error_db` | \|model − macro\| at 8 GHz, dB | `model_gain`, at most 1 dB |
| `model.gain_db` | the model's own 8 GHz gain, source EMF/2 to vout | `model_gain_floor` (own row), at least 18 dB |
| `model.macro_gain_db` | the macro's 8 GHz gain in `macro.sp` | printed |
| `model.band_error_db` | largest \|model − macro\| over 6.5 to 9.5 GHz | printed |
| `model.gain_fit_error_db`, `input_fit_error_pct`, `output_fit_error_pct`, `settle_fit_error_pct` | fit residuals | printed |
| `model.noise_nv`, `limit_v`, `tau_release_ns`, `tau_tail_ns`, `supply_ma` | fitted values | printed |

The planted fault `fault_stage1_sizing` (`tests/faults/stage1_sizing.patch`) types Ls as 3.05 nH in place of 0.305 nH in `lna_passives`. At tt the model then reads 14.73 dB and the macro 14.68 dB, so `model_gain_floor` fails (run `signoff sim signoff/orthoband.toml model --corner tt` on a patched copy, extracted core).

### Results

From `signoff sim signoff/orthoband.toml model --corner tt,ss_hot,ss_cold,ff_hot`, extracted core with the schematic passives; model figures from the model fitted at that corner, macro figures from the extracted transistors.

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| Model gain at 8 GHz (dB) | 24.07 | 22.26 | 23.62 | 24.02 |
| Macro gain at 8 GHz (dB) | 23.96 | 22.15 | 23.52 | 23.91 |
| Error at 8 GHz (dB) | 0.12 | 0.11 | 0.11 | 0.11 |
| Largest error, 6.5 to 9.5 GHz (dB) | 0.20 | 0.26 | 0.24 | 0.18 |
| Input network fit, largest error (%) | 4.6 | 4.9 | 4.9 | 4.4 |
| Input noise (nV/√Hz) | 0.449 | 0.516 | 0.388 | 0.505 |
| Soft limit (V) | 0.572 | 0.474 | 0.451 | 0.634 |
| Settling fit, rms of the supply current (%) | 6.4 | 5.9 | 7.1 | 4.1 |
| Release time constant (ns) | 0.43 | 13.1 | 15.5 | 1.76 |
| Supply current (mA) | 9.13 | 7.77 | 7.64 | 10.26 |

The error at 8 GHz comes mostly from the input network, whose eight elements match the extracted input impedance within 5 % over 3 to 13 GHz; the band-pass itself fits within 0.001 dB. At ss_hot and ss_cold the supply current after the precharge rises with a time constant of 13 to 16 ns, which is the slow vb1 of design review finding V7; at tt and ff_hot the bias settles within 2 ns of the release and a tail of 8 to 13 ns carries the last 5 to 9 %. The settling is fitted to the supply current, not to the gain.

## Using the model in a receiver simulation

1. Fit it at your corner: `signoff sim signoff/orthoband.toml model --corner tt --out build/model/fit` (about 2 minutes on two cores). The run folder `build/model/fit/spec/model/tt/` then holds `model_card.spice` (a `.model orthoband_fit orthoband_lna` card) and `orthoband_lna.osdi`.
2. Load the OSDI file: add `osdi 'PATH/orthoband_lna.osdi'` to your `.spiceinit`, or `pre_osdi PATH/orthoband_lna.osdi` in `.control`.
3. Include the card and place one instance, with the bond wire and the source outside it, as the macro:

```
.include model_card.spice
nlna rfin vout pwr_n pre vdda 0 orthoband_fit
```

4. Drive `pwr_n` and `pre` as the sequencer does (doc/sequencer.md), and wait as long as the sequencer waits for `rdy`.

The model holds only what its block runs hold: the enabled input impedance at all times (the off state's input is not modelled), stage 2's compression but not stage 1's, white noise sized at 8 GHz, and gain settling that follows the supply current. It has no supply rejection and no temperature or supply dependence beyond its corner's fit.
