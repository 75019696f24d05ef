# Test cases

Every table here except this note was written by `make_cases.py` in ngspice `wrdata` format, and `python3 tests/cases/make_cases.py` rewrites them. The `rlc_*` files are AC sweeps of ideal parallel RLC tanks (narrow, twice as wide, net negative conductance, wider than a 4 to 7 GHz sweep), `ring.txt` is a damped ring of known Q after a 200 ps current pulse and `tone.txt` is a sine of known amplitude. The remaining files are damaged copies that the reader must reject, and `empty.txt` is the only one that cannot carry the generator's first line.
