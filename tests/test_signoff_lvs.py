"""The LVS step: netgen's report read line by line, netgen's reading of the two netlists, the
wrapper that fixes the cell's interface, the command line and, marked `flow`, the step run
with Magic and netgen on the kit's standard cells, the drawn nfet and the branch.

Fixtures (tests/fixtures/signoff/) are reports and outputs captured from runs of the step on
this machine (tests/fixtures/signoff/capture_lvs.py made them); cases (tests/cases/signoff/)
are edited copies of them (tests/cases/signoff/make_lvs_cases.py). A term is one named field
of lvs.json; `failing` lists the terms a report fails.
"""

from __future__ import annotations

import json
import re
from pathlib import Path

import gdstk
import pytest

from cuquad.cells import __main__ as cells_cli
from cuquad.pdk import KIT, kit_dir
from cuquad.signoff import __main__ as cli
from cuquad.signoff.lvs import (LAYOUT, REFERENCE, NetgenReport, check_interface,
                                check_netgen_lvs_output, interface_problems,
                                parse_netgen_read, parse_netgen_report, read_interface,
                                subckt_ports, wrap_by_name, wrap_by_position)
from cuquad.signoff.tools import SignoffError
from test_signoff_parsers import NF_REF, _draw_nfet

FIX = Path(__file__).parent / "fixtures" / "signoff"
CASES = Path(__file__).parent / "cases" / "signoff"
SC = "sky130_fd_sc_hd__"
SC_LIB = "sky130_fd_sc_hd"
TERMS = ("unique", "property_errors", "pins_ok", "port_order_ok", "complete", "final_ok",
         "own_black_boxes")


def report(name: str, cell: str = "nf", folder: Path = FIX) -> NetgenReport:
    return parse_netgen_report((folder / name).read_text(), cell)


def failing(rep: NetgenReport) -> set[str]:
    """The terms of a parsed report that do not pass."""
    bad = {t for t, good in (("unique", rep.unique), ("property_errors", not rep.property_errors),
                             ("pins_ok", rep.pins_ok), ("port_order_ok", rep.port_order_ok),
                             ("complete", rep.complete), ("final_ok", rep.final_ok),
                             ("own_black_boxes", not rep.own_black_boxes)) if not good}
    assert rep.ok is (not bad)
    return bad


def failing_json(data: dict[str, object]) -> set[str]:
    """The terms of an lvs.json that do not pass; `ok` must be their AND."""
    passing: dict[str, object] = {t: True for t in TERMS + ("interface_ok", "layout_based")}
    passing.update(property_errors=False, own_black_boxes=[])
    bad = {t for t, good in passing.items() if data[t] != good or type(data[t]) is not type(good)}
    assert data["ok"] is (not bad), data
    return bad


