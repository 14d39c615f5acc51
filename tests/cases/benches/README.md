Inputs of tests/test_benches.py, written for the tests (not captured from a tool run).
The logs follow the layout of ngspice 45 batch output around the benches' tagged `CUQ`
lines; the tests derive the broken variants (missing line, repeated line, garbled number,
NaN, error message) from the good ones.

`pedestal_single.sp` and `pedestal_offset.sp` are decks of `tests/test_crosscheck_pedestal.py`:
an independent single-switch pedestal on an ideal capacitor, and a gate-offset sweep that gives
the pedestal's sensitivity to a threshold shift.
