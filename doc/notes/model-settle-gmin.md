# Model bench: gmin stepping failed on the power-down operating point

At ss_hot and ff_hot the model bench stopped on `settle.sp`. The deck starts with the headers off, and ngspice's dynamic and true gmin stepping both failed on that operating point before source stepping found it. The project's ngspice runner took the gmin warning as a failed run.

The runner now fails a run on a gmin stepping failure only when no later gmin or source stepping completes. The settle deck then runs at all four corners, and its operating point is the one that source stepping reports as completed in its log.
