# todra_core layout: the kit's PCells in rows, routed on Metal2 channel tracks and Metal3 taps.
# Run from the project's root:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/todra_core.py [-rd png=doc/todra_core_layout.png]
# Devices, sizes and nets come from cells/todra_{fc,out,ff}.spice through cells/todra_core.spice.
# Every terminal drops on Metal3 to a Metal2 track in the channel below its row; nets that
# reach more than one channel meet on a Metal3 spine at the left edge.
import itertools
import math
import os
import re

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build/layout/todra_core.gds")
PNG = globals().get("png")

# GRID AND ROUTING PITCHES (um)
GRID = 0.005
TAP = 0.8    # Metal3 tap pitch inside a unit
TW = 0.3     # Metal2 track and Metal3 tap width
TP = 1.2     # Metal2 track pitch; at 0.6 um the long pairs of tracks coupled 60 to 120 fF
CHM = 1.0    # channel margin to the rows
SEG = 60.0   # longest rppd segment; longer resistors are split in series
RXSEG = 30.0  # Rx too: a lower row inside the span of xp and xn
R2SEG = 20.0  # R2 in short segments: a low row between the injection pair and C2
SPITCH = 1.2  # Metal3 spine pitch

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "Metal2.text": (10, 25),
}


# NETLISTS
def read_spice(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subs, cur = {}, None
    for line in lines:
        tok = line.split()
        key = tok[0].lower()
        if key == ".subckt":
            cur = subs[tok[1]] = {"ports": tok[2:], "elems": []}
        elif key == ".ends":
            cur = None
        elif cur is not None and key[0] == "x":
            nodes = [t for t in tok[1:] if "=" not in t]
            params = dict(t.lower().split("=", 1) for t in tok[1:] if "=" in t)
            cur["elems"].append((tok[0], nodes[:-1], nodes[-1], params))
    return subs


def um(text):
    m = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]*)", text)
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}[m.group(2)[:1].lower()]
    return float(m.group(1)) * scale


core = read_spice(os.path.join(ROOT, "cells/todra_core.spice"))["todra_core"]
PORTS = core["ports"]
DEV = {}
for inst, nodes, model, _ in core["elems"]:
    leaf = read_spice(os.path.join(ROOT, f"cells/{model}.spice"))[model]
    outer = dict(zip(leaf["ports"], nodes))
    for name, enodes, emodel, p in leaf["elems"]:
        nets = [outer.get(n, f"{inst}.{n}") for n in enodes]
        d = {"name": name, "model": emodel, "nets": nets}
        if emodel.startswith("sg13_lv_"):
            d.update(w=um(p["w"]), l=um(p["l"]), ng=int(p.get("ng", "1")))
        elif emodel in ("rppd", "rsil"):
            d.update(w=um(p["w"]), l=um(p["l"]))
        elif emodel == "cap_cmim":
            d.update(w=um(p["w"]), l=um(p["l"]))
        DEV[name] = d


def snap(v):
    return round(v / GRID) * GRID


# LAYOUT
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("todra_core")
LI = {k: ly.layer(*v) for k, v in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(LI[layer]).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(layer, x, y, s):
    box(layer, x - s / 2, y - s / 2, x + s / 2, y + s / 2)


def pad(layer, x, y, wx=0.36, wy=0.42):
    box(layer, x - wx / 2, y - wy / 2, x + wx / 2, y + wy / 2)


def pcell(name, params, x, y, rot=0):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rot, False, snap(x), snap(y))))
    return cell


def stack12(x, y):
    """Metal1 to Metal3 at (x, y): Via1, a Metal2 pad, Via2."""
    pad("Metal1", x, y, 0.29, 0.29)
    square("Via1", x, y, 0.19)
    pad("Metal2", x, y)
    square("Via2", x, y, 0.19)


def stack53(x, y):
    """Metal5 to Metal3 at (x, y): Via4, a Metal4 pad, Via3."""
    square("Via4", x, y, 0.19)
    pad("Metal4", x, y)
    square("Via3", x, y, 0.19)


def um_s(v):
    return f"{snap(v):.3f}u".replace(".000u", "u")


class Unit:
    """A placed piece: width, local y extent, taps [(net, x, y)] and a drawing function."""

    def __init__(self, width, ymin, ymax, taps, draw):
        self.width, self.ymin, self.ymax, self.taps, self.draw = width, ymin, ymax, taps, draw


