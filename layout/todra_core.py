# todra_core layout: the kit's PCells in rows of two columns along the signal flow, routed on
# channel tracks, Metal3 taps and a Metal3 spine bus between the columns.
# Run from the project's root as make layout (make layout-png adds -rd png=doc/todra_core_layout.png).
# Devices, sizes and nets come from cells/todra_{fc,out,ff}.spice through cells/todra_core.spice.
# Column A (left) holds the main path from Cc up to the tail, column B (right) the feedforward
# stack from C2 up to its tails, so the fold nodes, the fd and injection-gate nodes and the X
# nodes each stay within a few neighbouring rows. Every terminal drops on Metal3
# to a track in the channel below its row (Metal2 in column A, Metal4 in column B); nets that
# reach more than one channel meet on a Metal3 spine between the columns.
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
TP = 1.2     # track pitch; at 0.6 um the long pairs of tracks coupled 60 to 120 fF
CHM = 1.0    # channel margin to the rows
SEG = 60.0   # longest rppd segment; longer resistors are split in series
RXSEG = 120.0  # Rx in 21 segments of 110 um a half: a block about as tall as wide beside the X rows
R2SEG = 20.0  # R2 in short segments: a low row between the injection pair and C2
SPITCH = 1.2  # Metal3 spine pitch
JMP = (0.9, 2.1)  # Metal4 jumpers between a resistor's segments: A chain's level, B chain's level

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopMetal2": (134, 0), "Metal2.text": (10, 25),
    "Metal4.text": (50, 25),
}

# NETLISTS
def read_spice(path):
    lines = []
    for raw in open(path):
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    subs, cur = {}, None
    for tok in (line.split() for line in lines):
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
        DEV[name] = {"name": name, "model": emodel, "nets": nets, "w": um(p["w"]), "l": um(p["l"]),
                     "ng": int(p.get("ng", "1"))}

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
    """A placed piece: width, local y extent, taps [(net, x, y)], a drawing function and the index
    of its top pin (a resistor's), which a row may tap into the channel above it."""
    def __init__(self, width, ymin, ymax, taps, draw, top=None):
        self.width, self.ymin, self.ymax, self.taps, self.draw, self.top = width, ymin, ymax, taps, draw, top

# MOS UNIT: active from y=0 to wf; gates joined by a poly bar below; sources (even columns) strapped on
# Metal2 near the bottom, drains (odd columns) near the top. A dummy has every column on its gate bar.
def mos_unit(model, wf, l, ng, d=None, g=None, s=None, rail=None, tie=None):
    pitch, wact = l + 0.38, ng * (l + 0.38) + 0.3
    roles = (["g"] if rail else ["g", "s", "d"]) + (["b"] if tie else [])
    width = snap(max(wact, len(roles) * TAP + 0.2))
    ax, x0 = snap((width - wact) / 2), (width - (len(roles) - 1) * TAP) / 2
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
    return Unit(width, -2.3, wf + 0.45, [(nets[r], tx[r], ty[r]) for r in roles], draw)

def tie_strip(nwell, x1, x2, Y):
    """A 1 um tie from y-1.9 to y-0.9: ntap1 in the n-well, ptap1 on the substrate."""
    pcell("ntap1" if nwell else "ptap1", {"w": "1u", "l": um_s(snap(x2 - x1))}, x2, Y - 1.9, 90)

# RESISTOR UNIT (rppd or rsil, b=0, body from y=0 to l)
def res_unit(w, l, bot, top_net, model="rppd"):
    cell = ly.create_cell(model, "SG13_dev", {"w": um_s(w), "l": um_s(l), "b": "0"})
    pins = sorted((s.dbbox() for s in cell.shapes(ly.layer(8, 0)).each()), key=lambda b: b.center().y)
    yb, yt = pins[0].center().y, pins[-1].center().y
    width, xc = snap(w + 1.4), snap(0.7 + w / 2)
    def draw(X, Y):
        pcell(model, {"w": um_s(w), "l": um_s(l), "b": "0"}, X + 0.7, Y)
        for yv, dx in ((yb, -0.45), (yt, 0.45)):
            square("Via1", X + xc, Y + yv, 0.19)
            box("Metal2", X + xc - 0.18 + min(dx, 0), Y + yv - 0.21, X + xc + 0.18 + max(dx, 0), Y + yv + 0.21)
            square("Via2", X + xc + dx, Y + yv, 0.19)
    # room above and below for the Metal4 jumpers that join the segments of a chain
    return Unit(width, yb - 2.6, yt + 2.6, [(bot, snap(xc - 0.45), yb), (top_net, snap(xc + 0.45), yt)], draw, 1)

