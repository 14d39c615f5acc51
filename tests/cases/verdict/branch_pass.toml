# A synthetic branch run in which every built row passes. tests/test_verdict.py expands it into
# results files (one figure per condition point of each built row, per view the row lists) in a
# temporary build folder; single points are then moved past or inside a limit by each test.
# The values are made up for the tests; no simulation produced them.

[run]
command = "synthetic case tests/cases/verdict/branch_pass.toml"
date = "2026-12-17 00:00 UTC"
commit = "case"

# nominal rows: the figure at every condition point
[value]
"branch.settle" = 1.0e-4
"branch.settle_1v0" = 1.0e-4
"branch.pedestal" = 2.0e-4
"branch.cap_extracted" = 0.01
# window row of the synthetic built copy of the table (tests only)
"bandpass.f0" = 1.0e6

# count rows: the per-sample figure of every sample (all within sample_max)
[sample]
"branch.pedestal_mc" = 0.5e-3
"branch.ratio_mc" = 0.5e-3
