#!/usr/bin/env python3
"""Independent re-simulation bench (EFLAB specification, section 8.5).

One timing arc per cell is re-simulated from scratch and compared with its Liberty table
entries: the result lies within 5 % or 2 ps of each, whichever is larger.  This bench shares no
code with the characteriser (bench/char, Tcl): it has its own Liberty reader, deck writer,
waveform reader and crossing arithmetic, and it measures from the waveform that ngspice writes
with wrdata rather than with ngspice's .measure.

    python3 bench/resim/resim.py --cell NAME (--mag CELL.mag | --netlist NET.spice) --out DIR
                                 --liberty LIB [--liberty LIB ...]
                                 [--slew-index 3] [--load-index 3]

--mag (what the characterisation gate passes): the bench extracts its own netlist from the
layout with Magic into DIR/extract, so that it shares no netlist file with the characteriser.
It extracts capacitance only (ext2spice cthresh 0, no extresist): Magic's extresist counts each
net's coupling capacitance twice (the characteriser corrects that in grader/rccaps.tcl; this
bench does not use that code), while the C-only netlist counts it once.  The wire resistance it
leaves out is some hundreds of ohms to a few kilohms per net in the inverter's RC extraction
(0.1 to 3.9 kilohm, build/char/views/eflab__inv_1/rc.spice), against well under 1 fF per net:
a few picoseconds, against table entries of microseconds at 0.20 V.  --netlist takes a netlist
as given (the tests plant netlists this way).

For each Liberty file: the cell's first output pin, its first timing group (related pin and
sense), the other inputs at the first values (binary count) under which the output follows the
related pin (from the pin's Liberty function), and the on-grid table point (slew index, load
index).  The input ramps linearly (the slew index value between the library's slew thresholds),
holds, ramps back and holds; the output carries an ideal capacitor of the load index value.
Figures: cell_rise, cell_fall, rise_transition, fall_transition.  Writes DIR/resim.tsv and
prints one line per figure and a last line "resim: PASS ..." or "resim: FAIL ..."; exit 0 or 1.
Anything that cannot be run or read is a FAIL.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

REL_TOL = 0.05       # EFLAB specification, 8.5
ABS_TOL_S = 2e-12    # EFLAB specification, 8.5
MAX_PROCS = 3        # at most 3 ngspice processes, one thread each
TIMEOUT_S = 1800
# Simulator options (EFLAB specification, 4.4: resolve currents well below the cells'
# off-currents, some 1e-17 A at the slow corner and 0.2 V).
OPTIONS = "gmin=1e-20 abstol=1e-20 chgtol=1e-20 reltol=1e-5 vntol=1e-7 method=gear"
TEMPS = {"tt": 25.0, "ss": -40.0, "ff": 125.0}


class ResimError(Exception):
    pass


# ------------------------------------------------------------------ Liberty reader

_TOKEN = re.compile(r'''\s+|/\*.*?\*/|"(?:[^"\\]|\\.)*"|[(){}:;,]|\\\r?\n|[^\s(){}:;,"\\]+''', re.S)


def lib_tokens(text):
    pos = 0
    line = 1
    out = []
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise ResimError("liberty line %d: cannot read %r" % (line, text[pos:pos + 20]))
        tok = m.group(0)
        if tok.startswith('"'):
            out.append(("str", tok[1:-1].replace("\\\n", ""), line))
        elif tok in "(){}:;,":
            out.append(("punct", tok, line))
        elif not (tok.isspace() or tok.startswith("/*") or tok.startswith("\\")):
            out.append(("word", tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


class Group:
    def __init__(self, kind, args, line):
        self.kind = kind
        self.args = args
        self.line = line
        self.attrs = {}       # name -> value (simple attributes)
        self.complex = []     # (name, [args])
        self.groups = []

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def complex_attr(self, name):
        hits = [a for n, a in self.complex if n == name]
        return hits


def lib_parse(text):
    toks = lib_tokens(text)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else ("eof", "", -1)

    def take(kind, val=None):
        t = peek()
        if t[0] != kind or (val is not None and t[1] != val):
            raise ResimError("liberty line %d: expected %s, found %r" % (t[2], val or kind, t[1]))
        pos[0] += 1
        return t

    def body(group):
        while True:
            t = peek()
            if t[0] == "eof":
                raise ResimError("liberty: end of file inside group %s" % group.kind)
            if t == ("punct", "}", t[2]):
                pos[0] += 1
                return
            name = take("word")
            nxt = peek()
            if nxt[0] == "punct" and nxt[1] == ":":
                pos[0] += 1
                v = peek()
                if v[0] not in ("word", "str"):
                    raise ResimError("liberty line %d: attribute %s has no value" % (v[2], name[1]))
                pos[0] += 1
                take("punct", ";")
                if name[1] in group.attrs:
                    raise ResimError("liberty line %d: %s given twice" % (name[2], name[1]))
                group.attrs[name[1]] = v[1]
            elif nxt[0] == "punct" and nxt[1] == "(":
                pos[0] += 1
                args = []
                while True:
                    a = peek()
                    if a[0] == "punct" and a[1] == ")":
                        pos[0] += 1
                        break
                    if a[0] not in ("word", "str"):
                        raise ResimError("liberty line %d: bad argument %r" % (a[2], a[1]))
                    pos[0] += 1
                    args.append(a[1])
                    a = peek()
                    if a[0] == "punct" and a[1] == ",":
                        pos[0] += 1
                    elif not (a[0] == "punct" and a[1] == ")"):
                        raise ResimError("liberty line %d: expected ',' or ')', found %r" % (a[2], a[1]))
                a = peek()
                if a[0] == "punct" and a[1] == "{":
                    pos[0] += 1
                    g = Group(name[1], args, name[2])
                    body(g)
                    group.groups.append(g)
                else:
                    take("punct", ";")
                    group.complex.append((name[1], args))
            else:
                raise ResimError("liberty line %d: expected ':' or '(' after %s" % (nxt[2], name[1]))

    name = take("word", "library")
    take("punct", "(")
    lname = take("word")[1]
    take("punct", ")")
    take("punct", "{")
    lib = Group("library", [lname], name[2])
    body(lib)
    if pos[0] != len(toks):
        raise ResimError("liberty: text after the library group")
    return lib


def number(s, what):
    if not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", s.strip()):
        raise ResimError("non-numeric value %r for %s" % (s, what))
    return float(s)


def numbers(s, what):
    return [number(x, what) for x in s.split(",")]


UNITS = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0, "ff": 1e-15, "pf": 1e-12}


def time_unit(lib):
    m = re.fullmatch(r"(\d+(?:\.\d*)?)(ps|ns|us|ms|s)", lib.attrs.get("time_unit", ""))
    if not m:
        raise ResimError("liberty: no readable time_unit")
    return float(m.group(1)) * UNITS[m.group(2)]


def cap_unit(lib):
    hits = lib.complex_attr("capacitive_load_unit")
    if len(hits) != 1 or len(hits[0]) != 2 or hits[0][1].lower() not in ("ff", "pf"):
        raise ResimError("liberty: no readable capacitive_load_unit")
    return number(hits[0][0], "capacitive_load_unit") * UNITS[hits[0][1].lower()]


def table(group, name, templates):
    """index_1, index_2 and values of table NAME in GROUP (index from the template if absent)."""
    hits = group.sub(name)
    if len(hits) != 1:
        raise ResimError("%d %s tables" % (len(hits), name))
    t = hits[0]
    if len(t.args) != 1 or t.args[0] not in templates:
        raise ResimError("%s: unknown template %r" % (name, t.args))
    tpl = templates[t.args[0]]
    idx = []
    for k in ("index_1", "index_2"):
        own = t.complex_attr(k)
        src = own[0] if own else tpl.complex_attr(k)[0] if tpl.complex_attr(k) else None
        if src is None or len(src) != 1:
            raise ResimError("%s: no %s" % (name, k))
        idx.append(numbers(src[0], "%s %s" % (name, k)))
    vals = t.complex_attr("values")
    if len(vals) != 1:
        raise ResimError("%s: no values" % name)
    rows = [numbers(r, name + " values") for r in vals[0]]
    if len(rows) != len(idx[0]) or any(len(r) != len(idx[1]) for r in rows):
        raise ResimError("%s: values are not %d x %d" % (name, len(idx[0]), len(idx[1])))
    return idx[0], idx[1], rows


# ------------------------------------------------------------------ Liberty boolean functions

def bool_eval(expr, env):
    """Evaluate a Liberty function string (! ' & * | + ^, parentheses) for ENV (pin -> 0/1)."""
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|[!'&*|+^()]|\S", expr)
    pos = [0]

    def peek():
        return toks[pos[0]] if pos[0] < len(toks) else None

    def atom():
        t = peek()
        if t is None:
            raise ResimError("function %r ends early" % expr)
        pos[0] += 1
        if t == "!":
            v = 1 - atom()
        elif t == "(":
            v = orx()
            if peek() != ")":
                raise ResimError("function %r: ')' missing" % expr)
            pos[0] += 1
        elif t in ("0", "1"):
            v = int(t)
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", t):
            if t not in env:
                raise ResimError("function %r names unknown pin %s" % (expr, t))
            v = env[t]
        else:
            raise ResimError("function %r: unexpected %r" % (expr, t))
        while peek() == "'":
            pos[0] += 1
            v = 1 - v
        return v

    def andx():
        v = atom()
        while peek() in ("&", "*"):
            pos[0] += 1
            v = v & atom()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            pos[0] += 1
            v = v ^ andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            pos[0] += 1
            v = v | xorx()
        return v

    v = orx()
    if pos[0] != len(toks):
        raise ResimError("function %r: text after the expression" % expr)
    return v


# ------------------------------------------------------------------ the arc

def pick_arc(lib, cell, si, li):
    """The arc to re-simulate and its table entries."""
    cells = [g for g in lib.sub("cell") if g.args == [cell]]
    if len(cells) != 1:
        raise ResimError("the Liberty file has %d cells %s" % (len(cells), cell))
    c = cells[0]
    templates = {g.args[0]: g for g in lib.sub("lu_table_template")}
    pins = c.sub("pin")
    inputs = [p.args[0] for p in pins if p.attrs.get("direction") == "input"]
    outputs = [p for p in pins if p.attrs.get("direction") == "output"]
    if not outputs:
        raise ResimError("cell %s has no output pin" % cell)
    out = outputs[0]
    timings = out.sub("timing")
    if not timings:
        raise ResimError("output %s of %s has no timing group" % (out.args[0], cell))
    tg = timings[0]
    rel = tg.attrs.get("related_pin")
    sense = tg.attrs.get("timing_sense")
    if rel not in inputs or sense not in ("positive_unate", "negative_unate"):
        raise ResimError("timing group of %s: related_pin %r, timing_sense %r" % (out.args[0], rel, sense))
    func = out.attrs.get("function")
    if not func:
        raise ResimError("output %s has no function" % out.args[0])
    others = [p for p in inputs if p != rel]
    side = None
    for k in range(1 << len(others)):
        env = {p: (k >> (len(others) - 1 - j)) & 1 for j, p in enumerate(others)}
        y0 = bool_eval(func, dict(env, **{rel: 0}))
        y1 = bool_eval(func, dict(env, **{rel: 1}))
        if y0 != y1:
            if (y1 == 0) != (sense == "negative_unate"):
                raise ResimError("function %r disagrees with timing_sense %s" % (func, sense))
            side = env
            break
    if side is None:
        raise ResimError("the output %s does not follow %s under any input state" % (out.args[0], rel))
    entries = {}
    slew = load = None
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        i1, i2, vals = table(tg, name, templates)
        if not (1 <= si <= len(i1) and 1 <= li <= len(i2)):
            raise ResimError("table point (%d, %d) outside %s" % (si, li, name))
        if slew is None:
            slew, load = i1[si - 1], i2[li - 1]
        elif (slew, load) != (i1[si - 1], i2[li - 1]):
            raise ResimError("%s has other index values" % name)
        entries[name] = vals[si - 1][li - 1]
        entries[name + "_row"] = vals[si - 1]
    return dict(cell=cell, inp=rel, out=out.args[0], sense=sense, side=side, slew=slew,
                load=load, entries=entries)


def lib_corner(lib):
    m = re.search(r"(?:^|_)(tt|ss|ff)_", lib.args[0])
    if not m:
        raise ResimError("library name %s names no corner (tt, ss, ff)" % lib.args[0])
    model = m.group(1)
    temp = number(lib.attrs.get("nom_temperature", "x"), "nom_temperature")
    vdd = number(lib.attrs.get("nom_voltage", "x"), "nom_voltage")
    if temp != TEMPS[model]:
        raise ResimError("library %s: %s at %g C (EFLAB specification, 4.2: %g C)" % (lib.args[0], model, temp, TEMPS[model]))
    th = {}
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        th[k] = number(lib.attrs.get(k, "x"), k) / 100.0
    derate = number(lib.attrs.get("slew_derate_from_library", "1"), "slew_derate_from_library")
    return dict(model=model, temp=temp, vdd=vdd, th=th, derate=derate)


# ------------------------------------------------------------------ own extraction

EXTRACT_TCL = """# written by bench/resim/resim.py: extraction of %(cell)s for the re-simulation
drc off
load %(cell)s -dereference
select top cell
extract style ngspice()
extract all
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o %(cell)s.spice
quit -noprompt
"""


def extract(mag, cell, out):
    """Extract CELL from MAG with Magic (capacitance, no resistance) in OUT; return the netlist."""
    if shutil.which("magic") is None:
        raise ResimError("tool magic not found on PATH")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.exists(rc):
        raise ResimError("magic start-up file %s not found" % rc)
    if not os.path.exists(mag):
        raise ResimError("missing layout %s" % mag)
    if os.path.basename(mag) != cell + ".mag":
        raise ResimError("layout %s is not %s.mag" % (mag, cell))
    os.makedirs(out)
    shutil.copy(mag, os.path.join(out, cell + ".mag"))
    with open(os.path.join(out, "extract.tcl"), "w") as fh:
        fh.write(EXTRACT_TCL % dict(cell=cell))
    with open(os.path.join(out, "magic.log"), "w") as log:
        p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, "extract.tcl"], cwd=out,
                           stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
    net = os.path.join(out, cell + ".spice")
    if p.returncode != 0:
        raise ResimError("magic exited with status %d (see %s)" % (p.returncode, os.path.join(out, "magic.log")))
    if not os.path.exists(net):
        raise ResimError("magic wrote no netlist (see %s)" % os.path.join(out, "magic.log"))
    with open(net) as fh:
        text = fh.read()
    if not re.search(r"^X\S*\s.*sky130_fd_pr__", text, re.M):
        raise ResimError("the extracted netlist %s holds no device" % net)
    subckt_ports(net, cell)
    return net


# ------------------------------------------------------------------ the deck and its waveform

def subckt_ports(netlist, cell):
    with open(netlist) as fh:
        text = fh.read().replace("\n+", " ")
    for line in text.splitlines():
        f = line.split()
        if len(f) >= 2 and f[0].lower() == ".subckt" and f[1] == cell:
            return [p for p in f[2:] if "=" not in p]
    raise ResimError("netlist %s has no .subckt %s" % (netlist, cell))


def g(x):
    return "%.12g" % x


def write_deck(path, arc, corner, netlist, pdk_lib, tu, cu, datafile):
    vdd = corner["vdd"]
    th = corner["th"]
    slew_s = arc["slew"] * tu * corner["derate"]
    # 20-80 % (the library's thresholds) of a linear ramp from 0 to VDD
    ramp = slew_s / (th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"])
    # hold: 20 x the longest delay + transition of the table row, at least 20 ramps
    row = [abs(v) * tu for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
           for v in arc["entries"][k + "_row"]]
    hold = max(20.0 * max(row), 20.0 * ramp)
    t1 = ramp
    t2 = t1 + ramp + hold
    t3 = t2 + ramp + hold
    quick = min([ramp] + [abs(arc["entries"][k]) * tu for k in ("rise_transition", "fall_transition")])
    tmax = quick / 50.0
    ports = subckt_ports(netlist, arc["cell"])
    nodes = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", arc["inp"]: "in", arc["out"]: "out"}
    lines = ["* EFLAB independent re-simulation (bench/resim/resim.py): %s %s -> %s" % (arc["cell"], arc["inp"], arc["out"]),
             ".lib %s %s" % (pdk_lib, corner["model"]),
             ".include %s" % netlist,
             ".temp %g" % corner["temp"],
             ".options %s" % OPTIONS,
             "vsup vdd 0 %g" % vdd,
             "vin in 0 pwl(0 0 %s 0 %s %g %s %g %s 0)" % (g(t1), g(t1 + ramp), vdd, g(t2), vdd, g(t2 + ramp))]
    for p, v in sorted(arc["side"].items()):
        lines.append("vside_%s side_%s 0 %g" % (p, p, vdd if v else 0.0))
        nodes[p] = "side_" + p
    conn = []
    for p in ports:
        if p in nodes:
            conn.append(nodes[p])
        else:
            conn.append("nc_" + p)   # another output, left open
    lines.append("xdut %s %s" % (" ".join(conn), arc["cell"]))
    lines.append("cload out 0 %s" % g(arc["load"] * cu))
    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              "tran %s %s 0 %s" % (g(tmax), g(t3 + 0.01 * hold), g(tmax)),
              "wrdata %s v(in) v(out)" % datafile,
              "echo resim-done",
              ".endc", ".end"]
    with open(path, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    return dict(t1=t1, t2=t2, t3=t3, ramp=ramp, hold=hold)


FAULT = re.compile(r"error|warning|failed|fatal|abort|singular|too small|no convergence|cannot|can't|not found|unknown", re.I)
STEP_FAIL = re.compile(r"^Warning: (Dynamic gmin|True gmin|Source) stepping failed$")
STEP_DONE = re.compile(r"^Note: (Dynamic gmin|True gmin|Source) stepping completed$")


def check_log(text):
    pending = None
    done = False
    for n, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if STEP_FAIL.match(line):
            pending = "line %d: %s" % (n, line)
            continue
        if STEP_DONE.match(line):
            pending = None
            continue
        if line == "resim-done":
            done = True
        if FAULT.search(line):
            raise ResimError("ngspice reported a fault at line %d: %s" % (n, line.strip()))
    if pending:
        raise ResimError("ngspice: %s (no later method completed)" % pending)
    if not done:
        raise ResimError("ngspice did not reach the end of its control block")


def read_wave(path):
    if not os.path.exists(path):
        raise ResimError("ngspice wrote no waveform %s" % path)
    t, vi, vo = [], [], []
    with open(path) as fh:
        head = fh.readline().split()
        if [h.lower() for h in head] != ["time", "v(in)", "v(out)"]:
            raise ResimError("waveform header %r" % head)
        for n, line in enumerate(fh, 2):
            f = line.split()
            if len(f) != 3:
                raise ResimError("waveform line %d: %r" % (n, line))
            t.append(number(f[0], "time"))
            vi.append(number(f[1], "v(in)"))
            vo.append(number(f[2], "v(out)"))
    if len(t) < 10:
        raise ResimError("waveform has %d points" % len(t))
    return t, vi, vo


def crossing(t, v, level, rising, after):
    """First time after AFTER at which V crosses LEVEL in the given direction (linear)."""
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            if t[i - 1] < after:
                continue
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise ResimError("no %s crossing of %g V after %g s" % ("rising" if rising else "falling", level, after))


def value_at(t, v, when):
    for i in range(1, len(t)):
        if t[i] >= when:
            return v[i - 1] + (v[i] - v[i - 1]) * (when - t[i - 1]) / (t[i] - t[i - 1])
    raise ResimError("waveform ends before %g s" % when)


def measure(wave, arc, corner, tm):
    t, vi, vo = wave
    vdd = corner["vdd"]
    th = corner["th"]
    neg = arc["sense"] == "negative_unate"
    res = {}
    for start, end, in_rise in ((tm["t1"], tm["t2"], True), (tm["t2"], tm["t3"], False)):
        out_rise = in_rise != neg
        d = "rise" if out_rise else "fall"
        ti = crossing(t, vi, th["input_threshold_pct_" + ("rise" if in_rise else "fall")] * vdd, in_rise, start)
        to = crossing(t, vo, th["output_threshold_pct_" + d] * vdd, out_rise, start)
        lo = th["slew_lower_threshold_pct_" + d] * vdd
        hi = th["slew_upper_threshold_pct_" + d] * vdd
        if out_rise:
            tr = crossing(t, vo, hi, True, start) - crossing(t, vo, lo, True, start)
        else:
            tr = crossing(t, vo, lo, False, start) - crossing(t, vo, hi, False, start)
        # settled: over the last tenth of the hold the output moves by less than 0.1 % of VDD
        # and it lies beyond both slew thresholds
        v_end = value_at(t, vo, end)
        v_before = value_at(t, vo, end - 0.1 * tm["hold"])
        if abs(v_end - v_before) > 1e-3 * vdd:
            raise ResimError("output not settled at %g s (moved %g V over the last tenth of the hold)" % (end, v_end - v_before))
        if (out_rise and v_end < hi) or (not out_rise and v_end > lo):
            raise ResimError("output %g V at %g s did not complete its %s" % (v_end, end, d))
        res["cell_" + d] = (to - ti) / corner["tu"]
        res[d + "_transition"] = tr / corner["derate"] / corner["tu"]
    return res


# ------------------------------------------------------------------ judgement

def judge(sim, tab, tu, rel=REL_TOL, abs_s=ABS_TOL_S):
    """One figure: ok when |sim - tab| <= max(rel |tab|, abs_s / tu).  Returns (ok, rel_error,
    excess) with excess = |sim - tab| / allowance."""
    allowed = max(rel * abs(tab), abs_s / tu)
    d = abs(sim - tab)
    relerr = d / abs(tab) if tab != 0 else (0.0 if d == 0 else float("inf"))
    return d <= allowed, relerr, d / allowed


def worst_error(results):
    """The worst of a list of (name, ok, rel_error, excess): the one with the largest excess."""
    if not results:
        raise ResimError("no figure to judge")
    w = results[0]
    for r in results[1:]:
        if r[3] > w[3]:
            w = r
    return w


# ------------------------------------------------------------------ main

def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--liberty", action="append", required=True)
    ap.add_argument("--cell", required=True)
    src = ap.add_mutually_exclusive_group(required=True)
    src.add_argument("--mag")
    src.add_argument("--netlist")
    ap.add_argument("--out", required=True)
    ap.add_argument("--slew-index", type=int, default=3)
    ap.add_argument("--load-index", type=int, default=3)
    a = ap.parse_args(argv)
    t0 = time.time()
    pdk = os.environ.get("PDK_ROOT", "")
    if not pdk:
        raise ResimError("PDK_ROOT is not set")
    pdk_lib = os.path.join(pdk, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.exists(pdk_lib):
        raise ResimError("model library %s not found" % pdk_lib)
    if shutil.which("ngspice") is None:
        raise ResimError("tool ngspice not found on PATH")
    out = os.path.abspath(a.out)
    if os.path.isdir(out):
        shutil.rmtree(out)
    os.makedirs(out)
    if a.mag:
        netlist = extract(os.path.abspath(a.mag), a.cell, os.path.join(out, "extract"))
    else:
        netlist = os.path.abspath(a.netlist)
        if not os.path.exists(netlist):
            raise ResimError("missing netlist %s" % netlist)
    runs = []
    for k, lf in enumerate(a.liberty):
        if not os.path.exists(lf):
            raise ResimError("missing Liberty file %s" % lf)
        with open(lf) as fh:
            try:
                lib = lib_parse(fh.read())
            except ResimError as e:
                raise ResimError("%s: %s" % (os.path.basename(lf), e))
        corner = lib_corner(lib)
        corner["tu"] = time_unit(lib)
        cu = cap_unit(lib)
        arc = pick_arc(lib, a.cell, a.slew_index, a.load_index)
        d = os.path.join(out, lib.args[0])
        os.makedirs(d)
        with open(os.path.join(d, ".spiceinit"), "w") as fh:
            fh.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        tm = write_deck(os.path.join(d, "resim.sp"), arc, corner, netlist, pdk_lib, corner["tu"], cu,
                        os.path.join(d, "wave.txt"))
        runs.append(dict(lib=lib.args[0], file=lf, dir=d, arc=arc, corner=corner, tm=tm))
    # run, at most MAX_PROCS at once
    pending = list(runs)
    active = []
    while pending or active:
        while pending and len(active) < MAX_PROCS:
            r = pending.pop(0)
            log = open(os.path.join(r["dir"], "ngspice.log"), "w")
            r["proc"] = subprocess.Popen(["ngspice", "-b", "resim.sp"], cwd=r["dir"], stdout=log, stderr=subprocess.STDOUT)
            r["log"] = log
            r["t0"] = time.time()
            active.append(r)
        time.sleep(0.2)
        for r in list(active):
            if r["proc"].poll() is None:
                if time.time() - r["t0"] > TIMEOUT_S:
                    r["proc"].kill()
                    r["proc"].wait()
                    r["timeout"] = True
                else:
                    continue
            r["log"].close()
            r["secs"] = time.time() - r["t0"]
            active.remove(r)
    results = []
    lines = []
    for r in runs:
        if r.get("timeout"):
            raise ResimError("%s: ngspice timed out after %d s" % (r["lib"], TIMEOUT_S))
        if r["proc"].returncode != 0:
            raise ResimError("%s: ngspice exited with status %d" % (r["lib"], r["proc"].returncode))
        with open(os.path.join(r["dir"], "ngspice.log")) as fh:
            try:
                check_log(fh.read())
            except ResimError as e:
                raise ResimError("%s: %s" % (r["lib"], e))
        wave = read_wave(os.path.join(r["dir"], "wave.txt"))
        try:
            sim = measure(wave, r["arc"], r["corner"], r["tm"])
        except ResimError as e:
            raise ResimError("%s: %s" % (r["lib"], e))
        arc = r["arc"]
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = arc["entries"][name]
            ok, relerr, ex = judge(sim[name], tab, r["corner"]["tu"])
            results.append(("%s %s" % (r["lib"], name), ok, relerr, ex))
            lines.append("%s\t%s\t%s\t%s\t%d\t%d\t%.6g\t%.6g\t%.4f\t%s" % (
                r["lib"], arc["cell"], arc["inp"] + "->" + arc["out"], name, a.slew_index, a.load_index,
                tab, sim[name], 100.0 * relerr, "ok" if ok else "OFF"))
    with open(os.path.join(out, "resim.tsv"), "w") as fh:
        fh.write("library\tcell\tarc\tfigure\tslew_index\tload_index\ttable\tresim\terror_pct\tverdict\n")
        fh.write("\n".join(lines) + "\n")
    for l in lines:
        print(l)
    w = worst_error(results)
    bad = [x for x in results if not x[1]]
    arc0 = runs[0]["arc"]
    msg = ("%s %s -> %s at slew index %d, load index %d in %d Liberty file(s): worst error %.3f %% (%s), "
           "limit 5 %% or 2 ps; %.1f s" % (a.cell, arc0["inp"], arc0["out"], a.slew_index, a.load_index,
                                            len(runs), 100.0 * w[2], w[0], time.time() - t0))
    if bad:
        print("resim: FAIL " + "; ".join("%s off by %.3f %%" % (x[0], 100.0 * x[2]) for x in bad) + "; " + msg)
        return 1
    print("resim: PASS " + msg)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ResimError as e:
        print("resim: FAIL could not run: %s" % e)
        sys.exit(1)
    except (OSError, ValueError, KeyError, IndexError, subprocess.SubprocessError) as e:
        print("resim: FAIL could not run: %s: %s" % (type(e).__name__, e))
        sys.exit(1)
