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
- `lvs_case_*.report`: written by `.venv/bin/python tests/cases/signoff/make_lvs_cases.py`,
  each one edit of a captured report (`lvs_nf_pass.report` unless said otherwise):
  - netgen's failure wordings added to the passing report: `property_cells` ("The following
    cells had property errors:" and ` nf` after the final result), `port_and_property` (the
    cell's result line "Netlists match uniquely with port and property errors."),
    `no_pin_node` (the cell's pin row D as "(no pin, node is D)"), `failed_subcells` ("The
    following subcells failed to match:" with ` nf\"(0)\"`, ` nf\"(1)\"`),
    `failed_pin_matching` ("Top level cell failed pin matching." under the final result),
    `unclosed_pin_table` (the dashed line under the cell's pin table deleted),
    `unknown_line` ("Netlists match after a second look." after the cell's result line);
  - one term each, the final result left at "Circuits match uniquely.": `symmetries` (the
    cell's result "Netlists match with 2 symmetries."), `one_property` (one device's W 1 vs
    1.0101, delta 1.01 %), `one_pin` (the cell's pin row D marked **Mismatch**),
    `parent_pins_swapped` (the wrapper's rows S and D paired with D and S), `cell_twice`
    (the cell's comparison written twice), `final_differs` (final result "Netlists do not
    match."), `own_black_box` (a black-box pair `nf_unit` like the kit device's);
  - damaged: `truncated_before_final` (cut before "Final result:"),
    `property_cut_after_final` (`lvs_nf_property.report` cut after its final-result line),
    `garbled_pin_table` (the colons of the cell's pin-table header deleted), `wrong_cell`
    (circuit 1 of the cell's comparison named `nx`).
- `nf_ref.spice`: reference netlist of the drawn nfet; `nf_ports_swapped.spice`: the same with
  S and D swapped in the `.subckt` line.
- `pex_ok.spice`: a netlist in the form ext2spice writes; `pex_floating_substrate.spice`
  (substrate left as internal `VSUBS`), `pex_missing_port.spice` (port B gone),
  `pex_unread_line.spice` (an inductor line), `pex_truncated.spice` (no `.ends`).

The KLayout cases keep the rule descriptions of the captured reports (`tests/fixtures/signoff/`),
except npc.2's, shortened here to "npc.2 : min. npc spacing : 0.27um"; the parser reads
category names and items only, never a description.