# MOS UNIT
# Active from y=0 to wf; gates joined by a poly bar below; sources (even columns) strapped on
# Metal2 near the bottom, drains (odd columns) near the top. A dummy has every column on its gate bar.
def mos_unit(model, wf, l, ng, d=None, g=None, s=None, rail=None, tie=None):
    pitch = l + 0.38
    wact = ng * pitch + 0.3
    roles = ["g"] if rail else ["g", "s", "d"]
    if tie:
        roles.append("b")
    width = snap(max(wact, len(roles) * TAP + 0.2))
    ax = snap((width - wact) / 2)
    x0 = (width - (len(roles) - 1) * TAP) / 2
    tx = {r: snap(x0 + i * TAP) for i, r in enumerate(roles)}
    ty = {"g": -0.42, "s": 0.43, "d": snap(wf - 0.43), "b": -1.4}
    nets = {"g": rail or g, "s": s, "d": d, "b": tie}
    pmos = model.endswith("pmos")

    def draw(X, Y):
        pcell("pmos" if pmos else "nmos", {"model": model, "w": um_s(wf * ng), "l": um_s(l), "ng": str(ng)}, X + ax, Y)
        gates = [X + ax + i * pitch + 0.34 for i in range(ng)]
        box("GatPoly", gates[0], Y - 0.60, gates[-1] + l, Y - 0.18)
        for gx in gates:
            square("Cont", gx + l / 2, Y - 0.42, 0.16)
        cols = [X + ax + i * pitch + 0.15 for i in range(ng + 1)]
        ends = [gates[0] + l / 2, gates[-1] + l / 2, X + tx["g"]] + (cols if rail else [])
        box("Metal1", min(ends) - 0.2, Y - 0.57, max(ends) + 0.2, Y - 0.27)
        stack12(X + tx["g"], Y + ty["g"])
        if rail:
            for cx in cols:
                box("Metal1", cx - 0.08, Y - 0.3, cx + 0.08, Y + 0.1)
        else:
            for role, first in (("s", 0), ("d", 1)):
                yv = Y + ty[role]
                xs = cols[first::2] + [X + tx[role]]
                for cx in cols[first::2]:
                    pad("Metal1", cx, yv, 0.29, 0.29)
                    square("Via1", cx, yv, 0.19)
                box("Metal2", min(xs) - 0.2, yv - 0.18, max(xs) + 0.2, yv + 0.18)
                square("Via2", X + tx[role], yv, 0.19)
        if tie:
            tie_strip(pmos, X, X + width, Y)
            stack12(X + tx["b"], Y + ty["b"])
            if pmos:
                box("NWell", X - 0.4, Y - 2.2, X + width + 0.4, Y + wf + 0.4)

    taps = [(nets[r], tx[r], ty[r]) for r in roles]
    return Unit(width, -2.3, wf + 0.45, taps, draw)


def tie_strip(nwell, x1, x2, Y):
    """A 1 um tie from y-1.9 to y-0.9: ntap1 in the n-well, ptap1 on the substrate."""
    length = snap(x2 - x1)
    pcell("ntap1" if nwell else "ptap1", {"w": "1u", "l": um_s(length)}, x2, Y - 1.9, 90)


# RESISTOR UNIT (rppd or rsil, b=0, body from y=0 to l)
def res_unit(w, l, bot, top_net, model="rppd"):
    cell = ly.create_cell(model, "SG13_dev", {"w": um_s(w), "l": um_s(l), "b": "0"})
    pins = sorted((s.dbbox() for s in cell.shapes(ly.layer(8, 0)).each()), key=lambda b: b.center().y)
    yb, yt = pins[0].center().y, pins[-1].center().y
    width = snap(w + 1.4)
    xc = snap(0.7 + w / 2)

    def draw(X, Y):
        pcell(model, {"w": um_s(w), "l": um_s(l), "b": "0"}, X + 0.7, Y)
        for yv, dx in ((yb, -0.45), (yt, 0.45)):
            square("Via1", X + xc, Y + yv, 0.19)
            box("Metal2", X + xc - 0.18 + min(dx, 0), Y + yv - 0.21, X + xc + 0.18 + max(dx, 0), Y + yv + 0.21)
            square("Via2", X + xc + dx, Y + yv, 0.19)

    return Unit(width, -0.8, l + 0.8, [(bot, snap(xc - 0.45), yb), (top_net, snap(xc + 0.45), yt)], draw)


