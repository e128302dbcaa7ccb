#!/usr/bin/env python3
"""EFLAB relaxed-rule check (EFLAB specification, section 3.3).

Usage: $PYTHON_EXE relaxed_check.py RULES.tsv GDS TOPCELL

RULES.tsv is written by eflab::rules::write_tsv (template/rules.tcl).  The top cell is
flattened and every rule of the table is checked at its relaxed value on the merged layers.
Prints one line per rule
    RULE <name> PASS|FAIL <count> <first marker box in um, or ->
and a last line
    RELAXED PASS|FAIL <total number of violations>
Exit status: 0 all rules pass, 1 some rule fails, 2 the check could not run (missing or
garbled rules file or GDS, unknown top cell, bad layer expression); then the last line is
"ERROR <reason>" and there is no RELAXED line.  A layer the layout does not have is empty,
not an error.

Options of a rule (the opt column) are described in template/rules.tcl; an unknown option, an
option given twice or an option on a rule kind it does not apply to is an error.  poly.1a uses
outside=DIFF and gate_zone=RULES: its width markers are clipped to outside the diffusion and the
gate-continuation zone, whose length is the largest relaxed value of the named rules
(check_width_outside).
"""
import re
import sys

try:
    import klayout.db as db
except Exception as exc:  # pragma: no cover - environment problem
    print("ERROR cannot import klayout.db: %s" % exc)
    sys.exit(2)

KINDS = ("width", "space", "enclosure", "extension", "area", "exact_size")
HEADER = ["name", "kind", "layers", "kit", "margin", "relaxed", "opt"]
OPTS = ("projection", "opposite", "gate_w", "each")
# Options with a value: touch_ok_at=EXPR, outside=EXPR, gate_zone=RULE|RULE|...
VALUE_OPTS = ("touch_ok_at", "outside", "gate_zone")


class CheckError(Exception):
    pass


# ---------------------------------------------------------------- rules file
def read_rules(path):
    try:
        with open(path) as h:
            lines = h.read().split("\n")
    except OSError as exc:
        raise CheckError("cannot read rules file %s: %s" % (path, exc))
    lines = [l for l in lines if l.strip() != ""]
    if not lines or lines[0].split("\t") != HEADER:
        raise CheckError("rules file %s: missing or wrong header" % path)
    rules = []
    names = set()
    for n, line in enumerate(lines[1:], start=2):
        f = line.split("\t")
        if len(f) != len(HEADER):
            raise CheckError("rules file line %d: %d fields, need %d" % (n, len(f), len(HEADER)))
        name, kind, layers, kit, margin, relaxed, opt = f
        if kind not in KINDS:
            raise CheckError("rules file line %d: unknown kind '%s'" % (n, kind))
        if name in names or not re.match(r"^\S+$", name):
            raise CheckError("rules file line %d: bad or repeated rule name '%s'" % (n, name))
        names.add(name)
        try:
            kit, margin, relaxed = float(kit), float(margin), float(relaxed)
        except ValueError:
            raise CheckError("rules file line %d: non-numeric value" % n)
        if relaxed <= 0:
            raise CheckError("rules file line %d: relaxed value %g" % (n, relaxed))
        exprs = layers.split()
        if not exprs:
            raise CheckError("rules file line %d: no layers" % n)
        for e in exprs:
            parse_expr(e)  # raises on a bad expression
        opts = {}
        if opt != "-":
            for o in opt.split(","):
                key, eq, val = o.partition("=")
                if key in opts:
                    raise CheckError("rules file line %d: option '%s' given twice" % (n, key))
                if eq and key in VALUE_OPTS:
                    if key == "gate_zone":
                        refs = val.split("|")
                        if not all(re.match(r"^\S+$", r) for r in refs):
                            raise CheckError("rules file line %d: gate_zone needs rule names, got '%s'"
                                             % (n, val))
                        opts[key] = refs
                    else:
                        parse_expr(val)  # raises on a bad expression
                        opts[key] = val
                elif not eq and o in OPTS:
                    opts[o] = True
                else:
                    raise CheckError("rules file line %d: unknown option '%s'" % (n, o))
        need = {"enclosure": 2, "extension": 2}.get(kind)
        if need and len(exprs) != need:
            raise CheckError("rules file line %d: %s needs %d layers" % (n, kind, need))
        if kind == "space" and not opts.get("each") and len(exprs) > 2:
            raise CheckError("rules file line %d: space takes one or two layers" % n)
        if opts.get("gate_w") and (kind != "width" or len(exprs) != 2):
            raise CheckError("rules file line %d: gate_w needs a width rule on {diff poly}" % n)
        if "outside" in opts and (kind != "width" or opts.get("gate_w")):
            raise CheckError("rules file line %d: outside= needs a width rule (not gate_w)" % n)
        if "gate_zone" in opts and ("outside" not in opts or len(exprs) != 1):
            raise CheckError("rules file line %d: gate_zone= needs outside= and one layer" % n)
        rules.append(dict(name=name, kind=kind, exprs=exprs, kit=kit, margin=margin,
                          relaxed=relaxed, opts=opts, line=n))
    if not rules:
        raise CheckError("rules file %s has no rules" % path)
    # gate_zone: the zone length is the largest relaxed value of the rules it names, all of
    # which must be in this table.
    relaxed_of = dict((r["name"], r["relaxed"]) for r in rules)
    for r in rules:
        if "gate_zone" in r["opts"]:
            missing = [x for x in r["opts"]["gate_zone"] if x not in relaxed_of]
            if missing:
                raise CheckError("rules file line %d: gate_zone names rule(s) not in the table: %s"
                                 % (r["line"], " ".join(missing)))
            r["zone_um"] = max(relaxed_of[x] for x in r["opts"]["gate_zone"])
    return rules


