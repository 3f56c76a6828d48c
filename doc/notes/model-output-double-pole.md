# Model: the output impedance filtered the gain a second time

The first model read 19.08 dB at 8 GHz at tt against the macro's 23.96 dB (model bench at tt, extracted core). The band-pass was fitted to the open-circuit gain v(vout)/v(d2), which already holds the roll-off of stage 2's output capacitance. The model then drove vout through R_out with C_out from vout to ground, so that its own open-circuit voltage was v_open/(1 + jωR_out·C_out), and the output pole counted twice.

The output now contributes (V(vout) − v_open)·(1/R_out + jωC_out), a Thevenin source behind R_out ∥ C_out, whose open-circuit voltage is v_open itself. The model reads 24.07 dB against 23.96 dB at tt, and `tests/test_model_va.py` checks the open-circuit gain and the output impedance of the compiled model separately.
