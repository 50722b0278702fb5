# Test cases

Hand-written inputs for `tests/test_measure.py`: AC tables in the form that ngspice's `wrdata` writes, each broken in one way (a cut last line, a garbled number, a nan, no header, an empty file, a sweep that ends short).

The `antenna_*.log` files are excerpts of Magic's output under the antenna check's own script, for `tests/test_antenna.py`: one with three violations, one clean block, one cut off inside a violation and one with a garbled ratio line.
