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
| `make gen` | writes `build/branch/branch.{spice,gds,lef}` from the default `BranchVariant`, and `build/branch/cell.json`: the cell's ports in declared order |
| `make drc` | KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) and Magic `drc(full)`: zero errors counted from the reports |
| `make lvs` | Magic extraction, netgen with the kit's `sky130A_setup.tcl` on the cell inside a wrapper whose ports are `cell.json`'s (schematic tied by position, layout by name): unique match, no property errors, pins, netgen's pin matching of the wrapper (port order), a whole report; each a field of `build/branch/signoff/lvs.json` |
| `make pex` | Magic extraction with parasitic capacitance, `build/branch/pex/branch.pex.spice` |
| `make sim` | the ngspice benches on the schematic and on the extracted netlist (`JOBS=n` runs in parallel) |
| `make signoff` | all of the above, then the verdicts (`python -m cuquad.spec.verdict`) |
| `make unmet` | the one unmet list |
| `make ledger` | adds newly met binding rows to `spec/ledger.toml` (commit it) |
| `make mc-long` | not built: fails and says so (row `yield.mc_long` is on the unmet list) |
| `make test` | signoff, unmet, mypy, pytest |

A variant is set on the command line: `.venv/bin/python -m cuquad.cells --out DIR --set sw_w=12 --set vcm=0.4`.

### The LVS step and its verdict file

`python -m cuquad.signoff lvs --gds G --cell C --netlist REF.spice --interface C.json --out DIR`
(`C.json` holds at least `{"ports": [...]}`, the cell's ports in declared order). netgen first
reads each netlist alone and lists the ports of `.subckt C` (a netlist it cannot read stops the
step with the lines netgen printed about it); each netlist is then included by a wrapper
`C_lvswrap` whose ports are the interface: the schematic's C instanced by position (its i-th
`.subckt` port on the i-th interface net), the extracted C by port name. netgen compares C, then
the wrappers: two ports swapped in the schematic's `.subckt` line fail netgen's own pin matching
of the wrapper. Nothing reads the order of the extracted ports (the order of the labels in the
GDS). Without `--interface` the schematic's own order is the interface and such a swap cannot be
seen (`"interface_source": "reference"`). Fields of `lvs.json`:

| field | meaning |
|---|---|
| `ok` | the AND of all the terms below |
| `unique` | netgen matched the cell (and any subcell it compared) uniquely, and no subcell failed to match |
| `property_errors`, `property_error_devices` | any property error in the report; the device pairs (instance names) and properties netgen names |
| `pins_ok`, `pin_problems` | the cell's pin table: every pin paired with its namesake, table closed, no port errors, no disconnected pin; the pins netgen names |
| `port_order_ok`, `port_order_problems` | netgen's pin matching of the wrapper (whose ports are the interface), and no "Top level cell failed pin matching." |
| `interface_ok` | the schematic's `.subckt` line names the interface's ports, as many |
| `complete` | one comparison of the cell and one of the wrapper (last), each with its result and pin table, and a final result |
| `final_ok` | netgen's final result is "Circuits match uniquely." alone |
| `black_boxes`, `own_black_boxes` | cells netgen treated as black boxes; those not of the kit (`sky130_fd_pr__*`) must be none |
| `layout_based` | the netlist compared was extracted from the GDS by this step (false with `--extracted`, which therefore never passes) |
| `final_result`, `problems` | netgen's final result; every failing term's reasons |

The report reader refuses (the step exits 2) a report line it does not know, a table it cannot
read and a report without a final result.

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
| `views/` | hand-over views committed with the sources: `branch/branch.lef` (a test keeps it equal to the generated one) |
| `tests/` | tests; `cases/` (inputs the project wrote), `fixtures/` (taken from tool runs), `faults/` (patches) |

## Measured figures of the branch

