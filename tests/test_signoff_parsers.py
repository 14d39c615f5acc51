"""Sign-off parsers (KLayout lyrdb, Magic DRC report, extracted netlists) and, marked `flow`,
the sign-off steps run with the real tools on small layouts drawn here. The LVS step's own
tests (netgen's report and reading, the interface wrapper) are in tests/test_signoff_lvs.py.

Fixtures (tests/fixtures/signoff/) are reports captured from runs of the sign-off steps on
this machine; cases (tests/cases/signoff/) are copies the project cut, garbled or edited from
them. tests/fixtures/signoff/README.md and tests/cases/signoff/README.md say which is which.
"""

from __future__ import annotations

import json
from pathlib import Path

import gdstk
import pytest

from cuquad.signoff import __main__ as cli
from cuquad.signoff.drc import (KlayoutReport, MagicReport, parse_lyrdb, parse_magic_drc,
                                verdict)
from cuquad.signoff.lvs import subckt_ports
from cuquad.signoff.pex import parse_pex
from cuquad.signoff.tools import SignoffError, ToolError, Tools, find_tool, tcl_word

FIX = Path(__file__).parent / "fixtures" / "signoff"
CASES = Path(__file__).parent / "cases" / "signoff"


def fix(name: str) -> str:
    return (FIX / name).read_text()


def case(name: str) -> str:
    return (CASES / name).read_text()


# ================================================================== KLayout lyrdb
def test_lyrdb_clean_has_every_category_at_zero() -> None:
    rep = parse_lyrdb(fix("klayout_clean.lyrdb.xml"), "nf")
    assert rep.errors == 0
    assert len(rep.categories) > 200  # the deck's rule categories with feol/beol/offgrid on
    assert "m1.2" in rep.categories and "m1.x" in rep.categories
    assert rep.failing() == {}


def test_lyrdb_failing_counts_per_category() -> None:
    rep = parse_lyrdb(fix("klayout_fail.lyrdb.xml"), "bad2")
    assert rep.failing() == {"li.3": 1, "m1.2": 1}
    assert rep.errors == 2
    assert rep.locations["m1.2"] == ["edge-pair: (1.13,0;1.13,1)/(1,1;1,0)"]


def test_lyrdb_exactly_one_marker_in_one_category_fails() -> None:
    rep = parse_lyrdb(case("klayout_one_error.lyrdb.xml"), "nf")
    assert rep.errors == 1
    assert rep.failing() == {"m2.2": 1}
    assert sum(1 for v in rep.categories.values() if v == 0) == len(rep.categories) - 1
    assert verdict(rep, _magic({})) is False


def test_lyrdb_multiplicity_counts() -> None:
    rep = parse_lyrdb(case("klayout_multiplicity3.lyrdb.xml"), "nf")
    assert rep.failing() == {"m2.2": 3}


@pytest.mark.parametrize("name,cell,message", [
    ("klayout_truncated.lyrdb.xml", "bad2", "not a whole XML"),
    ("klayout_unknown_category.lyrdb.xml", "nf", "not one of the report's"),
    ("klayout_wrong_top.lyrdb.xml", "nf", "top cell"),
    ("klayout_no_categories.lyrdb.xml", "nf", "no rule categories"),
    ("klayout_no_items.lyrdb.xml", "nf", "items section missing"),
    ("klayout_bad_multiplicity.lyrdb.xml", "nf", "multiplicity"),
    ("klayout_item_without_category.lyrdb.xml", "nf", "has no category"),
    ("empty.txt", "nf", "not a whole XML"),
])
def test_lyrdb_garbled_or_truncated_fails(name: str, cell: str, message: str) -> None:
    with pytest.raises(SignoffError, match=message):
        parse_lyrdb(case(name), cell)


def test_lyrdb_with_a_switch_off_fails() -> None:
    # real report of the deck run with beol=1 only: feol, offgrid, floating_met checks absent
    with pytest.raises(SignoffError, match="feol off"):
        parse_lyrdb(fix("klayout_beol_only.lyrdb.xml"), "nf")


def test_lyrdb_of_another_cell_fails() -> None:
    with pytest.raises(SignoffError, match="top cell"):
        parse_lyrdb(fix("klayout_clean.lyrdb.xml"), "branch")


# ================================================================== Magic DRC report
def test_magic_clean_report() -> None:
    rep = parse_magic_drc(fix("magic_drc_clean.txt"), "nf")
    assert rep.errors == 0 and rep.rules == {}


