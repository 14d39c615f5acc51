# A synthetic band-pass run in which every built row of the biquad passes, for the verdict's tests
# of its rows (tests/test_verdict_bandpass.py): the windows bandpass.f0 and bandpass.q, the max
# rows bandpass.thd and bandpass.idd, the count row bandpass.mc (each sample judged by the limits
# of bandpass.f0 and bandpass.q) and the stretch row bandpass.az_current_ratio. The tests judge it
# against a copy of spec/cuquad.toml as it is (the biquad and its rows built from the schematic
# only) and expand the figures below into results files in a temporary build folder.
# The values are made up for the tests; no simulation produced them.

[run]
command = "synthetic case tests/cases/verdict/bandpass_pass.toml"
date = "2026-12-17 00:00 UTC"
commit = "case"

# Every built row of the biquad in the table (a test checks these are exactly the table's).
[rows]
binding = ["bandpass.f0", "bandpass.q", "bandpass.thd", "bandpass.idd", "bandpass.mc"]
stretch = ["bandpass.az_current_ratio"]
views_built = ["schematic"]

# nominal rows: the figure at every condition point
[value]
"bandpass.f0" = 1.0e6
"bandpass.q" = 8.0
"bandpass.thd" = -50.0
"bandpass.idd" = 250e-6
"bandpass.az_current_ratio" = 0.30

# bandpass.mc: each sample's figure of each row it names (its note), within their limits
[sample]
"bandpass.f0" = 1.0e6
"bandpass.q" = 8.0

# the short form's number of Monte Carlo samples (the bench's K)
[short]
samples = 8
