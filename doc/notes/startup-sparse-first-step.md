# Start-up: the extracted core stopped the transient at its first step

Once `signoff/orthoband.toml` simulated lna_core from its extraction, the `startup` bench gave no figure at any corner. After an operating point of about 7 minutes, ngspice stopped at 1 ps with 'timestep too small', naming the copy's source node (`port_copy`, or `xpackage_copy.mid` with another gmin). The operating point itself was sound: every node of the enabled copy sat at its bias.

The enabled copy is what fails: the deck without it ran through in 223 s at tt, and the copy alone, without the ramped macro, stopped at 1 ps as well (naming a header gate node). It is the only transient in the project that starts from an enabled extracted core; the others start with the macro off. Trapezoidal integration, a larger gmin or a quarter of the largest step did not help. With the KLU solver the whole deck ran through in 280 s at tt and gave an error of 1.2e-4 %, so the fault lies in the Sparse solver's pivots at the first step from that operating point, not in the circuit.

The fix is `.option klu` in the start-up deck alone. The project's `[spice]` options stay on Sparse, because KLU breaks `.noise`.
