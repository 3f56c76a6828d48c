# Bias: vcas took 300 ns to settle on enable

The first cascode bias fed its diode stack from a 10 uA PMOS leg of the reference mirror. After the headers switched on, that leg charged about 3 pF on vcas (the bias block's decoupling, stage 1's own and M2's gate) at 10 uA, so vcas needed about 300 ns. While vcas was low the replica cascode was cut off, vb1 ran up to vdd1 and M1 carried nothing, and the stage-1 current reached 2 % of final only after 217 ns at tt.

The fix feeds the stack through a 3.3 kohm rppd from vdd1, adds a 10 um PMOS that ties vcas to vdd1 while pre is high, and keeps the bias block's own vcas and vbp capacitors at 0.5 pF. A weaker 2 um bypass or a 10 kohm feed left vcas still rising when pre fell and M1 overshot to 8 mA at ss_hot.
