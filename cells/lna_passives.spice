* Input ladder and stage-1 load
.subckt lna_passives rfin gin s1 d2 vdd1 vss

* ladder shunt branch
llp1 rfin lp1_q 1.732n                   $ fitted with M1 at 108 fingers, the bond wire and the pad in the network
rlp1 lp1_q vss 8.706                    $ Q of 10 at 8 GHz
xcp1 rfin vss cap_cmim w=7.37u l=7.37u  $ 83 fF, trims the shunt branch with the pad
cpad rfin vss 60f                       $ pad model

* ladder series branch
llg rfin lg_q 0.205n                     $ the bond wire carries most of the series inductance
rlg lg_q gin 1.03                      $ Q of 10 at 8 GHz
lls s1 ls_q 0.305n                       $ sets R_IN = gm1*Ls/Cgs1 for the match
rls ls_q vss 1.533                      $ Q of 10 at 8 GHz

* stage-1 load
ll3 d2 l3_q 1.35n                       $ resonates with C3 near 9.5 GHz, so its peak offsets stage 2's roll-off
rl3 l3_q vdd1 6.786                     $ Q of 10 at 8 GHz
.ends lna_passives
