#!/usr/bin/env python3
"""Test input generator for tests/test_grader_core.tcl (xor check): writes, under build/tests only,
a GDS whose one cell eflab__x_1 holds the flattened shapes of a kit cell read at run time.
    make_kit_copy.py KIT.gds KITCELL OUT.gds plain|moved|mirrored SHIFT_NM
moved: translated by (1.23, -0.77) um; mirrored: mirrored about the x axis and translated.
SHIFT_NM != 0 moves the poly (66/20) piece with the lowest-left bounding box by that many nm in x.
"""
import sys
import klayout.db as db

kit_gds, kit_cell, out, mode, shift = sys.argv[1:6]
shift = int(shift)
k = db.Layout()
k.read(kit_gds)
src = k.cell(kit_cell)
t = {"plain": db.Trans(), "moved": db.Trans(db.Vector(1230, -770)),
     "mirrored": db.Trans(0, True, 5, 7)}[mode]
ly = db.Layout()
ly.dbu = k.dbu
c = ly.create_cell("eflab__x_1")
for li in k.layer_indexes():
    info = k.get_info(li)
    r = db.Region(src.begin_shapes_rec(li))
    r.merge()
    if shift and (info.layer, info.datatype) == (66, 20):
        polys = sorted(r.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        moved = db.Region(polys[0]).moved(shift, 0)
        r = db.Region(polys[1:]) + moved
    c.shapes(ly.layer(info)).insert(r.transformed(t))
ly.write(out)
