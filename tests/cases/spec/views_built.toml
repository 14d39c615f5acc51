# Copies of spec/cuquad.toml with `views_built` (the project's own key: the views of a built cell
# or row built so far) set on cells and rows, or taken off them. tests/test_spec_table.py applies
# each case's edits to a copy of the table (`set` updates the entry's keys, `unset` removes the
# keys it names): a case with `expect` must fail to load (SpecError, also from compare_with_spec)
# with a message holding it; a case without it must load and compare equal with the
# specification (views_built is never compared with it).
#
# The table itself builds the OTA from its schematic only (cell views_built = ["schematic"]), its
# binding rows in the schematic view, and its stretch rows ota.az_current_ratio and ota.dc_gain,
# to which the specification gives no `views`, in the views their views_built names.

# a branch row built in one of its two views; the branch cell builds every view
[[case]]
id = "branch_row_schematic_only"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = ["schematic"] } }]

# a cell built with its layout but not yet extracted
[[case]]
id = "cell_without_extraction"
edits = [
  { entry = "cell", id = "ota", set = { state = "built", views_built = ["schematic", "layout"] } },
  { entry = "row", id = "ota.idd", set = { state = "built", views_built = ["schematic"] } },
]

[[case]]
id = "row_unknown_view"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = ["schematics"] } }]
expect = "row branch.settle.views_built: ['schematics'] are not among the row's views"

[[case]]
id = "row_view_not_among_its_views"
edits = [{ entry = "row", id = "branch.ratio_mc", set = { views_built = ["extracted"] } }]
expect = "row branch.ratio_mc.views_built: ['extracted'] are not among the row's views ['schematic']"

[[case]]
id = "row_more_views_than_its_views"
edits = [{ entry = "row", id = "branch.ratio_mc", set = { views_built = ["schematic", "extracted"] } }]
expect = "are not among the row's views"

# a row set back to not built that keeps its views_built
[[case]]
id = "row_not_built"
edits = [{ entry = "row", id = "ota.settle", set = { state = "not built" } }]
expect = "row ota.settle.views_built: only a built row lists its built views"

[[case]]
id = "row_not_built_never_was"
edits = [{ entry = "row", id = "bandpass.area", set = { views_built = ["layout"] } }]
expect = "row bandpass.area.views_built: only a built row lists its built views"

[[case]]
id = "row_empty"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = [] } }]
expect = "row branch.settle.views_built: empty list"

[[case]]
id = "row_repeated"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = ["schematic", "schematic"] } }]
expect = "row branch.settle.views_built: ['schematic', 'schematic'] repeats an entry"

[[case]]
id = "row_not_a_list"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = "schematic" } }]
expect = "row branch.settle.views_built: 'schematic' is not a list"

[[case]]
id = "row_not_strings"
edits = [{ entry = "row", id = "branch.settle", set = { views_built = [1] } }]
expect = "row branch.settle.views_built: [1] is not a list of strings"

# ota.settle without views_built builds all its views; the OTA cell builds only the schematic
[[case]]
id = "row_builds_a_view_its_cell_does_not"
edits = [{ entry = "row", id = "ota.settle", unset = ["views_built"] }]
expect = "row ota.settle: views ['extracted'] built, but cell ota builds only ['schematic']"

[[case]]
id = "row_views_built_beyond_its_cell"
edits = [
  { entry = "cell", id = "ota", set = { state = "built", views_built = ["schematic"] } },
  { entry = "row", id = "ota.settle", set = { state = "built", views_built = ["schematic", "extracted"] } },
]
expect = "cell ota builds only ['schematic']"

[[case]]
id = "cell_unknown_view"
edits = [{ entry = "cell", id = "branch", set = { views_built = ["schematic", "gds"] } }]
expect = "cell branch.views_built: ['gds'] not among"

# the OTA cell set back to not built, keeping its views_built
[[case]]
id = "cell_not_built"
edits = [{ entry = "cell", id = "ota", set = { state = "not built" } }]
expect = "cell ota.views_built: only a built cell lists its built views"