# MIM UNIT (cmim, unrotated; MIM from (0.6, 0); top plate on TopMetal1, bottom plate on Metal5)
def cap_unit(w, l, top_net, bot):
    width, xb, yb, xt, yt = snap(w + 1.2), 1.1, -1.9, snap(0.6 + w - 1.2), -3.0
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
    return [x for i in range(k) for x in ((a, b) if (i % 2 == 0) != flip else (b, a))]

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

def res_group(names, rail="vss", seg=SEG, top=()):
    """Interdigitated series segments of one or two resistors, a dummy segment at each end. The inner
    nodes of a chain (NAME.i) are joined by Metal4 jumpers beside the row, not routed in its channel.
    A net in top ends its chain at the top (an odd count of segments), the other end at the bottom."""
    chains = []
    shared = set.intersection(*(set(DEV[n]["nets"][:2]) for n in names)) if len(names) > 1 else set()
    for n in names:
        d = DEV[n]
        nseg = max(1, math.ceil(d["l"] / seg - 1e-9))
        a, b = d["nets"][0], d["nets"][1]
        if a in shared:
            a, b = b, a  # the middle node of two halves (xmid, fcm) at the far end
        if a in top or b in top:
            nseg += 1 - nseg % 2
            a, b = (b, a) if a in top else (a, b)
        lseg = snap(d["l"] / nseg)
        nodes = [a] + [f"{n}.{i}" for i in range(1, nseg)] + [b]
        chains.append([(d["w"], lseg) + ((nodes[i], nodes[i + 1]) if i % 2 == 0 else (nodes[i + 1], nodes[i]))
                       + (d["model"],) for i in range(nseg)])
    dummy = chains[0][0][:2] + (rail, rail, chains[0][0][4])
    inner = [c[i] for i in range(max(len(c) for c in chains)) for c in chains if i < len(c)]
    return [res_unit(*s) for s in [dummy] + inner + [dummy]]

def cap_group(order, rail="vss"):
    """Cap units in a row, None for a dummy; a dummy at each end."""
    d0 = DEV[next(n for n in order if n)]
    return [cap_unit(d0["w"], d0["l"], *(DEV[n]["nets"][:2] if n else (rail, rail))) for n in [None] + order + [None]]

def caps_of(prefix):
    return sorted(n for n in DEV if n.startswith(prefix) and DEV[n]["model"] == "cap_cmim")

