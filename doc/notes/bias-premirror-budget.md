# Bias: a 1:10 NMOS pre-mirror does not fit the 0.6 mA bias budget

The plan raised the 50 uA reference 1:10 in an NMOS pre-mirror to about 0.5 mA and then fed the M1 replica. An NMOS mirror can only sink, so its 0.5 mA must be turned around in a PMOS diode before it can be sourced into the replica, which is a second 0.5 mA branch. The bias block would then draw about 1.05 mA against the 0.6 mA allocated.

The fix keeps the wide-swing NMOS cascode on the iref pin at 1:2 (two 50 uA legs) and makes the step to the replica current in a PMOS mirror on vdd1 (2:12), which sources the replica directly. The NMOS input still sets the pin voltage and its compliance. With M1 at 180 um, a replica of at least 2.5 um^2 is 8 of M1's 2.5 um fingers (1:9), so the replica alone takes 0.61 mA, and the block draws 0.71 to 0.84 mA over the corners (0.78 mA at tt). The supply power at tt is 10.9 mW with the stage currents, inside the 12 mW limit but 0.2 mW over the 10.7 mW budget.
