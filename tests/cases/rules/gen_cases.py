#!/usr/bin/env python3
"""Write the GDS cases for tests/test_rules.tcl (relaxed rules and double cuts).

Usage: $PYTHON_EXE gen_cases.py OUTDIR
Writes OUTDIR/<case>.gds (top cell <case>, dbu 0.001) for every case below and
OUTDIR/cases.txt listing them.

"base" is a small drawn structure (an nfet with a two-cut source contact, a poly contact,
an mcon to met1, a pdiff in n-well, an n-tap, a met1 pad, an li1/met1 pad with two mcons and
a poly pad with two licons) whose dimensions sit exactly at the relaxed values of the rules
they exercise: li1 width 0.19, met1 spacing 0.16, met1 enclosure of mcon 0.05, li1 enclosure
of licon 0.10, poly end-cap 0.15, met1 area 0.0996, licon spacing 0.19, ...  Every other case
moves one dimension of it by 0.005 um past the relaxed value (suffix _m) or past the kit
value (suffix _kit), or puts it exactly at the relaxed value (suffix _p).

The field poly cases (fpw_*) and the gate cases (g15_*, g145) stand alone: poly.1a on field poly
and the gate-continuation zone of EFLAB specification, section 3.3 revision 2, as read in
template/rules.tcl (zone length E = max(relaxed poly.4, relaxed poly.8), 0.15 um with the
present table).
"""
import copy
import os
import sys

import klayout.db as db

L = dict(nwell=(64, 20), diff=(65, 20), tap=(65, 44), poly=(66, 20), licon=(66, 44),
         npc=(95, 20), nsdm=(93, 44), psdm=(94, 20), li=(67, 20), mcon=(67, 44),
         met1=(68, 20), lvtn=(125, 44))


def base():
    s = {k: {} for k in L}
    # nfet: diff, gate poly with a poly-contact pad on top, nsdm
    s["nsdm"]["n"] = (-0.2, 0.8, 1.44, 1.9)
    s["diff"]["n"] = (0.0, 1.0, 1.24, 1.7)
    s["poly"]["gate"] = (0.52, 0.85, 0.72, 2.21)          # W 0.70, L 0.20, end-cap 0.15
    s["poly"]["pad"] = (0.435, 2.21, 0.805, 2.52)
    # source contact: two licon at the relaxed spacing 0.19, li1 enclosure 0.10 left/right
    s["licon"]["sd1"] = (0.17, 1.08, 0.34, 1.25)
    s["licon"]["sd2"] = (0.17, 1.44, 0.34, 1.61)
    s["li"]["sd"] = (0.07, 1.08, 0.44, 1.61)
    # mcon to met1 on the source li1: met1 enclosure 0.05 left/right, 0.16/0.17 top/bottom
    s["mcon"]["sd"] = (0.17, 1.26, 0.34, 1.43)
    s["met1"]["sd"] = (0.12, 1.10, 0.39, 1.60)
    # a met1 pad at the relaxed met1 spacing 0.16 with the relaxed met1 area 0.415 x 0.24
    s["met1"]["pad"] = (0.55, 1.10, 0.965, 1.34)
    # poly contact: poly enclosure 0.10 left/right 0.07 top/bottom, li1 0.37 x 0.19, npc 0.12
    s["licon"]["pc"] = (0.535, 2.28, 0.705, 2.45)
    s["li"]["pc"] = (0.435, 2.27, 0.805, 2.46)
    s["npc"]["pc"] = (0.415, 2.16, 0.825, 2.57)
    # pdiff in n-well, n-tap with one licon
    s["nwell"]["w"] = (-0.5, 3.2, 2.4, 5.0)
    s["psdm"]["p"] = (-0.2, 3.4, 1.44, 4.5)
    s["diff"]["p"] = (0.0, 3.6, 1.24, 4.3)
    s["nsdm"]["t"] = (1.44, 3.5, 2.2, 4.6)
    s["tap"]["t"] = (1.60, 3.8, 1.94, 4.3)
    s["licon"]["t"] = (1.685, 3.965, 1.855, 4.135)
    s["li"]["t"] = (1.585, 3.95, 1.955, 4.15)
    # li1/met1 pad 0.65 x 0.40 holding two mcon at the relaxed spacing 0.21
    s["li"]["mp"] = (3.0, 0.0, 3.65, 0.40)
    s["met1"]["mp"] = (3.0, 0.0, 3.65, 0.40)
    s["mcon"]["mp1"] = (3.05, 0.115, 3.22, 0.285)
    s["mcon"]["mp2"] = (3.43, 0.115, 3.60, 0.285)
    # poly pad 0.73 x 0.31 holding two licon at the relaxed spacing 0.19, poly and li1
    # enclosure 0.10 left/right, li1 0.73 x 0.19, npc
    s["poly"]["pp"] = (5.0, 0.0, 5.73, 0.31)
    s["li"]["pp"] = (5.0, 0.06, 5.73, 0.25)
    s["licon"]["pp1"] = (5.10, 0.07, 5.27, 0.24)
    s["licon"]["pp2"] = (5.46, 0.07, 5.63, 0.24)
    s["npc"]["pp"] = (4.85, -0.15, 5.90, 0.46)
    return s


