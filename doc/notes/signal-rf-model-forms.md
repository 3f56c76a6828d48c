# Signal path: the first cut ran on the low-frequency model

The first cut wrote M1 to M4 as multi-finger instances on the kit's default `rfmode=0`, which leaves out the gate resistance offset, the non-quasi-static charge and the substrate network of the RF calibration. With `rfmode=1` the figures depend on how the devices are written, because the model adds its gate resistance offset once per instance and, with `pre_layout=1`, its own estimate of layout charge on top of the single-finger terms.

The first cut's cells, with no other change, gave these figures (schematic, `signoff sim` of the `ac` and `noise` benches on a copy of the first cut):

| Form of M1 to M4 | Least gain, tt | Least gain, ss_hot | Worst NF, tt | Worst NF, ss_hot |
|---|---|---|---|---|
| Multi-finger instances, `rfmode=0` (as committed) | 19.84 dB | 18.65 dB | 3.16 dB | 3.93 dB |
| One finger an instance, `rfmode=1`, `pre_layout=0` | 20.83 dB | 19.56 dB | 3.21 dB | 4.00 dB |
| 8-finger instances, `rfmode=1`, `pre_layout=1` | 16.38 dB | 15.04 dB | 4.30 dB | 5.25 dB |
| One finger an instance, `rfmode=1`, `pre_layout=1` | 14.89 dB | 13.45 dB | 4.38 dB | 5.38 dB |

The fix writes every signal-path device as signoff's extraction writes it: one finger an instance, `rfmode=1`, `pre_layout=0`, with the MIM plate and route loads placed explicitly in `lna_core` until the drawn core replaces them. With those loads the first cut fell to 18.42 dB and 4.41 dB at ss_hot, which is what the redesign started from.
