# Abutment cases: extracted netlists the project wrote for the merge finder

Written by the project (typed, not captured from a tool run) in the form Magic's `ext2spice lvs` gives a hierarchical netlist of the
arrangements (see `tests/fixtures/abut/` for two captured ones): a cell `edge` with ports
`P T G` (`G` taken as the LEF USE GROUND port by the tests), two arrangement cells
`arr_side_R0_R0` and `arr_side_R0_MY` each calling it as instances `A` and `B`, and a top
circuit `top`. Used by `tests/test_abut.py`.

- `clean.spice`: the copies share only `G`; the top circuit is a `.subckt`.
- `one_merge.spice`: `arr_side_R0_MY` joins A's `P` and B's `P`; the top circuit is written
  outside any `.subckt`, as ext2spice writes it when the top cell has no ports.
- `ground_and_signal.spice`: B's signal port `P` on the net both copies' `G` share.
- `internal_node_port.spice`: an internal node of the cell (`m2_800_200#`) made a port of it,
  joined to the other copy's `P` in `arr_side_R0_R0`.
- `device_across.spice`: a transistor line in `arr_side_R0_R0` (a device formed across copies).
- `cross_arrangement.spice`: the top circuit joins a signal net of each arrangement.
- Netlists that cannot be judged: `missing_instance.spice` (copy B missing), `net_count.spice`
  (two nets for three ports), `no_cell.spice` (no subcircuit of the cell, as ext2spice does for a
  cell without devices), `truncated.spice`, `missing_arrangement.spice`,
  `duplicate_instance.spice`.