Run: `make signoff JOBS=8` on 2026-12-17 07:25 UTC at commit 516eb41d6515 (default
`BranchVariant`: 4 units of 7.755 x 7.755 um a side, 499.91 fF nominal; switches
`nfet_01v8_lvt` W=10 L=0.5; VCM 0.45 V). The benches were
`python -m cuquad.benches --netlist build/branch/branch.spice --view schematic ...` and
`python -m cuquad.benches --netlist build/branch/pex/branch.pex.spice --view extracted ...`;
the verdict `python -m cuquad.spec.verdict --cell branch --build build/branch`. The whole
`make signoff` took 25 s of wall time on 8 cores. Limits are the specification's
(`../shared/spec/limits.toml`); the ledger `spec/ledger.toml` holds the rows as met by this run.

| row | kind | view | worst figure | at | limit | margin |
|---|---|---|---|---|---|---|
| branch.settle | binding | schematic | 0.099 uV | ss -20 C 1.08 V | <= 0.2 mV | about 2000x |
| branch.settle | binding | extracted | 0.37 uV | ss -20 C 1.08 V | <= 0.2 mV | about 500x |
| branch.settle_1v0 | stretch | schematic | 131 mV | ss -20 C 1.0 V | <= 0.2 mV | missed (5 of 9 points) |
| branch.settle_1v0 | stretch | extracted | 139 mV | ss -20 C 1.0 V | <= 0.2 mV | missed (5 of 9 points) |
| branch.pedestal | binding | schematic | 4e-14 V | tt -20 C 1.2 V | <= 0.5 mV | the sides are identical |
| branch.pedestal | binding | extracted | 30.2 uV | ff 85 C 1.2 V | <= 0.5 mV | 16x |
| branch.pedestal_mc | binding | schematic | 40 of 40 (worst sample 0.209 mV, RMS 0.100 mV) | ff_mm 27 C 1.08 V | >= 38 of 40 <= 1.0 mV | 2 samples; worst sample 4.8x inside |
| branch.pedestal_mc | binding | extracted | 40 of 40 (worst sample 0.204 mV, RMS 0.094 mV) | ff_mm 27 C 1.08 V | >= 38 of 40 <= 1.0 mV | 2 samples; worst sample 4.9x inside |
| branch.ratio_mc | binding | schematic | 40 of 40 (worst sample 0.077 %, RMS 0.042 %) | tt_mm 27 C | >= 38 of 40 <= 0.1 % | 2 samples; worst sample 1.3x inside |
| branch.cap_extracted | binding | extracted | 0.478 % (P), 0.461 % (N) | tt 27 C | <= 2 % | 4.2x |

Notes on the figures:
- The settle residuals at every corner but ss -20 C are 0.4 to 2.5 nV, the simulator's floor
  (its minimum junction conductance times the switch's on-resistance), not settling.
- At VDD 1.0 V (stretch row) the switch, with VGS(on) = 1.0 - 0.45 V, is too weak at -20 C and
  at ss 27 C; the binding supplies 1.08 and 1.2 V settle everywhere.
- The ratio spread (RMS 0.042 %) is what the kit's MIM mismatch coefficient predicts for 4 units
  of 62.5 um^2 a side: sqrt(2) x 0.47 % / sqrt(4 x 62.5) = 0.042 %. With a 0.1 % bar the row
  passes at 2.4 sigma a sample; the side capacitance (0.5 pF) and the kit's coefficient set it,
  not the drawing.
- The extracted plate-to-plate capacitance includes Magic's met4-over-met3 coupling: a full met4
  plate over each unit gave 22.5 fF a side (4.5 %, over the limit); the drawing now keeps met4 to
  a 2 x 2 via3 pad at the tab edge of each active unit (2.39 fF, 0.48 %).

Sign-off of the same run: KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) 0
markers; Magic `drc(full)` 0 error tiles; netgen "Circuits match uniquely.", no property errors,
pins and port order equal; extraction 26 devices and 19 parasitic capacitors. Cell outline
60.53 x 43.635 um.
