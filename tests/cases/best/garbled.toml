# Garbled best files for tests/test_best.py. Each case's `text` is written as a best file in the
# test's folder; loading it against spec/cuquad.toml must fail with an error holding `match`, the
# unmet list must exit 2 and the ledger's update must exit 2 and write neither file.

[[case]]
id = "not_toml"
text = "[[best]\n"
match = "not parseable"

[[case]]
id = "unknown_top_key"
text = "other = 1\n"
match = "unknown keys"

[[case]]
id = "best_not_an_array"
text = "best = 1\n"
match = "not an array"

[[case]]
id = "unknown_entry_key"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
status = "FAIL"
'''
match = "unknown keys \\['status'\\]"

[[case]]
id = "missing_run"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
form = "full"
'''
match = "missing keys \\['run'\\]"

[[case]]
id = "figure_a_string"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = "0.3e-3"
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "figure"

[[case]]
id = "figure_a_bool"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = true
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "figure"

[[case]]
id = "figure_not_finite"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = nan
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "not a finite number"

[[case]]
id = "at_empty"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = ""
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "at"

[[case]]
id = "limit_not_a_table"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = 0.2e-3
run = "r"
form = "full"
'''
match = "limit"

[[case]]
id = "form_short"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "short"
'''
match = "only a full-form figure"

[[case]]
id = "repeated_row_and_view"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"

[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.22e-3
at = "ff 85C 1.2V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "twice"

[[case]]
id = "row_not_in_the_table"
text = '''
[[best]]
row = "branch.nosuch"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "not a row"

[[case]]
id = "stretch_row"
text = '''
[[best]]
row = "branch.settle_1v0"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1V"
limit = { max = 0.2e-3 }
run = "r"
form = "full"
'''
match = "stretch"

[[case]]
id = "view_the_row_lacks"
text = '''
[[best]]
row = "branch.ratio_mc"
view = "extracted"
figure = 37.0
at = "tt_mm 27C 1.2V"
limit = { min = 38.0, sample_max = 0.001, samples = 40.0 }
run = "r"
form = "full"
'''
match = "no view"

[[case]]
id = "limit_other_than_the_table_s"
text = '''
[[best]]
row = "branch.settle"
view = "schematic"
figure = 0.3e-3
at = "ss -20C 1.08V"
limit = { max = 0.25e-3 }
run = "r"
form = "full"
'''
match = "stale"

[[case]]
id = "count_limit_lacking_a_field"
text = '''
[[best]]
row = "branch.pedestal_mc"
view = "schematic"
figure = 36.0
at = "ss_mm 27C 1.08V"
limit = { min = 38.0, samples = 40.0 }
run = "r"
form = "full"
'''
match = "stale"
