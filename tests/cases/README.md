# Test cases

Hand-written inputs for `tests/test_measure.py`: AC tables in the form that ngspice's `wrdata` writes, each broken in one way (a cut last line, a garbled number, a nan, no header, an empty file, a sweep that ends short).