def test_magic_failing_report_counts_boxes_per_rule() -> None:
    rep = parse_magic_drc(fix("magic_drc_fail.txt"), "bad2")
    assert rep.rules == {"Local interconnect spacing < 0.17um (li.3)": 6,
                         "Metal1 spacing < 0.14um (met1.2)": 6}
    assert rep.errors == 12
    x0, y0, x1, y1 = rep.boxes["Metal1 spacing < 0.14um (met1.2)"][0]
    assert 0.99 < x0 < 1.14 and x1 <= 1.14 and y1 > y0


def test_magic_hierarchical_report() -> None:
    rep = parse_magic_drc(fix("magic_drc_hier_fail.txt"), "top")
    assert rep.rules == {"Metal1 spacing < 0.14um (met1.2)": 14}


def test_magic_exactly_one_box_fails() -> None:
    rep = parse_magic_drc(case("magic_drc_one_box.txt"), "nf")
    assert rep.errors == 1
    assert verdict(_klayout(0), rep) is False


@pytest.mark.parametrize("name,cell,message", [
    ("magic_drc_truncated.txt", "bad2", "end line"),
    ("magic_drc_no_end.txt", "bad2", "end line"),
    ("magic_drc_garbled_box.txt", "bad2", "is not 'box"),
    ("magic_drc_totals_mismatch.txt", "bad2", "totals say"),
    ("magic_drc_wrong_style.txt", "nf", "drc\\(full\\)"),
    ("magic_drc_rule_without_box.txt", "nf", "has no error box"),
    ("magic_drc_stray_line.txt", "nf", "cannot be read"),
    ("magic_drc_box_before_rule.txt", "nf", "before any rule"),
    ("magic_drc_no_header.txt", "nf", "only 6 lines"),
    ("magic_drc_bad_header.txt", "nf", "first line"),
    ("magic_drc_bad_scale.txt", "nf", "not a positive scale"),
    ("magic_drc_zero_scale.txt", "nf", "not a positive scale"),
    ("magic_drc_negative_scale.txt", "nf", "not a positive scale"),
    ("magic_drc_no_scale.txt", "nf", "only 6 lines"),
    ("empty.txt", "nf", "only 0 lines"),
])
def test_magic_garbled_or_truncated_fails(name: str, cell: str, message: str) -> None:
    with pytest.raises(SignoffError, match=message):
        parse_magic_drc(case(name), cell)


def test_magic_report_of_another_cell_fails() -> None:
    with pytest.raises(SignoffError, match="cell branch"):
        parse_magic_drc(fix("magic_drc_clean.txt"), "branch")


# ================================================================== DRC verdict
def _klayout(n: int) -> KlayoutReport:
    return KlayoutReport(top_cell="x", categories={"m1.2": n, "m2.2": 0})


def _magic(rules: dict[str, int]) -> MagicReport:
    return MagicReport(cell="x", style="drc(full)", rules=rules, boxes={})


@pytest.mark.parametrize("kl,mg,ok", [
    (0, 0, True),
    (1, 0, False),
    (0, 1, False),
    (3, 0, False),
    (0, 3, False),
])
def test_drc_verdict_needs_both_tools_at_zero(kl: int, mg: int, ok: bool) -> None:
    assert verdict(_klayout(kl), _magic({"r": mg} if mg else {})) is ok


# ================================================================== netlists
def test_subckt_ports_in_order() -> None:
    assert subckt_ports(case("nf_ref.spice"), "nf") == ["S", "D", "G", "B"]
    assert subckt_ports(case("pex_ok.spice"), "nf") == ["S", "D", "G", "B"]


def test_subckt_ports_swapped_differ_in_order() -> None:
    swapped = subckt_ports(case("nf_ports_swapped.spice"), "nf")
    assert swapped == ["D", "S", "G", "B"]
    assert swapped != subckt_ports(case("nf_ref.spice"), "nf")
    assert sorted(swapped) == sorted(subckt_ports(case("nf_ref.spice"), "nf"))


def test_subckt_ports_continuation_and_params() -> None:
    text = "* t\n.subckt c A B\n+ C D params: w=1\nR1 A B 1\n.ends c\n"
    assert subckt_ports(text, "c") == ["A", "B", "C", "D"]


@pytest.mark.parametrize("text,message", [
    (".subckt nf S D\nX0 S D x\n", "not closed"),
    ("* nothing\n", "0 definitions"),
    (".subckt nf S\n.ends\n.subckt nf S\n.ends\n", "2 definitions"),
    (".subckt nf\n.ends\n", "no ports"),
    ("+ S D\n", "continuation"),
])
def test_subckt_ports_refuses_bad_netlists(text: str, message: str) -> None:
    with pytest.raises(SignoffError, match=message):
        subckt_ports(text, "nf")