# ================================================================== captured reports
@pytest.mark.parametrize("name,cell,boxes", [
    ("lvs_nf_pass.report", "nf", ["sky130_fd_pr__nfet_01v8_lvt"]),
    ("lvs_branch_unique.report", "branch",
     ["sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__nfet_01v8_lvt"]),
    ("lvs_sc_nand2_1.report", SC + "nand2_1",
     ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"]),
])
def test_captured_pass_reports_pass(name: str, cell: str, boxes: list[str]) -> None:
    rep = report(name, cell)
    assert failing(rep) == set() and rep.ok
    assert rep.final_result == "Circuits match uniquely."
    assert rep.black_boxes == boxes and rep.own_black_boxes == []
    assert rep.pin_problems == [] and rep.port_order_problems == [] and rep.problems == []


@pytest.mark.parametrize("name,cell,terms", [
    # W 1.011 against 1: just past the kit's 1 % tolerance, one device
    ("lvs_nf_property.report", "nf", {"property_errors", "final_ok"}),
    # two ports swapped in the reference's .subckt line: netgen's pin matching of the parent
    ("lvs_nf_swapped.report", "nf", {"port_order_ok", "final_ok"}),
    ("lvs_branch_lvs_ports_swapped.report", "branch", {"port_order_ok", "final_ok"}),
    # source and body nets swapped inside the reference
    ("lvs_nf_pins.report", "nf", {"pins_ok", "port_order_ok", "final_ok"}),
    # a second transistor in the reference; netgen keeps the cell and black-boxes it
    ("lvs_nf_nomatch.report", "nf", {"unique", "final_ok", "own_black_boxes"}),
    ("lvs_nf_extra_port.report", "nf",
     {"unique", "pins_ok", "port_order_ok", "final_ok", "own_black_boxes"}),
    ("lvs_nf_label_removed.report", "nf",
     {"unique", "property_errors", "pins_ok", "port_order_ok", "final_ok", "own_black_boxes"}),
    ("lvs_branch_device_missized.report", "branch",
     {"property_errors", "pins_ok", "port_order_ok", "final_ok"}),
    ("lvs_branch_lvs_size_past_tolerance.report", "branch",
     {"property_errors", "pins_ok", "port_order_ok", "final_ok"}),
    ("lvs_branch_net_open.report", "branch", {"unique", "final_ok", "own_black_boxes"}),
    ("lvs_branch_net_short.report", "branch",
     {"unique", "pins_ok", "port_order_ok", "final_ok", "own_black_boxes"}),
])
def test_captured_failures_fail_on_their_terms(name: str, cell: str, terms: set[str]) -> None:
    rep = report(name, cell)
    assert failing(rep) == terms
    assert rep.complete and rep.problems


def test_property_error_names_the_devices_and_the_property() -> None:
    rep = report("lvs_nf_property.report")
    assert rep.property_error_devices == [
        "sky130_fd_pr__nfet_01v8_lvt:0 (layout) vs sky130_fd_pr__nfet_01v8_lvt:M1 (reference): "
        "w layout 1, reference 1.011 (delta=1.09%, cutoff=1%)"]
    rep = report("lvs_branch_lvs_size_past_tolerance.report", "branch")
    assert any(":SP (reference): w layout 10, reference 10.105" in d
               for d in rep.property_error_devices)


def test_label_removed_reads_as_property_errors() -> None:
    # netgen listed the cell under "The following cells had property errors:"
    text = (FIX / "lvs_nf_label_removed.report").read_text()
    assert "The following cells had property errors:\n nf" in text
    rep = parse_netgen_report(text, "nf")
    assert rep.property_errors
    assert any("pin S: connections are tied together" in d for d in rep.property_error_devices)
    assert "nf: pin D: in the reference only (netgen: no matching pin in the layout)" \
        in rep.pin_problems


def test_pin_failure_names_the_pins() -> None:
    rep = report("lvs_nf_pins.report")
    assert "nf: pin S (layout) paired with pin B (reference): netgen marks a mismatch" \
        in rep.pin_problems
    assert "nf: pin B (layout) paired with pin S (reference): netgen marks a mismatch" \
        in rep.pin_problems


def test_port_order_failure_names_the_swapped_ports() -> None:
    rep = report("lvs_branch_lvs_ports_swapped.report", "branch")
    assert rep.pin_problems == []
    assert "branch_lvswrap: pin PHI (layout) paired with pin VCM (reference): netgen marks a " \
           "mismatch" in rep.port_order_problems
    assert "final result: Top level cell failed pin matching." in rep.port_order_problems


def test_failed_subcells_are_named() -> None:
    rep = report("lvs_branch_net_open.report", "branch")
    assert "subcells that failed to match: ['branch(0)', 'branch(1)']" in rep.problems


@pytest.mark.parametrize("name,cell", [
    ("netgen_unique.report", "nf"), ("netgen_property.report", "nf"),
    ("netgen_pins.report", "nf"), ("netgen_nomatch.report", "nf"),
    ("netgen_port_error.report", "nf"), ("netgen_branch_unique.report", "branch"),
    ("netgen_branch_short.report", "branch"), ("netgen_branch_open.report", "branch"),
])
def test_reports_without_the_wrapper_are_incomplete(name: str, cell: str) -> None:
    # captured before the wrapper: the cell compared alone, no parent comparison
    rep = report(name, cell)
    assert {"complete", "port_order_ok"} <= failing(rep) and not rep.ok


def test_report_of_another_cell_is_incomplete() -> None:
    rep = report("lvs_nf_pass.report", "branch")
    assert not rep.complete and not rep.ok


def test_unclosed_pin_table_of_a_failing_run_is_a_pin_failure() -> None:
    # netgen itself wrote this table without its closing dashed line
    rep = report("netgen_branch_open.report", "branch")
    assert "branch: pin table not closed by a dashed line" in rep.pin_problems


# ================================================================== cases: one term each
@pytest.mark.parametrize("name,terms,named", [
    # netgen's failure wordings added to the passing report
    ("property_cells", {"property_errors", "final_ok"}, "cells nf"),
    ("port_and_property", {"property_errors", "pins_ok"}, "port and property errors"),
    ("no_pin_node", {"pins_ok"}, "pin D: the layout has no pin for it (netgen: no pin, node is D)"),
    ("failed_subcells", {"unique", "final_ok"}, "['nf(0)', 'nf(1)']"),
    ("failed_pin_matching", {"port_order_ok", "final_ok"}, "Top level cell failed pin matching."),
    ("unclosed_pin_table", {"pins_ok"}, "nf: pin table not closed by a dashed line"),
    # just past: one term, the final result left at a pass
    ("symmetries", {"unique"}, "nf: Netlists match with 2 symmetries."),
    ("one_property", {"property_errors"}, "w layout 1, reference 1.0101 (delta=1.01%, cutoff=1%)"),
    ("one_pin", {"pins_ok"}, "pin D (layout) paired with pin D (reference): netgen marks"),
    ("parent_pins_swapped", {"port_order_ok"}, "pin S (layout) paired with pin D (reference)"),
    ("cell_twice", {"complete"}, "report holds 2 comparisons of nf"),
    ("final_differs", {"final_ok"}, "final result: 'Netlists do not match.'"),
    ("own_black_box", {"own_black_boxes"}, "black boxes of non-kit cells: ['nf_unit']"),
    # damaged
    ("property_cut_after_final", {"property_errors"}, "cutoff=1%"),
    ("wrong_cell", {"unique", "pins_ok", "complete"}, "netgen compared nx (layout) with nf"),
])
def test_case_fails_on_its_term(name: str, terms: set[str], named: str) -> None:
    rep = report(f"lvs_case_{name}.report", folder=CASES)
    assert failing(rep) == terms
    assert not rep.ok
    assert any(named in p for p in rep.problems), rep.problems


@pytest.mark.parametrize("name,message", [
    ("lvs_case_unknown_line.report", "line not understood at line 27 'Netlists match after"),
    ("lvs_case_garbled_pin_table.report", "pin table cannot be read"),
    ("lvs_case_truncated_before_final.report", "no 'Final result:' line"),
    ("empty.txt", "no 'Final result:' line"),
])
def test_report_that_cannot_be_read_raises(name: str, message: str) -> None:
    with pytest.raises(SignoffError, match=re.escape(message)):
        report(name, folder=CASES)


@pytest.mark.parametrize("old,new", [
    ("Cell pin lists are equivalent.\nDevice classes nf and nf",
     "Cell pin lists are equivalent.\nPins S and D are shorted in cell nf (1)\nDevice classes nf and nf"),
    ("Final result: Circuits match uniquely.\n", "Final result: Circuits match uniquely.\nDone.\n"),
    ("Resolving symmetries by pin name.\n", "Resolving symmetries by pin name.\n\tstray\n"),
])
def test_any_unknown_line_raises(old: str, new: str) -> None:
    text = (FIX / "lvs_nf_pass.report").read_text()
    assert text.count(old) == 1
    with pytest.raises(SignoffError, match="not understood"):
        parse_netgen_report(text.replace(old, new), "nf")


# ================================================================== netgen's reading
NF_FILES = {LAYOUT: Path("ext.spice"), REFERENCE: Path("ref.spice")}


def test_read_output_gives_the_ports_in_netgen_s_order() -> None:
    read = parse_netgen_read((FIX / "netgen_read_nf.out").read_text(), "nf", NF_FILES)
    assert read[LAYOUT].ports == ["S", "D", "G", "B"]
    assert read[REFERENCE].ports == ["S", "D", "G", "B"]
    assert read[REFERENCE].placeholders == ["sky130_fd_pr__nfet_01v8_lvt"]


@pytest.mark.parametrize("name,reason", [
    ("netgen_read_missing_include.out", "Error in SPICE file include: No file "),
    ("netgen_read_bad_line.out", "Badly formed line in input."),
    ("netgen_read_no_ends.out", "Missing .ENDS statement on subcircuit."),
])
def test_unreadable_reference_fails_with_netgen_s_reason(name: str, reason: str) -> None:
    with pytest.raises(SignoffError) as e:
        parse_netgen_read((FIX / name).read_text(), "nf", NF_FILES)
    assert str(e.value).startswith("netgen could not read the reference netlist ref.spice: ")
    assert reason in str(e.value) and "while executing" not in str(e.value)


@pytest.mark.parametrize("cut", ["cuquad-read-done", "Cell nf contains 4 ports.",
                                 "cuquad-read-end reference", "cuquad-cell reference found"])
def test_read_output_cut_short_raises(cut: str) -> None:
    text = (FIX / "netgen_read_nf.out").read_text()
    with pytest.raises(SignoffError):
        parse_netgen_read(text[:text.rindex(cut)], "nf", NF_FILES)


def test_read_output_of_another_cell_raises() -> None:
    with pytest.raises(SignoffError):
        parse_netgen_read((FIX / "netgen_read_nf.out").read_text(), "branch", NF_FILES)


def _lvs_out() -> tuple[str, list[Path]]:
    text = (FIX / "netgen_lvs_nf.out").read_text()
    files = [Path(f) for f in re.findall(r"^Reading netlist file (\S+) for ", text, re.M)]
    assert len(files) == 2
    return text, files


def test_lvs_output_of_a_whole_run_passes_the_check() -> None:
    text, files = _lvs_out()
    check_netgen_lvs_output(text, "nf", files)


@pytest.mark.parametrize("old,new,message", [
    ("LVS Done.\n", "", "did not finish"),
    ("Creating placeholder cell definition.\n",
     "Creating placeholder cell definition.\nError in SPICE file include: No file x.spice\n",
     "Error in SPICE file include: No file x.spice"),
    ("Will not flatten instances of nf in file ", "", "could not read"),
    ("\nReading setup file", "\nError /x/setup.tcl:3 (ignoring), bad\nReading setup file",
     "could not read"),
    ("cuquad-lvs-end\n", "cuquad-lvs-error can't read \"x\"\ncuquad-lvs-end\n", "can't read"),
])
def test_lvs_output_with_a_problem_raises(old: str, new: str, message: str) -> None:
    text, files = _lvs_out()
    assert old in text
    with pytest.raises(SignoffError, match=re.escape(message)):
        check_netgen_lvs_output(text.replace(old, new, 1), "nf", files)


# ================================================================== interface and wrappers
def test_interface_names_are_checked() -> None:
    assert check_interface(["A", "b[0]", "VSS"]) == ["A", "b[0]", "VSS"]
    for bad in (["A", "a"], [], ["A B"], ["w=1"], ["*x"], "AB", [3]):
        with pytest.raises(SignoffError):
            check_interface(bad)  # type: ignore[arg-type]


def test_interface_file(tmp_path: Path) -> None:
    f = tmp_path / "cell.json"
    f.write_text(json.dumps({"cell": "nf", "ports": ["S", "D", "G", "B"]}))
    assert read_interface(f) == ["S", "D", "G", "B"]
    for text in ("{", json.dumps({"cell": "nf"}), json.dumps(["S"]),
                 json.dumps({"ports": ["S", "S"]})):
        f.write_text(text)
        with pytest.raises(SignoffError):
            read_interface(f)
    with pytest.raises(SignoffError, match="missing"):
        read_interface(tmp_path / "none.json")


def test_interface_problems_name_the_ports() -> None:
    assert interface_problems(["S", "D", "G", "B"], ["D", "S", "G", "B"]) == []  # order is netgen's
    probs = interface_problems(["S", "D", "G"], ["S", "D", "G", "B"])
    assert any("has 4 ports, the interface 3" in p for p in probs)
    assert any("not in the interface: ['B']" in p for p in probs)


def test_reference_is_tied_by_position_layout_by_name() -> None:
    ifc = ["S", "D", "G", "B"]
    ref = wrap_by_position("nf", Path("/r.spice"), ["D", "S", "G", "B"], ifc)
    lay = wrap_by_name("nf", Path("/e.spice"), ["B", "G", "s", "D"], ifc)
    assert ".include /r.spice\n.subckt nf_lvswrap S D G B\nXlvswrap S D G B nf\n.ends nf_lvswrap" in ref
    assert ".include /e.spice\n.subckt nf_lvswrap S D G B\nXlvswrap B G S D nf\n.ends nf_lvswrap" in lay
    # ports past the interface, and layout ports not in it, get parent ports of their own
    assert "Xlvswrap S D G B lvswrap_reference_only_5 nf" in \
        wrap_by_position("nf", Path("/r.spice"), ["S", "D", "G", "B", "X"], ifc)
    assert ".subckt nf_lvswrap S D G B lvswrap_layout_only_X\n" in \
        wrap_by_name("nf", Path("/e.spice"), ["S", "D", "G", "B", "X"], ifc)


# ================================================================== command line
def test_cli_lvs_missing_interface_file_is_an_error(tmp_path: Path) -> None:
    rc = cli.main(["lvs", "--extracted", str(CASES / "nf_ref.spice"), "--cell", "nf",
                   "--netlist", str(CASES / "nf_ref.spice"), "--interface",
                   str(tmp_path / "none.json"), "--out", str(tmp_path / "o")])
    data = json.loads((tmp_path / "o" / "lvs.json").read_text())
    assert rc == 2 and data["ok"] is False and "none.json" in data["error"]


def test_cells_cli_writes_the_interface(tmp_path: Path) -> None:
    assert cells_cli.main(["--out", str(tmp_path)]) == 0
    data = json.loads((tmp_path / "cell.json").read_text())
    assert data["cell"] == "branch" and data["ports"] == ["SWP", "SWN", "FRP", "FRN", "VCM", "PHI", "VSS"]
    assert set(data) == {"cell", "ports", "variant"}
    assert subckt_ports((tmp_path / "branch.spice").read_text(), "branch") == data["ports"]


# ================================================================== flow: real tools
def kit_cell_gds(cell: str, path: Path) -> Path:
    """A GDS holding one cell of the kit's sky130_fd_sc_hd library (and any cell it uses),
    copied from the library's GDS file."""
    lib = gdstk.read_gds(str(kit_dir(KIT) / "libs.ref" / SC_LIB / "gds" / f"{SC_LIB}.gds"))
    cells = {c.name: c for c in lib.cells}
    assert cell in cells, f"{cell} is not in the kit's {SC_LIB} GDS"
    out = gdstk.Library(name=lib.name, unit=lib.unit, precision=lib.precision)
    out.add(cells[cell], *cells[cell].dependencies(True))
    out.write_gds(str(path))
    return path


def kit_cell_netlist(cell: str, path: Path) -> Path:
    """The `.subckt cell` ... `.ends` lines of the kit's sky130_fd_sc_hd SPICE netlist."""
    text = (kit_dir(KIT) / "libs.ref" / SC_LIB / "spice" / f"{SC_LIB}.spice").read_text()
    kept: list[str] = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        if inside:
            kept.append(line)
            if words[:1] and words[0].lower() == ".ends":
                inside = False
    assert kept and kept[-1].lower().startswith(".ends"), f"{cell}: no whole .subckt in the kit"
    path.write_text(f"* {cell}: copied from the kit's {SC_LIB}.spice\n" + "\n".join(kept) + "\n")
    return path


def run_lvs(out: Path, *args: str) -> tuple[int, dict[str, object]]:
    rc = cli.main(["lvs", *args, "--out", str(out)])
    return rc, json.loads((out / "lvs.json").read_text())


def interface_file(path: Path, ports: list[str]) -> Path:
    path.write_text(json.dumps({"ports": ports}))
    return path


@pytest.mark.flow
@pytest.mark.parametrize("name", ["inv_1", "nand2_1", "dfxtp_1", "mux2_1"])
def test_flow_kit_standard_cell_passes(tmp_path: Path, name: str) -> None:
    cell = SC + name
    gds = kit_cell_gds(cell, tmp_path / f"{name}.gds")
    ref = kit_cell_netlist(cell, tmp_path / f"{name}.spice")
    ports = subckt_ports(ref.read_text(), cell)
    ifc = interface_file(tmp_path / "cell.json", ports)
    rc, data = run_lvs(tmp_path / "lvs", "--gds", str(gds), "--cell", cell, "--netlist", str(ref),
                       "--interface", str(ifc))
    assert rc == 0 and failing_json(data) == set(), data["problems"]
    assert data["interface"] == ports and data["interface_source"] == "interface"
    assert data["final_result"] == "Circuits match uniquely."
    # the extracted ports follow the labels of the kit's GDS, not the netlist's order
    layout_ports = data["ports_layout"]
    assert isinstance(layout_ports, list) and sorted(layout_ports) == sorted(ports)


@pytest.mark.flow
def test_flow_branch_ports_swapped_fail_on_port_order(tmp_path: Path) -> None:
    assert cells_cli.main(["--out", str(tmp_path / "b")]) == 0
    b = tmp_path / "b"
    common = ["--gds", str(b / "branch.gds"), "--cell", "branch", "--interface",
              str(b / "cell.json")]
    rc, data = run_lvs(tmp_path / "ok", *common, "--netlist", str(b / "branch.spice"))
    assert rc == 0 and failing_json(data) == set(), data["problems"]

    text = (b / "branch.spice").read_text()
    line = ".subckt branch SWP SWN FRP FRN VCM PHI VSS"
    assert text.count(line) == 1
    swapped = tmp_path / "branch_swapped.spice"
    swapped.write_text(text.replace(line, ".subckt branch SWP SWN FRP FRN PHI VCM VSS"))
    rc, data = run_lvs(tmp_path / "swapped", *common, "--netlist", str(swapped))
    assert rc == 1 and failing_json(data) == {"port_order_ok", "final_ok"}
    assert data["final_result"] == "Top level cell failed pin matching."
    order = data["port_order_problems"]
    assert isinstance(order, list)
    probs = " ".join(str(p) for p in order)
    assert "pin PHI (layout) paired with pin VCM (reference)" in probs
    assert "pin VCM (layout) paired with pin PHI (reference)" in probs


@pytest.mark.flow
def test_flow_nfet_swap_needs_the_interface(tmp_path: Path) -> None:
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_swapped.spice"
    ref.write_text(NF_REF.format(w=1).replace(".subckt nf S D G B", ".subckt nf D S G B"))
    ifc = interface_file(tmp_path / "nf.json", ["S", "D", "G", "B"])
    rc, data = run_lvs(tmp_path / "with", "--gds", str(gds), "--cell", "nf", "--netlist",
                       str(ref), "--interface", str(ifc))
    assert rc == 1 and failing_json(data) == {"port_order_ok", "final_ok"}
    # without an interface the reference's own order is the interface: the swap is not seen,
    # and lvs.json says where the interface came from
    rc, data = run_lvs(tmp_path / "without", "--gds", str(gds), "--cell", "nf", "--netlist",
                       str(ref))
    assert rc == 0 and data["interface_source"] == "reference" and data["note"]


@pytest.mark.flow
def test_flow_label_removed_fails_with_property_errors(tmp_path: Path) -> None:
    lib = gdstk.read_gds(str(_draw_nfet(tmp_path / "nf.gds")))
    top = lib.cells[0]
    assert isinstance(top, gdstk.Cell)
    for label in [x for x in top.labels if x.text == "D" and x.layer == 68]:
        top.remove(label)
    lib.write_gds(str(tmp_path / "nf_nolabel.gds"))
    ref = tmp_path / "nf_ref.spice"
    ref.write_text(NF_REF.format(w=1))
    rc, data = run_lvs(tmp_path / "l", "--gds", str(tmp_path / "nf_nolabel.gds"), "--cell", "nf",
                       "--netlist", str(ref), "--interface",
                       str(interface_file(tmp_path / "nf.json", ["S", "D", "G", "B"])))
    assert rc == 1 and data["property_errors"] is True and data["pins_ok"] is False
    pins = data["pin_problems"]
    assert isinstance(pins, list) and any("pin D" in str(p) for p in pins)


@pytest.mark.flow
@pytest.mark.parametrize("w,ok", [(1.01, True), (1.011, False)])
def test_flow_lvs_width_tolerance(tmp_path: Path, w: float, ok: bool) -> None:
    # netgen's kit setup: FET W within 1 % (delta = |a - b| / mean) passes
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_ref.spice"
    ref.write_text(NF_REF.format(w=w))
    rc, data = run_lvs(tmp_path / "l", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref),
                       "--interface",
                       str(interface_file(tmp_path / "nf.json", ["S", "D", "G", "B"])))
    assert rc == (0 if ok else 1)
    assert failing_json(data) == (set() if ok else {"property_errors", "final_ok"})
    if not ok:
        assert data["property_error_devices"] == [
            "sky130_fd_pr__nfet_01v8_lvt:0 (layout) vs sky130_fd_pr__nfet_01v8_lvt:M1 "
            "(reference): w layout 1, reference 1.011 (delta=1.09%, cutoff=1%)"]


