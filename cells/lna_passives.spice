* Input ladder and stage-1 load
.subckt lna_passives rfin gin s1 d2 vdd1 vss

* ladder shunt branch
llp1 rfin lp1_q 1.36n                   $ fitted with the bond wire in the network, from 0.51 nH at 0.2 dB ripple
rlp1 lp1_q vss 6.836                    $ Q of 10 at 8 GHz
xcp1 rfin vss cap_cmim w=13.6u l=13.6u  $ 0.28 pF, with the pad resonates LP1 at 7.4 GHz
cpad rfin vss 60f                       $ pad model

* ladder series branch
llg rfin lg_q 0.74n                     $ with Ls makes up the fitted series inductance of 1.2 nH
rlg lg_q gin 3.720                      $ Q of 10 at 8 GHz
lls s1 ls_q 0.46n                       $ sets R_IN = gm1*Ls/(Cgs1+Cex) near 45 ohm
rls ls_q vss 2.312                      $ Q of 10 at 8 GHz

* stage-1 load
ll3 d2 l3_q 1.86n                       $ resonates with C3 at 9.8 GHz, Q3 of 1.5 lifts the top of the band
rl3 l3_q vdd1 9.349                     $ Q of 10 at 8 GHz
.ends lna_passives
