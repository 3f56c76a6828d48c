# Pulse gain with swapped windows gave a number

With the input and output windows passed the wrong way round, the first version of `pulse_gain_db` would divide the tail energy of one pulse by the tail energy of the other and return a finite, meaningless gain. It now fails when the input window holds less than 1e-6 of the input energy of the whole record, so a window that misses the input pulse is reported instead of measured. The output window has no such floor, because a dead amplifier must still give a (very low) gain.