# MIM UNIT (cmim, unrotated; MIM from (0.6, 0); top plate on TopMetal1, bottom plate on Metal5)
def cap_unit(w, l, top_net, bot):
    width = snap(w + 1.2)
    xb, yb = 1.1, -1.9
    xt, yt = snap(0.6 + w - 1.2), -3.0

    def draw(X, Y):
        pcell("cmim", {"w": um_s(w), "l": um_s(l)}, X + 0.6, Y)
        box("Metal5", X + 0.6, Y - 2.3, X + 1.6, Y - 0.5)
        stack53(X + xb, Y + yb)
        box("TopMetal1", X + xt - 1.0, Y - 3.7, X + xt + 1.0, Y + 2.0)
        box("Metal5", X + xt - 0.4, Y + yt - 0.4, X + xt + 0.4, Y + yt + 0.4)
        square("TopVia1", X + xt, Y + yt, 0.42)
        stack53(X + xt, Y + yt)

    return Unit(width, -3.9, l + 0.7, [(bot, xb, yb), (top_net, xt, yt)], draw)


# GROUPS: one or two interleaved devices with a dummy at each end
def split(ng, want):
    return max(k for k in range(1, want + 1) if ng % k == 0)


def mos_group(order, rail, tie=None, dummy_tie=None, rows=1):
    """order: device names, one per unit (e.g. ABBA); a device's fingers are shared by its units in all rows."""
    counts = {n: order.count(n) * rows for n in order}
    units = []
    first = DEV[order[0]]
    wf, l = first["w"] / first["ng"], first["l"]
    units.append(mos_unit(first["model"], wf, l, 1, rail=rail, tie=dummy_tie))
    for n in order:
        d = DEV[n]
        dn, gn, sn, bn = d["nets"]
        units.append(mos_unit(d["model"], d["w"] / d["ng"], d["l"], d["ng"] // counts[n], d=dn, g=gn, s=sn,
                              tie=bn if tie else None))
    units.append(mos_unit(first["model"], wf, l, 1, rail=rail, tie=dummy_tie))
    return units


def pattern(a, b, k, flip=False):
    """k units a side, ABBA... (or BAAB... when flipped)."""
    out = []
    for i in range(k):
        out += [a, b] if (i % 2 == 0) != flip else [b, a]
    return out


def pair_order(a, b, want, flip=False, rows=1):
    """want units a side in each of rows rows; fewer where the fingers do not divide."""
    k = split(DEV[a]["ng"], want * rows)
    if k % rows:
        raise ValueError(f"{a}: {DEV[a]['ng']} fingers do not split over {rows} rows")
    return pattern(a, b, k // rows, flip)


def pair_2d(a, b, rail, tie=False, dummy_tie=None):
    """A pair as a 2-D common centroid: ABBA over BAAB (or AB over BA), a dummy at each row end."""
    well = DEV[a]["nets"][3]
    kind = "pu" if tie else "p"
    return [Row(kind, [mos_group(pair_order(a, b, 2, flip, 2), rail or well, tie, dummy_tie, rows=2)],
                well, gap=2.8 if tie else 1.0) for flip in (False, True)]


def res_group(names, rail="vss", seg=SEG):
    """Interdigitated series segments of one or two resistors, a dummy segment at each end."""
    chains = []
    shared = set.intersection(*(set(DEV[n]["nets"][:2]) for n in names)) if len(names) > 1 else set()
    for n in names:
        d = DEV[n]
        nseg = max(1, math.ceil(d["l"] / seg - 1e-9))
        lseg = snap(d["l"] / nseg)
        a, b = d["nets"][0], d["nets"][1]
        if a in shared:
            a, b = b, a  # the middle node of two halves (xmid, fcm) at the far end
        nodes = [a] + [f"{n}.{i}" for i in range(1, nseg)] + [b]
        segs = []
        for i in range(nseg):
            lo, hi = (nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i])
            segs.append((d["w"], lseg, lo, hi, d["model"]))
        chains.append(segs)
    w, lseg, model = chains[0][0][0], chains[0][0][1], chains[0][0][4]
    units = [res_unit(w, lseg, rail, rail, model)]
    for i in range(max(len(c) for c in chains)):
        for c in chains:
            if i < len(c):
                units.append(res_unit(*c[i]))
    units.append(res_unit(w, lseg, rail, rail, model))
    return units


