#!/usr/bin/env python3
"""EFLAB grader: originality XOR (EFLAB specification §8.6).

Run with $PYTHON_EXE (needs the klayout Python module):
    xor.py CELL.gds TOPCELL KIT.gds [LAYER ...]
LAYERs default to 65/20 66/20 68/20 (diffusion, poly, met1).  The cell is flattened and, for each
cell of KIT.gds (every cell of the library file, flattened), in each of the 8 orientations
(rotations by 0/90/180/270 degrees, with and without mirroring), the two are aligned on the
lower-left corner of the bounding box of the compared layers and XORed layer by layer.  A kit cell
is equal when every layer's XOR is empty.  When the aligned bounding boxes differ in size the XOR
cannot be empty and the pair is decided without computing it.
Prints Tcl-readable lines:
    layers L/D ...
    cell_shapes N            shapes of the cell on the compared layers
    compared N               kit cells compared
    xored N                  (cell, orientation) pairs whose XOR was computed
    equal KITCELL ORIENT     one line per equal kit cell
Exits 2 with a message on stderr when a file or cell cannot be read.
"""
import sys

try:
    import klayout.db as db
except ImportError as e:  # pragma: no cover
    sys.stderr.write("xor.py: cannot import klayout.db (%s)\n" % e)
    sys.exit(2)


def die(msg):
    sys.stderr.write("xor.py: %s\n" % msg)
    sys.exit(2)


def read(path, layers):
    opt = db.LoadLayoutOptions()
    opt.layer_map = db.LayerMap()
    for i, (l, d) in enumerate(layers):
        opt.layer_map.map(db.LayerInfo(l, d), i)
    opt.create_other_layers = False
    opt.text_enabled = False
    ly = db.Layout()
    try:
        ly.read(path, opt)
    except RuntimeError as e:
        die("cannot read %s: %s" % (path, e))
    return ly


def regions(ly, cell, layers):
    out = []
    for i, (l, d) in enumerate(layers):
        li = ly.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        r.merge()
        out.append(r)
    return out


def bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def aligned(regs, trans):
    t = [r.transformed(trans) for r in regs]
    b = bbox(t)
    if b.empty():
        return t, b
    move = db.Trans(db.Vector(-b.left, -b.bottom))
    return [r.transformed(move) for r in t], db.Box(0, 0, b.width(), b.height())


ORIENT_NAMES = {False: {0: "r0", 1: "r90", 2: "r180", 3: "r270"},
                True: {0: "m0", 1: "m45", 2: "m90", 3: "m135"}}


def main(argv):
    if len(argv) < 4:
        die("usage: xor.py CELL.gds TOPCELL KIT.gds [L/D ...]")
    specs = argv[4:] or ["65/20", "66/20", "68/20"]
    try:
        layers = [tuple(int(x) for x in s.split("/")) for s in specs]
    except ValueError:
        die("bad layer in %s" % specs)
    ly = read(argv[1], layers)
    if not ly.has_cell(argv[2]):
        die("%s has no cell %s" % (argv[1], argv[2]))
    mine = regions(ly, ly.cell(argv[2]), layers)
    mine, mbox = aligned(mine, db.Trans())
    kit = read(argv[3], layers)
    if abs(kit.dbu - ly.dbu) > 1e-12:
        die("database units differ: cell %g, kit %g" % (ly.dbu, kit.dbu))
    print("layers " + " ".join(specs))
    print("cell_shapes %d" % sum(r.count() for r in mine))
    compared = 0
    xored = 0
    equal = []
    for cell in kit.each_cell():
        compared += 1
        theirs = regions(kit, cell, layers)
        for mirror in (False, True):
            for rot in range(4):
                t, tbox = aligned(theirs, db.Trans(rot, mirror, 0, 0))
                if tbox != mbox:
                    continue
                xored += 1
                if all((a ^ b).is_empty() for a, b in zip(mine, t)):
                    equal.append((cell.name, ORIENT_NAMES[mirror][rot]))
    print("compared %d" % compared)
    print("xored %d" % xored)
    for name, o in equal:
        print("equal %s %s" % (name, o))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
