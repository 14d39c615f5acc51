"""Remake the fault patches of tests/faults/ from the current sources (run from the repo root:
`python tests/faults/remake_faults.py`). Each patch is its header (a deliberate test bug) and a unified
diff of one replacement in one file; a replacement whose old text is gone stops the script."""

from __future__ import annotations

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))  # tests/, for patches.py
from patches import write_patch  # noqa: E402


def make(name: str, header: str, path: str, old: str, new: str) -> None:
    write_patch(Path(f"tests/faults/{name}.patch"), header, path, old, new)


B='cuquad/cells/branch.py'; N='cuquad/cells/branch_netlist.py'
make('branch_device_missized', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault device_missized: switch XSP written with half its W in the schematic netlist
(the layout keeps the full W). LVS must report a property error.""", N,
 'f"XSP SWP PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w)} L={_num(v.sw_l)} nf=1",',
 'f"XSP SWP PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w / 2)} L={_num(v.sw_l)} nf=1",')
make('branch_lvs_size_past_tolerance', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault lvs_size_past_tolerance: switch XSP's W in the schematic netlist 1.05 % above the
drawn W (10.105 against 10 at the default variant: delta 0.105 / 10.0525 = 1.04 %, past
netgen's 1 % tolerance of the kit's setup). LVS alone must fail it.""", N,
 'f"XSP SWP PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w)} L={_num(v.sw_l)} nf=1",',
 'f"XSP SWP PHI VCM VSS {pdk.NFET_LVT} W={_num(v.sw_w * 1.0105)} L={_num(v.sw_l)} nf=1",')
make('branch_lvs_ports_swapped', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault lvs_ports_swapped: ports VCM and PHI swapped in the schematic's subcircuit line (the
body is unchanged), so a parent that connects by position would drive the switch gates
from VCM. LVS alone must fail it.""", N,
 'f".subckt {v.name} {\' \'.join(PORTS)}",',
 'f".subckt {v.name} SWP SWN FRP FRN PHI VCM VSS",')
make('branch_net_short', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault net_short: a met2 bar drawn across the P switch from its source strip to its drain
strip, shorting VCM to SWP in the layout. LVS must fail it.""", B,
 '    rect(cell, pdk.MET2, (swp_bus_x[0], sp.drain_m2[1], sp.drain_m2[2], sp.drain_m2[3]))\n',
 '    rect(cell, pdk.MET2, (swp_bus_x[0], sp.drain_m2[1], sp.drain_m2[2], sp.drain_m2[3]))\n'
 '    rect(cell, pdk.MET2, (sp.source_m2[0], sp.source_m2[1], pdk.snap(sp.source_m2[0] + 1.0), sp.drain_m2[3]))\n')
make('branch_net_open', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault net_open: the first P unit is drawn without its bottom-plate tab, so its bottom plate
is cut off from SWP in the layout. LVS (or branch.cap_extracted) must catch it.""", B,
 '''            if side == "P":
                p_tracks.setdefault(gj, []).append(mim.bottom_tab(pl, u, up=True))''',
 '''            if side == "P" and not p_tracks and not frp_cols:
                mim.top_tab(pl, u, left=True, reach=TRACK4_IN + TRACK4_W)
                frp_cols.setdefault(gi, []).append(uy[gj])
            elif side == "P":
                p_tracks.setdefault(gj, []).append(mim.bottom_tab(pl, u, up=True))''')
make('branch_spacing_cut', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault spacing_cut: a 1 x 1 um capm square on a met3 plate grown from the bottom-left dummy,
0.835 um from that dummy's capm (capm.2a asks 0.84). DRC must catch it.""", B,
 '    # dummy straps (met3) joining neighbouring dummies across the channels\n',
 '    rect(cell, pdk.MET3, (pdk.snap(ux[0] - 2.2), uy[0], ux[0], pdk.snap(uy[0] + 1.28)))\n'
 '    rect(cell, pdk.CAPM, (pdk.snap(ux[0] - 1.835), pdk.snap(uy[0] + 0.14), pdk.snap(ux[0] - 0.835), pdk.snap(uy[0] + 1.14)))\n'
 '    # dummy straps (met3) joining neighbouring dummies across the channels\n')
NF='cuquad/devices/nfet.py'
make('branch_taps_deleted', """
This is a deliberate test bug, applied by tests/test_faults.py to a copy of the tree only.
Fault taps_deleted: the nfet drawing loses its substrate tap (tap diffusion, p+ implant and
contacts); only the met1 strip above where it was stays, so the switches keep their VSS
wiring and the substrate label. Magic's drc(full) latch-up rule (LU.2) must catch it.""", NF,
 '''    tap = p.rect(g.TAP, (0, ty0, w, ty1))
    p.rect(g.PSDM, (-g.SDM_ENC_DIFF, ty0 - g.SDM_ENC_DIFF, w + g.SDM_ENC_DIFF, ty1 + g.SDM_ENC_DIFF))
    tap_m1 = cut_strip(pdk.snap(ty0 + (TAP_H - g.LICON_W) / 2), 0, w, False)''',
 '''    tap = (0.0, ty0, w, ty1)
    cy0 = pdk.snap(ty0 + (TAP_H - g.LICON_W) / 2)
    tap_m1 = p.rect(g.MET1, (pdk.snap(END_IN), pdk.snap(cy0 - 0.03), pdk.snap(w - END_IN), pdk.snap(cy0 - 0.03 + M1_SD_H)))''')