def cap_group(order, rail="vss"):
    """Cap units in a row, None for a dummy; a dummy at each end."""
    d0 = DEV[next(n for n in order if n)]
    units = [cap_unit(d0["w"], d0["l"], rail, rail)]
    for n in order + [None]:
        if n is None:
            units.append(cap_unit(d0["w"], d0["l"], rail, rail))
        else:
            d = DEV[n]
            units.append(cap_unit(d["w"], d["l"], d["nets"][0], d["nets"][1]))
    return units


def caps_of(prefix):
    return sorted(n for n in DEV if n.startswith(prefix) and DEV[n]["model"] == "cap_cmim")


def centroid_grid(na, nb):
    """Rows of 'a', 'b' and None (dummy) whose a and b units share their centroid in x and y.
    The fewest rows that allow it; among those, the fewest like neighbours."""
    for rows in (2, 3, 4):
        cols = math.ceil((na + nb) / rows)
        while True:
            best = None
            cells = [(r, c) for r in range(rows) for c in range(cols)]
            for a in itertools.combinations(range(len(cells)), na):
                sa = (sum(cells[i][0] for i in a) * nb, sum(cells[i][1] for i in a) * nb)
                rest = [i for i in range(len(cells)) if i not in a]
                for b in itertools.combinations(rest, nb):
                    if sa != (sum(cells[i][0] for i in b) * na, sum(cells[i][1] for i in b) * na):
                        continue
                    kind = [None] * len(cells)
                    for i in a:
                        kind[i] = "a"
                    for i in b:
                        kind[i] = "b"
                    same = sum(kind[i] is not None and kind[i] == kind[i + 1] for i in range(len(cells) - 1)
                               if cells[i][0] == cells[i + 1][0])
                    inner = sum(kind[i] is None for i in range(len(cells)) if 0 < cells[i][1] < cols - 1)
                    score = (same, inner)
                    if best is None or score < best[0]:
                        best = (score, kind)
            if best or cols * rows > na + nb + 2 * rows:
                break
            cols += 1
        if best:
            kind = best[1]
            return [kind[r * cols:(r + 1) * cols] for r in range(rows)]
    raise ValueError(f"no common-centroid grid for {na} + {nb} units")


def cap_rows(prefix_a, prefix_b):
    """The units of two cap banks as a common-centroid grid, one list of names (None: dummy) a row."""
    a, b = caps_of(prefix_a), caps_of(prefix_b)
    grid = centroid_grid(len(a), len(b))
    ia, ib = iter(a), iter(b)
    return [[next(ia) if k == "a" else next(ib) if k == "b" else None for k in row] for row in grid]


class Row:
    def __init__(self, kind, groups, well=None, gap=1.0):
        """kind: 'n' (ptap strip), 'p' (n-well and ntap strip on the net well), 'pu' (a well per unit), 'r', 'c'."""
        self.kind, self.well = kind, well
        self.units, x = [], 1.6
        self.xs = []
        for grp in groups:
            for u in grp:
                self.units.append(u)
                self.xs.append(snap(x))
                x += u.width + gap
            x += 1.0
        self.width = snap(x)
        self.ymin = min(u.ymin for u in self.units)
        self.ymax = max(u.ymax for u in self.units)
        self.taps = [(n, snap(x0 + tx), ty) for u, x0 in zip(self.units, self.xs) for n, tx, ty in u.taps]
        if kind in ("n", "p"):
            self.taps.append((well if kind == "p" else "vss", 0.6, -1.4))

    def draw(self, X, Y):
        for u, x0 in zip(self.units, self.xs):
            u.draw(X + x0, Y)
        if self.kind in ("n", "p"):
            tie_strip(self.kind == "p", X + 0.2, X + self.width - 0.2, Y)
            stack12(X + 0.6, Y - 1.4)
            if self.kind == "p":
                wtop = max(u.ymax for u in self.units) - 0.05
                box("NWell", X - 0.2, Y - 2.2, X + self.width + 0.2, Y + wtop)


# PLACEMENT (bottom to top)
def abba(a, b):
    return pair_order(a, b, 2)


def bulk(n):
    return DEV[n]["nets"][3]


def row(kind, *groups):
    """A row of MOS groups; its well (or the substrate) is the first device's bulk."""
    first = groups[0][0]
    return Row(kind, [mos_group(order, bulk(first)) for order in groups], bulk(first))


def single(n):
    return [n] * split(DEV[n]["ng"], 2)


