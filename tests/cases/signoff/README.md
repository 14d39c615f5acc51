# Sign-off cases: inputs the project wrote for the parser tests

Written by the project (most cut, garbled or edited from the captured reports in
`tests/fixtures/signoff/`); every one but the reference netlists and `pex_ok.spice` must fail.

- `klayout_one_error.lyrdb.xml`: the clean report plus one `m2.2` marker (one category at 1,
  all others at 0). `klayout_multiplicity3.lyrdb.xml`: the same marker with multiplicity 3.
- `klayout_truncated.lyrdb.xml` (first half of the failing report), `klayout_unknown_category`,
  `klayout_wrong_top` (top cell `nf_other`), `klayout_no_categories`, `klayout_no_items`,
  `klayout_bad_multiplicity` (`x2`), `klayout_item_without_category`; `empty.txt`.
- `magic_drc_one_box.txt`: the clean report with one rule and one box. `magic_drc_truncated`,
  `magic_drc_no_end`, `magic_drc_garbled_box` (a letter O for a zero), `magic_drc_totals_mismatch`,
  `magic_drc_wrong_style` (`drc(fast)`), `magic_drc_rule_without_box`, `magic_drc_stray_line`
  (Magic's own summary line), `magic_drc_box_before_rule`, `magic_drc_no_header`,
  `magic_drc_bad_header`; `magic_drc_bad_scale` (`scale abc`), `magic_drc_zero_scale`,
  `magic_drc_negative_scale`, `magic_drc_no_scale` (the clean report with its scale line
  changed or removed).
- `netgen_truncated_before_final.report`, `netgen_property_cut_after_final.report` (the property
  error report cut just after its final-result line), `netgen_own_blackbox.report` (a project
  cell `nf_unit` as a black box), `netgen_wrong_cell.report` (circuit 1 named `nx`),
  `netgen_final_only.report` (a final-result line alone), `netgen_garbled_pin_table.report`.
- `nf_ref.spice`: reference netlist of the drawn nfet; `nf_ports_swapped.spice`: the same with
  S and D swapped in the `.subckt` line.
- `pex_ok.spice`: a netlist in the form ext2spice writes; `pex_floating_substrate.spice`
  (substrate left as internal `VSUBS`), `pex_missing_port.spice` (port B gone),
  `pex_unread_line.spice` (an inductor line), `pex_truncated.spice` (no `.ends`).

The KLayout cases keep the rule descriptions of the captured reports as the kit's deck
`sky130A_mr.drc` writes them, for example "npc.2 : min. npc spacing, should be manually merged
if less than : 0.27um"; that wording is the deck's, not a statement about work done here.
