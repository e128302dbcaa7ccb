#!/usr/bin/env python3
"""EFLAB grader: layout geometry queries on a cell's GDS, for the template and LEF checks.

Run with $PYTHON_EXE (needs the klayout Python module):
    geom.py GDS TOPCELL QUERYFILE
QUERYFILE holds one query per line, coordinates in database units (nm for the cells here),
layers as L/D, the cell flattened:
    ID dbu                              -> ID <database unit in um>
    ID column LAYER X0 X1               -> ID y0 y1 [y0 y1 ...]  y-extents of the merged LAYER
                                           pieces inside the strip X0 <= x <= X1, sorted
    ID covers LAYER x0 y0 x1 y1         -> ID 1 if the box lies inside merged LAYER, else 0
    ID avoids LAYER x0 y0 x1 y1         -> ID 1 if the box overlaps no LAYER area, else 0
    ID shapes LAYER                     -> ID {B|P x0 y0 x1 y1} ...  each flattened shape (B box,
                                           P other polygon, given by its bounding box)
    ID texts                            -> ID {L/D name x y} ...  every text of the cell, flattened
    ID netcovers TL NAME LAYER x0 y0 x1 y1
                                        -> ID 1|0|nonet   1: the box lies on shapes of LAYER that
                                           are connected (li1-mcon-met1-via-met2) to a text NAME on
                                           text layer TL; nonet: no such text sits on a conductor
Output lines are Tcl lists.  Any error (unreadable file, missing cell, bad query) prints a message
on stderr and exits with status 2.
"""
import sys

try:
    import klayout.db as db
except ImportError as e:  # pragma: no cover - reported to the grader
    sys.stderr.write("geom.py: cannot import klayout.db (%s)\n" % e)
    sys.exit(2)

# Conductors and their text layers, for net tracing (sky130 GDS numbers).
CONDUCTORS = [("li1", (67, 20)), ("mcon", (67, 44)), ("met1", (68, 20)), ("via", (68, 44)),
              ("met2", (69, 20))]
CONNECT = [("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2")]
TEXTS = {(67, 5): "li1", (68, 5): "met1", (69, 5): "met2"}


def die(msg):
    sys.stderr.write("geom.py: %s\n" % msg)
    sys.exit(2)


def tcl(s):
    s = str(s)
    if s and all(c.isalnum() or c in "._/-+" for c in s):
        return s
    return "{" + s.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}") + "}"


def layer_of(spec):
    try:
        l, d = spec.split("/")
        return int(l), int(d)
    except ValueError:
        die("bad layer '%s'" % spec)


