#!/usr/bin/env python3
"""EFLAB double-cut check (EFLAB specification, section 3.4).

Usage: $PYTHON_EXE double_cut.py RULES.tsv GDS TOPCELL

Wherever the overlap of two connected shapes, less the relaxed enclosures, can hold two cuts
at the relaxed spacing, at least two cuts must be placed.  Overlaps checked (flattened top
cell, merged layers):
    licon_diff   li1 AND diff   cuts licon   diff:  licon.5a all sides, licon.5c one pair
                                              li1:   li.5 one pair;  away from gates by licon.11
                                              and from npc by licon.13
    licon_tap    li1 AND tap    cuts licon   tap:   licon.7 one pair; li1: li.5 one pair;
                                              gates licon.11, npc licon.13
    licon_poly   li1 AND poly   cuts licon   poly:  licon.8 all sides, licon.8a one pair;
                                              li1: li.5 one pair; away from diff/tap by
                                              licon.14 and from p+ diff by licon.9 + psdm.5a
    mcon         li1 AND met1   cuts mcon    met1:  m1.4 all sides, m1.5 one pair; li1: none
All values are the relaxed ones of RULES.tsv; the cut is the exact size of licon.1 / ct.1 and
two cuts are spaced by the relaxed licon.2 / ct.2.  For each connected overlap region that
holds at least one cut, the check decides whether a pair of cuts (side by side in x or in y)
fits with every enclosure met -- each "one pair" enclosure on either pair of opposite sides --
and counts the cuts in the region.  Needed: 2 where a pair fits, else 1.
Prints one line per region that holds a cut
    DOUBLECUT <overlap> PASS|FAIL <region box in um> <cuts>/<needed>
and a last line
    DOUBLECUT PASS|FAIL <number of failing regions>
Exit status 0 pass, 1 fail, 2 the check could not run (last line "ERROR <reason>").
Distances to gates, npc and diffusion are kept with square-cornered sizing.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from relaxed_check import CheckError, Flat, cli, read_rules  # noqa: E402

import klayout.db as db  # noqa: E402

DIFF, TAP, POLY, LICON, NPC, PSDM, LI, MCON, MET1 = (
    "65/20", "65/44", "66/20", "66/44", "95/20", "94/20", "67/20", "67/44", "68/20")
GATE = "65/20&66/20"
DIFFTAP = "65/20+65/44"
PDIFF = "65/20@94/20"

# overlap name, conductor A, conductor B, cut layer, cut size rule, cut spacing rule,
# enclosures [(layer, all-sides rule or None, one-pair rule or None)],
# keep-outs [(layer, spacing rule)]
CONTACTS = [
    ("licon_diff", LI, DIFF, LICON, "licon.1", "licon.2",
     [(DIFF, "licon.5a", "licon.5c"), (LI, None, "li.5")],
     [(GATE, "licon.11"), (NPC, "licon.13")]),
    ("licon_tap", LI, TAP, LICON, "licon.1", "licon.2",
     [(TAP, None, "licon.7"), (LI, None, "li.5")],
     [(GATE, "licon.11"), (NPC, "licon.13")]),
    ("licon_poly", LI, POLY, LICON, "licon.1", "licon.2",
     [(POLY, "licon.8", "licon.8a"), (LI, None, "li.5")],
     [(DIFFTAP, "licon.14"), (PDIFF, "licon.9+psdm.5a")]),
    ("mcon", LI, MET1, MCON, "ct.1", "ct.2",
     [(MET1, "m1.4", "m1.5"), (LI, None, None)],
     []),
]


def centres(f, conductor, e_all, e_pair, hx, hy):
    """Centres of a hx*2 x hy*2 box that lies in conductor with e_all on every side and
    e_pair on one pair of opposite sides (dbu).  One dbu of slack keeps exact fits."""
    out = db.Region()
    pairs = [(e_pair, e_all), (e_all, e_pair)] if e_pair > e_all else [(e_all, e_all)]
    for ex, ey in pairs:
        out += conductor.sized(-(hx + ex - 1), -(hy + ey - 1), 2)
    out.merge()
    return out


def run(rules_path, gds, top, out=sys.stdout):
    rules = {r["name"]: r for r in read_rules(rules_path)}

    def val(name):
        if name not in rules:
            raise CheckError("rules file has no rule %s (needed by the double-cut check)" % name)
        return rules[name]["relaxed"]

    f = Flat(gds, top)
    lines = []
    nfail = 0
    for name, a, b, cutl, size_r, space_r, encl, keep in CONTACTS:
        c = f.um(val(size_r))
        s = f.um(val(space_r))
        overlap = f.region(a) & f.region(b)
        overlap.merge()
        cuts = f.region(cutl)
        # feasible centres for a pair of cuts side by side in x, and in y
        feas = db.Region()
        for w, h in ((2 * c + s, c), (c, 2 * c + s)):
            hx, hy = w // 2, h // 2
            if w % 2 or h % 2:
                raise CheckError("cut pair size not a whole number of 2 dbu")
            fr = None
            for layer, r_all, r_pair in encl:
                e_all = f.um(val(r_all)) if r_all else 0
                e_pair = f.um(val(r_pair)) if r_pair else 0
                cr = centres(f, f.region(layer), e_all, e_pair, hx, hy)
                fr = cr if fr is None else (fr & cr)
            for layer, r_sp in keep:
                d = f.um(val(r_sp))
                fr = fr - f.region(layer).sized(d + hx, d + hy, 2)
            feas += fr
        feas.merge()
        for reg in overlap.each():
            rr = db.Region(reg)
            n = cuts.overlapping(rr).count()
            if n == 0:
                continue
            needed = 2 if not (feas & rr).is_empty() else 1
            ok = n >= needed
            if not ok:
                nfail += 1
            lines.append("DOUBLECUT %s %s %s %d/%d" % (
                name, "PASS" if ok else "FAIL", f.box_um(reg.bbox()), n, needed))
    for l in lines:
        print(l, file=out)
    print("DOUBLECUT %s %d" % ("FAIL" if nfail else "PASS", nfail), file=out)
    return 1 if nfail else 0


def main(argv):
    return cli(argv, run, "double_cut.py RULES.tsv GDS TOPCELL")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