# ---------------------------------------------------------------- layer expressions
TOKEN = re.compile(r"\s*(\d+/\d+|[()+&@-])")


def tokenize(s):
    pos, out = 0, []
    s = s.strip()
    while pos < len(s):
        m = TOKEN.match(s, pos)
        if not m:
            raise CheckError("bad layer expression '%s' at '%s'" % (s, s[pos:]))
        out.append(m.group(1))
        pos = m.end()
    if not out:
        raise CheckError("empty layer expression")
    return out


def parse_expr(s):
    """Parse into a tree: ('L', layer, datatype) or (op, left, right); left-associative."""
    toks = tokenize(s)
    pos = [0]

    def term():
        if pos[0] >= len(toks):
            raise CheckError("layer expression '%s' ends early" % s)
        t = toks[pos[0]]
        pos[0] += 1
        if t == "(":
            v = expr()
            if pos[0] >= len(toks) or toks[pos[0]] != ")":
                raise CheckError("layer expression '%s': missing )" % s)
            pos[0] += 1
            return v
        m = re.match(r"^(\d+)/(\d+)$", t)
        if not m:
            raise CheckError("layer expression '%s': unexpected '%s'" % (s, t))
        return ("L", int(m.group(1)), int(m.group(2)))

    def expr():
        v = term()
        while pos[0] < len(toks) and toks[pos[0]] in "+&-@":
            op = toks[pos[0]]
            pos[0] += 1
            v = (op, v, term())
        return v

    tree = expr()
    if pos[0] != len(toks):
        raise CheckError("layer expression '%s': trailing '%s'" % (s, toks[pos[0]]))
    return tree


class Flat:
    """The flattened top cell: merged regions per layer and per expression."""

    def __init__(self, gds, top):
        self.layout = db.Layout()
        try:
            self.layout.read(gds)
        except Exception as exc:
            raise CheckError("cannot read GDS %s: %s" % (gds, str(exc).split("\n")[0]))
        cell = self.layout.cell(top)
        if cell is None:
            raise CheckError("GDS %s has no cell %s" % (gds, top))
        self.top = cell
        self.dbu = self.layout.dbu
        self.cache = {}

    def um(self, v):
        return int(round(v / self.dbu))

    def layer(self, l, d):
        key = ("L", l, d)
        if key not in self.cache:
            idx = self.layout.find_layer(l, d)
            r = db.Region()
            if idx is not None:
                r = db.Region(self.top.begin_shapes_rec(idx))
            r.merge()
            self.cache[key] = r
        return self.cache[key]

    def eval(self, tree):
        if tree[0] == "L":
            return self.layer(tree[1], tree[2])
        op, a, b = tree
        ra, rb = self.eval(a), self.eval(b)
        if op == "+":
            r = ra + rb
        elif op == "&":
            r = ra & rb
        elif op == "-":
            r = ra - rb
        else:  # "@": polygons of a that overlap b
            r = ra.overlapping(rb)
        r.merge()
        return r

    def region(self, expr):
        if expr not in self.cache:
            self.cache[expr] = self.eval(parse_expr(expr))
        return self.cache[expr]

    def box_um(self, box):
        b = box.to_dtype(self.dbu)
        return "(%.3f,%.3f;%.3f,%.3f)" % (b.left, b.bottom, b.right, b.top)


# ---------------------------------------------------------------- checks
def metric(rule):
    return db.Region.Projection if rule["opts"].get("projection") else db.Region.Euclidian


def edge_pair_boxes(eps):
    return [ep.bbox() for ep in eps.each()]


