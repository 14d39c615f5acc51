# cuquad

A generator of auto-zeroed-integrator (AZI) switched-capacitor filters on SKY130 (`sky130A`
under `$PDK_ROOT`) at 1.2 V, with no clock bootstrapping: every clock high level is VDD.
Circuit ideas come from the Improved AZI paper (sections Improved AZI circuit, Band-pass filter
design, Low-pass filter design). The specification of record is `../shared/spec/` (prose and
`limits.toml`); the project's own table is `spec/cuquad.toml`, and a test compares the two.

This release holds the first cell, `branch`: a differential pair of `cap_mim_m3_1` unit arrays
(0.5 pF a side, the band-pass set's C1) in common centroid with a ring of dummies, whose switched
(bottom, met3) plates are reset to VCM by `nfet_01v8_lvt` switches with their sources at VCM.

## The two commands (a fresh machine)

```
make          # installs what it needs, generates the default branch, runs sign-off, prints
              # the verdict table per row, view and corner, and the unmet list
make test     # the same flow, then mypy --strict and the tests (faults, gates, cross-checks)
```

`make` needs `python3.11`, `ngspice`, `magic`, `netgen`, `klayout` on `PATH` and `PDK_ROOT`; it
makes a virtual environment `.venv` in the clone and installs numpy, scipy, sympy, gdstk, pytest
and mypy there from PyPI. CI (`.ci/run`) checks the tools, then runs `make setup` and `make test`.

## Steps

| step | what it does |
|---|---|
| `make gen` | writes `build/branch/branch.{spice,gds,lef}` from the default `BranchVariant` |
| `make drc` | KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) and Magic `drc(full)`: zero errors counted from the reports |
| `make lvs` | Magic extraction, netgen with the kit's `sky130A_setup.tcl`: unique match, no property errors, pins and port order equal |
| `make pex` | Magic extraction with parasitic capacitance, `build/branch/pex/branch.pex.spice` |
| `make sim` | the ngspice benches on the schematic and on the extracted netlist (`JOBS=n` runs in parallel) |
| `make signoff` | all of the above, then the verdicts (`python -m cuquad.spec.verdict`) |
| `make unmet` | the one unmet list |
| `make ledger` | adds newly met binding rows to `spec/ledger.toml` (commit it) |
| `make mc-long` | not built: fails and says so (row `yield.mc_long` is on the unmet list) |
| `make test` | signoff, unmet, mypy, pytest |

A variant is set on the command line: `.venv/bin/python -m cuquad.cells --out DIR --set sw_w=12 --set vcm=0.4`.

## Layout of the tree

| folder | concern |
|---|---|
| `cuquad/pdk.py` | the kit: files, layer numbers, design rules as named constants |
| `cuquad/variant.py` | `BranchVariant`, one frozen dataclass, checked when made |
| `cuquad/devices/` | the project's own drawings: `nfet_01v8_lvt` with its tap, a `cap_mim_m3_1` unit |
| `cuquad/cells/` | `branch(variant)` returns netlist, GDS and LEF together |
| `benches/`, `cuquad/benches/` | ngspice decks with control scripts; the runner and parsers |
| `signoff/`, `cuquad/signoff/` | Magic Tcl and the DRC, LVS and extraction steps |
| `spec/`, `cuquad/spec/` | the spec table, ledger, listed misses; verdicts and the unmet list |
| `tests/` | tests; `cases/` (inputs the project wrote), `fixtures/` (taken from tool runs), `faults/` (patches) |

## Measured figures

Every binding row of the branch is met from the schematic and from the extraction; the
figures, their margins and the run that made them are in `docs/measured.md`. The stretch row
`branch.settle_1v0` (VDD 1.0 V) is missed at 5 of 9 corners (worst 0.13 V at ss -20 C).
