# Signal path: a noise-only fit removed the ladder's shunt branch

A fit of the whole signal path that minimized the noise figure and asked only for S11 below −12 dB over 6.5 to 9.5 GHz drove LP1 to 7.3 nH and CP1 to 86 fF. The shunt branch then does nothing, and the input becomes a single series resonance of the bond wire, Lg, Ls and M1 (2.25 dB noise figure, S11 −12 dB at its edge). That is not the second-order ladder of the specification, and its match has no margin for the corners.

The fit now holds the ladder's own criterion. S11 must stay below −13.5 dB over 6 to 10 GHz, the reflection of a 0.2 dB-ripple ladder, and below −15 dB over 6.5 to 9.5 GHz. LP1 with CP1 and the pad must resonate within 5 % of f0 = 7.75 GHz, and LP1 is bounded to 2 nH. The fitted shunt branch resonates at 7.4 GHz (LP1 1.36 nH, CP1 0.28 pF), and the noise figure at tt is 2.42 to 2.64 dB.