def centroid_grid(na, nb, rows_from=2):
    """Rows of 'a', 'b' and None (dummy) whose a and b units share their centroid in x and y: the
    fewest rows (from rows_from) and columns that allow it; among those, the fewest like neighbours."""
    for rows in range(rows_from, 5):
        for cols in range(math.ceil((na + nb) / rows), (na + nb) // rows + 4):
            cells, best = [(r, c) for r in range(rows) for c in range(cols)], None
            for a in itertools.combinations(range(len(cells)), na):
                sa = (sum(cells[i][0] for i in a) * nb, sum(cells[i][1] for i in a) * nb)
                for b in itertools.combinations([i for i in range(len(cells)) if i not in a], nb):
                    if sa != (sum(cells[i][0] for i in b) * na, sum(cells[i][1] for i in b) * na):
                        continue
                    kind = ["a" if i in a else "b" if i in b else None for i in range(len(cells))]
                    same = sum(kind[i] is not None and kind[i] == kind[i + 1] for i in range(len(cells) - 1)
                               if cells[i][0] == cells[i + 1][0])
                    inner = sum(kind[i] is None for i in range(len(cells)) if 0 < cells[i][1] < cols - 1)
                    if best is None or (same, inner) < best[0]:
                        best = ((same, inner), kind)
            if best:
                return [best[1][r * cols:(r + 1) * cols] for r in range(rows)]
    raise ValueError(f"no common-centroid grid for {na} + {nb} units")

def cap_rows(prefix_a, prefix_b, rows_from=2):
    """The units of two cap banks as a common-centroid grid, one list of names (None: dummy) a row."""
    a, b = caps_of(prefix_a), caps_of(prefix_b)
    grid = centroid_grid(len(a), len(b), rows_from)
    ia, ib = iter(a), iter(b)
    return [[next(ia) if k == "a" else next(ib) if k == "b" else None for k in row] for row in grid]

def inner_node(n):
    return n.split(".")[0] in DEV

class Row:
    def __init__(self, kind, groups, well=None, gap=1.0, up=(), margin=0.0):
        """kind: 'n' (ptap strip), 'p' (n-well and ntap strip on the net well), 'pu' (a well per unit), 'r', 'c'.
        The top pins of the nets in up are tapped into the channel of the row above; margin: room at the right."""
        self.kind, self.well, self.units, self.xs, x = kind, well, [], [], 1.6
        for grp in groups:
            for u in grp:
                self.units, self.xs, x = self.units + [u], self.xs + [snap(x)], x + u.width + gap
            x += 1.0
        self.width = snap(x + margin)
        self.ymin, self.ymax = min(u.ymin for u in self.units), max(u.ymax for u in self.units)
        taps = [(n, snap(x0 + tx), ty, i == u.top)
                for u, x0 in zip(self.units, self.xs) for i, (n, tx, ty) in enumerate(u.taps)]
        self.taps = [t[:3] for t in taps if not inner_node(t[0]) and not (t[0] in up and t[3])]
        self.up = [t[:3] for t in taps if t[0] in up and t[3]]
        self.inner = {n: [(x, ty) for m, x, ty, _ in taps if m == n] for n, *_ in taps if inner_node(n)}

    def place(self, col):
        """col 0: the tie's tap at the right end, next to the spines; col 1: at the left end."""
        self.col, self.tie_x = col, (snap(self.width - 0.6) if col == 0 else 0.6)
        if self.kind in ("n", "p"):
            self.taps.append((self.well if self.kind == "p" else "vss", self.tie_x, -1.4))
        return self

    def draw(self, X, Y):
        for u, x0 in zip(self.units, self.xs):
            u.draw(X + x0, Y)
        if self.kind in ("n", "p"):
            tie_strip(self.kind == "p", X + 0.2, X + self.width - 0.2, Y)
            stack12(X + self.tie_x, Y - 1.4)
            if self.kind == "p":
                box("NWell", X - 0.2, Y - 2.2, X + self.width + 0.2, Y + self.ymax - 0.05)
        for n, pts in self.inner.items():
            (x1, y1), (x2, y2) = sorted(pts)
            if len(pts) != 2 or y1 != y2:
                raise ValueError(f"inner node {n} is not two pins at one height")
            level = JMP[0 if n.split(".")[0].endswith("A") else 1]
            yj = y1 + level if y1 > 1.0 else y1 - level
            for xv in (x1, x2):
                box("Metal3", X + xv - TW / 2, Y + min(y1, yj) - 0.2, X + xv + TW / 2, Y + max(y1, yj) + 0.2)
                square("Via3", X + xv, Y + yj, 0.19)
            box("Metal4", X + x1 - 0.2, Y + yj - TW / 2, X + x2 + 0.2, Y + yj + TW / 2)

class CapBlock:
    """Two cap banks as columns of stacked units (None: a dummy column). Each column's bottom
    plates are joined by a Metal5 strap, its top plates by a TopMetal1 strap; both are tapped above
    the block, into the channel of the row above (a dummy column's, below it)."""

    def __init__(self, cols, nrows, gap=2.0, vgap=1.2):
        d0 = DEV[next(c[0] for c in cols if c)]
        self.w, self.l, self.n, self.cols = d0["w"], d0["l"], nrows, cols
        self.pitch = snap(self.l + 1.2 + vgap)
        self.xs = [snap(1.6 + i * (self.w + 1.2 + gap)) for i in range(len(cols))]
        self.width = snap(self.xs[-1] + self.w + 1.2 + 1.6)
        self.xt = snap(0.6 + self.w - 1.2)
        self.ytop = snap((nrows - 1) * self.pitch + self.l + 3.0)
        self.ymin, self.ymax = -3.9, self.ytop + 0.9
        self.taps, self.up = [], []
        for x0, c in zip(self.xs, cols):
            top, bot = DEV[c[0]]["nets"][:2] if c else ("vss", "vss")
            (self.up if c else self.taps).append((bot, snap(x0 + 1.1), self.ytop - 1.1 if c else -1.9))
            (self.up if c else self.taps).append((top, snap(x0 + self.xt), self.ytop if c else -3.0))

    def place(self, col):
        self.col = col
        return self

    def draw(self, X, Y):
        top_y = Y + (self.n - 1) * self.pitch + self.l
        for x0, c in zip(self.xs, self.cols):
            xa = X + x0
            for j in range(self.n):
                pcell("cmim", {"w": um_s(self.w), "l": um_s(self.l)}, xa + 0.6, Y + j * self.pitch)
            yb = Y + (self.ytop - 1.1 if c else -1.9)
            box("Metal5", xa + 0.6, min(yb - 0.4, Y), xa + 1.6, max(yb + 0.4, top_y))
            stack53(xa + 1.1, yb)
            yt = Y + (self.ytop if c else -3.0)
            box("TopMetal1", xa + self.xt - 1.0, min(yt - 0.7, Y + 2.0), xa + self.xt + 1.0, max(yt + 0.7, top_y - 2.0))
            box("Metal5", xa + self.xt - 0.4, yt - 0.4, xa + self.xt + 0.4, yt + 0.4)
            square("TopVia1", xa + self.xt, yt, 0.42)
            stack53(xa + self.xt, yt)

def c2_block(pattern_):
    """C2 as columns in the pattern (e.g. 'abba', interdigitated: one centroid), a dummy column each side."""
    a, b = caps_of("XC2A"), caps_of("XC2B")
    ia, ib, nrows = iter(a), iter(b), len(a) // pattern_.count("a")
    return CapBlock([None] + [[next(ia if k == "a" else ib) for _ in range(nrows)] for k in pattern_] + [None], nrows)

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

# Column A, the main path from Cc up to the tail: Cc, M3, Rx and Rz (X at their top, Rz's other end
# at its bottom next to Cc), M2, the loads, cascodes, folding sources, main pair and tail.
# Column B, the feedforward stack: C2 at the bottom (both plates tapped above it), R2 and its
# switches, the injection pair level with the folding sources (fp, fn), the fd switch's PMOS and
# the p1b inverter, the CM-sense resistors, loads, the pair level with the main pair (sump, sumn),
# Rs and the tails level with the main tail and M13, the injection pair's tail, beside it (vbp).
_cc = cap_rows("XCCA", "XCCB", rows_from=3)
_c2 = c2_block("abba")
_x = ("xp", "xn")
COL_A = [
    *[Row("c", [cap_group(r)] + ([cap_group(["XCB"])] if i == 0 else []), gap=2.0) for i, r in enumerate(_cc)],
    row("p", abba("XM3A", "XM3B")),
    Row("r", [res_group(["XRXA", "XRXB"], seg=RXSEG, top=_x), res_group(["XRZA", "XRZB"], top=_x)], up=_x,
        margin=28.0),  # X's up taps left of the M2 row's down taps
    row("n", abba("XM2A", "XM2B")),
    row("p", abba("XM7FA", "XM7FB"), abba("XM7A", "XM7B"), abba("XM6A", "XM6B"), single("XM7D")),
    row("n", abba("XM5A", "XM5B"), single("XM7S")),
    row("n", abba("XM4A", "XM4B")),
    *pair_2d("XM1A", "XM1B", None),
    row("p", single("XM0"), single("XM13")),
]
COL_B = [
    _c2,
    Row("r", [res_group(["XR2A", "XR2B"], seg=R2SEG)]),
    row("n", single("XM15"), abba("XM17A", "XM17B")),
    *pair_2d("XM14A", "XM14B", None),
    row("p", single("XM16P"), single("XMIP")),
    Row("r", [res_group(["XRCA", "XRCB"]), res_group(["XRPA", "XRPB"])]),
    row("n", abba("XM12A", "XM12B"), single("XM16"), single("XMIN")),
    *pair_2d("XM11A", "XM11B", bulk("XM10A"), tie=True, dummy_tie=bulk("XM10A")),
    Row("r", [res_group(["XRS"])]),
    row("p", abba("XM10A", "XM10B")),
]
ROWS = [r.place(0) for r in COL_A] + [r.place(1) for r in COL_B]
ABOVE = {k: k + 1 for k in range(len(ROWS) - 1) if ROWS[k].col == ROWS[k + 1].col}  # its channel takes up taps
print("# Cc grid:", [["-" if n is None else n for n in r] for r in _cc], "C2 columns:",
      [c[0][:-1] if c else "-" for c in _c2.cols], f"{_c2.n} units each")

# CHANNELS: channel k lies below row k
chan_nets = [{} for _ in ROWS]
for k, row in enumerate(ROWS):
    for n, x, _ in row.taps:
        chan_nets[k].setdefault(n, []).append(x)
    for n, x, _ in row.up:  # x from the above row's left end (column A's rows end at the spines)
        dx = ROWS[ABOVE[k]].width - row.width if row.col == 0 else 0.0
        chan_nets[ABOVE[k]].setdefault(n, []).append(x + dx)

# OPPOSITE NETS: a net of the A device and a net of the B device of a pair (XM1A and XM1B, XC2A0 and
# XC2B0, ...) that differ are opposite; they never get neighbouring tracks or spines.
OPP = set()
for a, b in ((a, re.sub(r"A(\d*)$", r"B\1", a)) for a in DEV if DEV[a]["model"] != "rppd"):
    if b != a and b in DEV:
        diff = [(x, y) for x, y in zip(DEV[a]["nets"], DEV[b]["nets"]) if x != y]
        OPP |= {frozenset((x, y)) for x, _ in diff for _, y in diff if x != y}

# p1 and hold swing rail to rail: no signal net gets a track or spine beside them, or their edges land on
# one side of the sum nodes and the FF network (2.8 fF p1 to sumn against 0.1 fF to sump: 0.9 % error).
CLOCKS = {"p1", "hold"}
OPP |= {frozenset((c, n)) for c in CLOCKS for d in DEV.values() for n in d["nets"] if n not in CLOCKS | {"vdd", "vss"}}

def opposite(m, n):
    return frozenset((m, n)) in OPP

# SPINES between the columns: column A's nets on its side, shared nets in the middle, column B's on
# its side; each the first one left that is not opposite to the spine before it
cols_of = {n: {ROWS[k].col for k, ch in enumerate(chan_nets) if n in ch} for ch in chan_nets for n in ch}
multi = [n for n in cols_of if sum(n in c for c in chan_nets) > 1]
left = sorted(multi, key=lambda n: (min(cols_of[n]) + max(cols_of[n]), n))
spined = []
while left:
    spined.append(next((m for m in left if not spined or not opposite(m, spined[-1])), left[0]))
    left.remove(spined[-1])
XA = max(r.width for r in ROWS if r.col == 0)
SPINE = {n: snap(XA + 1.4 + i * SPITCH) for i, n in enumerate(spined)}
XB = snap(XA + 1.4 + len(spined) * SPITCH + 0.8)
row_x = [snap(XA - r.width) if r.col == 0 else XB for r in ROWS]

tracks = []
for k, ch in enumerate(chan_nets):
    ends = {n: [row_x[k] + x for x in xs] + ([SPINE[n]] if n in SPINE else []) for n, xs in ch.items()}
    spans = [(min(xs) - 0.25, max(xs) + 0.25, n) for n, xs in ends.items()]
    # first fit, but never beside an opposite net's track where the two overlap
    used, where = [], {}
    def fits(t, lo, hi, n):
        if t < len(used) and any(lo < h + 0.6 and l0 < hi + 0.6 for l0, h, _ in used[t]):
            return False
        return not any(lo < h and l0 < hi and opposite(n, m)
                       for u in (t - 1, t + 1) if 0 <= u < len(used) for l0, h, m in used[u])
    for lo, hi, n in sorted(spans):
        t = next(t for t in itertools.count() if fits(t, lo, hi, n))
        used += [[] for _ in range(t + 1 - len(used))]
        used[t].append((lo, hi, n))
        where[n] = (t, lo, hi)
    tracks.append((len(used), where))

# Y PLACEMENT, each column from y = 0
ty0, row_y, col_y = [], [], [0.0, 0.0]
for k, row in enumerate(ROWS):
    y = col_y[row.col]
    ty0.append(snap(y + CHM + TP / 2))
    y += 2 * CHM + tracks[k][0] * TP
    row_y.append(snap(y - row.ymin))
    col_y[row.col] = row_y[-1] + row.ymax

# DRAW
TRACK, TVIA = ("Metal2", "Metal4"), ("Via2", "Via3")
for k, row in enumerate(ROWS):
    row.draw(row_x[k], row_y[k])
track_y = {}
for k, (count, where) in enumerate(tracks):
    c = ROWS[k].col
    for n, (t, lo, hi) in where.items():
        yt = snap(ty0[k] + t * TP)
        track_y.setdefault(n, []).append(yt)
        box(TRACK[c], lo, yt - TW / 2, hi, yt + TW / 2)
        if n in SPINE:
            square(TVIA[c], SPINE[n], yt, 0.19)
drops = {}
for k, row in enumerate(ROWS):
    for n, x, yl, ch in [t + (k,) for t in row.taps] + [t + (ABOVE.get(k),) for t in row.up]:
        yt = snap(ty0[ch] + tracks[ch][1][n][0] * TP)
        xa, yp = row_x[k] + x, row_y[k] + yl
        box("Metal3", xa - TW / 2, min(yt, yp) - 0.2, xa + TW / 2, max(yt, yp) + 0.2)
        square(TVIA[row.col], xa, yt, 0.19)
        drops.setdefault(ch, []).append((xa, min(yt, yp) - 0.2, max(yt, yp) + 0.2, n))
for ch, segs in drops.items():  # an up tap and a down tap into one channel must not meet
    for (x1, a1, b1, n1), (x2, a2, b2, n2) in itertools.combinations(segs, 2):
        if n1 != n2 and abs(x1 - x2) < TW + 0.21 and a1 < b2 and a2 < b1:
            raise ValueError(f"Metal3 taps of {n1} and {n2} meet at x = {x1:.2f}")
for n, x in SPINE.items():
    ys = track_y[n]
    box("Metal3", x - TW / 2, min(ys) - 0.2, x + TW / 2, max(ys) + 0.2)

# PORT LABELS on each port's lowest track (Metal2 in column A, Metal4 in column B)
for n in PORTS:
    k = min((k for k in range(len(ROWS)) if n in tracks[k][1]), key=lambda k: ty0[k])
    t, lo, hi = tracks[k][1][n]
    text = pya.DText(n, pya.DTrans(snap(lo + 0.15), snap(ty0[k] + t * TP)))
    top.shapes(LI[("Metal2.text", "Metal4.text")[ROWS[k].col]]).insert(text)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
ly.write(GDS)

# FIGURES, from the drawn geometry
def region(layer):
    return pya.Region(top.begin_shapes_rec(ly.layer(*layer))).merged()

def ntie_max():
    nwell, activ, psd = region(LAYERS["NWell"]), region(LAYERS["Activ"]), region(LAYERS["pSD"])
    nplus, ties = activ - psd - nwell, (activ & psd) - nwell
    lo, hi = 0, 200000
    while hi - lo > 5 and not nplus.is_empty():
        mid = (lo + hi) // 2
        lo, hi = (lo, mid) if (nplus - ties.sized(mid)).is_empty() else (mid, hi)
    return hi * ly.dbu if not nplus.is_empty() else 0.0

# WIDE-METAL SPACING, each clause of the kit's rules against its own value: the space or notch
# (over a run longer than the clause's) from an edge of a part wider than its width to other metal
WIDE_RULES = [  # name, layers, width over, run over, least space (um)
    ("m1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("mn_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("m15_10um", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("tm2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]
PROBE = 3.0  # spaces up to the value plus this are measured; a wider one prints as that

def wide_margin(layers, width, run, space):
    """(least space less the clause's value, its layer), or None where no part is that wide."""
    best, seen, dbu = None, False, ly.dbu
    for name in layers:
        metal, half = region(LAYERS[name]), int(round(width / 2 / dbu))
        wide = metal.sized(-half).sized(half)
        seen = seen or not wide.is_empty()
        pairs = metal.space_check(int(round((space + PROBE) / dbu)), False, pya.Region.Euclidian, None,
                                  int(round(run / dbu)) + 1, None) if not wide.is_empty() else []
        for ep in pairs:
            m = ep.distance() * dbu - space
            if (best is None or m < best[0]) and any(not pya.Region(e.bbox().enlarged(1, 1)).interacting(wide).is_empty()
                                                      for e in (ep.first, ep.second)):
                best = (m, name)
    return None if not seen else best or (PROBE, None)

print(f"ntie_max_um = {ntie_max():.3f}")
for rule, layers, width, run, space in WIDE_RULES:
    res, on = wide_margin(layers, width, run, space), "/".join(layers)
    clause = f"beside {on} wider than {width} um, run over {run} um, against {space} um"
    if res is None:
        print(f"# {rule}: no shape on {on} wider than {width} um: the clause finds nothing to measure")
    else:
        least = f"least space {res[0] + space:.3f} um on {res[1]}" if res[1] else f"no space under {space + PROBE} um"
        print(f"{rule}_margin_um = {res[0]:.3f}  # {least} {clause}")
box_ = top.dbbox()
print(f"outline_um = {box_.width():.1f} x {box_.height():.1f}  # {box_.width() * box_.height():.0f} um2")
print(f"# todra_core: {len(DEV)} devices, rows {len(COL_A)} + {len(COL_B)}, {len(spined)} spines, written to {GDS}")

if PNG:
    view = pya.LayoutView()
    view.load_layout(GDS, False)
    view.load_layer_props(os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(ROOT, PNG), 900, 900)