@pytest.mark.flow
@pytest.mark.parametrize("text,reason", [
    ("* body elsewhere\n.include nokit_missing_body.spice\n",
     "Error in SPICE file include: No file "),
    (".SUBCKT nf S D G B\nMM1 D G\n.ENDS nf\n", "Badly formed line in input."),
    (".subckt nf S D G B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1\n",
     "Missing .ENDS statement on subcircuit."),
])
def test_flow_unreadable_reference_fails_with_netgen_s_reason(tmp_path: Path, text: str,
                                                             reason: str) -> None:
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_ref.cdl"
    ref.write_text(text)
    rc, data = run_lvs(tmp_path / "l", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref))
    assert rc == 2 and data["ok"] is False
    assert f"netgen could not read the reference netlist {ref}: " in str(data["error"])
    assert reason in str(data["error"]) and "while executing" not in str(data["error"])


@pytest.mark.flow
def test_flow_extracted_netlist_is_not_layout_based(tmp_path: Path) -> None:
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_ref.spice"
    ref.write_text(NF_REF.format(w=1))
    rc, data = run_lvs(tmp_path / "a", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref))
    assert rc == 0 and data["layout_based"] is True
    rc, data = run_lvs(tmp_path / "b", "--extracted", str(data["extracted"]), "--cell", "nf",
                       "--netlist", str(ref))
    assert rc == 1 and failing_json(data) == {"layout_based"}


@pytest.mark.flow
def test_flow_interface_that_is_not_the_reference_s_fails(tmp_path: Path) -> None:
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_ref.spice"
    ref.write_text(NF_REF.format(w=1))
    rc, data = run_lvs(tmp_path / "l", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref),
                       "--interface", str(interface_file(tmp_path / "nf.json", ["S", "D", "G"])))
    assert rc == 1 and data["interface_ok"] is False and data["ok"] is False
    assert "port_order_ok" in failing_json(data)
