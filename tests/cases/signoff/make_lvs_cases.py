"""Write the LVS report cases of this folder (lvs_case_*.report) from the captured reports
in tests/fixtures/signoff/. Run from the repository root:
    .venv/bin/python tests/cases/signoff/make_lvs_cases.py
Each case is one edit of a captured report; an edit whose old text is not found exactly once
stops the script. README.md of this folder lists the cases.
"""

from __future__ import annotations

from pathlib import Path

HERE = Path(__file__).resolve().parent
FIX = HERE.parents[1] / "fixtures" / "signoff"
W = 43  # left column of netgen's tables


def row(left: str, right: str) -> str:
    return f"{left:<{W}}|{right:<{W}}"


PASS = (FIX / "lvs_nf_pass.report").read_text()
CELL_RESULT = "Resolving symmetries by pin name.\nNetlists match uniquely.\n"
PARENT_PINS = row("S", "S") + "\n" + row("D", "D") + "\n" + row("G", "G") + "\n"  # parent order
FINAL = "Final result: Circuits match uniquely.\n"
CELL_PIN_TABLE_END = row("B", "B") + "\n" + "-" * (2 * W + 1) + "\nCell pin lists are equivalent.\n" \
    "Device classes nf and nf are equivalent.\n"
CELL_PIN_D = row("D", "D") + "\n" + CELL_PIN_TABLE_END  # the cell's row D and what follows
PARENT_START = "Subcircuit summary:\n" + row("Circuit 1: nf_lvswrap", "Circuit 2: nf_lvswrap")
BLACK_BOX = PASS[PASS.index("Circuit 1 cell"):PASS.index("Subcircuit summary:")]
CELL_SECTION = PASS[PASS.index("Subcircuit summary:"):PASS.index(PARENT_START)]


def black_box(cell: str, pins: int) -> str:
    """A black-box pair written as netgen writes one of the kit's devices."""
    return "\n".join([
        f"Circuit 1 cell {cell} and Circuit 2 cell {cell} are black boxes.",
        f"Warning: Equate pins:  cell {cell} is a placeholder, treated as a black box.",
        f"Warning: Equate pins:  cell {cell} is a placeholder, treated as a black box.",
        "", "Subcircuit pins:", row(f"Circuit 1: {cell}", f"Circuit 2: {cell}"),
        row("-" * W, "-" * W), *[row(str(i), str(i)) for i in range(1, pins + 1)],
        "-" * (2 * W + 1), "Cell pin lists are equivalent.",
        f"Device classes {cell} and {cell} are equivalent.", "", ""])


def edit(text: str, old: str, new: str) -> str:
    assert text.count(old) == 1, f"{old!r} occurs {text.count(old)} times"
    return text.replace(old, new)


CASES: dict[str, str] = {
    # failure wordings of netgen added to the passing report
    "property_cells": PASS + "\nThe following cells had property errors:\n nf\n",
    "port_and_property": edit(PASS, CELL_RESULT, CELL_RESULT.replace(
        "uniquely.", "uniquely with port and property errors.")),
    "no_pin_node": edit(PASS, CELL_PIN_D, row("(no pin, node is D)", "D") + "\n"
                        + CELL_PIN_TABLE_END),
    "failed_subcells": PASS + '\nThe following subcells failed to match:\n nf\\"(0)\\"\n'
                              ' nf\\"(1)\\"\n',
    "failed_pin_matching": edit(PASS, FINAL, FINAL + "Top level cell failed pin matching.\n"),
    "unclosed_pin_table": edit(PASS, CELL_PIN_TABLE_END, CELL_PIN_TABLE_END.replace(
        "-" * (2 * W + 1) + "\n", "")),
    "unknown_line": edit(PASS, CELL_RESULT, CELL_RESULT + "Netlists match after a second look.\n"),
    # one term each, everything else (the final result too) left passing
    "symmetries": edit(PASS, CELL_RESULT, CELL_RESULT.replace(
        "uniquely.", "with 2 symmetries.")),
    "one_property": edit(PASS, CELL_RESULT, CELL_RESULT.replace(
        "uniquely.", "uniquely with property errors.")
        + "sky130_fd_pr__nfet_01v8_lvt:0 vs. sky130_fd_pr__nfet_01v8_lvt:M1:\n"
        " w circuit1: 1   circuit2: 1.0101   (delta=1.01%, cutoff=1%)\n"),
    "one_pin": edit(PASS, CELL_PIN_D, row("D", "D **Mismatch**") + "\n" + CELL_PIN_TABLE_END),
    "parent_pins_swapped": edit(PASS, PARENT_PINS, row("S", "D **Mismatch**") + "\n"
                                + row("D", "S **Mismatch**") + "\n" + row("G", "G") + "\n"),
    "cell_twice": edit(PASS, PARENT_START, CELL_SECTION + PARENT_START),
    "final_differs": edit(PASS, FINAL, "Final result: Netlists do not match.\n"),
    "own_black_box": edit(PASS, BLACK_BOX, BLACK_BOX + black_box("nf_unit", 4)),
    # damaged reports
    "truncated_before_final": PASS[:PASS.index("Final result:")],
    "property_cut_after_final": (lambda t: t[:t.index(FINAL) + len(FINAL)])(
        (FIX / "lvs_nf_property.report").read_text()),
    "garbled_pin_table": edit(PASS, "Subcircuit pins:\n" + row("Circuit 1: nf", "Circuit 2: nf"),
                              "Subcircuit pins:\n" + row("Circuit 1 nf", "Circuit 2 nf")),
    "wrong_cell": edit(edit(PASS, "Subcircuit summary:\n" + row("Circuit 1: nf", "Circuit 2: nf"),
                            "Subcircuit summary:\n" + row("Circuit 1: nx", "Circuit 2: nf")),
                       "Subcircuit pins:\n" + row("Circuit 1: nf", "Circuit 2: nf") + "\n"
                       + row("-" * W, "-" * W) + "\n" + row("G", "G") + "\n" + row("S", "S")
                       + "\n" + CELL_PIN_D,
                       "Subcircuit pins:\n" + row("Circuit 1: nx", "Circuit 2: nf") + "\n"
                       + row("-" * W, "-" * W) + "\n" + row("G", "G") + "\n" + row("S", "S")
                       + "\n" + CELL_PIN_D.replace("nf and nf", "nx and nf")),
}


def main() -> None:
    for name, text in CASES.items():
        path = HERE / f"lvs_case_{name}.report"
        path.write_text(text)
        print(f"wrote {path.relative_to(HERE.parents[2])}")


if __name__ == "__main__":
    main()
