# Made-up runs and figures for tests/test_best.py (the best full-form figures of binding rows not
# met, spec/best.toml). The tests expand tests/cases/verdict/branch_pass.toml (every row inside
# its limit) into a temporary build, move the figures below past a limit, write the results
# under one of the runs below, judge them (`python -m cuquad.spec.verdict`, full or short form)
# and update or read a best file in the test's folder. No simulation produced these figures.

# Full-form runs (make signoff) and a short-form run (CI's). Each is written as the results
# files' run, so a best entry names the run its figure came from.
[run.a]
command = "synthetic case tests/cases/best/runs.toml, full form run a"
date = "2026-12-18 01:00 UTC"
commit = "case-a"

[run.b]
command = "synthetic case tests/cases/best/runs.toml, full form run b"
date = "2026-12-18 02:00 UTC"
commit = "case-b"

[run.ci]
command = "synthetic case tests/cases/best/runs.toml, CI short form run"
date = "2026-12-18 03:00 UTC"
commit = "case-ci"

# branch.settle (max 0.2e-3 V): one condition point moved past the limit. "worse" is further
# past than "better"; neither is near the other or the limit's last bits.
[settle.worse]
value = 0.3e-3
at = ["ss", -20.0, 1.08]

[settle.better]
value = 0.22e-3
at = ["ff", 85.0, 1.2]

# branch.pedestal_mc (at least 38 of 40 samples <= 1 mV): samples 0..n-1 at ss_mm 27 C 1.08 V
# set to 2 mV. 4 failing leaves a least count of 36, 3 failing a count of 37.
[pedestal_mc]
value = 2.0e-3
at = ["ss", 27.0, 1.08]
worse_failing = 4
better_failing = 3

# bandpass.f0 (window 0.96 to 1.04 MHz) in the synthetic built copy of the table
# (tests/test_verdict.py window_table): "worse" 10 kHz below the window, "better" 5 kHz above.
[f0.worse]
value = 0.95e6
at = ["ss", -20.0, 1.2]

[f0.better]
value = 1.045e6
at = ["ff", 85.0, 1.2]
