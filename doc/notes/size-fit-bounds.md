# Sizing: the first fit ran to impractical element values

The first numerical fit of the input network put LP1 at 3 nH and Cs2 at 20 pF, the edges of its search range. With a Q of 10 the shunt branch loses less as LP1 grows, and a larger Cs2 always lowers the series reactance, so the noise figure alone keeps pushing both outward. A 20 pF cap_cmim is about 115 µm square and a 3 nH lumped spiral brings its self-resonance toward the band. The fit now bounds every inductor to 2 nH and Cs2 to 4 pF (52 µm square, 5 Ω at 8 GHz). Both values still settle on their bounds, and the noise figure rose by 0.1 dB to 1.71 dB for the `cs2` choice.