def edge_within(edge, region):
    """True when the edge lies wholly inside the region or on its boundary."""
    rest = db.Edges([edge]).outside_part(region) - region.edges()
    return rest.is_empty()


def point_within(p, region):
    """True when the point lies inside the region or on its boundary (1 dbu probe)."""
    return not (db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)) & region).is_empty()


def sub_edge(e, a, b):
    """The part of edge e between distances a and b (dbu) from its start."""
    d = e.d()
    n = d.length()
    return db.Edge(db.Point(int(round(e.p1.x + d.x * a / n)), int(round(e.p1.y + d.y * a / n))),
                   db.Point(int(round(e.p1.x + d.x * b / n)), int(round(e.p1.y + d.y * b / n))))


def split_pair_edge(e1, e2):
    """Split e1 of a width edge pair against e2: the part of e1 that e2 faces in projection
    (or None) and the parts beyond it, each with the end point P of e2 it is measured to
    (a euclidean corner measurement).  Returns (facing, [(part, P), ...])."""
    d = e1.d()
    n = d.length()
    if n == 0:
        return None, []
    t = [(((p.x - e1.p1.x) * d.x + (p.y - e1.p1.y) * d.y) / n, p) for p in (e2.p1, e2.p2)]
    t.sort(key=lambda x: x[0])
    (t0, p0), (t1, p1) = t
    lo, hi = max(0.0, t0), min(n, t1)
    if hi > lo:
        parts = []
        if lo > 0:
            parts.append((sub_edge(e1, 0, lo), p0))
        if hi < n:
            parts.append((sub_edge(e1, hi, n), p1))
        return sub_edge(e1, lo, hi), parts
    return None, [(e1, p1 if t1 <= 0 else p0)]


def gate_zone(f, rule, poly):
    """The gate-continuation zone of a width rule with outside=DIFF and gate_zone=...: every
    edge of a gate (poly AND diff) that lies on the diffusion's edge, i.e. where the gate's poly
    leaves the diffusion it gates, extended outward (away from the gate) by the zone length.
    Each strip is as wide as that edge is long: the gate length."""
    diff = f.region(rule["opts"]["outside"])
    gate = poly & diff
    edges = gate.edges() & diff.edges()
    zone = edges.extended_out(f.um(rule["zone_um"]))
    zone.merge()
    return zone


def check_width_outside(f, rule, reg, d):
    """Width markers of REG clipped to outside KEEP: the layer of outside= (poly inside
    diffusion is the gate, whose length the kit's DRC bounds) and, with gate_zone=, the zone.

    Each marker (edge pair of the width check) is split into the part where its two edges face
    each other in projection and the parts where one edge reaches past the other's end (the
    euclidean measurement from that end point P).  The facing part, clipped to outside KEEP, is a
    violation wherever anything remains: poly beside the zone narrower than the relaxed width
    fails.  A part past an end is measured from the corner at P; it does not count when P or that
    part of the edge lies inside KEEP (the step where the gate-wide continuation meets wider field
    poly: not a width of field poly); otherwise it is clipped like the facing part."""
    keep = f.region(rule["opts"]["outside"]).dup()
    if "gate_zone" in rule["opts"]:
        keep = keep + gate_zone(f, rule, reg)
        keep.merge()
    boxes = []
    for ep in reg.width_check(d, False, metric(rule)).each():
        e1, e2 = ep.first, ep.second
        f1, x1 = split_pair_edge(e1, e2)
        f2, x2 = split_pair_edge(e2, e1)
        rest = db.Region()
        if f1 is None and f2 is None and not x1 and not x2:
            # both edges degenerate (never seen from KLayout): the marker's box, unless inside KEEP
            box = ep.bbox()
            if not point_within(box.center(), keep):
                boxes.append(box)
            continue
        if f1 is not None and f2 is not None:
            rest += db.Region(db.EdgePair(f1, f2).polygon(0)) - keep
        for part, p in x1 + x2:
            if point_within(p, keep) or edge_within(part, keep):
                continue
            tri = db.Polygon([part.p1, part.p2, p])
            if tri.area() > 0:
                rest += db.Region(tri) - keep
        rest.merge()
        if not rest.is_empty():
            boxes.append(rest.bbox())
    return boxes


def check_width(f, rule):
    d = f.um(rule["relaxed"])
    boxes = []
    if "outside" in rule["opts"]:
        for ex in rule["exprs"]:
            boxes += check_width_outside(f, rule, f.region(ex), d)
        return boxes
    if rule["opts"].get("gate_w"):
        diff, poly = f.region(rule["exprs"][0]), f.region(rule["exprs"][1])
        gate = diff & poly
        wedges = gate.edges() & poly.edges()  # gate edges on the poly edge: length W
        for e in wedges.with_length(0, d, False).each():
            boxes.append(e.bbox())
        return boxes
    for ex in rule["exprs"]:
        boxes += edge_pair_boxes(f.region(ex).width_check(d, False, metric(rule)))
    return boxes