class Cell:
    def __init__(self, gds, top):
        self.ly = db.Layout()
        try:
            self.ly.read(gds)
        except RuntimeError as e:
            die("cannot read %s: %s" % (gds, e))
        if not self.ly.has_cell(top):
            die("%s has no cell %s" % (gds, top))
        self.top = self.ly.cell(top)
        self.regions = {}
        self.l2n = None
        self.l2n_layers = {}

    def index(self, ld):
        return self.ly.find_layer(ld[0], ld[1])

    def region(self, ld):
        if ld not in self.regions:
            li = self.index(ld)
            r = db.Region() if li is None else db.Region(self.top.begin_shapes_rec(li))
            r.merge()
            self.regions[ld] = r
        return self.regions[ld]

    def shapes(self, ld):
        li = self.index(ld)
        out = []
        if li is None:
            return out
        it = self.top.begin_shapes_rec(li)
        while not it.at_end():
            sh = it.shape()
            if sh.is_box() or sh.is_polygon() or sh.is_path():
                poly = sh.polygon.transformed(it.trans())
                bb = poly.bbox()
                kind = "B" if poly.is_box() else "P"
                out.append((kind, bb.left, bb.bottom, bb.right, bb.top))
            it.next()
        return sorted(out)

    def texts(self):
        out = []
        for li in self.ly.layer_indexes():
            info = self.ly.get_info(li)
            it = self.top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    out.append(("%d/%d" % (info.layer, info.datatype), t.string, t.x, t.y))
                it.next()
        return sorted(out)

    def nets(self):
        if self.l2n is None:
            l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(self.ly, self.top, []))
            for name, ld in CONDUCTORS:
                li = self.index(ld)
                if li is None:
                    li = self.ly.layer(ld[0], ld[1])
                self.l2n_layers[name] = l2n.make_layer(li, name)
                l2n.connect(self.l2n_layers[name])
            for a, b in CONNECT:
                l2n.connect(self.l2n_layers[a], self.l2n_layers[b])
            self.textlayers = {}
            for ld, cond in TEXTS.items():
                li = self.index(ld)
                if li is None:
                    li = self.ly.layer(ld[0], ld[1])
                tl = l2n.make_text_layer(li, "t%d_%d" % ld)
                l2n.connect(self.l2n_layers[cond], tl)
                self.textlayers[ld] = (cond, li)
            l2n.extract_netlist()
            self.l2n = l2n
        return self.l2n

    def net_shapes(self, textlayer, name, layer):
        l2n = self.nets()
        cond, tli = self.textlayers.get(textlayer, (None, None))
        if cond is None:
            die("no net tracing for text layer %d/%d" % textlayer)
        lname = {ld: n for n, ld in CONDUCTORS}.get(layer)
        if lname is None:
            die("no net tracing for layer %d/%d" % layer)
        result = db.Region()
        found = False
        it = self.top.begin_shapes_rec(tli)
        while not it.at_end():
            sh = it.shape()
            if sh.is_text():
                t = sh.text.transformed(it.trans())
                if t.string == name:
                    net = l2n.probe_net(self.l2n_layers[cond], db.Point(t.x, t.y))
                    if net is not None:
                        found = True
                        result += l2n.shapes_of_net(net, self.l2n_layers[lname], True)
            it.next()
        result.merge()
        return found, result


def ints(words, n):
    if len(words) != n:
        die("expected %d numbers, got %s" % (n, " ".join(words)))
    try:
        return [int(w) for w in words]
    except ValueError:
        die("bad number in %s" % " ".join(words))


def main(argv):
    if len(argv) != 4:
        die("usage: geom.py GDS TOPCELL QUERYFILE")
    cell = Cell(argv[1], argv[2])
    try:
        lines = open(argv[3]).read().splitlines()
    except OSError as e:
        die("cannot read queries: %s" % e)
    out = []
    for line in lines:
        w = line.split()
        if not w:
            continue
        if len(w) < 2:
            die("bad query '%s'" % line)
        qid, q = w[0], w[1]
        if q == "dbu":
            res = ["%.6g" % cell.ly.dbu]
        elif q == "column":
            ld = layer_of(w[2])
            x0, x1 = ints(w[3:], 2)
            strip = db.Region(db.Box(x0, -10 ** 9, x1, 10 ** 9))
            r = (cell.region(ld) & strip)
            r.merge()
            iv = sorted((p.bbox().bottom, p.bbox().top) for p in r.each())
            res = [str(v) for pair in iv for v in pair]
        elif q in ("covers", "avoids"):
            ld = layer_of(w[2])
            x0, y0, x1, y1 = ints(w[3:], 4)
            box = db.Region(db.Box(x0, y0, x1, y1))
            if q == "covers":
                res = ["1" if (box - cell.region(ld)).is_empty() else "0"]
            else:
                res = ["1" if (box & cell.region(ld)).is_empty() else "0"]
        elif q == "shapes":
            res = ["{%s %d %d %d %d}" % s for s in cell.shapes(layer_of(w[2]))]
        elif q == "texts":
            res = ["{%s %s %d %d}" % (t[0], tcl(t[1]), t[2], t[3]) for t in cell.texts()]
        elif q == "netcovers":
            tl, name, ld = layer_of(w[2]), w[3], layer_of(w[4])
            x0, y0, x1, y1 = ints(w[5:], 4)
            found, r = cell.net_shapes(tl, name, ld)
            if not found:
                res = ["nonet"]
            else:
                res = ["1" if (db.Region(db.Box(x0, y0, x1, y1)) - r).is_empty() else "0"]
        else:
            die("unknown query '%s'" % q)
        out.append(" ".join([qid] + res))
    sys.stdout.write("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