def gatew(w):
    s = {k: {} for k in L}
    s["diff"]["d"] = (0.0, 0.0, 1.0, w)
    s["poly"]["g"] = (0.4, -0.15, 0.6, w + 0.15)
    s["nsdm"]["n"] = (-0.2, -0.2, 1.2, w + 0.2)
    return s


def lvtncase(enc=0.20, gap=0.20, width=0.40, space=0.40):
    """LVTN cases: an nfet (gate x 0.4..0.6, W 0.44) under an LVTN box that encloses the gate by
    ENC on its left side and 0.20 elsewhere; a second gate on the same diffusion, outside the
    LVTN, GAP from it; an LVTN strip WIDTH wide; two LVTN boxes SPACE apart.  The defaults sit
    at the relaxed values of lvtn.4b, lvtn.3a, lvtn.1a and lvtn.2."""
    s = gatew(0.44)
    s["diff"]["d"] = (0.0, 0.0, 1.6, 0.44)
    s["nsdm"]["n"] = (-0.2, -0.2, 1.8, 0.64)
    s["lvtn"]["g"] = (round(0.4 - enc, 4), -0.2, 0.8, 0.64)
    g2 = round(0.8 + gap, 4)
    s["poly"]["g2"] = (g2, -0.15, round(g2 + 0.2, 4), 0.59)
    s["lvtn"]["w"] = (3.0, 0.0, round(3.0 + width, 4), 1.0)
    s["lvtn"]["s1"] = (5.0, 0.0, 5.6, 1.0)
    s["lvtn"]["s2"] = (round(5.6 + space, 4), 0.0, round(6.2 + space, 4), 1.0)
    return s


def fieldpoly(w):
    """A field poly wire W wide and 1.0 um long, nothing else (poly.1a on field poly)."""
    s = {k: {} for k in L}
    s["poly"]["wire"] = (0.0, 0.0, w, 1.0)
    return s


def diagpoly(overlap):
    """Two field poly squares 0.5 um wide joined corner to corner over OVERLAP x OVERLAP: the
    joint is OVERLAP * sqrt(2) wide, a width seen only by the euclidean metric."""
    s = {k: {} for k in L}
    s["poly"]["a"] = (0.0, 0.0, 0.5, 0.5)
    s["poly"]["b"] = (round(0.5 - overlap, 4), round(0.5 - overlap, 4), round(1.0 - overlap, 4),
                      round(1.0 - overlap, 4))
    return s


