# cuquad

A generator of auto-zeroed-integrator (AZI) switched-capacitor filters on SKY130 (`sky130A`
under `$PDK_ROOT`) at 1.2 V, with no clock bootstrapping: every clock high level is VDD.
Circuit ideas come from the Improved AZI paper (sections Improved AZI circuit, Band-pass filter
design, Low-pass filter design). The specification of record is the cuquad specification (its
prose and its data file live beside this repository, in the shared folder); the project's own
table `spec/cuquad.toml` copies every value of it, the condition grids of its rows included,
and a test compares the two key by key.

This release holds three cells:
- `branch`, signed off (schematic, layout, extraction): a differential pair of `cap_mim_m3_1`
  unit arrays (0.5 pF a side, the band-pass set's C1) in common centroid with a ring of dummies,
  whose switched (bottom, met3) plates are reset to VCM by `nfet_01v8_lvt` switches with their
  sources at VCM;
- `ota`, from its schematic only (its layout and extraction are a later issue, and stand on the
  unmet list as not built): the fully differential OTA of the Improved AZI paper (section
  Improved AZI circuit), measured in the specification's AZI integrator bench;
- `bandpass`, from its schematic only (layout, extraction and area are a later issue): the
  band-pass AZI biquad of the Improved AZI paper (section Band-pass filter design) with two
  instances of the OTA, `nfet_01v8_lvt` switches and the paper's capacitor set in
  `cap_mim_m3_1` units, measured at the 6 MHz clock by per-tone fits of its sampled output.

The project's two clock phases are `az` (auto-zero: the OTA's outputs are reset to VCM and its
common-mode detector is reset) and `int` (integrate: the OTA's steering devices are on); the
paper's text calls its phi1 both the auto-zero and the integrating phase, so the project uses
these two names in every file. The project's one common-mode voltage is VCM = 0.40 V
(`cuquad.variant.VCM`; see "VCM and the input pair" below).

## The two commands (a fresh machine)

```
make          # installs what it needs, generates the default branch, runs sign-off, prints
              # the verdict table per row, view and corner, and the unmet list
make test     # the branch's flow, the OTA's and the band-pass biquad's short forms (CI corners,
              # first 8 Monte Carlo samples), their verdicts, the band-pass coefficient report,
              # the unmet list, mypy --strict and the tests
```

`make` needs `python3.11`, `ngspice`, `magic`, `netgen`, `klayout` on `PATH` and `PDK_ROOT`; it
makes a virtual environment `.venv` in the clone and installs numpy, scipy, sympy, gdstk, pytest,
pytest-xdist and mypy there from PyPI. CI (`.ci/run`) checks the tools, then runs `make setup` and
`make test`. Steps that run in parallel (the benches' ngspice runs, pytest's workers) take as many
workers as the cores the process may run on (`nproc`, its CPU affinity: 2 under
`taskset -c 0,1` or on a 2-core machine); `make JOBS=n` sets another number.

## Steps

| step | what it does |
|---|---|
| `make gen` | writes `build/branch/branch.{spice,gds,lef}` from the default `BranchVariant`, and `build/branch/cell.json`: the cell's ports in declared order and the variant's fields (the benches read the variant from it); the GDS carries a fixed time stamp, so one design gives one file |
| `make drc` | KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) and Magic `drc(full)`: zero errors counted from the reports |
| `make lvs` | Magic extraction, netgen with the kit's `sky130A_setup.tcl` on the cell inside a wrapper whose ports are `cell.json`'s (schematic tied by position, layout by name): unique match, no property errors, pins, netgen's pin matching of the wrapper (port order), a whole report; each a field of `build/branch/signoff/lvs.json` |
| `make abut` | two copies abutted at the LEF outline, side by side and stacked, in every orientation pair the LEF's SYMMETRY allows: both DRCs at zero and no net of one copy merged with another (see below) |
| `make pex` | Magic extraction with parasitic capacitance, `build/branch/pex/branch.pex.spice` |
| `make sim` | the ngspice benches on the schematic and on the extracted netlist (`JOBS` runs in parallel, by default one per core the process may use); the rows, their views and condition grids come from `spec/cuquad.toml` |
| `make signoff` | drc, lvs, abut, pex and sim, then the verdicts (`python -m cuquad.spec.verdict`); every step runs even when one fails, and the target fails if any did |
| `make unmet` | the one unmet list |
| `make ledger` | after a full-form `make signoff`: adds newly met binding rows to `spec/ledger.toml` and records in `spec/best.toml` the best full-form figure of each binding row not met (commit both) |
| `make mc-long` | not built: fails and says so (row `yield.mc_long` is on the unmet list) |
| `make coefficients` | the report row `bandpass.coefficients`: the biquad's H(z) derived with sympy from its charge equations against the Improved AZI paper's equation 5, every disagreement with both values and their ratio |
| `make test` | signoff of the branch, signoff of the OTA and of the band-pass biquad in the short form (`CELL=ota FORM=short`, `CELL=bandpass FORM=short`), the coefficient report, unmet, mypy, pytest on `JOBS` workers (pytest-xdist); then a table of each stage's wall and CPU seconds (`build/stages.tsv`, `python -m cuquad.stages`) |

A variant is set on the command line: `.venv/bin/python -m cuquad.cells --out DIR --set sw_w=12 --set vcm=0.4`.
The OTA's variant holds one sized entry per device group (`FetGroup`: kind, the unit's W and L,
each device's count by instance name; `OTA_GROUPS` in `cuquad/variant.py` names the 20 groups and
their devices), which the netlist reads and the drawing of the group is to read; a group is set
part by part: `--cell ota --set in_pair.w=5 --set cmp.XM10=7 --set steer_n.m=40` (`.m` sets every
device of the group). The two halves' devices (XM1/XM2, ...) must keep equal counts.

The OTA: `make signoff CELL=ota` runs its generator (`python -m cuquad.cells --cell ota`), its
schematic benches over the full cross of every `ota.*` row (tt, ss, ff x -20, 27, 85 C x 1.08,
1.2 V; the start-up from 0 V with a supply ramp and with both outputs at VDD; 40 fixed-seed
mismatch samples at ss and ff, 27 C, 1.08 V; the extended corners printed) and the verdict.
`make signoff CELL=ota FORM=short` is CI's short form: the nominal rows at the specification's CI
corners (tt 27, ss -20, ss 85, ff -20, ff 85 C) at both supplies and the first 8 samples of the
same seed list, the Monte Carlo row failing when more samples fail than the full row allows (2).
The layout steps (`make drc|lvs|abut|pex|sim-extracted CELL=ota`) say the layout is not built
and fail. The ledger takes rows only from a full-form verdict.

The band-pass biquad: `make signoff CELL=bandpass` runs its generator (`python -m cuquad.cells
--cell bandpass`; its netlist holds the OTA's subcircuit and the biquad's), the tones run at
every condition of the full cross (tt, ss, ff x -20, 27, 85 C, 1.2 V) and at 40 fixed-seed
mismatch samples at ss and ff (27 C, 1.08 V), then a THD run at each condition's fitted f0, and
the verdict. `FORM=short` runs the CI corners and the first 8 samples. It also writes
`build/bandpass/sim/schematic/response.png`: the fitted magnitude at tt 27 C 1.2 V against the
ideal-element model's.

## VCM and the input pair

The OTA's inputs sit at VCM (the integrator's auto-zero switch ties each input to the opposite
output, which is reset to VCM), its outputs swing about +/-0.2 V around VCM, and every switch has
its source at VCM, so VGS(on) = VDD - VCM. An nMOS input pair has no room at VCM 0.40-0.45 V:
`nfet_01v8_lvt` needs 0.56-0.62 V of VGS at ss -20 C for 0.3-1 uA/um (W=1 L=0.5), so its tail
would sit below 0 V. The pair is pMOS, with its body at VDD: the body effect raises |VGS| most at
ff 85 C, where the pair's drains (at the nMOS diode loads' VGS) come closest to its source.

Switch on-resistance (`nfet_01v8_lvt` W=40 L=0.35, drain 1 mV above source, gate at VDD) and the
headroom Vds - Vdsat (as ngspice's BSIM4 reports Vdsat; in weak inversion about 0.1 V of Vds
already saturates) of the OTA's critical devices in its int phase with outputs and inputs at VCM.
Scratch operating points of 2026-12-17 on the design of attempt 11 (driver not kept; attempt 12 changed only the nMOS cascode bias current):

| VCM | switch Ron, ss -20 C 1.08 V | tail M0, ss -20 C 1.08 V | CM comparator tail M11 | CM pair M9/M10 | cascodes M5K / MPK | input pair M1, ff 85 C 1.2 V | CM pair M9, ff 85 C 1.2 V |
|---|---|---|---|---|---|---|---|
| 0.35 V | 333 Ohm | +0.068 V | +0.093 V | +0.203 V | +0.473 / +0.422 V | +0.026 V | -0.036 V |
| 0.40 V | 726 Ohm | +0.033 V | +0.057 V | +0.244 V | +0.424 / +0.417 V | +0.066 V | -0.001 V |
| 0.45 V | 2210 Ohm | -0.004 V | +0.019 V | +0.289 V | +0.368 / +0.408 V | +0.107 V | +0.036 V |

VCM 0.45 V (the branch's first value) leaves the tail without headroom at ss -20 C 1.08 V and
triples the switches' resistance; 0.35 V would help both but takes the input pair and the CM
pair to the edge at ff 85 C. The project's VCM is 0.40 V, in one place (`cuquad.variant.VCM`).
The branch's rows were re-run at 0.40 V (`make signoff JOBS=3`, 2026-12-17 13:03 UTC, commit
ee66ec5): every ledger entry of the branch is met again, and the stretch row
`branch.settle_1v0` went from 131 mV to 0.204 mV (schematic) at ss -20 C 1.0 V, just past its
0.2 mV.

## Mismatch in the netlists: `m` and the kit's `mult`

