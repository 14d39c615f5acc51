"""Remake the mutation patches of tests/mutations/ from the current sources (run from the repo
root: `python tests/mutations/remake_mutations.py`). A mutation weakens one gate of the product code the
way an audit found gates could be weakened unseen; each patch is its header (a deliberate test
bug, what it does, the tests that must catch it) and a unified diff of one replacement in one
file. tests/test_mutations.py applies each to a copy of the tree and runs the tests it names
there: they must fail. A replacement whose old text is gone stops this script."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/, for patches.py
from patches import write_patch  # noqa: E402

HEAD = "This is a deliberate test bug, applied by tests/test_mutations.py to a copy of the tree only."


def make(name: str, what: str, tests: list[str], path: str, old: str, new: str) -> None:
    header = f"{HEAD}\nMutation: {what}\nCaught by: {' '.join(tests)}\n"
    write_patch(Path(f"tests/mutations/{name}.patch"), header, path, old, new)

VERDICT = "cuquad/spec/verdict.py"
ONE_TERM = "tests/test_verdict.py::test_one_term_fails_its_gate"

# ---------------------------------------------------------------- sign-off gates of the verdict
make("lvs_unique_dropped", "the LVS gate no longer asks for a unique match", [ONE_TERM], VERDICT,
     '"unique": data["unique"] is True,', '"unique": True,')
make("lvs_property_errors_dropped", "the LVS gate no longer asks for no property errors", [ONE_TERM], VERDICT,
     '"no_property_errors": data["property_errors"] is False,', '"no_property_errors": True,')
make("lvs_ok_dropped", "the LVS gate no longer reads the step's own verdict", [ONE_TERM], VERDICT,
     '"layout_based": data["layout_based"] is True,\n        "ok": data["ok"] is True,',
     '"layout_based": data["layout_based"] is True,\n        "ok": True,')
make("lvs_port_order_dropped", "the LVS gate no longer asks for the interface's port order", [ONE_TERM],
     VERDICT, '"port_order": data["port_order_ok"] is True,', '"port_order": True,')
make("lvs_black_box_dropped", "the LVS gate lets a black box of the project's cells pass", [ONE_TERM],
     VERDICT, '"no_own_black_box": data["own_black_boxes"] == [],', '"no_own_black_box": True,')
make("lvs_layout_based_dropped", "the LVS gate takes a netlist not extracted from the layout", [ONE_TERM],
     VERDICT, '"layout_based": data["layout_based"] is True,\n        "ok"', '"layout_based": True,\n        "ok"')
make("drc_ok_dropped", "the DRC gate no longer reads the step's own verdict (`ok is false`)", [ONE_TERM],
     VERDICT, '"magic_complete": data["magic_complete"] is True,\n        "ok": data["ok"] is True,',
     '"magic_complete": data["magic_complete"] is True,\n        "ok": True,')
make("drc_one_magic_tile_passes", "the DRC gate lets one Magic error tile pass", [ONE_TERM], VERDICT,
     '"magic_tiles": data["magic_errors"] <= errors_max,\n        "klayout_complete"',
     '"magic_tiles": data["magic_errors"] <= errors_max + 1,\n        "klayout_complete"')
make("drc_fresh_dropped", "the DRC gate judges a drc.json made from other inputs",
     ["tests/test_verdict.py::test_a_changed_input_makes_its_outputs_stale",
      "tests/test_verdict.py::test_changed_step_code_makes_its_output_stale"], VERDICT,
     '"ok": data["ok"] is True,\n        "fresh": not stale,\n    }\n    reasons = []\n    if not terms["klayout_markers"]',
     '"ok": data["ok"] is True,\n        "fresh": True,\n    }\n    reasons = []\n    if not terms["klayout_markers"]')

# ---------------------------------------------------------------- figures and rows
make("finite_guard_dropped", "a results file's figure is taken whatever number it is (NaN, infinity, a bool)",
     ["tests/test_verdict.py::test_missing_or_garbled_results_file_is_undecided"], "cuquad/results.py",
     "if not _finite(value):", "if not isinstance(value, (int, float)):")
make("count_duplicate_check_removed", "a count row no longer refuses a sample that appears twice",
     ["tests/test_verdict.py::test_count_row_sample_indices"], VERDICT,
     '        if dup:\n            reasons.append(f"{name}: samples {dup} appear more than once")\n            bad = True\n',
     "")
make("count_no_index_counted", "a count row counts a figure that has no sample index",
     ["tests/test_verdict.py::test_count_row_sample_indices"], VERDICT,
     '        if no_index:\n            reasons.append(f"{name}: {len(no_index)} figure(s) with no sample index")\n            bad = True\n',
     "")
make("count_index_outside_accepted", "a count row takes a sample index outside 0..samples-1 (index 1000 of 40)",
     ["tests/test_verdict.py::test_count_row_sample_indices"], VERDICT,
     '        if outside:\n            reasons.append(f"{name}: sample indices {outside} outside 0..{n - 1}")\n            bad = True\n',
     "")
make("extra_figures_accepted", "a nominal row ignores a figure its grid does not hold",
     ["tests/test_verdict.py::test_figure_off_the_grid_is_undecided"], VERDICT,
     "    base = dict(base, extended=extended)\n    if extra:",
     "    base = dict(base, extended=extended)\n    if False:")

# ---------------------------------------------------------------- freshness of views, unmet list, ledger
make("results_staleness_ignored", "the verdict judges a results file made from other inputs",
     ["tests/test_verdict.py::test_a_changed_input_makes_its_outputs_stale",
      "tests/test_verdict.py::test_a_removed_input_makes_its_outputs_stale"], VERDICT,
     '            if why:\n                entry["status"] = "stale"', '            if False:\n                entry["status"] = "stale"')
make("unmet_staleness_ignored", "the unmet list takes a verdict written before its inputs changed",
     ["tests/test_ledger_unmet.py::test_unmet_and_ledger_refuse_a_stale_verdict"], "cuquad/spec/unmet.py",
     "        if stale.get(row.cell):", "        if False:")
make("records_from_stale_verdict", "the ledger and the best file take a verdict written before its inputs "
     "changed (cuquad.spec.verdict.recordable_verdict, which both use)",
     ["tests/test_ledger_unmet.py::test_unmet_and_ledger_refuse_a_stale_verdict",
      "tests/test_best.py::test_update_refuses_a_stale_verdict"], "cuquad/spec/verdict.py",
     "    if stale:\n        raise VerdictError(f\"{path} judged other inputs",
     "    if False:\n        raise VerdictError(f\"{path} judged other inputs")

# ---------------------------------------------------------------- steps
make("step_catches_only_known_errors", "the sign-off command line leaves an unexpected exception uncaught (no failure file)",
     ["tests/test_steps.py::test_any_exception_in_a_step_leaves_a_failure_file"], "cuquad/signoff/__main__.py",
     "    except Exception as e:  # any failure", "    except (SignoffError, OSError) as e:  # any failure")
make("step_keeps_old_outputs", "a sign-off step no longer removes its earlier outputs before it runs",
     ["tests/test_steps.py::test_old_outputs_are_gone_before_the_step_runs"], "cuquad/signoff/__main__.py",
     "        remove(*old_outputs(args.step, out, args.cell))\n", "")
make("verdict_keeps_old_file", "the verdict leaves the old verdict.json in place while it judges",
     ["tests/test_steps.py::test_verdict_removes_its_old_file_before_judging"], VERDICT,
     "        out.unlink()  # an old verdict never stands in for this one", "        pass")

# ---------------------------------------------------------------- report readers
make("magic_scale_not_checked", "the Magic DRC report reader no longer checks the scale line",
     ["tests/test_signoff_parsers.py::test_magic_garbled_or_truncated_fails"], "cuquad/signoff/drc.py",
     "    if not (scale > 0 and math.isfinite(scale)):", "    if False:")
LVS = "cuquad/signoff/lvs.py"
LVS_CASES = "tests/test_signoff_lvs.py::test_case_fails_on_its_term"
make("netgen_failed_pin_matching_ignored", "the netgen report reader ignores 'Top level cell failed pin matching.'",
     [LVS_CASES], LVS,
     '    if "Top level cell failed pin matching." in final.lines:\n        order_problems.append',
     '    if False:\n        order_problems.append')
make("netgen_unclosed_pin_table_accepted", "the netgen report reader accepts a pin table with no closing line",
     [LVS_CASES, "tests/test_signoff_lvs.py::test_unclosed_pin_table_of_a_failing_run_is_a_pin_failure"], LVS,
     '        if not s.pins.closed:\n            out.append(f"{name}: pin table not closed by a dashed line")\n',
     "")
make("netgen_unknown_line_accepted", "the netgen report reader lets a line it does not know through",
     ["tests/test_signoff_lvs.py::test_any_unknown_line_raises",
      "tests/test_signoff_lvs.py::test_report_that_cannot_be_read_raises"], LVS,
     '        else:\n            raise src.fail("line not understood")\n        src.i += 1',
     '        else:\n            pass\n        src.i += 1')
make("netgen_property_cells_ignored", "the netgen report reader ignores 'The following cells had property errors:'",
     [LVS_CASES], LVS,
     "        elif s == _PROPERTY_CELLS:\n            mode = \"prop\"",
     "        elif s == _PROPERTY_CELLS:\n            mode = \"after\"")
make("abut_merges_ignored", "the abutment gate no longer asks for no merged nets", [ONE_TERM], VERDICT,
     '"no_merges": data["merges_found"] == 0 and data["cross_arrangement_merges"] == [],', '"no_merges": True,')

# ---------------------------------------------------------------- count rows by other rows' limits, views built, short form
FORMS_TESTS = "tests/test_verdict_forms.py"
make("count_named_limits_ignored", "a count row counts every sample whatever its figures of the rows it names",
     [f"{FORMS_TESTS}::test_mc_37_fails_38_passes_at_one_corner",
      f"{FORMS_TESTS}::test_mc_sample_at_one_named_row_s_limit"], VERDICT,
     "                missed = tuple(x for x in names if not _within(named[x], value[(i, x)]))",
     "                missed = ()")
make("count_named_window_one_side", "a count row judges a sample's figure of a window row by its max only",
     [f"{FORMS_TESTS}::test_mc_sample_at_one_named_row_s_limit"], VERDICT,
     "    return (lo is None or x >= lo) and (hi is None or x <= hi)\n\n\ndef not_built_row",
     "    return hi is None or x <= hi\n\n\ndef not_built_row")
make("gates_never_built", "the verdict takes every cell's sign-off gates as not built",
     [ONE_TERM], VERDICT,
     '    layout = "layout" in cell_views\n', "    layout = False\n")
make("not_built_ledger_view_passes", "a ledger row in a view that is not built does not fail the verdict",
     [f"{FORMS_TESTS}::test_ledger_entry_naming_a_not_built_view_fails"], VERDICT,
     '        elif r.status != PASS:\n            failures.append(f"{row_id} [{view}]: in the ledger and {r.status}")',
     '        elif r.status not in (PASS, NOT_BUILT):\n            failures.append(f"{row_id} [{view}]: in the ledger and {r.status}")')
make("short_form_one_more_failure", "a count row lets one more sample fail than samples - min",
     [f"{FORMS_TESTS}::test_short_form_count_of_k", f"{FORMS_TESTS}::test_mc_37_fails_38_passes_at_one_corner"],
     VERDICT, "    allowed = row.samples - int(row.min)\n", "    allowed = row.samples - int(row.min) + 1\n")
make("short_results_taken_in_full_form", "the full form judges a results file of the short form",
     [f"{FORMS_TESTS}::test_short_results_judged_in_the_full_form_are_undecided"], VERDICT,
     "    if form == FULL and results.form is not None and results.form.name != FULL:",
     "    if False:")
make("records_from_short_form", "the ledger and the best file take a short-form verdict "
     "(cuquad.spec.verdict.recordable_verdict, which both use)",
     [f"{FORMS_TESTS}::test_short_form_verdict_is_refused_by_the_ledger",
      "tests/test_best.py::test_update_refuses_a_short_form_verdict"], "cuquad/spec/verdict.py",
     "    if verdict.form != FULL:\n        raise VerdictError(f\"{path} is a",
     "    if False:\n        raise VerdictError(f\"{path} is a")
make("unmet_short_form_taken_as_met", "the unmet list takes a row met only in the short form as met",
     [f"{FORMS_TESTS}::test_unmet_lists_rows_met_only_in_the_short_form"], "cuquad/spec/unmet.py",
     "            elif v.form == SHORT and (row.id, view) not in ledger:", "            elif False:")

# ---------------------------------------------------------------- the kit's mismatch multiplier
make("mult_dropped", "instance lines write `m=N` without the kit's mismatch multiplier `mult=N` (N copies of one draw)",
     ["tests/test_mismatch_mult.py::test_generated_instance_spreads_as_n_units",
      "tests/test_cell_ota.py::test_every_device_writes_the_kit_mismatch_multiplier"], "cuquad/pdk.py",
     '    return f"m={m} mult={m}"\n', '    return f"m={m}"\n')

# ---------------------------------------------------------------- the library section a deck writes
LIBRARY_TESTS = "tests/test_library_section.py"
make("library_section_drops_params", "the library section a deck writes leaves out the section's `.param` lines "
     "(MC_MM_SWITCH among them: a mismatch section would draw no mismatch)",
     [f"{LIBRARY_TESTS}::test_every_section_is_the_kit_s_lines_in_order",
      f"{LIBRARY_TESTS}::test_the_same_figures_as_the_lib_line"], "cuquad/pdk.py",
     "        if key == \".param\":\n            body.append(line)\n",
     "        if key == \".param\":\n            pass\n")

# ---------------------------------------------------------------- best full-form figures
BEST_TESTS = "tests/test_best.py"
make("best_replaced_on_any_figure", "the best file replaces an entry by any new figure, not only a better one",
     [f"{BEST_TESTS}::test_update_replaces_only_on_a_better_figure"], "cuquad/spec/best.py",
     "        elif better(row.limit(), new.figure, entries[i].figure):",
     "        elif True:")
make("unmet_present_form_mislabelled", "the unmet list labels the present verdict's figure as a full-form one",
     [f"{BEST_TESTS}::test_unmet_prints_best_and_short_form_figures_each_under_its_label"], "cuquad/spec/unmet.py",
     "figures_text(best.get((row.id, view)), v.form, r.figure, r.figure_at)",
     'figures_text(best.get((row.id, view)), "full", r.figure, r.figure_at)')
