# Reset test reported known outputs as unknown

The first run of the sequencer bench failed its reset checks although every output read 0 or 1. Icarus Verilog 13 returns 1 from `$isunknown` applied to a concatenation of wires, even when no bit is X or Z. The bench now reduces the outputs with XOR and compares the result with `1'bx` using `===`, which is X exactly when some bit is unknown. A copy of the RTL with the reset of `rdy` removed still fails the reset checks, so the test keeps its teeth.