# ================================================================== extraction with C
def test_pex_netlist_counts_and_ports() -> None:
    res = parse_pex(case("pex_ok.spice"), "nf", ["S", "D", "G", "B"])
    assert res.ok
    assert (res.devices, res.caps, res.resistors) == (1, 6, 0)


def test_pex_floating_substrate_fails() -> None:
    res = parse_pex(case("pex_floating_substrate.spice"), "nf", ["S", "D", "G"])
    assert res.floating_substrate and not res.ok


def test_pex_missing_port_fails() -> None:
    res = parse_pex(case("pex_missing_port.spice"), "nf", ["S", "D", "G", "B"])
    assert res.missing_ports == ["B"] and not res.ok


def test_pex_unread_line_fails() -> None:
    res = parse_pex(case("pex_unread_line.spice"), "nf", ["S", "D", "G", "B"])
    assert res.other_lines and not res.ok


def test_pex_truncated_fails() -> None:
    with pytest.raises(SignoffError, match="not closed"):
        parse_pex(case("pex_truncated.spice"), "nf", ["S", "D", "G", "B"])


# ================================================================== tools and CLI
def test_missing_tool_is_named() -> None:
    with pytest.raises(ToolError, match="nokit-magic"):
        find_tool("nokit-magic")


def test_wrong_kit_is_refused() -> None:
    with pytest.raises(ToolError, match="nokit"):
        Tools.find(("magic",), kit="nokit")


def test_unknown_tool_is_refused() -> None:
    with pytest.raises(ToolError, match="not a sign-off tool"):
        Tools.find(("ngspice",))


@pytest.mark.parametrize("bad", ["a{b", "a}b", "a\\b", "a\nb", ""])
def test_tcl_word_refuses_special_characters(bad: str) -> None:
    with pytest.raises(SignoffError):
        tcl_word(bad)


def test_cli_missing_gds_is_an_error(tmp_path: Path) -> None:
    rc = cli.main(["drc", "--gds", str(tmp_path / "none.gds"), "--cell", "x",
                   "--out", str(tmp_path / "o")])
    assert rc == 2
    data = json.loads((tmp_path / "o" / "drc.json").read_text())
    assert data["ok"] is False and "none.gds" in data["error"]


def test_cli_pex_without_ports_is_an_error(tmp_path: Path) -> None:
    rc = cli.main(["pex", "--gds", str(tmp_path / "none.gds"), "--cell", "x",
                   "--out", str(tmp_path / "o")])
    assert rc == 2


def test_cli_lvs_needs_gds_or_extracted(tmp_path: Path) -> None:
    rc = cli.main(["lvs", "--cell", "nf", "--netlist", str(CASES / "nf_ref.spice"),
                   "--out", str(tmp_path / "o")])
    assert rc == 2


# ================================================================== flow: real tools
Rect = tuple[tuple[int, int], tuple[float, float, float, float]]


def _write_gds(path: Path, cell: str, rects: list[Rect],
               labels: list[tuple[tuple[int, int], str, tuple[float, float]]] | None = None
               ) -> Path:
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    c = lib.new_cell(cell)
    for (layer, dtype), (x0, y0, x1, y1) in rects:
        c.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=dtype))
    for (layer, ttype), text, xy in labels or []:
        c.add(gdstk.Label(text, xy, layer=layer, texttype=ttype))
    lib.write_gds(str(path))
    return path


def _island(x: float) -> list[Rect]:
    """met1 1 x 1 um on an mcon on li: connected metal, so floating_met stays quiet."""
    return [((67, 20), (x + 0.335, 0.335, x + 0.665, 0.665)),
            ((67, 44), (x + 0.415, 0.415, x + 0.585, 0.585)),
            ((68, 20), (x, 0.0, x + 1.0, 1.0))]


