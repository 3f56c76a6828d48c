# Group delay off at the ends of a sweep

The group delay of an RC low-pass read 0.04 % off its closed form at the first and last frequency point, against 1e-4 elsewhere. `numpy.gradient` takes a first-order one-sided difference at the ends by default. `group_delay` now asks for second-order edges, which brings the end points in line with the rest. A band edge that is also the end of the sweep is measured to the same accuracy as the interior.