# The feedforward path sits in one stack around C2: the injection pair, its reset and R2 switches and R2
# below it (gfp, gfn), the CM-sense resistors, loads and pair above it (fdn, fdp), so those nets
# reach only the channels next to C2.
_cc = cap_rows("XCCA", "XCCB")
_c2 = cap_rows("XC2A", "XC2B")
ROWS = [
    *[Row("c", [cap_group(r)] + ([cap_group(["XCB"])] if i == 0 else []), gap=2.0) for i, r in enumerate(_cc)],
    row("p", abba("XM3A", "XM3B")),
    row("n", abba("XM2A", "XM2B")),
    Row("r", [res_group(["XRZA", "XRZB"]), res_group(["XRXA", "XRXB"], seg=RXSEG)]),
    row("p", abba("XM7FA", "XM7FB"), abba("XM7A", "XM7B"), abba("XM6A", "XM6B"), single("XM7D")),
    row("n", abba("XM5A", "XM5B"), single("XM7S")),
    row("n", abba("XM4A", "XM4B")),
    *pair_2d("XM1A", "XM1B", None),
    row("p", single("XM0"), single("XM13")),
    *pair_2d("XM14A", "XM14B", None),
    row("n", single("XM15"), abba("XM17A", "XM17B")),
    Row("r", [res_group(["XR2A", "XR2B"], seg=R2SEG)]),
    *[Row("c", [cap_group(r)], gap=2.0) for r in _c2],
    Row("r", [res_group(["XRCA", "XRCB"]), res_group(["XRPA", "XRPB"])]),
    row("n", abba("XM12A", "XM12B"), single("XM16"), single("XMIN")),
    *pair_2d("XM11A", "XM11B", bulk("XM10A"), tie=True, dummy_tie=bulk("XM10A")),
    Row("r", [res_group(["XRS"])]),
    row("p", abba("XM10A", "XM10B"), single("XM16P"), single("XMIP")),
]
print("# Cc grid:", [["-" if n is None else n for n in r] for r in _cc])
print("# C2 grid:", [["-" if n is None else n for n in r] for r in _c2])

# CHANNELS: channel k lies below row k
chan_nets = [{} for _ in ROWS]
for k, row in enumerate(ROWS):
    for n, x, _ in row.taps:
        chan_nets[k].setdefault(n, []).append(x)

# OPPOSITE NETS: the two halves of a differential pair, from the A and B devices of each pair
# (XM1A and XM1B, XC2A0 and XC2B0, ...). A net of the A device and a net of the B device that
# differ are opposite; they never get neighbouring tracks or spines.
OPP = set()
for a in DEV:
    b = re.sub(r"A(\d*)$", r"B\1", a)
    if b == a or b not in DEV or DEV[a]["model"] == "rppd":
        continue
    na, nb = DEV[a]["nets"], DEV[b]["nets"]
    sa = {x for x, y in zip(na, nb) if x != y}
    sb = {y for x, y in zip(na, nb) if x != y}
    OPP |= {frozenset((x, y)) for x in sa for y in sb if x != y}


# The p1 clock and the hold line swing rail to rail: no signal net gets a track or spine beside it, or its edges
# land on one side of the sum nodes and the FF network (2.8 fF p1 to sumn against 0.1 fF to sump
# read as a 0.9 % sample error in the stage).
QUIET_RAILS = {"vdd", "vss"}
CLOCKS = {"p1", "hold"}
ALL_NETS = {n for d in DEV.values() for n in d["nets"]}
OPP |= {frozenset((c, n)) for c in CLOCKS for n in ALL_NETS - QUIET_RAILS - CLOCKS}


def opposite(m, n):
    return frozenset((m, n)) in OPP


spined = []
for n in sorted({n for ch in chan_nets for n in ch if sum(n in c for c in chan_nets) > 1},
                key=lambda n: (n not in PORTS, n)):
    spined.append(n)
# reorder: each spine is the first one left that is not opposite to the spine before it
left, spined = spined, []
while left:
    n = next((m for m in left if not spined or not opposite(m, spined[-1])), left[0])
    spined.append(n)
    left.remove(n)
SPINE = {n: snap(0.6 + i * SPITCH) for i, n in enumerate(spined)}
X0 = snap(0.6 + len(spined) * SPITCH + 1.4)