def gate15(gl=0.15, neck=0.095, cap=0.15, wide=0.17, left=None, beside=None):
    """A transistor of gate length GL (x = 0.40 .. 0.40+GL) on a diffusion 0.44 um tall
    (y = 0 .. 0.44, 0.40 um of source/drain each side, nsdm around it): its poly runs gate-wide
    NECK below the diffusion edge and CAP above the other edge, then widens to WIDE below the
    neck for 0.50 um, centred on the gate (LEFT given: the wide part's left edge, so one-sided).
    BESIDE = (width, length): between the neck and the wide part, a segment WIDTH wide (left edge
    on the gate's) and LENGTH long.  The layer set and every other dimension pass the relaxed
    rules."""
    s = {k: {} for k in L}
    x0 = 0.40
    x1 = round(x0 + gl, 4)
    s["diff"]["d"] = (0.0, 0.0, round(x1 + 0.40, 4), 0.44)
    s["nsdm"]["n"] = (-0.2, -1.0, round(x1 + 0.60, 4), 0.84)
    s["poly"]["gate"] = (x0, -neck, x1, round(0.44 + cap, 4))
    y = -neck
    if beside is not None:
        bw, bl = beside
        s["poly"]["beside"] = (x0, round(y - bl, 4), round(x0 + bw, 4), y)
        y = round(y - bl, 4)
    # centred on the gate, on the 5 nm grid
    wl = round(round(((x0 + x1) / 2 - wide / 2) / 0.005) * 0.005, 4) if left is None else left
    s["poly"]["wide"] = (wl, round(y - 0.50, 4), round(wl + wide, 4), y)
    return s


def variant(**changes):
    """base() with boxes changed: key 'layer.name' -> box, or None to remove."""
    s = base()
    for k, v in changes.items():
        layer, name = k.split("__")
        if v is None:
            del s[layer][name]
        else:
            s[layer][name] = v
    return s


