# Model: a six-element input network missed the extracted input impedance

The first input network was C_sh ∥ (R_sh + L_sh) ∥ (R_se + L_se + C_se). Fitted over 2 to 16 GHz to the extracted input impedance at tt, it left a largest error of 11.7 %, with L_se pushed to 38 pH, and the source divider v(rfin)/EMF that it gives was 0.49 dB off at 8 GHz (model bench block runs at tt on the extracted core, fitted in Python). The series branch of the real input is Lg, the parasitic capacitance at gin and M1's degenerated gate in series, and one R-L-C branch cannot hold both.

The network now has a series L_g to an inner node with C_g to ground before the R-L-C branch, and it is fitted over 3 to 13 GHz, around the band. Its largest error is 4.4 to 4.9 % over the corners and the divider is 0.11 dB off at 8 GHz at tt.
