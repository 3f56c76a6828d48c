# Bias: the vcas stack leaked 1.5 uA in power-down

At ff_hot in power-down, vdd1 floated to about 0.58 V, and the feed resistor and diode stack of the cascode bias drew 1.48 uA from it. The long-channel bottom diode has a low threshold (reverse short-channel effect), so the stack stays in weak inversion at that voltage.

The fix puts an NMOS switch driven by `on` at the foot of the stack. For the same reason the reference switches keep L = 0.13 um: at L = 0.3 um the off current per micron was five times higher, and the iref leakage rose from 29 nA to 342 nA.