make('branch_abut_no_halo', """
This is a deliberate test bug, applied by tests/test_abut.py to a copy of the tree only.
The branch drawn without its halo: the outline is the drawn shapes' box, so the met2 buses
(SWP, SWN) and the met4 FRN bus reach it, as the branch was drawn before the halo. The
abutment check must fail it on merged nets (in arrangements where both DRCs read zero).""", B,
 '    halo = abut_halo((poly.layer, poly.datatype) for poly in cell.polygons)\n',
 '    halo = Halo(width=0.0, rule="(none: deliberate test bug)", spacing=0.0)\n')
O='cuquad/cells/ota.py'
make('ota_steer_half_width', """
This is a deliberate test bug, applied by tests/test_faults_ota.py to a copy of the tree only.
Fault steer_half_width (the OTA's schematic form): the steering device XM7B written with half
its W in the OTA's netlist (the variant keeps the full W, so the variant's ten-times check
still passes). The OTA's rows are run on the copy's schematic; tests/faults/ota_terms.toml
names the row that must catch it or lists it as a miss.""", O,
 '        lines.append(f"{d.name} {\' \'.join(d.nets)} {d.model} W={_num(d.w)} L={_num(d.l)} {pdk.multiplied(d.m)}")\n',
 '        w = d.w / 2 if d.name == "XM7B" else d.w\n'
 '        lines.append(f"{d.name} {\' \'.join(d.nets)} {d.model} W={_num(w)} L={_num(d.l)} {pdk.multiplied(d.m)}")\n')
make('ota_c3_open', """
This is a deliberate test bug, applied by tests/test_faults_ota.py to a copy of the tree only.
Fault c3_open (the OTA's schematic form): CMFB capacitor C3 (OUTP to cmd) left out of the OTA's
netlist, so the CM detector sees OUTN alone (a plate left floating instead would be a node
with no DC path, which the benches refuse as ngspice's singular-matrix warning). The OTA's rows
are run on the copy's schematic; tests/faults/ota_terms.toml names the row that must catch it.""", O,
 '    Row("XC3", CAP, ("OUTP", "cmd"), "nc3"),\n',
 '')
BP='cuquad/cells/bandpass.py'
make('bandpass_ci2_large', """
This is a deliberate test bug, applied by tests/test_faults_bandpass.py to a copy of the tree only.
Fault ci2_large (the schematic form): both sides of Ci2 (XCI2P, XCI2N) written in the biquad's
netlist with 1.25 times the variant's unit count, rounded (86 units become 108 at the default
variant: +25.6 %); the variant, and the netlist's comment line that lists the units, keep 86.
Row bandpass.f0 is run on the copy's schematic; tests/faults/bandpass_terms.toml names the
condition point where it must fail.""", BP,
 '''    for c in CAPS:
        lines.append(f"{c.name} {c.top} {c.bottom} {pdk.CAP_MIM} W={side} L={side} {pdk.multiplied(v.units(c.value))}")
''',
 '''    for c in CAPS:
        m = round(v.units(c.value) * 1.25) if c.value == "ci2" else v.units(c.value)
        lines.append(f"{c.name} {c.top} {c.bottom} {pdk.CAP_MIM} W={side} L={side} {pdk.multiplied(m)}")
''')
make('bandpass_c3_open', """
This is a deliberate test bug, applied by tests/test_faults_bandpass.py to a copy of the tree only.
Fault c3_open (the schematic form): stage 1's OTA XO1 is an instance of `<ota>_c3open`, a copy
of the OTA's subcircuit without its CMFB capacitor XC3 (OUTP to cmd), written after the intact
OTA; XO2 keeps the intact OTA. XO1's CM detector then sees its OUTN alone. Row bandpass.thd
(with the tones run it needs) is run on the copy's schematic; tests/faults/bandpass_terms.toml
names the condition point where it must fail, or lists the fault as a miss.""", BP,
 '''        ota_netlist(v.ota).rstrip("\\n"),
        f".subckt {v.name} {' '.join(PORTS)}",
        f"XO1 {' '.join(STAGE1_OTA)} {o}",
''',
 '''        ota_netlist(v.ota).rstrip("\\n"),
        f"* {o}_c3open: {o} without XC3 (fault c3_open, a deliberate test bug)",
        "\\n".join(x.replace(f".subckt {o} ", f".subckt {o}_c3open ").replace(f".ends {o}", f".ends {o}_c3open")
                  for x in ota_netlist(v.ota).rstrip("\\n").splitlines()
                  if not x.startswith("*") and not x.startswith("XC3 ")),
        f".subckt {v.name} {' '.join(PORTS)}",
        f"XO1 {' '.join(STAGE1_OTA)} {o}_c3open",
''')
