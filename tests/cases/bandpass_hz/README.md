Inputs of `tests/test_bandpass_hz.py`, written for the tests.

`garbles.toml`: garbled copies of the row `bandpass.coefficients` of spec/cuquad.toml. The test
copies the table into a temporary folder, replaces `old` (which must occur exactly once in the
table) by `new`, and requires `cuquad.cells.bandpass_hz.coefficient_report` to raise with a
message holding `expect`, and the module's CLI to exit 2 with nothing on its standard output.
