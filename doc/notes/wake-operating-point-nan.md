# Wake: the operating point came out NaN at ss_cold

The wake bench gave no figures at ss_cold. ngspice's operating point returned NaN on every node: gmin stepping, source stepping and the transient's own operating point all failed, the last with 'timestep too small'. A deck of the bench fixture and the sequencer alone failed the same way at tt, at ss_cold, at tt and -40 C and at ss and 27 C. It converged once the kit clock gate (sg13g2_lgcp_1) was taken out, so the clock gate's internal nodes, which sit between two off transistors while the clock is low, are the likely cause. A .nodeset on those nodes did not help.

The fix is `.option rshunt=1e9` in the wake deck: 1 Gohm from every node to ground. The operating point then converges in about a second. The shunts draw about 1 nA a node, which moves no wake figure. Every other transient deck that holds the sequencer can meet the same failure.