[[case]]
id = "cell_not_built_never_was"
edits = [{ entry = "cell", id = "op0", set = { views_built = ["schematic"] } }]
expect = "cell op0.views_built: only a built cell lists its built views"

[[case]]
id = "cell_extracted_without_layout"
edits = [{ entry = "cell", id = "ota", set = { state = "built", views_built = ["schematic", "extracted"] } }]
expect = "cell ota.views_built: the extracted view is extracted from the layout"

[[case]]
id = "cell_empty"
edits = [{ entry = "cell", id = "branch", set = { views_built = [] } }]
expect = "cell branch.views_built: empty list"

[[case]]
id = "cell_repeated"
edits = [{ entry = "cell", id = "branch", set = { views_built = ["layout", "layout"] } }]
expect = "repeats an entry"

[[case]]
id = "cell_not_a_list"
edits = [{ entry = "cell", id = "branch", set = { views_built = "schematic" } }]
expect = "cell branch.views_built: 'schematic' is not a list"

# the branch's rows build the extracted view: a branch without extraction breaks them
[[case]]
id = "branch_cell_without_extraction"
edits = [{ entry = "cell", id = "branch", set = { views_built = ["schematic", "layout"] } }]
expect = "row branch.settle: views ['extracted'] built, but cell branch builds only ['schematic', 'layout']"

# ---- rows the specification gives no `views` (the OTA's stretch rows): measured in views_built

# built without views_built: a built stretch row needs views, or views_built where it has none
[[case]]
id = "stretch_row_without_views_built"
edits = [{ entry = "row", id = "ota.dc_gain", unset = ["views_built"] }]
expect = "row ota.dc_gain: a built stretch row needs views (or, where the specification gives it none, views_built)"

[[case]]
id = "stretch_row_ratio_without_views_built"
edits = [{ entry = "row", id = "ota.az_current_ratio", unset = ["views_built"] }]
expect = "row ota.az_current_ratio: a built stretch row needs views (or, where the specification gives it none, views_built)"

# the same rule for a binding row the specification gives no views
[[case]]
id = "binding_row_without_views_built"
edits = [{ entry = "row", id = "views.model_error", set = { state = "built" } }]
expect = "row views.model_error: a built binding row needs views (or, where the specification gives it none, views_built)"

# views_built naming a view that does not exist: checked against every view (VIEWS)
[[case]]
id = "stretch_row_unknown_view"
edits = [{ entry = "row", id = "ota.dc_gain", set = { views_built = ["schematics"] } }]
expect = "row ota.dc_gain.views_built: ['schematics'] are not among the row's views ['schematic', 'extracted', 'layout']"

[[case]]
id = "stretch_row_unknown_view_beside_a_known_one"
edits = [{ entry = "row", id = "ota.az_current_ratio", set = { views_built = ["schematic", "gds"] } }]
expect = "row ota.az_current_ratio.views_built: ['gds'] are not among the row's views"

# a view its cell does not build
[[case]]
id = "stretch_row_view_beyond_its_cell"
edits = [{ entry = "row", id = "ota.dc_gain", set = { views_built = ["schematic", "extracted"] } }]
expect = "row ota.dc_gain: views ['extracted'] built, but cell ota builds only ['schematic']"

# set back to not built, keeping views_built
[[case]]
id = "stretch_row_not_built"
edits = [{ entry = "row", id = "ota.dc_gain", set = { state = "not built" } }]
expect = "row ota.dc_gain.views_built: only a built row lists its built views"

[[case]]
id = "stretch_row_empty"
edits = [{ entry = "row", id = "ota.dc_gain", set = { views_built = [] } }]
expect = "row ota.dc_gain.views_built: empty list"

# loads: the stretch row in two views, once the OTA cell builds every view
[[case]]
id = "stretch_row_in_two_views"
edits = [
  { entry = "cell", id = "ota", unset = ["views_built"] },
  { entry = "row", id = "ota.dc_gain", set = { views_built = ["schematic", "extracted"] } },
]