def _draw_nfet(path: Path, w: float = 1.0) -> Path:
    """A rough nfet_01v8_lvt, L = 0.5 um, drawn here with the project's rules (not a kit cell):
    S/D/G contacts to met1, a p-tap body contact B, met1 pins, a substrate label B."""
    r: list[Rect] = [
        ((65, 20), (0, 0, 1.54, w)),                          # diff
        ((66, 20), (0.52, -0.13, 1.02, w + 0.63)),            # poly gate and pad
        ((66, 44), (0.685, w + 0.38, 0.855, w + 0.55)),       # poly licon
        ((95, 20), (0.585, w + 0.28, 0.955, w + 0.65)),       # npc
        ((67, 20), (0.685, w + 0.3, 0.855, w + 0.63)),
        ((67, 44), (0.685, w + 0.38, 0.855, w + 0.55)),
        ((68, 20), (0.655, w + 0.2, 0.885, w + 0.75)),
        ((93, 44), (-0.125, -0.125, 1.665, w + 0.125)),       # nsdm
        ((125, 44), (0.34, -0.18, 1.2, w + 0.18)),            # lvtn
        ((65, 44), (0, -0.9, 1.54, -0.45)),                   # tap
        ((94, 20), (-0.125, -1.025, 1.665, -0.325)),          # psdm
        ((66, 44), (0.685, -0.76, 0.855, -0.59)),
        ((67, 20), (0.5, -0.76, 1.04, -0.59)),
        ((67, 44), (0.685, -0.76, 0.855, -0.59)),
        ((68, 20), (0.5, -0.79, 1.04, -0.56)),
        ((122, 16), (0.7, -0.7, 0.84, -0.65)),
    ]
    yc = w / 2
    for x in (0.17, 1.2):
        r += [((66, 44), (x, yc - 0.085, x + 0.17, yc + 0.085)),
              ((67, 20), (x, yc - 0.2, x + 0.17, yc + 0.2)),
              ((67, 44), (x, yc - 0.085, x + 0.17, yc + 0.085)),
              ((68, 20), (x - 0.03, yc - 0.3, x + 0.2, yc + 0.3))]
    pins = {"S": (0.255, yc), "D": (1.285, yc), "G": (0.77, w + 0.465), "B": (0.77, -0.675)}
    labels = []
    for name, (x, y) in pins.items():
        r.append(((68, 16), (x - 0.05, y - 0.05, x + 0.05, y + 0.05)))
        labels.append(((68, 5), name, (x, y)))
    labels.append(((64, 59), "B", (0.77, -0.675)))
    return _write_gds(path, "nf", r, labels)


NF_REF = ".subckt nf S D G B\nXM1 D G S B sky130_fd_pr__nfet_01v8_lvt W={w} L=0.5 nf=1\n.ends nf\n"

@pytest.mark.flow
@pytest.mark.parametrize("gap,ok", [(0.14, True), (0.13, False)])
def test_flow_drc_met1_spacing(tmp_path: Path, gap: float, ok: bool) -> None:
    gds = _write_gds(tmp_path / "sp.gds", "sp", _island(0.0) + _island(1.0 + gap))
    out = tmp_path / "drc"
    rc = cli.main(["drc", "--gds", str(gds), "--cell", "sp", "--out", str(out)])
    data = json.loads((out / "drc.json").read_text())
    assert rc == (0 if ok else 1)
    assert data["ok"] is ok
    if ok:
        assert data["klayout_errors"] == 0 and data["magic_errors"] == 0
    else:
        assert data["klayout_categories"] == {"m1.2": 1}
        assert list(data["magic_rules"]) == ["Metal1 spacing < 0.14um (met1.2)"]
        assert data["magic_errors"] > 0


@pytest.mark.flow
def test_flow_drc_floating_met1_fails(tmp_path: Path) -> None:
    gds = _write_gds(tmp_path / "fl.gds", "fl", [((68, 20), (0, 0, 2, 1))])
    rc = cli.main(["drc", "--gds", str(gds), "--cell", "fl", "--out", str(tmp_path / "d")])
    data = json.loads((tmp_path / "d" / "drc.json").read_text())
    assert rc == 1 and data["klayout_categories"] == {"m1.x": 1}


@pytest.mark.flow
def test_flow_drc_wrong_cell_is_an_error(tmp_path: Path) -> None:
    gds = _write_gds(tmp_path / "a.gds", "a", _island(0.0))
    rc = cli.main(["drc", "--gds", str(gds), "--cell", "nokit_cell", "--out", str(tmp_path / "d")])
    assert rc == 2


@pytest.mark.flow
def test_flow_drawn_nfet_drc_lvs_pex(tmp_path: Path) -> None:
    gds = _draw_nfet(tmp_path / "nf.gds")
    ref = tmp_path / "nf_ref.spice"
    ref.write_text(NF_REF.format(w=1))
    assert cli.main(["drc", "--gds", str(gds), "--cell", "nf", "--out", str(tmp_path / "d")]) == 0
    assert cli.main(["lvs", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref),
                     "--out", str(tmp_path / "l")]) == 0
    lvs = json.loads((tmp_path / "l" / "lvs.json").read_text())
    assert lvs["final_result"] == "Circuits match uniquely." and lvs["ok"] is True
    assert cli.main(["pex", "--gds", str(gds), "--cell", "nf", "--netlist", str(ref),
                     "--out", str(tmp_path / "p")]) == 0
    pex = json.loads((tmp_path / "p" / "pex.json").read_text())
    assert pex["ports"] == ["S", "D", "G", "B"] and pex["devices"] == 1 and pex["caps"] > 0
