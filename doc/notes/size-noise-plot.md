# Tables: noise runs lost their spectrum

The first noise deck of `make tables` stopped with "no such vector inoise_spectrum". A `.noise` run over more than one frequency makes two plots, the spectrum and the integrated noise, and leaves the integrated one current, so `wrdata` looked for the spectrum in the wrong plot. A single-point run makes no integrated plot, which is why a one-frequency probe had worked. Each run is now followed by `setplot noise1` before `wrdata` and by `destroy all` after it, so the spectrum is always plot noise1. The runner fails on any "no such vector" line, and the reader checks the row count of every file.