The kit's models (the combined library, `continuous/models_fet.spice` and
`continuous/models_capacitors.spice`, each device a `.subckt ... mult=1`) divide every mismatch
term by sqrt(area x mult): the FETs' `delvto` by sqrt(l w mult), the MIM's `carea` term by
sqrt(wc lc mult). An instance written `m=N` alone is N parallel copies of one draw with the sigma
of a single unit. Every instance line of the OTA and of the band-pass therefore writes
`m=N mult=N` (`cuquad.pdk.multiplied`; `m=1 mult=1` on single devices); the branch writes each
unit as its own instance. netgen's sky130A setup deletes `mult` (and `mf`, and for the MIM
`perim`) from both netlists before comparing, and compares W and L (1 % tolerance), `m`, and for
parallel devices the summed W (FETs) or area (MIM): the multiplier changes nothing LVS sees.

`tests/test_mismatch_mult.py` checks the multiplier against an independent simulation: it takes
an instance line as the generators write it (the OTA's XM7K `nfet_01v8_lvt` W=1 L=0.35 m=88, its
XM0 `pfet_01v8_lvt` W=2 L=1 m=22, the band-pass's XCI2P `cap_mim_m3_1` 3.385 um m=86) and, over
150 fixed seeds in `tt_mm`, compares its spread (drain current at a fixed bias; capacitance at
1 MHz) with that of N separate one-unit instances, each its own draw. The ratio of the two sigmas
must lie in 0.75-1.33 (with 150 seeds the ratio's standard error is about 8 %; a factor of 2 is
8 standard errors out). Run of 2026-12-18 01:55 UTC (`pytest -s tests/test_mismatch_mult.py`;
the records read by the project's reader, `cuquad.benches.parse`): ratios 1.122, 1.090 and 1.127
(sigma/mean 2.37 %, 1.47 % and 0.0164 %); the same lines without `mult` spread
8.5, 4.6 and 8.7 times as much as the N instances. The mutation `tests/mutations/mult_dropped.patch`
(the generator writes `m=N` alone) makes it fail.

Every Monte Carlo figure of the OTA and the band-pass before commit ccb01dc (2026-12-17) was made
without the multiplier, with the large devices' mismatch about sqrt(m) times too large; the
design logs say which figures those are.

## How a deck reads the kit's library

A deck does not write `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss`: for a
`.lib` line ngspice 45 reads every section of that file and every file they include, about 5 s
of CPU a run on this machine, where the named section's own files take about 0.1 s. The decks
write instead the lines that section holds (`cuquad.pdk.library_section`): its `.param` lines and
its `.include` lines in the kit's order, each `.include` made absolute, between a comment naming
the file and section and one closing it. A section the library lacks, or a section holding any
other line, is refused. `tests/test_library_section.py` checks every section of the library
against the file read apart, and runs one deck both ways (ss; tt_mm with three seeds drawn by
`mc_source`): the printed figures are the same text. The flow's schematic results of the branch
(full form), the OTA and the band-pass biquad (short forms) made with the two forms of deck were
compared figure by figure: all equal (2026-12-18, commits c232adc and 62e0ccf, on this machine).
The branch's extracted figures differ in their last digits between any two extractions, with
either form of deck: Magic writes the same parasitic capacitors in another order each time
(`make pex` run twice, 2026-12-18, the capacitor lines compared sorted and unsorted), and the
simulation's last digits follow the order.

## What a verdict stands on

- Freshness. Every step removes its earlier outputs before it runs, and every file it writes for
  the verdict (`results/<view>.json`, `signoff/drc.json`, `signoff/lvs.json`, `pex/pex.json`,
  `abut/abut.json`) records the SHA-256 of each input it was made from, by role: the design
  files (GDS, netlist, LEF, `cell.json`, the spec table), the project's scripts, decks and step
  code, and the kit files the tools read (`cuquad/provenance.py`). The verdict computes the
  same roles from the present build and tree and judges a file only when all are equal;
  otherwise its rows are UNDECIDED and its gate fails. The extracted view also needs a fresh,
  passing extraction. A step that fails in any way (any exception) leaves a failure file that
  reads as a failure, and exits non-zero. `verdict.json` records the hashes it stood on; the
  unmet list and the ledger refuse a verdict whose inputs have changed since.
- Rows. A row is judged at every point of its grid (process x temperature x supply from the
  table; mismatch rows in each corner's mismatch section; count rows sample by sample). A
  missing point, a repeated point, a figure the grid does not hold, a count-row figure with no
  sample index, an index outside 0..samples-1 or a repeated index leaves the row UNDECIDED,
  which fails. A nominal row run over the acceptance corners (tt, ss, ff) is also run at the
  specification's extended corners (sf, fs, ll, hh, hl, lh); those figures are printed beside
  the row and gate nothing, since no row names them.
- Count rows judged by other rows' limits (`ota.mc`: "samples meeting ota.settle and ota.cm").
  The bench writes, per grid point and sample i, one figure of each named row: row `ota.mc`,
  `sample` i, `note` the named row's id, `value` that row's figure for the sample. A sample
  counts when each named row's figure is there once and within that row's limits; a missing or
  repeated figure, an unknown note or a named row the table lacks leaves the row UNDECIDED. The
  verdict names each failing sample and the rows it missed.
- Views built. `views_built` in `spec/cuquad.toml` (a project key, never compared with the
  specification) holds the views of a built cell or row built so far. A row is judged in its
  built views; its other views read NOT BUILT (never a pass; a ledger entry on one fails the
  verdict). A cell without "layout" has DRC, LVS, PEX and ABUT NOT BUILT: not judged, not
  failures, and listed once on the unmet list as the cell's layout not built.
- Forms. `make signoff` judges the full cross (`--form full`); CI's short form (`make verdict
  FORM=short`) judges the nominal rows at the specification's CI corners (each at every supply
  of the row) and count rows on samples 0..K-1, K written by the bench in the results file's
  `form` field (`{"name": "short", "samples": K}`), passing when at most samples - min of them
  fail. A short-form verdict never enters the ledger, a ledger row still gates in it, and the
  unmet list names the rows met only in the short form.
- Sign-off gates, each a list of named terms that must all hold (printed with the verdict):
  - DRC: `klayout_markers`, `magic_tiles` (at most the specification's zero), `klayout_complete`,
    `magic_complete` (each report read whole), `ok`, `fresh`;
  - LVS: `unique`, `no_property_errors`, `pins`, `port_order`, `complete`, `no_own_black_box`,
    `layout_based`, `ok`, `fresh`;
  - PEX: `ok` (the interface's ports present, substrate tied), `fresh`;
  - ABUT: `klayout_markers`, `magic_tiles`, `no_merges`, `no_device_across`, `within_outline`,
    `arrangements`, `ok`, `fresh`.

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

## Abutment check

`python -m cuquad.signoff abut --gds G --cell C --lef L --out DIR` (`make abut`) reads the LEF's
SIZE (origin 0 0), SYMMETRY and pin USE, and writes `DIR/abut_C.gds` with every arrangement of
two copies A and B whose outlines touch: side by side (B right of A) and stacked (B above A),
for each pair of orientations SYMMETRY allows (R0; X adds MX, mirrored about the x axis; Y adds
MY, about the y axis; X and Y also R180). Pairs that one mirror or half turn of the whole
arrangement maps onto each other face the same edges the same way round, so one of each class
is built: 12 arrangements stand for the 32 pairs of `SYMMETRY X Y` (`--every-pair` builds all
32; on the branch without its halo both gave the same findings for every pair). The
arrangements lie 20 um apart in one top cell per form: `abut_C` (the copies as instances, for
Magic's hierarchical extraction) and `abut_C_flat` (each arrangement flattened, for the two DRC
decks, so that each marker is counted in the arrangement where it lies).

It fails when KLayout `sky130A_mr.drc` or Magic `drc(full)` (the DRC step's own run functions
and switches) report anything, or when the extraction joins two different (instance, port)
pairs on one net of an arrangement. Ports of LEF USE GROUND are the exception: the substrate is
one node under every copy, so ground ports of the copies share it in any placement; a net
holding a ground port and any other port is still a merge. A device formed across the copies,
a net joining two arrangements, or drawn shapes outside the LEF outline also fail; a missing
tool, file or report, an unreadable LEF, report or netlist fail with exit status 2.
`DIR/abut.json` holds the arrangements checked (with the pairs each stands for), per
arrangement the KLayout and Magic counts and the merges as instance and port names, the totals
and `ok`.

The branch keeps every drawn shape 0.6 um inside its outline (a halo drawn on prBoundary and
given as the LEF SIZE): half the largest spacing rule across cells among the layers it draws,
capm.2b (met3 bottom plates 1.2 um apart) and capm.2b_a (a bottom plate to other met3, 1.2 um).
Two copies abutted in any orientation are then at least 1.2 um apart on every layer, which
keeps every spacing rule of the kit's decks, implants (0.38 um) and capm (0.84 um) included.

## Drawn pieces (issue 14)

The OTA's layout is to be composed of drawn pieces, each a typed function of its sizes that
returns its shapes and named terminals, with the rules read from `cuquad/pdk.py`:

- `cuquad.devices.fet`: a multi-finger `nfet_01v8_lvt` or `pfet_01v8_lvt` from one `FetSpec`
  (kind, unit W and L, count m, finger width, dummies at each end, gate bars on one or both
  sides, source and drain on met1 or met2). Fingers share their source and drain strips
  (S D S D ...); each dummy's gate and outer strip are tied to the body; the body tap runs
  along the row, p+ in the substrate for the nfet, n+ in the n-well the pfet is drawn in. The
  same call gives the netlist entry (`W L [nf] m=N mult=N`, one line per dummy), so LVS compares
  the drawing with its own numbers; `spec_of` takes a device of the OTA variant's group entry,
  and for every one of the OTA's 40 transistors the entry so made is the OTA netlist's own line
  (`tests/test_fet.py`).
- `cuquad.devices.via`: a via stack between any two of li, met1..met4 filling a rectangle.
- `cuquad.devices.tapring`: a p+ tap ring around a region, or an n+ ring in the n-well it draws.
- `cuquad.devices.pattern`: matched placement patterns (`ABBA`, `ABAB`, `AB BA`), their slots,
  counts and centroids, and the one-line text a cell's report prints.
- `cuquad.devices.matched`: a pattern drawn with two or three FETs (`from_group` reads a device
  of the OTA variant's group entry), dummy slots at the row ends, like terminals joined; its
  report line prints the pattern and the centroid check. The OTA's input pair (`ABBA`, and
  `AB BA` in two rows), diode loads, output mirrors (`ABBAABBA`) and CM mirror (three devices,
  2:6:9 units) pass both DRCs at zero and LVS with every net a pin (`tests/test_matched.py`,
  commit 51fc670); a slot pitch one 5 nm step below its rule fails m1.2, a gate stub left
  unjoined and two devices swapped in the entry fail LVS.

Every device group of the OTA's table (25 distinct kind, W, L and count, both types, the W=40,
100 and 240 switches split into 10 um fingers, the m=88 cascode in one row) is drawn as a test
layout by `tests/test_fet.py`: both DRCs at zero (KLayout and Magic over one top cell holding
every group) and LVS "Circuits match uniquely" with no property errors against its entry, each
group its own run (run of 2026-12-18 04:51 UTC, commit 8f70ac5, `pytest -n 3 tests/test_fet.py`;
44 s of CPU for the 25 groups). One case draws the strip contacts one 5 nm step inside licon.11
and must fail Magic on that rule (the kit's KLayout deck has no licon.11 rule) while the case at
the rule passes. The via stacks (all 10 pairs) and both ring kinds pass both DRCs at zero; cuts
5 nm closer than ct.2, via.2, via2.2, via3.2 fail KLayout on that rule (Magic reads a row of
cuts as one contact area and does not flag it), a ring 5 nm inside difftap.3 fails both, and an
n+ ring without its well fails Magic's diff/tap.10 (run of 2026-12-18 04:50 UTC, commit
af46882). Composed (`tests/test_pieces_lvs.py`): an nfet and a pfet (W=1 L=0.35 m=4) in a tap
ring strapped to B, D, G and S lifted to met4 pins through stacks (`via.lift`), pass both DRCs
at zero and LVS against the FET's entry; S's met2-to-met4 stack left out fails LVS, met2 taken
out of a met1-to-met3 stack fails both DRCs. A ring left unstrapped still matches: the p+ ring
and the nfet's tap share the substrate and the n+ ring's well covers the pfet's, so the layout
is connected; a ring in a well of its own, unstrapped, fails LVS (commit b344fdf).

| nfet W=1 L=0.35 m=6, one dummy at each end, gate bars both sides, S/D on met1 | pfet W=2 L=0.5 m=4, one dummy at each end, gate bar one side, S/D on met2, in its n-well |
|---|---|
| ![nfet](docs/fet_nfet.png) | ![pfet](docs/fet_pfet.png) |

| via stack, li to met4 | n+ tap ring with its n-well |
|---|---|
| ![via](docs/piece_via.png) | ![ring](docs/piece_tapring.png) |

The input pair XM1/XM2 in `ABBA` with a dummy slot at each end (`cuquad.devices.matched`):

![input pair](docs/matched_in_pair.png)

The pictures are drawn from the GDS by KLayout's Python module (`.venv/bin/python
docs/draw_pieces.py`).

## Tests

`make test` runs the flow, the unmet list, `mypy --strict` over `cuquad` and `tests`, and pytest.
The tests marked `flow` need the tools and the build tree; none is skipped. pytest runs the tests
side by side on `JOBS` workers (pytest-xdist, `--dist loadgroup`): the tests marked `flow` are
handed out first, a module whose tests share runs made once (the OTA's and the biquad's
cross-checks, the mismatch-multiplier runs) stays on one worker, and a test's own parallel
ngspice runs take its share of the cores (`jobs_per_test` in `tests/conftest.py`). At its end
pytest prints the tests and files that took the most CPU (children included).

The drawn pieces (`tests/test_via.py`, `tests/test_tapring.py`, `tests/test_pattern.py`): the
via stack's and the tap ring's refusals raise before anything is drawn; cut counts are checked
against a formula in the test with the rule values written there, with enclosures, spacings, the
ring's edges, closed corners, implant and well. Marked `flow`, each writes its test cells into one
GDS under pytest's tmp_path and runs `python -m cuquad.signoff drc` once per cell: the ten via
stack pairs, a p+ ring around an n+ diode and an n+ ring with its well around a p+ diode (and two
more rings) at zero in both tools; each one-level stack with its cuts 5 nm closer than the rule
fails on that level's KLayout spacing category alone (ct.2, via.2, via2.2, via3.2; Magic reads a
cut array as one contact area and does not flag it); the p+ ring 5 nm inside difftap.3 fails on
difftap.3 in KLayout and diff/tap.3 in Magic; a li to met3 stack without its met2 and an n+ ring
without its well fail (the latter on Magic's diff/tap.10; the KLayout deck has no n-well enclosure
rule of taps).

The pieces together under LVS (`tests/test_pieces_lvs.py`): an `nfet_01v8_lvt` W=1 L=0.35 m=4
inside a p+ tap ring, and the same `pfet_01v8_lvt` inside an n+ ring whose well holds the FET's,
each ring's south met1 strapped to the FET's B bar and carrying B's pin (and, for the nfet, the
substrate's label B); D lifted met1 to met3 then met3 to met4 (the second stack shifted along
met3), G met1 to met4 in one stack, S met1 to met2 then met2 to met4 (`via.lift`), each ending
in a met4 pin. Each cell is compared by LVS with the FET's `entry()` in `.subckt <cell> D G S B`
(unique match, no property errors, pins), and passes both DRCs at zero. On copies: S's met2 to
met4 stack left out (its met4 pin joined to nothing) fails LVS on the pins and the unique match;
the n+ ring in a well of its own (a band around its tap) and not strapped fails LVS the same
way; D's met1 to met3 stack without its met2 fails DRC (KLayout m2.4_a, via2.4_a; Magic
met2.5 - met2.4 and via2.4a - via2.4). The rings merely left unstrapped are not a separate net and LVS matches:
the p+ ring and the nfet's p+ tap both lie in the substrate, one node to Magic (the nfet's body
is that node in the extracted netlist), and the n+ ring's well holds the pfet's well. The tests
say so rather than expect a failure. One GDS, three DRC and six LVS runs, about 25 s of CPU.

The controls. A fault, break or planted case counts only against a control that passes: the same
checks on the unpatched design. The flow run before the tests has made those checks on that
design in `build/<cell>` (LVS, DRC and results of the branch in the full form, the OTA's and the
biquad's results in CI's short form), so a control reads them there (`tests/controls.py`)
instead of running them a second time on an unpatched copy: it generates the unpatched copy,
requires its design files to be byte for byte the build's, requires each output's recorded
inputs to be the current ones (as the verdict does) and, for the OTA and the biquad, the short
form; then the outputs are judged with the same functions the fault's check uses. A missing,
stale or other build fails the control.

- Faults (`tests/test_faults.py`): every fault the specification plants on the branch
  (device_missized, net_short, net_open, spacing_cut, lvs_size_past_tolerance,
  lvs_ports_swapped) and the project's own taps_deleted (the switches' substrate taps removed:
  LVS and the KLayout deck pass it, Magic's latch-up rule LU.2 must catch it), each a patch
  applied to a copy. A fault counts as caught only when the check ran (exit 1, no failure file)
  and failed on the term `tests/faults/terms.toml` names: the property error naming device SP
  and its W, the port-order term, `unique`, the KLayout category and Magic rule; device_missized
  also runs the `branch.pedestal` bench, which must fail at ss -20 C 1.2 V (at VCM 0.40 V a
  half-width switch still settles, so `branch.settle` no longer catches it). The same checks on
  the unpatched design (the flow's build, see the controls above) must pass.
- Breaks (`tests/test_flow_breaks.py`): the extraction script, the DRC report parser and the
  reset deck broken on copies that hold the earlier passing build; in the copy each step of
  `make signoff` whose inputs the patch changes runs again (the steps whose code, decks or
  scripts it edits, and sim-extracted after pex: the DRC parser reruns drc and abut, the
  extraction script pex and sim-extracted, the reset deck both sims), then the verdict: no row
  or gate of the broken step may read PASS, and `make unmet` must list them. The steps left
  alone keep the copied outputs, which the verdict judges against the copy's inputs (a step
  wrongly left alone reads stale). The control is the verdict on the unpatched copy: every gate
  and binding row PASS. A design change with no step run afterwards leaves every gate and row
  stale.
- Mutations (`tests/test_mutations.py`): each patch of `tests/mutations/` weakens one gate (a
  verdict term dropped, one Magic tile let through, the finite-value guard, the count-row index
  checks, staleness ignored, netgen lines ignored, a step that keeps old outputs, ...); applied
  to a copy, the tests its header names must fail there, and pass on an unpatched copy.
  `mult_dropped` (the generators write `m=N` without the kit's `mult=N`) must make
  `tests/test_mismatch_mult.py` fail; `best_replaced_on_any_figure` and `unmet_present_form_mislabelled` weaken the
  best file and the unmet list's labels; `records_from_short_form` and
  `records_from_stale_verdict` weaken the one check (`cuquad.spec.verdict.recordable_verdict`)
  that both the ledger and the best file make of the verdict they are written from;
  `library_section_drops_params` leaves the `.param` lines out of the library section a deck
  writes (`tests/test_library_section.py` must fail).
- Mismatch multiplier (`tests/test_mismatch_mult.py`): a generated multi-unit instance of each
  device kind against N one-unit instances over 150 seeds (section "Mismatch in the netlists").
- Best figures (`tests/test_best.py`): which figure is better for each kind of limit, on unequal
  figures in both orders and just past each side; the update refusing a short-form or stale
  verdict and replacing an entry only by a better figure; the unmet list printing the best
  full-form figure and the present verdict's figure each under its own label, with the best
  better than the short-form figure and the other way round; garbled best files refused.
- Cross-checks: settle residual against an integration of the switch's DC-swept current along
  the trajectory (`tests/test_crosschecks.py`, band 0.75 to 1.33, the side must agree);
  capacitance against the MIM formula; ratio and pedestal Monte Carlo spreads against the kit's
  mismatch coefficients; pedestal single-ended step against a one-switch deck.
- OTA faults (`tests/test_faults_ota.py`, `tests/faults/ota_terms.toml`): the specification's
  `steer_half_width` (the steering device XM7B written at half its W in the OTA's netlist) and
  `c3_open` (CMFB capacitor C3 left out of the OTA's netlist), each a patch of the OTA's
  generator applied to a copy, run through the OTA's benches in the short form on the row that
  must catch them (`ota.cm`); the unpatched design (the flow's short form in `build/ota`) must
  pass. On the OTA of attempts 10 and 11
  c3_open fails it at every CI point (+186 to +328 mV) while steer_half_width stays inside the
  window (at most +18.6 mV, at ff 85 C 1.2 V; on attempt 12 at most +18.8 mV there): a listed
  miss (`spec/misses.toml`). LVS is to catch steer_half_width once the OTA's layout exists.
- Band-pass faults (`tests/test_faults_bandpass.py`, `tests/faults/bandpass_terms.toml`): the
  specification's `ci2_large` (both sides of Ci2 written with 108 units instead of 86 in the
  biquad's netlist, +25.6 %; its layout form comes with the layout) and `c3_open` (stage 1's OTA
  XO1 on a copy of the OTA without XC3; XO2 intact), each a patch of the biquad's generator run
  through the benches in the short form on the row the specification names; the unpatched design
  (the flow's short form in `build/bandpass`) must pass both rows. `ci2_large` fails `bandpass.f0` at every CI point (0.871
  to 0.875 MHz against 0.978 to 0.983 MHz unpatched; run of 2026-12-17, commit 3a94775).
  `c3_open` fails `bandpass.thd` at every CI point (-33.2 to -34.6 dB against -54.9 to -65.1 dB
  unpatched; its outputs stay below 0.8 Vpp, and a THD already past the limit below the level
  is a figure: run of 2026-12-17 18:38 UTC, commit 875f1f2).
- OTA cross-checks (`tests/test_crosscheck_ota.py`, `cuquad/benches/ota_ac.py`), each against an
  independent simulation or calculation at the same corner: the closed-loop time constant
  1/(2 pi f_T) from an AC run of the OTA loaded as in the int phase (loop gain by Middlebrook's
  double injection) against the time constant fitted to a transient's settling tail; the period
  average of the supply current from operating points of the two phases against the
  transient's; the output CM from the int-phase operating point's imbalance current and the CM
  loop's transconductance (two more operating points, the detector replaced by its capacitive
  ratio) against the transient's; the DC gain from the AC run against the closed-loop static
  error of a long integrate phase (within 3 dB).
- OTA benches (`tests/test_benches_ota.py`): decks, parsers on written outputs (truncated, NaN,
  a missing or extra condition), the start-up figure (enters, leaves, never enters: 41), the
  settle, CM, current and ratio figures on unequal inputs in both orders (each step judged
  against its own reference run: the two reference runs taken for each other fail), the
  reference runs' schedules (only the measured int window ten times longer, the same history),
  the short form's conditions and samples, a Monte Carlo seed drawn twice giving the same circuit
  and the same sample in the short and both reference runs.
- Multi-finger FET (`tests/test_fet.py`): refusals of off-grid sizes, L below 0.35 um, W below
  the device minimum, W not a whole multiple of the finger width, bad kinds and counts, all raised
  by `FetSpec` before anything is drawn; geometry read back from the drawn cell (gates counted as
  poly over diffusion, their summed width W x m in grid steps, terminals, implants, the pfet's
  n-well enclosure by difftap.8 and difftap.10); marked `flow`: each distinct (kind, W, L, m) of
  the OTA's table (25 groups, the W=40/100/240 switches in 10 um fingers, options cycled over
  dummies, gate sides and S/D metal) as a top cell of one GDS, LVS of each against the entry the
  same call wrote, DRC of one top cell holding all of them (one KLayout and one Magic run, markers
  counted per group); the strip licons one grid step closer to the gates than licon.11, which
  Magic's drc(full) must report on licon.11 alone (the kit's KLayout deck has no licon.11 rule),
  and the same device at the rule passing both; a GDS with the cell renamed, the gate pad
  removed and a W=2 layout against a W=2.5 entry, each of which must fail.
- Matched placement (`tests/test_matched.py`): refusals (a letter that names no device, a device
  without a unit, slot counts not in the devices' count ratio or a count the slots cannot hold in
  whole units, one device or four, names twice, different kind, L, unit W or body net, two source
  nets other than the body); the report line and the entry (device lines as `fet.entry` writes
  them, one line per dummy slot); the slot order read back from the drawn cell (each diffusion a
  slot, its gates counted, its device from the D and G tracks its via1s land on) equal to the
  pattern's, for every case below and for "BAAB"; marked `flow`: the OTA's in_pair in "ABBA" and
  in "AB BA" (two rows), diode_n "ABBA", out_n "ABBAABBA" and cm_mirror (XM12/XM15/XM13, 2:6:9
  units in a 17-slot mirror-symmetric row) each a top cell of one GDS, with in_pair "ABBA" drawn
  again with its slot pitch one grid step below the pitch its rules set (m1.2: a dummy slot's tie
  column to the next slot's first source strip); one DRC run over a top holding all six,
  markers counted per cell: the five at zero in both tools, the one below the pitch on m1.2 alone (KLayout) and
  met1.2 alone (Magic); LVS of each group against its entry ("Circuits match uniquely", no
  property errors, every net a pin); in_pair with the via1s of one gate stub taken out and
  cm_mirror against an entry with XM12 and XM13 swapped, both of which must fail LVS.
- Gates on made-up inputs: one case per term of each sign-off gate, failing only that term; every
  key of every section, row, cell and fault of the specification removed or changed in a copy of
  the table must make the comparison fail; worst-value picks in both orders.

### CI's time

`bash .ci/run` on a clean clone with HOME an empty folder, on this 8-core machine with nothing
else running; each figure is from the stage table the run prints at its end (`build/stages.tsv`:
wall seconds, and CPU seconds of each stage with every process it waited for) and the run's
closing line:

| stage | 2 cores: wall s | CPU s | 8 cores: wall s | CPU s |
|---|---|---|---|---|
| signoff branch (full form) | 29.1 | 42.4 | 30.9 | 57.0 |
| signoff ota (short form) | 129.7 | 254.0 | 36.3 | 274.2 |
| signoff bandpass (short form) | 335.1 | 621.2 | 93.7 | 577.1 |
| coefficients, unmet, typecheck | 10.0 | 10.1 | 9.3 | 9.6 |
| pytest (2, 8 workers) | 422.6 | 829.9 | 342.8 | 1025.9 |
| the stages | 926.4 | 1757.5 | 513.0 | 1943.8 |
| the whole run, with `make setup` | 15 min 54 s | | 9 min 1 s | |

- Two cores: `taskset -c 0,1 bash .ci/run`, commit 62e0ccf, started 2026-12-18 04:00 UTC: exit 0,
  2403 tests passed and the 1 listed miss xfailed.
- Two cores with the drawn pieces' tests (issue 14: the FET groups', via stacks', tap rings',
  composed and matched layouts' DRC and LVS runs): `taskset -c 0,1 bash .ci/run`, commit fbb71d9,
  started 2026-12-18 05:06 UTC: exit 0 after 17 min 43 s; stages: branch 31.9 s, OTA 127.4 s,
  band-pass 335.6 s, typecheck 8.0 s, pytest (2 workers) 535.6 s of wall time and 1056.1 s of
  CPU; 2646 tests passed and the 1 listed miss xfailed. The pieces' tests took about 170 s of
  that CPU (pytest's CPU by file: test_via 71.5 s, test_fet 40.4 s, test_tapring 27.8 s,
  test_pieces_lvs 18.9 s; test_matched and test_pattern below the 15 files it lists).
- Eight cores: `bash .ci/run`, commit 29276a0 (62e0ccf with the mutation
  `library_section_drops_params`, this README's text and a test of the stage table), started
  2026-12-18 04:18 UTC: exit 0, 2404 passed, 1 listed miss xfailed. Its pytest stage waits on one
  test, the band-pass fault `c3_open` (its ten ngspice runs one at a time on a worker's share of
  the cores, 255-330 s).

Before issue 13 (commit 4ab2018, 2026-12-18): 40 min 53 s on two cores, pytest 27 min 14 s. A
profile of that commit's tests on 8 cores (one pytest process, 2370 s of CPU, each test's CPU
with its children) put 1079 s in the controls and the breaks: the controls signed off again an
unpatched copy that the flow had just signed off (the biquad's short form alone 373 s), and each
break ran the whole `make signoff` again (559 s for the four). Those now read the flow's build
(section Tests). Every ngspice run spent about 5 s reading the kit's library through `.lib`; the
decks now write the section's own lines (section "How a deck reads the kit's library"). The
flow's ngspice CPU, summed over the runs as each bench prints it, on 8 cores with nothing else
running, at 4ab2018 and at 29276a0: branch schematic 69.2 and 16.2 s, branch extracted 73.7 and
19.3 s, the OTA's short form 419.3 and 273.0 s, the biquad's tones and THD runs 700.1 and
574.6 s (the schematic results of c232adc and 62e0ccf compared figure by figure: all equal). With both and pytest-xdist the tests took
812 s of CPU in the two-core run. The lists of faults, mutations, breaks and cross-checks are
those of 4ab2018 and longer (`pytest --collect-only`: every test id of 4ab2018 is still
collected; added are the mutation `library_section_drops_params` and the tests of the stage
table, of the workers, of the library section and of the steps a break reruns).

The full forms are not part of CI: at commit f1e4b45 (before the library change) the OTA's took
617 s of wall time and 1748 s of ngspice CPU at 3 jobs, the band-pass biquad's full cross plus
Monte Carlo 574 s of wall time and 2613 s of ngspice CPU at 5 jobs, the two run together on this
machine's 8 cores (2026-12-18 00:05-00:16 UTC).

## Layout of the tree

| folder | concern |
|---|---|
| `cuquad/pdk.py` | the kit: files, the library section a deck writes, layer numbers, design rules as named constants |
| `cuquad/variant.py` | `BranchVariant`, `OtaVariant` (one `FetGroup` per device group) and `BandpassVariant`, frozen dataclasses checked when made; `VCM`, the project's one common-mode voltage |
| `cuquad/devices/` | the project's own drawings: `nfet_01v8_lvt` with its tap, a `cap_mim_m3_1` unit; `fet.py` a multi-finger `nfet_01v8_lvt` / `pfet_01v8_lvt` (shared source and drain strips, dummies, body tap, the pfet's n-well) drawn together with its netlist entry from one `FetSpec` (`spec_of` reads it from the OTA variant's group entry); `via.py` a via stack between any two of li, met1..met4 (`lift`: a terminal lifted through one or more stacks); `tapring.py` a p+ or n+ tap ring (the n+ one in an n-well it draws) around a region; `pattern.py` matched placement from a pattern such as `ABBA` or `AB BA` (slots, counts, centroids); `matched.py` that placement drawn for two or three FETs of one kind, L and unit (slots of equal whole units drawn by `fet.py`, dummy slots at the row ends tied to the body, D and G joined by net on met2 tracks, sources on a met2 rail or tied to the body, one body rail) with its netlist entry and report line |
| `cuquad/cells/` | `branch(variant)` returns netlist, GDS and LEF together; `ota(variant)` and `bandpass(variant)` their netlists (layouts: not built), from tables of devices and connections; `bandpass_hz.py` the biquad's H(z) with sympy from its charge equations |
| `cuquad/clock.py` | the two phases `az` and `int`: 78 ns windows, 1 ns edges, gaps, the schedule of periods |
| `benches/`, `cuquad/benches/` | ngspice decks with control scripts; the runner and parsers; `ota.py` the OTA's integrator, start-up and Monte Carlo benches, `ota_ac.py` its operating-point and AC benches for the cross-checks; `bandpass.py` the biquad's tones, THD and Monte Carlo benches, `tones.py` the per-tone, resonance and THD fits, `bandpass_ideal.py` the ideal-element model (verification only) and the response figure, `bandpass_xcheck.py` the cross-checks' readers and bands |
| `cuquad/plot.py` | a small PNG writer (numpy, zlib) for the response figure |
| `docs/` | design logs per cell: each attempt, what changed, what it measured, the run; `bandpass-hz.md` the derivation of the biquad's H(z); `bandpass_response.png` the response figure; `draw_pieces.py` renders `fet_nfet.png` and `fet_pfet.png` (test layouts of `cuquad.devices.fet`), `matched_in_pair.png` (the OTA's input pair in "ABBA", `cuquad.devices.matched`), `piece_via.png` and `piece_tapring.png` (a li to met4 via stack, an n+ tap ring with its well) with KLayout's Python module (`$PYTHON_EXE`) |
| `signoff/`, `cuquad/signoff/` | Magic Tcl and the DRC, LVS and extraction steps |
| `spec/`, `cuquad/spec/` | the spec table, ledger, listed misses; verdicts and the unmet list |
| `views/` | hand-over views committed with the sources: `branch/branch.lef` (a test keeps it equal to the generated one) |
| `cuquad/provenance.py` | the inputs of each step and their hashes |
| `cuquad/stages.py` | the wall and CPU time of each stage of `make test`, and their table |
| `tests/` | tests; `cases/` (inputs the project wrote), `fixtures/` (taken from tool runs), `faults/` (fault patches and `terms.toml`, the term of each check that must catch each fault), `breaks/` (patches that break one step: no PASS may remain), `mutations/` (patches that weaken one gate: the tests each names must fail); `controls.py` reads the flow's build as the control of a fault |

## Measured figures of the branch

Run: CI on a clean clone (`bash .ci/run`, HOME an empty folder) at commit b905beb, 2026-12-17,
branch benches finished 14:35 UTC (`make signoff CELL=branch FORM=full` at 8 jobs inside `make
test`; default `BranchVariant`: 4 units of 7.755 x 7.755 um a side, 499.91 fF nominal; switches
`nfet_01v8_lvt` W=10 L=0.5; VCM 0.40 V). The benches were
`python -m cuquad.benches --netlist build/branch/branch.spice --variant build/branch/cell.json --view schematic ...`
and the same on `build/branch/pex/branch.pex.spice --view extracted`; the verdict
`python -m cuquad.spec.verdict --cell branch --build build/branch`. Limits are the cuquad
specification's (section Rows and the rows of its data file); the ledger `spec/ledger.toml`
holds the binding rows as first met (commit 516eb41, VCM 0.45 V) and each is met again by this
run.

| row | kind | view | worst figure | at | limit | margin |
|---|---|---|---|---|---|---|
| branch.settle | binding | schematic | 1.2 nV | ss -20 C 1.08 V | <= 0.2 mV | the simulator's floor |
| branch.settle | binding | extracted | 11.0 nV | ss 85 C 1.08 V | <= 0.2 mV | about 18000x |
| branch.settle_1v0 | stretch | schematic | 0.204 mV | ss -20 C 1.0 V | <= 0.2 mV | missed (1 of 9 points) |
| branch.settle_1v0 | stretch | extracted | 0.463 mV | ss -20 C 1.0 V | <= 0.2 mV | missed (1 of 9 points) |
| branch.pedestal | binding | schematic | 2e-14 V | tt -20 C 1.2 V | <= 0.5 mV | the sides are identical |
| branch.pedestal | binding | extracted | 31.8 uV | ff 85 C 1.2 V | <= 0.5 mV | 16x |
| branch.pedestal_mc | binding | schematic | 40 of 40 (worst sample 0.211 mV, RMS 0.101 mV) | ss_mm and ff_mm 27 C 1.08 V | >= 38 of 40 <= 1.0 mV | 2 samples; worst sample 4.7x inside |
| branch.pedestal_mc | binding | extracted | 40 of 40 (worst sample 0.247 mV, RMS 0.093 mV) | ss_mm and ff_mm 27 C 1.08 V | >= 38 of 40 <= 1.0 mV | 2 samples; worst sample 4.0x inside |
| branch.ratio_mc | binding | schematic | 40 of 40 (worst sample 0.077 %, RMS 0.042 %) | tt_mm 27 C | >= 38 of 40 <= 0.1 % | 2 samples; worst sample 1.3x inside |
| branch.cap_extracted | binding | extracted | 0.478 % (P), 0.461 % (N) | tt 27 C | <= 2 % | 4.2x |

Extended corners of the same run (sf, fs, ll, hh, hl, lh at the rows' temperatures and
supplies; printed by the verdict, gating nothing since no row names them): settle worst 1.4 nV
schematic and 11.9 nV extracted; settle at 1.0 V worst 2.76 mV (schematic) and 5.24 mV
(extracted) at fs -20 C (slow nfet); pedestal worst 39.6 uV extracted at ll 85 C.

Notes on the figures:
- Moving VCM from 0.45 to 0.40 V (for the OTA; see "VCM and the input pair") raised the
  switches' VGS(on) by 50 mV: every settle residual at 1.08 and 1.2 V is now at the simulator's
  floor (its minimum junction conductance times the switch's on-resistance, 0.4 to 11 nV), and
  the stretch row at 1.0 V went from 131 mV (VCM 0.45 V, commit e54859f) to 0.204 mV. The
  settle cross-check now runs where the residual stands clear of the floor: ss -20 C and tt
  -20 C at 1.0 V (`tests/test_crosschecks.py`).
- The ratio spread (RMS 0.042 %) is what the kit's MIM mismatch coefficient predicts for 4 units
  of 62.5 um^2 a side: sqrt(2) x 0.47 % / sqrt(4 x 62.5) = 0.042 %. With a 0.1 % bar the row
  passes at 2.4 sigma a sample; the side capacitance (0.5 pF) and the kit's coefficient set it,
  not the drawing.
- The extracted plate-to-plate capacitance includes Magic's met4-over-met3 coupling: a full met4
  plate over each unit gave 22.5 fF a side (4.5 %, over the limit); the drawing keeps met4 to a
  2 x 2 via3 pad at the tab edge of each active unit (2.39 fF, 0.48 %). The attempts are in
  `docs/design-log-branch.md`.

Sign-off of the same run: KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) 0
markers; Magic `drc(full)` 0 error tiles; netgen "Circuits match uniquely." with the wrapper's
pins (port order) matched and no property errors; extraction 26 devices and 19 parasitic
capacitors; abutment: 12 arrangements standing for the 32 orientation pairs of SYMMETRY X Y, 0
KLayout markers, 0 Magic error tiles, no merged net. Cell outline 61.73 x 44.835 um (the drawn
shapes, 60.53 x 43.635 um, with a 0.6 um halo).

## Measured figures of the OTA (schematic)

The OTA was changed for the band-pass biquad (attempts 10 and 11 of `docs/design-log-ota.md`):
with 27.4-29.8 dB of DC gain the biquad's Q came out near 5 (its charge leak: see the band-pass
section). The design adds nMOS cascodes M7K/M8K over the output mirrors (bias vcn from MB7 into
the long diode MB6), puts the pMOS cascodes at L = 0.5 um with MB5 W=1 L=2, raises the tail M0 to
22 units and M13 to 9, and widens the output resets M17/M18 to W=40. Attempt 12 (the design of
record) feeds vcn 8 uA (MB7 8 units into MB6 4 units, 2 uA a unit as before): with 2 uA into one
unit, vcn's slow recovery from the int clock's edge and the output steps, and MB7's and MB6's
mismatch, were what made the Monte Carlo samples fail `ota.settle` (see "Why `ota.mc` needed
attempt 12" below).

Run: `make signoff CELL=ota FORM=full JOBS=3` at commit f1e4b45 on 2026-12-18, benches started
00:05 UTC (the band-pass full form running beside it at 5 jobs on the same 8 cores): 83 ngspice
runs, 617 s of wall time, 1748 s of ngspice CPU summed over the runs. Default `OtaVariant`
(IBIAS 10 uA, VCM 0.40 V). The binding rows are measured in the specification's AZI integrator
bench (C1 0.5 pF, Ci1 1.95 pF, 2.5 pF loads, `nfet_01v8_lvt` switches W=40 L=0.35, 6 MHz, 78 ns
windows, the output stepping 0.4 V in both directions; `benches/ota_stage.sp`), against one
reference run per step with that step's int phase ten times longer (see "`ota.settle` as its row
defines it"). Every binding row is met and in the ledger with this run (`spec/ledger.toml`).

| row | kind | worst figure | at | limit | margin |
|---|---|---|---|---|---|
| ota.settle | binding | 1.43e-4 | ss -20 C 1.08 V | <= 1e-3 | 7.0x |
| ota.cm | binding | -13.1 mV (greatest -3.9 mV at ff 85 C 1.2 V) | tt 85 C 1.08 V | -25 .. +25 mV | 11.9 mV |
| ota.idd | binding | 129.3 uA | ff 85 C 1.2 V | <= 250 uA | 1.9x |
| ota.startup | binding | 5 periods (ramp), 4 (outputs at VDD) | tt -20 C 1.08 V (ramp), ss -20 C 1.08 V | <= 20 | 15 periods |
| ota.mc | binding | 40 of 40 (ss_mm), 39 of 40 (ff_mm) | 27 C 1.08 V | >= 38 of 40 | 1 sample at ff_mm |
| ota.az_current_ratio | stretch | 0.484 | ff 85 C 1.08 V | <= 0.40 | missed (0.410-0.484) |
| ota.dc_gain | stretch | 40.3 dB (most 44.2 dB) | ff 85 C 1.08 V | >= 55 dB | missed everywhere |

Per condition of the same run:

| condition | settle | cm (mV) | idd (uA) | az/int current ratio | DC gain (dB) | start-up: ramp / outputs at VDD (periods) |
|---|---|---|---|---|---|---|
| tt -20 C 1.08 V | 3.50e-05 | -8.3 | 99.1 | 0.429 | 43.1 | 5 / 1 |
| tt -20 C 1.2 V | 3.25e-05 | -7.6 | 104.8 | 0.421 | 43.7 | 5 / 1 |
| tt 27 C 1.08 V | 5.75e-05 | -11.3 | 106.3 | 0.418 | 42.5 | 5 / 1 |
| tt 27 C 1.2 V | 5.00e-05 | -10.0 | 110.7 | 0.411 | 43.4 | 5 / 1 |
| tt 85 C 1.08 V | 9.75e-05 | -13.1 | 114.1 | 0.422 | 40.9 | 5 / 1 |
| tt 85 C 1.2 V | 7.50e-05 | -10.8 | 117.7 | 0.415 | 42.2 | 5 / 1 |
| ss -20 C 1.08 V | 1.43e-04 | -4.2 | 88.4 | 0.445 | 43.3 | 5 / 4 |
| ss -20 C 1.2 V | 6.25e-05 | -6.5 | 98.5 | 0.432 | 43.3 | 5 / 1 |
| ss 27 C 1.08 V | 8.25e-05 | -8.9 | 98.9 | 0.429 | 42.6 | 5 / 1 |
| ss 27 C 1.2 V | 6.00e-05 | -9.3 | 105.2 | 0.419 | 43.1 | 5 / 1 |
| ss 85 C 1.08 V | 8.75e-05 | -12.7 | 107.1 | 0.418 | 41.2 | 5 / 1 |
| ss 85 C 1.2 V | 7.00e-05 | -11.7 | 111.5 | 0.410 | 42.1 | 5 / 1 |
| ff -20 C 1.08 V | 3.50e-05 | -9.6 | 106.1 | 0.419 | 43.3 | 5 / 1 |
| ff -20 C 1.2 V | 2.25e-05 | -7.8 | 110.3 | 0.413 | 44.2 | 5 / 1 |
| ff 27 C 1.08 V | 5.75e-05 | -11.3 | 112.8 | 0.417 | 42.3 | 5 / 1 |
| ff 27 C 1.2 V | 5.00e-05 | -9.0 | 116.4 | 0.411 | 43.6 | 5 / 1 |
| ff 85 C 1.08 V | 1.25e-04 | -7.1 | 126.0 | 0.484 | 40.3 | 4 / 1 |
| ff 85 C 1.2 V | 9.50e-05 | -3.9 | 129.3 | 0.477 | 42.3 | 4 / 1 |

Monte Carlo of the same run (40 fixed seeds each, 27 C, 1.08 V, every device with the kit's
mismatch multiplier): ss_mm settle at most 2.75e-4, CM -24.8 .. +20.5 mV, every sample within
both rows; ff_mm settle at most 2.3e-4, CM -29.5 .. +18.2 mV, sample #1 (seed 1002) outside the
CM window at -29.5 mV. The CM's spread (about 10 mV sigma) is the dynamic detector's and the CM
mirror's; the next margin on this row is the CM's, not the settling's.

Small-signal figures and phase currents per corner (the int phase for the AC figures):
`cuquad.benches.ota_ac.corner_table` on `build/ota/ota.spice` of the run above (commit f1e4b45),
2026-12-18 00:10 UTC. Against the design of attempt 11 only the currents moved (6 uA more in
both phases: vcn's bias); DC gain, UGF, PM and the loop's f_T and PM are the same to the digits
printed, so attempt 12's settling gain is a large-signal one (vcn's recovery), which the AC run
does not see. The operating points hold the outputs at VCM; the AC run loads the OTA as
the int phase does (2.5 pF, Ci1 through the x-y switch back to the input, C1 to AC ground) and
breaks the loop at the inputs (Middlebrook's double injection); UGF and PM are the OTA's
open-loop differential gain's, loop f_T and PM the integrate-phase loop gain's.

| corner | T (C) | VDD (V) | IDD az (uA) | IDD int (uA) | DC gain (dB) | UGF (MHz) | PM (deg) | loop f_T (MHz) | loop PM (deg) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 | 1.08 | 63.4 | 135.7 | 44.4 | 26.4 | 78.6 | 19.8 | 79.9 |
| tt | -20 | 1.2 | 66.6 | 144.7 | 44.9 | 28.3 | 78.3 | 21.1 | 80.7 |
| tt | 27 | 1.08 | 66.8 | 145.8 | 44.4 | 25.8 | 78.7 | 19.3 | 80.2 |
| tt | 27 | 1.2 | 69.2 | 152.9 | 45.0 | 27.2 | 78.3 | 20.3 | 80.7 |
| tt | 85 | 1.08 | 72.4 | 157.1 | 43.8 | 24.4 | 78.9 | 18.2 | 80.5 |
| tt | 85 | 1.2 | 74.3 | 163.0 | 44.7 | 25.6 | 78.4 | 19.1 | 80.7 |
| ss | -20 | 1.08 | 58.0 | 122.0 | 44.4 | 23.4 | 78.5 | 17.6 | 79.3 |
| ss | -20 | 1.2 | 63.4 | 135.8 | 44.4 | 26.2 | 78.2 | 19.6 | 80.6 |
| ss | 27 | 1.08 | 63.0 | 135.8 | 44.3 | 24.2 | 78.4 | 18.1 | 79.6 |
| ss | 27 | 1.2 | 66.4 | 145.1 | 44.7 | 25.9 | 78.1 | 19.4 | 80.5 |
| ss | 85 | 1.08 | 67.2 | 147.3 | 44.0 | 23.8 | 78.3 | 17.8 | 79.8 |
| ss | 85 | 1.2 | 69.6 | 154.1 | 44.6 | 25.1 | 77.9 | 18.7 | 80.3 |
| ff | -20 | 1.08 | 67.0 | 145.6 | 44.7 | 28.2 | 78.9 | 21.1 | 80.4 |
| ff | -20 | 1.2 | 69.3 | 152.8 | 45.4 | 29.7 | 78.5 | 22.2 | 80.9 |
| ff | 27 | 1.08 | 71.1 | 155.5 | 44.3 | 26.5 | 79.2 | 19.8 | 80.9 |
| ff | 27 | 1.2 | 73.1 | 161.7 | 45.1 | 27.8 | 78.8 | 20.8 | 81.1 |
| ff | 85 | 1.08 | 87.9 | 170.6 | 43.0 | 23.8 | 80.1 | 17.8 | 81.7 |
| ff | 85 | 1.2 | 89.7 | 176.3 | 44.2 | 25.2 | 79.5 | 18.8 | 81.6 |

The bench's DC gain (method 1, the `ota.dc_gain` figures, read between the bench's two static
states at -0.4 V and +0.4 V of differential output) reads 1.1-2.9 dB below the AC run's at the
operating point with the outputs at VCM;
`tests/test_crosscheck_ota.py::test_dc_gain` holds them within 3 dB at tt 27 C, ss -20 C and
ff 85 C.

Extended corners of the OTA's full-form run above (printed by the verdict, judged by no row):
the worst is fs 85 C (slow nfet, fast pfet): settle 2.2e-3 at 1.2 V, output CM +47 mV at
1.08 V, and the ramp start-up at 1.2 V never stays inside the CM window in 40 periods (figure 41).

How each figure is made: `ota.settle` = |vd(end of int, short run) - vd(end of the same int
window, the step's reference run)| / 0.4 V, the larger of the two steps; `ota.cm` the output CM
minus VCM at the end of the int phase, the larger in magnitude of the two steps; `ota.idd` the
VDD current averaged over the clock period of the first step (bias current included); the ratio
the same current over the az window over the int window; `ota.dc_gain` (method 1) the change of
the differential output over the change of the OTA's differential input between the two static
states at the end of the two reference runs' long int phases, in dB; `ota.startup` the clock
periods from t = 0 until the output CM enters the +/-25 mV window for good, from every node at
0 V with the supply, VCM, clocks and bias ramping over 1 us, and with the supply on and both
outputs starting at VDD (40 periods run; 41 means never). `ota.mc`: 40 fixed seeds
(`cuquad/benches/seeds.py`) at ss_mm and ff_mm, each sample judged on ota.settle and ota.cm.

### `ota.settle` as its row defines it

The specification's row compares the output at the end of the integrate phase with "the output
the same bench reaches with that phase ten times longer". The bench runs the 8 periods of its
sequence (steps down in period 3 and up in period 5) once with 78 ns windows (the short run), and
once per step with the same periods up to that step and that step's int window alone 780 ns long
(`ref_a`, `ref_b`; `cuquad/benches/ota.py`, `Clock.schedule(..., only=k)`). Until commit c91a322
the one reference run lengthened every int window: its reference for the step of period 5 had
another history. That measure is not kept: it is the row's error plus the part of the earlier
steps' short-window residuals the integrator still holds, and the band-pass rows (f0, Q) judge
such carried errors in the filter itself.

How the two relate. Write e_k = vd_k(short) - vd_k(ref_k) (the row's error of step k, in V) and
d_4 = vd_4(short) - vd_4(all long) (the difference the two histories leave at the end of period 4,
before the step of period 5 begins). Then the old figure of step k is |e_k + h_k| / 0.4 with
h_k = vd_k(ref_k) - vd_k(all long). For the step of period 3 the two references share their
whole history (periods 0-2 carry no input), so h_3 = 0 and the two measures are the same number;
for period 5, h_5 is the history difference carried through the long window, and it comes out
within 2.5 uV of d_4 in every row below (the runs print vd to 1 uV). Measured on the design of record (scratch runs
of 2026-12-18 with the project's deck fields at commit f1e4b45, vd at 6 digits; e and d in uV):

| condition | e_3 | e_4 | e_5 | d_4 | new figure (max of e_3, e_5) / 0.4 | old period-5 figure | (e_5 + d_4) / 0.4 |
|---|---|---|---|---|---|---|---|
| ss -20 C 1.08 V | +57 | -1.7 | -57 | +9.3 | 1.43e-4 | 1.15e-4 | 1.19e-4 |
| ss 27 C 1.08 V | +32 | +10.1 | -33 | +16.4 | 8.25e-5 | 3.75e-5 | 4.15e-5 |
| ss 85 C 1.08 V | +34 | +2.6 | -35 | +9.8 | 8.75e-5 | 5.75e-5 | 6.30e-5 |
| tt 27 C 1.2 V | +20 | +6.1 | -19 | +9.8 | 5.00e-5 | 2.25e-5 | 2.30e-5 |
| ff -20 C 1.08 V | +14 | +3.2 | -13 | +5.8 | 3.50e-5 | 1.75e-5 | 1.80e-5 |
| ff 85 C 1.2 V | +37 | +0.1 | -38 | +5.5 | 9.50e-5 | 7.50e-5 | 8.13e-5 |

The steps alternate in sign, so the carried residual d_4 (the same sign as e_3) partly cancels
e_5 and the old measure read low at period 5; with steps of one sign it would read high. Of the
residual e_3 + e_4 left at the end of the short windows of periods 3 and 4, about a quarter is
still there at the end of period 4 (d_4). On the design of attempt 11 the two measures were
5.65e-4 both at period 3 and 4.375e-4 (old) against 5.70e-4 (row) at period 5, at ss 85 C 1.08 V.
A copy named in the issue had read 4.1e-5 there with a one-phase reference; that figure was not
reproduced here: at period 3 the two benches are the same circuit with the same history and
agree.

### Why `ota.mc` needed attempt 12

With the mismatch multiplier written and the row's settle measure, the design of attempt 11 met
`ota.mc` at ff_mm (39 of 40: sample #1 on CM, -29.6 mV) but not at ss_mm: 37 of 40, samples #18,
#19 and #32 (seeds 1019, 1020, 1033) on ota.settle alone (1.50e-3, 1.56e-3, 1.02e-3; run
`make signoff CELL=ota FORM=full JOBS=4` at commit c91a322, 2026-12-17 23:17 UTC). Each sample's
threshold shifts (read in ngspice from the bench decks' own draws) put the cause in the nMOS
cascode bias: log(settle error) correlates most with MB7 (-0.74 and -0.64 for the two steps) and
MB6 (-0.34, -0.49), and the failing samples slew slowest (the output 20 ns into the step
correlates -0.80 and -0.71). vcn is the gate of 2 x 88 cascode units held by one long diode at
2 uA; the int clock's edge pulled it 53 mV down (41 mV still after 5 ns), and M7/M7B's drains sit
at only 40-70 mV in the int phase, so each mV off vcn comes off the output mirror's peak current.
Twelve variants (the design log, attempt 12) were run through the project's benches; the design
of record feeds vcn four times the current into four times the diode (MB7 8 units, MB6 4 units),
which cut the edge's dip to 36 mV (12 mV after 5 ns), halved the two devices' mismatch and made
the nominal settle four times smaller too. The earlier Monte Carlo figures of this README and of
the design log's attempts 4-9 (12 to 22 of 40) were made without the multiplier and no longer
stand for anything.

## The band-pass biquad (schematic)

### The circuit, as read from the paper

The Improved AZI paper's figures are missing from its text copy, so the project reads the
biquad's connections from its text and its equations 1 to 5 (sections Improved AZI circuit and
Band-pass filter design). The reading the issue proposed is the one the sympy derivation
confirms; it does not disagree anywhere:

- each stage, per side: its input capacitor from the stage's input to node x (the OTA's input);
  Ci from node y to the stage's output; a switch x-y closed while the stage integrates; a switch
  x-output and the OTA's own output reset to VCM closed while it auto-zeroes (y floats and Ci keeps
  its charge);
- stage 1 (OTA XO1) integrates in `int` and auto-zeroes in `az`: C1 from the filter's input,
  Ci1, and Cf from stage 2's output back to x1, crossed between the sides (the minus sign of
  equation 3);
- stage 2 (OTA XO2) integrates in `az` and auto-zeroes in `int` (equation 3 takes V2 only from
  the half period before): C2 from stage 1's output, Ci2, and Cc directly across x2 and stage 2's
  output, so it is emptied at every auto-zero (equation 4: Ci2 + Cc takes the new charge, Ci2
  alone keeps the old);
- the output is stage 2's, valid at the end of its integrate window (the clock's az window).

Switches are `nfet_01v8_lvt` W=40 L=0.35 whose channel sits at VCM when on; capacitors are
25.0 fF `cap_mim_m3_1` units (side 3.385 um): C1 20, C2 92, Ci1 78, Ci2 86, Cc 12, Cf 77 units
(within 0.5 % of the set; the variant refuses a unit that leaves any capacitor more than 1 % off a
whole count). The derivation, its equations and the finite-gain table are in
`docs/bandpass-hz.md`; `make coefficients` prints the comparison.

### H(z) against the paper's equation 5 (report row `bandpass.coefficients`)

`python -m cuquad.cells.bandpass_hz` (sympy, ideal OTAs, the paper's set, 6 MHz):

    derived:   H(z) = 0.241758 (z^-1 - z^-1/2) / (1 - 0.949199 z^-1 + 0.877551 z^-2)
    published: H(z) = 0.241 (z^-1 - z^-1/2) / (1 - 0.0949 z^-1 + 0.877 z^-2)

g and a2 agree (ratios 1.0032 and 1.0006) and the numerator's sign and delay agree; a1 does not:
0.949199 derived against 0.0949 published, a ratio of 10.002. The derived poles sit at f0 0.9946
MHz, Q 7.974, where the paper states 1 MHz and Q 8; equation 5's denominator as printed would put
them at 1.4529 MHz, Q 11.59. The report prints the disagreement and edits neither side.

### The bench and how each figure is made

- The bench (`benches/bandpass_bench.sp`, `benches/bandpass_tones.sp`, `cuquad/benches/bandpass.py`)
  drives the block with ideal sources: VDD, VCM, 10 uA out of each OTA's bias pin, the project's
  clock at 6 MHz (78 ns windows, 1 ns edges, 5.33 ns non-overlap; AZB and INTB the complements)
  and a differential input. The output is sampled once a clock period at the end of stage 2's
  integrate window, for a record that follows 120 periods of start (the resonance's time constant
  is about 15 periods).
- Tones run (one transient a condition or sample): nine tones 0.80-1.20 MHz, 50 kHz apart, 20 mV
  each, every one on a bin of the 120-period record. Each tone's complex gain is fitted by least
  squares at the sample times; f0 and Q come from a fit of the nine gains (Levy's linear least
  squares: a second-order denominator and a numerator in 1, z^-1/2, z^-1, z^-3/2), f0 = |s| / 2 pi
  and Q = |s| / 2 |Re s| for s = 6 MHz x ln p. A three-term numerator misfit the transistor-level
  response by 1.2-1.4 % and read Q 1.9 % high; with four terms the misfit is 0.02-0.03 %.
- THD run: one tone, driven to 1.05 x 0.8 Vpp at the output by the fitted response; the output
  must reach 0.8-0.864 Vpp or the run is an error, except that an output compressed below
  0.8 Vpp whose THD is already past the row's limit gives that figure (THD only grows with the
  level, so the row fails either way). The record is 240 periods (25 kHz bins) and
  the tone the bin nearest the fitted f0 whose harmonics 2 to 5 all land on bins of their own.
  Sampled at 6 MHz, a 1 MHz tone would put its 3rd harmonic on half the clock rate, its 4th
  (4 MHz, aliased to 2 MHz) on its 2nd and its 5th (5 MHz, aliased to 1 MHz) on itself; 0.975 MHz
  (bin 39) puts them on bins 78, 117, 84 and 45. When the fitted f0 lies within 1e-6 (relative,
  `cuquad.benches.tones.TIE_REL`) of the midpoint between the two usable bins around it, the
  lower bin is taken: a resonance at exactly 1 MHz gets 0.975 MHz, never 1.025 MHz by the last bit
  of the fit (the band is far wider than float rounding, about 1e-16, and far narrower than a
  25 kHz bin; the tones run's coherent tone sets use the same rule). Tests hold a case on the
  midpoint, just inside and just outside the band on each side. THD is the least-squares fit of the fundamental
  and harmonics 2 to 5 at their aliased frequencies (the FFT reading of the same record is the
  cross-check).
- `bandpass.idd`: the current from VDD over the record's last clock period (both OTAs and their
  bias; the switches and capacitors draw nothing from VDD). `bandpass.az_current_ratio`: each
  OTA's supply current (through 0 V sources in a measurement copy of the block) over its own az
  window and over its own int window, both OTAs summed, az over int.
- `bandpass.mc`: the tones run at 40 fixed seeds in ss_mm and in ff_mm, 27 C, 1.08 V, each
  sample judged on bandpass.f0 and bandpass.q.

### Measured figures

Run: `make signoff CELL=bandpass FORM=full JOBS=5` at commit f1e4b45 on 2026-12-18, benches
started 00:05 UTC (the OTA's full form beside it at 3 jobs on the same 8 cores): 89 tones runs in
495 s of wall time and 9 THD runs in 79 s, 2613 s of ngspice CPU summed over the runs. Default
`BandpassVariant`, whose OTAs are attempt 12's and whose every multi-unit device carries the kit's
mismatch multiplier. The five binding rows were in the ledger from the run of 2026-12-17 (commit
40b52ac, without the multiplier); their entries now name this run.

| row | kind | worst figure | at | limit | margin |
|---|---|---|---|---|---|
| bandpass.f0 | binding | 0.9797 MHz (greatest 0.9830 MHz, ff -20 C) | ss 85 C 1.2 V | 0.96 .. 1.04 MHz | 19.7 kHz (2.1 %) |
| bandpass.q | binding | 7.002 (greatest 7.143, ff -20 C) | ff 85 C 1.2 V | 6.5 .. 9.5 | 0.50 |
| bandpass.thd | binding | -55.1 dB at 0.818 Vpp | tt 85 C 1.2 V | <= -40 dB | 15.1 dB |
| bandpass.idd | binding | 263.1 uA | ff 85 C 1.2 V | <= 500 uA | 1.9x |
| bandpass.mc | binding | 40 of 40 (ss_mm), 40 of 40 (ff_mm) | 27 C 1.08 V | >= 38 of 40 | 2 samples each |
| bandpass.az_current_ratio | stretch | 0.472 | ff 85 C 1.2 V | <= 0.40 | missed at 9 of 9 (0.406-0.472) |
| bandpass.coefficients | report | a1 derived 0.949199 against 0.0949 published (ratio 10.002); g and a2 agree | | printed | |

Per condition (1.2 V):

| condition | f0 (MHz) | Q | THD (dB) at Vpp | idd (uA) | az/int ratio |
|---|---|---|---|---|---|
| tt -20 C | 0.9820 | 7.102 | -66.2 at 0.831 | 215.1 | 0.421 |
| tt 27 C | 0.9816 | 7.088 | -61.2 at 0.826 | 227.1 | 0.409 |
| tt 85 C | 0.9803 | 7.034 | -55.1 at 0.818 | 241.2 | 0.410 |
| ss -20 C | 0.9805 | 7.051 | -66.2 at 0.830 | 202.3 | 0.432 |
| ss 27 C | 0.9804 | 7.054 | -61.5 at 0.826 | 216.7 | 0.418 |
| ss 85 C | 0.9797 | 7.021 | -55.3 at 0.818 | 229.4 | 0.406 |
| ff -20 C | 0.9830 | 7.143 | -65.1 at 0.831 | 225.5 | 0.413 |
| ff 27 C | 0.9821 | 7.107 | -60.6 at 0.826 | 238.0 | 0.409 |
| ff 85 C | 0.9798 | 7.002 | -56.0 at 0.818 | 263.1 | 0.472 |

Monte Carlo (40 fixed seeds each, 27 C, 1.08 V, the kit's mismatch multiplier on every device):
ss_mm f0 0.9758-0.9795 MHz, Q 6.952-7.113; ff_mm f0 0.9786-0.9809 MHz, Q 6.958-7.112; every
sample met both rows, the least f0 15.8 kHz above 0.96 MHz (ss_mm sample 8, seed 1009) and the
least Q 0.45 above 6.5 (ss_mm sample 18, seed 1019). Without the multiplier (the run of
2026-12-17) the same seeds had spread f0 over 0.9609-0.9800 MHz and Q over 6.564-7.227 at ss_mm:
each capacitor of 12 to 92 units had drawn the mismatch of one unit. The design log
(`docs/design-log-bandpass.md`) records how the switches and the OTA's output resets came to
W=40 (its Monte Carlo figures were made without the multiplier).

The THD's harmonics are small next to the limit at every corner: at tt 27 C (the cross-check
run of 2026-12-18 00:36 UTC named below) the 3rd and 5th harmonics are 0.13 and 0.34 mV, 0.32 and
0.82 per mille of the 413 mV fundamental (the 2nd and 4th below 0.001 mV, the circuit being
differential). The per-tone gains' peak is 0.86-0.92 (the ideal network's 1.17): the finite OTA
gain lowers Q from 7.97 to about 7.1 and with it the peak.

![fitted magnitude](docs/bandpass_response.png)

`docs/bandpass_response.png` (written by the flow as `build/bandpass/sim/schematic/response.png`,
4.6 kB, from the run above): |H| at tt 27 C 1.2 V, 0.7-1.3 MHz. Solid: the resonance fitted to
the transistor-level tones run (f0 0.9816 MHz, Q 7.088, misfit 0.02 %); dashed: the resonance
fitted to the ideal-element model's tones run, same bench and fit (f0 0.9937 MHz, Q 7.965);
squares: the transistor-level per-tone gains.

### Cross-checks (`tests/test_crosscheck_bandpass.py`)

Each is tight enough to catch a factor of 2, a swapped sense and min for max; the bands and their
reasons are in `cuquad/benches/bandpass_xcheck.py`. Figures of `pytest -s -m flow
tests/test_crosscheck_bandpass.py` on the two full-form builds above (tt 27 C 1.2 V), 2026-12-18
00:36 UTC, commit f1e4b45:
- f0 and Q against the ideal-element model (ideal opamps of gain 1e5, ideal switches and
  capacitors, the same connection tables and bench: f0 0.99366 MHz, Q 7.965): ratios 0.9878 and
  0.8899 (bands 0.975-0.995 and 0.85-0.95: the finite gain lowers both); against the sympy H(z)
  (0.99368 MHz, 7.966): 0.9878 and 0.8898; the ideal model against the sympy H(z): 0.99999 and
  0.99981; against the finite-gain H(z) at the OTA's bench DC gain at the same corner (43.36 dB,
  A = 147: 0.98288 MHz, Q 7.085): 0.9987 and 1.0005 (bands 0.99-1.01 and 0.95-1.05). Planted
  ideal models fall outside the bands: Ci2 doubled (f0 ratio 1.406, Q 0.654), C2 halved (1.430,
  1.286), stage 2 on the other clock (1.180, 6.55).
- The per-tone fit against an FFT of the same samples: within 5.9e-13 relative (band 1e-6).
- `bandpass.idd` (227.1 uA) against twice the OTA's own `ota.idd` at the same corner (110.7 uA):
  ratio 1.026 (band 0.90-1.10).
- THD by the fit and by the FFT of the same record: -61.153 dB both (band 0.5 dB); a 3rd
  harmonic planted in a record is read alike by both.

### Faults on the schematic (`tests/test_faults_bandpass.py`)

Both of the specification's band-pass faults that live in the schematic are built as patches of
the biquad's generator, applied to a copy of the tree and run through the short form of the row
the specification names; the unpatched design (the flow's short form in `build/bandpass`) must
pass the same rows:
- `ci2_large`: Ci2 108 units a side instead of 86 (+25.6 %) in the netlist. `bandpass.f0` fails
  at every CI point: 0.8712-0.8748 MHz against 0.9781-0.9827 MHz unpatched. Its layout form
  comes with the layout.
- `c3_open`: stage 1's OTA on a copy of the OTA without its CMFB capacitor C3 (stage 2's intact).
  `bandpass.thd` fails at every CI point: -33.2 to -34.6 dB with the output compressed to
  0.69-0.74 Vpp, against -54.9 to -65.1 dB unpatched at 0.815-0.831 Vpp. A THD run that stays
  below 0.8 Vpp gives its figure only when it is already past the limit (THD grows with the
  level); below the level and within the limit it decides nothing.
Run: `pytest -q -m flow tests/test_faults_bandpass.py`, 2026-12-17 18:24-18:38 UTC, commit
875f1f2 (13 min 41 s for the file on the shared machine). The figures per point are in
`tests/faults/bandpass_terms.toml`. `steer_half_width` and `switch_source_short`, which the
specification has LVS and the rows catch, wait for the layout (their OTA schematic forms run in
`tests/test_faults_ota.py`).

## Not built yet, and unmet

`make unmet` prints the one list (over `build/branch`, `build/ota` and `build/bandpass`). Each
binding row built and not met is printed with its best full-form figure and that run (from
`spec/best.toml`, which `make ledger` writes from a full-form verdict: the greater figure for a
min or count row, the less for a max row, the nearer for a window; an entry is replaced only by
a better figure), or "no full-form figure recorded", beside the present verdict's figure labelled
with its form (in CI, the short form's). Every built binding row of the three cells is met in
its built view at this commit, so no such line stands and `spec/best.toml` holds no entry. After
`make test` the list holds:
- the extracted views of the OTA's five binding rows and of the biquad's five, and both cells'
  layouts (DRC, LVS, PEX, ABUT): not built (a later issue);
- `bandpass.area` (the layout) and `bandpass.snr` (stretch); the low-pass, yield, views and
  decimator rows; the cells op0, lowpass4, clockgen5 and decimator; the band-pass faults
  steer_half_width and switch_source_short as the specification plants them (with LVS);
- one listed miss (`spec/misses.toml`): the OTA's schematic fault steer_half_width (XM7B at
  half its W) is not caught by `ota.cm` on the OTA of attempts 10 to 12 (attempt 12: +0.6 to
  +18.8 mV over the CI points, inside the +/-25 mV window; it gave +31.3 mV on the OTA of
  attempt 8), kept in as a strict xfail.

Stretch rows missed (printed, gating nothing): `branch.settle_1v0` (0.204 mV at ss -20 C 1.0 V,
schematic), `ota.az_current_ratio` (0.410-0.484, over 0.40 at every condition of the full
cross), `ota.dc_gain` (40.3-44.2 dB by the bench's method against 55 dB),
`bandpass.az_current_ratio` (0.406-0.472, over 0.40 at every condition: the az-phase current is
the OTAs' bias and CMFB, which the steering does not switch, and attempt 12 added 6 uA to it in
each OTA).