def on_edges(edge, edges):
    return (db.Edges([edge]) - edges).is_empty()


def check_space(f, rule):
    d = f.um(rule["relaxed"])
    boxes = []
    ex = rule["exprs"]
    if rule["opts"].get("each") or len(ex) == 1:
        for e in ex:
            boxes += edge_pair_boxes(f.region(e).space_check(d, False, metric(rule)))
        return boxes
    a, b = f.region(ex[0]), f.region(ex[1])
    eps = a.separation_check(b, d, False, metric(rule))
    touch = rule["opts"].get("touch_ok_at")
    tedges = f.region(touch).edges() if touch else None
    for ep in eps.each():
        if tedges is not None and ep.distance() == 0 and on_edges(ep.first, tedges):
            continue
        boxes.append(ep.bbox())
    for p in (a & b).each():
        boxes.append(p.bbox())
    return boxes


def side_ok(f, poly, outer, d, vertical):
    """True if outer extends at least d outward from every edge of poly of the given
    orientation (vertical edges: left/right sides)."""
    edges = db.Region(poly).edges().with_angle(90 if vertical else 0, False)
    strips = edges.extended_out(d)
    win = db.Region(poly.bbox().enlarged(d + 2, d + 2))
    return (strips - (outer & win)).is_empty()


def check_enclosure(f, rule):
    d = f.um(rule["relaxed"])
    outer, inner = f.region(rule["exprs"][0]), f.region(rule["exprs"][1])
    boxes = [p.bbox() for p in (inner - outer).each()]
    if rule["opts"].get("opposite"):
        outside = inner - outer
        for p in inner.each():
            if not db.Region(p).interacting(outside).is_empty():
                continue  # already reported as outside
            if not (side_ok(f, p, outer, d, True) or side_ok(f, p, outer, d, False)):
                boxes.append(p.bbox())
        return boxes
    boxes += edge_pair_boxes(outer.enclosing_check(inner, d, False, metric(rule)))
    return boxes


def check_extension(f, rule):
    d = f.um(rule["relaxed"])
    outer, cross = f.region(rule["exprs"][0]), f.region(rule["exprs"][1])
    inner = outer & cross
    edges = inner.edges() & cross.edges()
    viol = edges.extended_out(d) - outer
    viol.merge()
    return [p.bbox() for p in viol.each()]


def check_area(f, rule):
    a = int(round(rule["relaxed"] / (f.dbu * f.dbu)))
    boxes = []
    for ex in rule["exprs"]:
        boxes += [p.bbox() for p in f.region(ex).with_area(0, a, False).each()]
    return boxes


def check_exact(f, rule):
    s = f.um(rule["relaxed"])
    boxes = []
    for ex in rule["exprs"]:
        for p in f.region(ex).each():
            b = p.bbox()
            if not p.is_box() or b.width() != s or b.height() != s:
                boxes.append(b)
    return boxes


CHECKS = dict(width=check_width, space=check_space, enclosure=check_enclosure,
              extension=check_extension, area=check_area, exact_size=check_exact)


def run(rules_path, gds, top, out=sys.stdout):
    rules = read_rules(rules_path)
    f = Flat(gds, top)
    total = 0
    lines = []
    for r in rules:
        boxes = CHECKS[r["kind"]](f, r)
        boxes.sort(key=lambda b: (b.left, b.bottom, b.right, b.top))
        n = len(boxes)
        total += n
        lines.append("RULE %s %s %d %s" % (r["name"], "FAIL" if n else "PASS", n,
                                            f.box_um(boxes[0]) if n else "-"))
    for l in lines:
        print(l, file=out)
    print("RELAXED %s %d" % ("FAIL" if total else "PASS", total), file=out)
    return 1 if total else 0


def cli(argv, run_fn, usage):
    """Command-line frame shared by the relaxed-rule and double-cut checkers: three arguments
    RULES.tsv GDS TOPCELL; exit 2 with a last line "ERROR ..." when the check cannot run."""
    if len(argv) != 4:
        print("ERROR usage: %s" % usage)
        return 2
    try:
        return run_fn(argv[1], argv[2], argv[3])
    except CheckError as exc:
        print("ERROR %s" % exc)
        return 2
    except Exception as exc:  # any crash is a failure to run, never a pass
        print("ERROR internal: %s: %s" % (type(exc).__name__, exc))
        return 2


def main(argv):
    return cli(argv, run, "relaxed_check.py RULES.tsv GDS TOPCELL")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