CASES = {
    "base": base(),
    # width (li.1): poly-contact li1 0.185 tall; 0.165 tall (wider so its area stays clean)
    "li1_w_m": variant(li__pc=(0.435, 2.27, 0.805, 2.455)),
    "li1_w_kit": variant(li__pc=(0.335, 2.275, 0.905, 2.44)),
    # spacing (m1.2): met1 pad moved left by 0.005 / 0.025
    "m1_s_m": variant(met1__pad=(0.545, 1.10, 0.96, 1.34)),
    "m1_s_kit": variant(met1__pad=(0.525, 1.10, 0.94, 1.34)),
    # separation of two layers (difftap.9, n+ diff to n-well; diff top at 1.70)
    "nw_s_p": variant(nwell__w=(-0.5, 2.06, 2.4, 5.0)),
    "nw_s_m": variant(nwell__w=(-0.5, 2.055, 2.4, 5.0)),
    "nw_s_kit": variant(nwell__w=(-0.5, 2.035, 2.4, 5.0)),
    # enclosure (m1.4): met1 left edge 0.045 / 0.025 from the mcon
    "m1_e_m": variant(met1__sd=(0.125, 1.10, 0.39, 1.60)),
    "m1_e_kit": variant(met1__sd=(0.145, 1.10, 0.39, 1.60)),
    # enclosure on opposite sides (li.5): li1 left edge 0.095 / 0.075 from the poly licon
    "li5_m": variant(li__pc=(0.44, 2.27, 0.805, 2.46)),
    "li5_kit": variant(li__pc=(0.46, 2.27, 0.825, 2.46)),
    # extension (poly.8 end-cap 0.145 / 0.125)
    "poly8_m": variant(poly__gate=(0.52, 0.855, 0.72, 2.21)),
    "poly8_kit": variant(poly__gate=(0.52, 0.875, 0.72, 2.21)),
    # extension (poly.7 drain length 0.27 / 0.265 / 0.245)
    "poly7_p": variant(diff__n=(0.0, 1.0, 0.99, 1.7)),
    "poly7_m": variant(diff__n=(0.0, 1.0, 0.985, 1.7)),
    "poly7_kit": variant(diff__n=(0.0, 1.0, 0.965, 1.7)),
    # area (m1.6): met1 pad 0.41 x 0.24 = 0.0984 / 0.34 x 0.24 = 0.0816
    "m1_a_m": variant(met1__pad=(0.55, 1.10, 0.96, 1.34)),
    "m1_a_kit": variant(met1__pad=(0.55, 1.10, 0.89, 1.34)),
    # exact cut size (licon.1): tap licon 0.17 x 0.175; source licon 0.165 x 0.17
    "licon1_big": variant(licon__t=(1.685, 3.965, 1.855, 4.14)),
    "licon1_small": variant(licon__sd1=(0.17, 1.08, 0.335, 1.25)),
    # projection spacing with the gate exemption (poly.4): field poly touching the diff
    "poly4_touch": variant(poly__x=(1.24, 1.2, 1.44, 1.5)),
    # transistor width (difftap.2): W 0.44 / 0.435 / 0.415
    "gatew_p": gatew(0.44),
    "gatew_m": gatew(0.435),
    "gatew_kit": gatew(0.415),
    # poly.1a on field poly (EFLAB specification, section 3.3 revision 2): wire 0.165 / 0.17 / 0.175
    "fpw_0v165": fieldpoly(0.165),
    "fpw_0v170": fieldpoly(0.17),
    "fpw_0v175": fieldpoly(0.175),
    # field poly joined corner to corner: 0.115 * sqrt(2) = 0.163 fails, 0.125 * sqrt(2) = 0.177 passes
    "fpw_diag_m": diagpoly(0.115),
    "fpw_diag_p": diagpoly(0.125),
    # gate 0.15 with its gate-wide neck and end cap (zone E = max(relaxed poly.4, poly.8) = 0.15)
    "g15_ok": gate15(),                           # neck 0.095, cap 0.15, widens 0.01 each side
    "g15_neck_e": gate15(neck=0.15),              # neck exactly E
    "g15_side": gate15(left=0.40),                # widens 0.02 on one side
    "g15_neck_m": gate15(neck=0.155),             # neck E + 0.005: poly.1a
    "g15_cap_m": gate15(cap=0.155),               # cap E + 0.005: poly.1a
    "g15_neck_0v090": gate15(neck=0.09),          # widens 0.09 from the diffusion: poly.4
    "g15_widen_at_diff": gate15(neck=0.0),        # widens at the diffusion edge: poly.4
    "g15_beside": gate15(beside=(0.16, 0.055)),   # 0.16 wide beside the zone: poly.1a
    "g145": gate15(gl=0.145),                     # below the kit's minimum L: not poly.1a's here
    # LVTN (lvtn.4b enclosure of its gate, lvtn.3a spacing to a gate outside it, lvtn.1a width,
    # lvtn.2 spacing): at the relaxed values; 0.005 past them; past the kit values
    "lvtn_p": lvtncase(),
    "lvtn_enc_m": lvtncase(enc=0.195),
    "lvtn_gap_m": lvtncase(gap=0.195),
    "lvtn_w_m": lvtncase(width=0.395),
    "lvtn_s_m": lvtncase(space=0.395),
    "lvtn_enc_kit": lvtncase(enc=0.175),
    "lvtn_gap_kit": lvtncase(gap=0.175),
    "lvtn_w_kit": lvtncase(width=0.375),
    "lvtn_s_kit": lvtncase(space=0.375),
    # double cuts
    "dc_diff_one": variant(licon__sd2=None),                         # 0.53 of li1: two fit
    "dc_diff_nofit_one": variant(licon__sd2=None, li__sd=(0.07, 1.08, 0.44, 1.605)),
    "dc_mcon_one": variant(mcon__mp2=None),                          # 0.65 wide: two fit
    "dc_mcon_nofit_one": variant(mcon__mp2=None, li__mp=(3.0, 0.0, 3.645, 0.40),
                                 met1__mp=(3.0, 0.0, 3.645, 0.40)),
    "dc_poly_one": variant(licon__pp2=None),                         # 0.73 wide: two fit
    "dc_poly_nofit_one": variant(licon__pp2=None, poly__pp=(5.0, 0.0, 5.725, 0.31),
                                 li__pp=(5.0, 0.06, 5.725, 0.25)),
}


def write(name, shapes, path):
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(name)
    for lname, boxes in shapes.items():
        if not boxes:
            continue
        li = ly.layer(*L[lname])
        for b in boxes.values():
            top.shapes(li).insert(db.DBox(*b))
    ly.write(path)


def main(argv):
    if len(argv) != 2:
        print("usage: gen_cases.py OUTDIR")
        return 2
    out = argv[1]
    os.makedirs(out, exist_ok=True)
    for name, shapes in CASES.items():
        write(name, shapes, os.path.join(out, name + ".gds"))
    with open(os.path.join(out, "cases.txt"), "w") as h:
        h.write("\n".join(CASES) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