tracks = []
for k, ch in enumerate(chan_nets):
    spans = []
    for n, xs in ch.items():
        xs = [X0 + x for x in xs] + ([SPINE[n]] if n in SPINE else [])
        spans.append((min(xs) - 0.25, max(xs) + 0.25, n))
    # first fit, but never beside an opposite net's track where the two overlap
    used, where = [], {}

    def fits(t, lo, hi, n):
        if t < len(used) and any(lo < h + 0.6 and l0 < hi + 0.6 for l0, h, _ in used[t]):
            return False
        return not any(lo < h and l0 < hi and opposite(n, m)
                       for u in (t - 1, t + 1) if 0 <= u < len(used) for l0, h, m in used[u])

    for lo, hi, n in sorted(spans):
        t = next(t for t in itertools.count() if fits(t, lo, hi, n))
        while len(used) <= t:
            used.append([])
        used[t].append((lo, hi, n))
        where[n] = (t, lo, hi)
    tracks.append((len(used), where))

# Y PLACEMENT
y = 0.0
ty0, row_y = [], []
for k, row in enumerate(ROWS):
    ty0.append(snap(y + CHM + TP / 2))
    y += 2 * CHM + tracks[k][0] * TP
    row_y.append(snap(y - row.ymin))
    y = row_y[-1] + row.ymax

# DRAW
for k, row in enumerate(ROWS):
    row.draw(X0, row_y[k])
track_y = {}
for k, (count, where) in enumerate(tracks):
    for n, (t, lo, hi) in where.items():
        yt = snap(ty0[k] + t * TP)
        track_y.setdefault(n, []).append(yt)
        box("Metal2", lo, yt - TW / 2, hi, yt + TW / 2)
        if n in SPINE:
            square("Via2", SPINE[n], yt, 0.19)
for k, row in enumerate(ROWS):
    where = tracks[k][1]
    for n, x, yl in row.taps:
        yt = snap(ty0[k] + where[n][0] * TP)
        xa, yp = X0 + x, row_y[k] + yl
        box("Metal3", xa - TW / 2, yt - 0.2, xa + TW / 2, yp + 0.2)
        square("Via2", xa, yt, 0.19)
for n, x in SPINE.items():
    ys = track_y[n]
    box("Metal3", x - TW / 2, min(ys) - 0.2, x + TW / 2, max(ys) + 0.2)

# PORT LABELS on each port's lowest Metal2 track
for n in PORTS:
    k = min(k for k in range(len(ROWS)) if n in tracks[k][1])
    t, lo, hi = tracks[k][1][n]
    top.shapes(LI["Metal2.text"]).insert(pya.DText(n, pya.DTrans(snap(lo + 0.15), snap(ty0[k] + t * TP))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)


# FIGURES, from the drawn geometry
def region(layer):
    r = pya.Region(top.begin_shapes_rec(ly.layer(*layer)))
    r.merged_semantics = True
    return r.merged()


def ntie_max():
    nwell, activ, psd = region((31, 0)), region((1, 0)), region((14, 0))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return 0.0
    lo, hi = 0, 200000
    while hi - lo > 5:
        mid = (lo + hi) // 2
        if (nplus - ties.sized(mid)).is_empty():
            hi = mid
        else:
            lo = mid
    return hi * ly.dbu


def wide_space_min():
    """Least space (projection, run over 1 um) from an edge of a wide part to another shape."""
    best = None
    for layer, wide_w in (((8, 0), 0.3), ((10, 0), 0.39), ((30, 0), 0.39), ((50, 0), 0.39), ((67, 0), 0.39)):
        metal = region(layer)
        half = int(round(wide_w / 2 / ly.dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        pairs = metal.isolated_check(int(3.0 / ly.dbu), False, pya.Region.Projection, None, int(1.0 / ly.dbu) + 1)
        for ep in pairs.each():
            dist = ep.distance() * ly.dbu
            if best is not None and dist >= best:
                continue
            for e in (ep.first, ep.second):
                m = e.bbox().center()
                if not pya.Region(pya.Box(m.x - 1, m.y - 1, m.x + 1, m.y + 1)).interacting(wide).is_empty():
                    best = dist
                    break
    return best if best is not None else float("nan")


print(f"ntie_max_um = {ntie_max():.3f}")
print(f"wide_space_min_um = {wide_space_min():.3f}")
box_ = top.dbbox()
print(f"# todra_core: {len(DEV)} schematic devices, {len(ROWS)} rows, {box_.width():.1f} x {box_.height():.1f} um, written to {GDS}")

if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, PNG), 900, 900)
