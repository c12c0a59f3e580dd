"""The abutment gate: layouts in which every cell of tech/cells.txt meets every cell in every way
a placer can put them together, packed into a few large layouts for the kit DRC, and the
coverage of those layouts read back from the GDS.

Cases (orientations: those the LEF's SYMMETRY allows; in an unflipped row R0 and MY, in a
flipped row MX and R180; rows flipped alternately so that each pair shares a rail):

  side     every ordered pair of cells side by side, in every orientation pair, in unflipped and
           in flipped rows (a de Bruijn sequence of (cell, orientation) per row kind);
  vertical every cell below every cell across the VDD rail and across the VSS rail, in every
           orientation pair, left-aligned (the right-aligned case is its mirror image); built
           as stacks of rows in which each cell meets the cell above and the cell below it
           (vertical_columns: one Euler circuit of the cases per width of their wider cell);
  corner   every 2x2 window around a shared rail (VDD and VSS): the four cell corners that
           meet at one point, each of them any corner group of that rail (all 4-tuples, so
           each corner faces each corner on the diagonal with every pair on the other diagonal).

Corner groups: two cell corners (cell, side L/R, rail) are one group when the cells draw the
same shapes on every layer within reach() of that corner, compared after mirroring each corner
onto one frame (the corner at the origin, the cell in +x +y).  A group stands for its members
in a window; the groups come from the GDS, never from a list.

Every row begins and ends with the tap cell (tech/row.yaml tap.row_ends) and holds taps at most
tech.tap_distance() apart, centre to centre (each row of a corner row pair keeps its own tap
distance, so that a wide cell showing both its corners is not split around a tap).  A separate
seeded random block places rows as a placer does (taps on a checkerboard pitch, random cells in
random allowed orientations)."""
import argparse
import math
import random
import re
import sys
from collections import defaultdict
from itertools import product
from pathlib import Path

import klayout.db as db

from . import REPO, tech
from .layout import array
from .layout.array import DBU, ORIENT

LEF = REPO / "lef" / "lurdet_hv.lef"
RAILS = ("VDD", "VSS")
POSITIONS = ("BL", "BR", "TL", "TR")   # window: bottom-left, bottom-right, top-left, top-right
MAX_ROW_SITES = 400   # a long case row is cut (and both parts framed by taps) past this length
RANDOM_SEED = 20260516
RANDOM_ROWS = 6
RANDOM_ROW_SITES = 243   # three tap pitches of the current rule


# ---- inputs ----------------------------------------------------------------------------------

def reach():
    """How far (um) a cell's shapes can interact with a neighbour's: the widest width or space
    rule of tech/rules.yaml.  Area rules (their comment says 'area') and the latch-up distances
    LU.* (a row property: the tap distance) are not edge interactions."""
    best = 0.0
    for line in (tech.TECH / "rules.yaml").read_text().splitlines():
        m = re.match(r"^([A-Za-z0-9.]+):\s*([0-9.]+)\s*(#.*)?$", line.strip())
        if not m or m.group(1).startswith("LU.") or "area" in (m.group(3) or "").lower():
            continue
        best = max(best, float(m.group(2)))
    if best <= 0:
        raise ValueError("tech/rules.yaml names no width or space rule")
    return best


def symmetry(lef=LEF):
    """{macro: SYMMETRY set} from the library LEF."""
    out, cur = {}, None
    for line in Path(lef).read_text().splitlines():
        t = line.split("#", 1)[0].replace(";", " ").split()
        if not t:
            continue
        if t[0] == "MACRO":
            cur = t[1]
            out[cur] = set()
        elif t[0] == "SYMMETRY" and cur is not None:
            out[cur] = set(t[1:])
        elif t[0] == "END" and len(t) > 1 and t[1] == cur:
            cur = None
    return out


def orientations(sym, flipped):
    """Orientations a cell of LEF symmetry `sym` may take in an (un)flipped row: unflipped R0
    (N) and, with SYMMETRY Y, MY (FN); flipped, with SYMMETRY X, MX (FS) and, with X and Y,
    R180 (S)."""
    if not flipped:
        return ["R0"] + (["MY"] if "Y" in sym else [])
    if "X" not in sym:
        return []
    return ["MX"] + (["R180"] if "Y" in sym else [])


class Library:
    """The cells as built: widths, LEF orientations, corner signatures and groups."""

    def __init__(self, gds_dir, cells=None, lef=LEF):
        self.gds_dir = Path(gds_dir)
        self.cells = list(cells or tech.cells())
        self.site = int(round(tech.site()["width"] / DBU))
        self.H = array.height()
        sym = symmetry(lef)
        missing = [c for c in self.cells if c not in sym]
        if missing:
            raise ValueError(f"{lef} has no MACRO for {missing} (run `make lef`)")
        self.sym = {c: sym[c] for c in self.cells}
        self.w = array.cell_widths(self.cells, gds_dir)
        self.kind = {c: tech.cell(c)["kind"] for c in self.cells}
        self.tap = tech.row()["tap"]["cell"]
        if self.tap not in self.cells:
            raise ValueError(f"the tap cell '{self.tap}' is not in tech/cells.txt")
        fills = sorted((self.w[c], c) for c in self.cells if self.kind[c] == "fill")
        if not fills or fills[0][0] != self.site:
            raise ValueError("the abutment layouts pad with a one-site fill cell; tech/cells.txt "
                             "has none")
        self.fill = fills[0][1]
        self.row_opts = {}     # RowPair's (left corner, right corner) -> widths of a row
        self.column_fits = {}  # RowPair's (4 corners) -> width of a column without a tap
        self.D = int(round(tech.tap_distance() / DBU))
        self.reach = int(round(reach() / DBU))
        self.sig = {}          # (cell, side, rail) -> signature
        self.shapes = {}       # (cell, side, rail) -> {layer: Region} in the common frame
        for c in self.cells:
            self._corners(c)
        self.groups = {}       # rail -> {group name: [members]}
        self.group_of = {}     # (cell, side, rail) -> group name
        for rail in RAILS:
            by = defaultdict(list)
            for c in self.cells:
                for s in "LR":
                    by[self.sig[(c, s, rail)]].append((c, s))
            g = {}
            for members in by.values():
                name = "=".join(f"{c}.{s}" for c, s in members)
                g[name] = members
                for c, s in members:
                    self.group_of[(c, s, rail)] = name
            self.groups[rail] = g

    def _corners(self, c):
        lay = db.Layout()
        lay.read(str(self.gds_dir / f"{c}.gds"))
        cell = lay.cell(c)
        W, H, d = self.w[c], self.H, self.reach
        clip = db.Region(db.Box(-d, -d, d, d))
        frames = {("L", "VSS"): db.Trans(db.Trans.R0, 0, 0),
                  ("R", "VSS"): db.Trans(db.Trans.M90, W, 0),
                  ("L", "VDD"): db.Trans(db.Trans.M0, 0, H),
                  ("R", "VDD"): db.Trans(db.Trans.R180, W, H)}
        for (s, rail), tr in frames.items():
            sig, regs = [], {}
            for li in lay.layer_indexes():
                info = lay.get_info(li)
                reg = (db.Region(cell.begin_shapes_rec(li)).transformed(tr) & clip).merged()
                polys = sorted(str(p) for p in reg.each())
                if polys:
                    sig.append((info.layer, info.datatype, tuple(polys)))
                    regs[(info.layer, info.datatype)] = reg
            self.sig[(c, s, rail)] = tuple(sorted(sig))
            self.shapes[(c, s, rail)] = regs

    def allowed(self, cell, flipped):
        return orientations(self.sym[cell], flipped)

    def can(self, cell, flipped, mirrored):
        return ORIENT[(flipped, mirrored)] in self.allowed(cell, flipped)


def row_kinds(rail):
    """(bottom row flipped, top row flipped) of a row pair sharing `rail`."""
    return (False, True) if rail == "VDD" else (True, False)


# a window position: (row 'bottom'/'top', the layout side of the cell that touches the point)
POS = {"BL": ("bottom", "right"), "BR": ("bottom", "left"),
       "TL": ("top", "right"), "TR": ("top", "left")}


def _mirrored_for(side, native):
    """Mirror state that puts the cell's native side 'L'/'R' on the layout `side`."""
    return (native == "R") if side == "left" else (native == "L")


# ---- what must be covered --------------------------------------------------------------------

def required_side(lib):
    out = set()
    for flipped in (False, True):
        sym = [(c, o) for c in lib.cells for o in lib.allowed(c, flipped)]
        out |= {(a, oa, b, ob) for (a, oa), (b, ob) in product(sym, sym)}
    return out


def required_vertical(lib):
    out = set()
    for rail in RAILS:
        fb, ft = row_kinds(rail)
        bot = [(c, o) for c in lib.cells for o in lib.allowed(c, fb)]
        top = [(c, o) for c in lib.cells for o in lib.allowed(c, ft)]
        out |= {(rail, a, oa, b, ob) for (a, oa), (b, ob) in product(bot, top)}
    return out


def realizable(lib, rail, pos):
    """Members (cell, native side) that a cell can show at window position `pos`."""
    fb, ft = row_kinds(rail)
    row, side = POS[pos]
    flipped = fb if row == "bottom" else ft
    return [(c, s) for c in lib.cells for s in "LR"
            if lib.can(c, flipped, _mirrored_for(side, s))]


def required_corner(lib):
    out = set()
    for rail in RAILS:
        per = [sorted({lib.group_of[(c, s, rail)] for c, s in realizable(lib, rail, p)})
               for p in POSITIONS]
        out |= {(rail,) + t for t in product(*per)}
    return out


# ---- coverage read back from placements ------------------------------------------------------

def cases(lib, insts):
    """{'side': set, 'vertical': set, 'corner': {case: [(x, y) dbu of each window]}} in
    `insts`."""
    at_left = {(i.x, i.y): i for i in insts}
    at_right = {(i.x + i.w, i.y): i for i in insts}
    side, vert, corner = set(), set(), {}
    for a in insts:
        b = at_left.get((a.x + a.w, a.y))
        if b is not None:
            if b.flipped != a.flipped:
                raise ValueError(f"{a.label()} and {b.label()} share a row but not its flip")
            side.add((a.cell, a.orient, b.cell, b.orient))
        up = a.y + a.h
        t = at_left.get((a.x, up))
        if t is not None:
            if a.rail("top") != t.rail("bottom"):
                raise ValueError(f"{a.label()} meets {t.label()} with {a.rail('top')} on "
                                 f"{t.rail('bottom')}")
            vert.add((a.rail("top"), a.cell, a.orient, t.cell, t.orient))
        x = a.x + a.w
        br, tl, tr = at_left.get((x, a.y)), at_right.get((x, up)), at_left.get((x, up))
        if br is None or tl is None or tr is None:
            continue
        rail = a.rail("top")
        key = (rail,) + tuple(
            lib.group_of[(i.cell,) + i.native(side_, edge)]
            for i, side_, edge in ((a, "right", "top"), (br, "left", "top"),
                                   (tl, "right", "bottom"), (tr, "left", "bottom")))
        corner.setdefault(key, []).append((x, up))
    return {"side": side, "vertical": vert, "corner": corner}


def near(insts, box, d_um):
    """Labels of the instances within d_um of a box (um), e.g. a DRC marker's."""
    x1, y1, x2, y2 = (int(round(v / DBU)) for v in box)
    d = int(round(d_um / DBU))
    return [i.label() for i in insts
            if i.x - d <= x2 and x1 <= i.x + i.w + d and i.y - d <= y2 and y1 <= i.y + i.h + d]


def rows_of(insts):
    """{y: instances of that row, left to right}."""
    rows = defaultdict(list)
    for i in insts:
        rows[i.y].append(i)
    return {y: sorted(r, key=lambda i: i.x) for y, r in sorted(rows.items())}


def row_problems(lib, insts):
    """Rows that do not begin and end with the tap, hold a gap or an overlap, taps farther apart
    than tech.tap_distance(), or a cell in an orientation its LEF does not allow."""
    out = []
    for y, r in rows_of(insts).items():
        if r[0].cell != lib.tap or r[-1].cell != lib.tap:
            out.append(f"row y={y * DBU:.2f}: begins with {r[0].cell}, ends with {r[-1].cell}")
        for a, b in zip(r, r[1:]):
            if a.x + a.w != b.x:
                out.append(f"row y={y * DBU:.2f}: {a.label()} and {b.label()} do not abut")
        taps = [i.x + i.w / 2 for i in r if i.cell == lib.tap]
        for p, q in zip(taps, taps[1:]):
            if q - p > lib.D:
                out.append(f"row y={y * DBU:.2f}: taps {(q - p) * DBU:.2f} um apart at "
                           f"x={p * DBU:.2f}")
        for i in r:
            if i.orient not in lib.allowed(i.cell, i.flipped):
                out.append(f"{i.label()}: orientation not allowed by the LEF")
    return out


# ---- constructions ---------------------------------------------------------------------------

def de_bruijn(k):
    """A cyclic sequence of 0..k-1 holding every ordered pair (with repeats) once (order 2,
    Fredricksen-Kessler-Maiorana), made linear by repeating its first symbol at the end."""
    a, seq = [0] * 3, []

    def db_(t, p):
        if t > 2:
            if 2 % p == 0:
                seq.extend(a[1:p + 1])
        else:
            a[t] = a[t - p]
            db_(t + 1, p)
            for j in range(a[t - p] + 1, k):
                a[t] = j
                db_(t + 1, t)
    db_(1, 1)
    return seq + seq[:1]


def tapped_row(lib, seq):
    """A row of (cell, mirrored) for `seq`, beginning and ending with the tap; where the next
    tap would fall too far, 'tap, previous' goes in before an entry, so every pair of `seq`
    stays side by side."""
    wt, tap = lib.w[lib.tap], (lib.tap, False)
    row, x, last, prev = [tap], wt, wt / 2, None
    for e in seq:
        w = lib.w[e[0]]
        if x + w + wt / 2 - last > lib.D:
            if prev is None:
                raise ValueError("tap distance shorter than one cell")
            row.append(tap)
            last = x + wt / 2
            x += wt
            row.append(prev)
            x += lib.w[prev[0]]
        if e[0] == lib.tap:
            last = x + w / 2
        row.append(e)
        x += w
        prev = e
    row.append(tap)
    return row


def _chunks(lib, seq):
    """`seq` cut into pieces of at most MAX_ROW_SITES, each repeating the last entry of the one
    before (so every pair of `seq` lies in one piece)."""
    out, cur, x = [], [], 0
    for e in seq:
        w = lib.w[e[0]] // lib.site
        if cur and x + w > MAX_ROW_SITES:
            out.append(cur)
            cur, x = [cur[-1]], lib.w[cur[-1][0]] // lib.site
        cur.append(e)
        x += w
    return out + [cur]


def side_blocks(lib):
    """Blocks of rows holding every side-by-side case: each row kind's de Bruijn sequence,
    unflipped rows and flipped rows alternating."""
    rows = {}
    for flipped in (False, True):
        sym = [(c, ORIENT[(flipped, False)] != o)
               for c in lib.cells for o in lib.allowed(c, flipped)]
        seq = [sym[i] for i in de_bruijn(len(sym))]
        rows[flipped] = [tapped_row(lib, ch) for ch in _chunks(lib, seq)]
    n = max(len(rows[False]), len(rows[True]))
    blocks = []
    for k in range(n):
        rr = [r[k] for r in (rows[False], rows[True]) if k < len(r)]
        blocks.append((k >= len(rows[False]), rr))
    return blocks


def _fit(ob, ot):
    """The least width W of a column that both rows fit, each row given as (its single copy's
    width or None, its least two-part width): W equal to the single copy or at least the two
    parts (the two parts are always wider than the single copy)."""
    (s1, t1), (s2, t2) = ob, ot
    W = t1 if t1 > t2 else t2
    if s1 is not None and s1 < W and (s1 == s2 or s1 >= t2):
        W = s1
    if s2 is not None and s2 < W and (s2 == s1 or s2 >= t1):
        W = s2
    return W


class RowPair:
    """Two rows sharing `rail`, built column by column; every column spans both rows.  Each row
    keeps its own tap distance: a column puts a tap into the row that needs one (between the
    row's two cells), so that a row showing one wide cell's two corners stays one cell wide
    while the other row takes its tap."""

    def __init__(self, lib, rail):
        self.lib, self.rail = lib, rail
        self.fb, self.ft = row_kinds(rail)
        self.rows = ([], [])
        self.x = 0
        self.last = [None, None]     # centre of each row's last tap (dbu)
        self.wmax = max(lib.w.values())
        self.opts = lib.row_opts           # (left, right) -> _row_options untapped
        self.fits = lib.column_fits        # (lb, lt, rb, rt) -> width without a tap
        if 2 * self.wmax + lib.w[lib.tap] > lib.D:
            raise ValueError("the tap distance holds no two widest cells and a tap")
        self.tap_column()

    def tap_column(self):
        t = self.lib.tap
        wt = self.lib.w[t]
        for r, f in zip(self.rows, (self.fb, self.ft)):
            if not self.lib.can(t, f, False):
                raise ValueError(f"the tap '{t}' has no orientation in a "
                                 f"{'flipped' if f else 'unflipped'} row")
            r.append((t, False))
        self.last = [self.x + wt / 2] * 2
        self.x += wt
        self._limits()

    def _row_options(self, left, right, tapped):
        """(single-copy width or None, least two-part width) of one row of a column."""
        opt = self.opts.get((left, right))
        if opt is None:
            (c1, s1), (c2, s2) = left, right
            m1, m2 = _mirrored_for("left", s1), _mirrored_for("right", s2)
            opt = self.opts[(left, right)] = (
                self.lib.w[c1] if (c1 == c2 and m1 == m2) else None,
                self.lib.w[c1] + self.lib.w[c2])
        return (None, opt[1] + self.lib.w[self.lib.tap]) if tapped else opt

    def _limits(self):
        """The widest column each row takes here without a tap (needs_tap)."""
        lib = self.lib
        self.lim = [lib.D + last - self.x - self.wmax - lib.w[lib.tap] / 2 for last in self.last]

    def needs_tap(self, row, W):
        """True if a column of width W here would leave the next tap of `row` (0 bottom, 1 top)
        too far: that tap, after one more column of the widest cell, would lie more than the
        tap distance from the row's last one."""
        return W > self.lim[row]

    def plan(self, lb, lt, rb, rt):
        """(width, (bottom tapped, top tapped)) of the column whose bottom shows corners
        lb | rb and top lt | rt: the least width, a tap in each row that needs one."""
        key = (lb, lt, rb, rt)
        W = self.fits.get(key)
        if W is None:
            W = self.fits[key] = _fit(self._row_options(lb, rb, False),
                                      self._row_options(lt, rt, False))
        if W <= self.lim[0] and W <= self.lim[1]:
            return W, (False, False)
        taps = (False, False)
        while True:
            W = _fit(self._row_options(lb, rb, taps[0]), self._row_options(lt, rt, taps[1]))
            need = (taps[0] or W > self.lim[0], taps[1] or W > self.lim[1])
            if need == taps:
                return W, taps
            taps = need

    def width(self, lb, lt, rb, rt):
        return self.plan(lb, lt, rb, rt)[0]

    def column(self, lb, lt, rb, rt):
        """Append the column (a tap in each row whose tap distance asks for it); returns its
        width."""
        lib = self.lib
        W, taps = self.plan(lb, lt, rb, rt)
        wt = lib.w[lib.tap]
        for k, (r, left, right) in enumerate(((self.rows[0], lb, rb), (self.rows[1], lt, rt))):
            (c1, s1), (c2, s2) = left, right
            m1, m2 = _mirrored_for("left", s1), _mirrored_for("right", s2)
            single, _ = self._row_options(left, right, taps[k])
            r.append((c1, m1))
            if W == single:
                continue
            x = lib.w[c1]
            if taps[k]:
                # the tap as far right as the row's tap distance lets it (the next column
                # then finds room for its own)
                p = min(W - lib.w[c2] - wt, lib.D + self.last[k] - wt / 2 - self.x)
                p = int(p) // lib.site * lib.site
                if p < x:
                    raise AssertionError("no room for a tap within the tap distance")
                r += [(lib.fill, False)] * ((p - x) // lib.site)
                r.append((lib.tap, False))
                self.last[k] = self.x + p + wt / 2
                x = p + wt
            r += [(lib.fill, False)] * ((W - x - lib.w[c2]) // lib.site)
            r.append((c2, m2))
        self.x += W
        self._limits()
        return W

    def close(self):
        self.tap_column()
        return (self.fb, [list(self.rows[0]), list(self.rows[1])])


VERTICAL_ROWS = 9   # rows of a stack of the vertical cases: 8 cases per column


def _euler(adj, start):
    """A closed walk from `start` through every edge of adj ({node: [next nodes]}, emptied on
    the way) once (Hierholzer): the graph must have in-degree = out-degree at every node and
    its edges one connected part."""
    stack, walk = [start], []
    while stack:
        v = stack[-1]
        if adj[v]:
            stack.append(adj[v].pop())
        else:
            walk.append(stack.pop())
    if any(adj.values()):
        raise ValueError("the vertical cases of one width are not one connected circuit")
    return walk[::-1]


def vertical_columns(lib, rows=VERTICAL_ROWS):
    """[(width, [(cell, orientation) per row, bottom up])]: columns of a stack of `rows` rows
    (an unflipped row at the bottom, flipped alternately), each cell left-aligned on the cell
    below it, so that it meets that cell across a VDD rail (unflipped under flipped) or a VSS
    rail (flipped under unflipped).  The cases, every (cell, orientation) of an unflipped row
    under every one of a flipped row and the other way round, are walked as one Euler circuit
    per width of the wider cell of a case (each node has as many cases above as below it at
    that width), cut every rows - 1 cases: every case of a column has a cell as wide as the
    column.  The last column of a width may hold fewer cells than rows."""
    if rows < 3 or rows % 2 == 0:
        raise ValueError("a vertical stack has an odd number of rows, at least 3")
    U = [("U", c, o) for c in lib.cells for o in lib.allowed(c, False)]
    F = [("F", c, o) for c in lib.cells for o in lib.allowed(c, True)]
    w = {n: lib.w[n[1]] for n in U + F}
    out = []
    for W in sorted({max(w[u], w[f]) for u in U for f in F}, reverse=True):
        adj = defaultdict(list)
        for u in U:
            for f in F:
                if max(w[u], w[f]) == W:
                    adj[u].append(f)       # u under f: across VDD
                    adj[f].append(u)       # f under u: across VSS
        for v in adj:
            adj[v].reverse()               # popped from the end: walked in list order
        walk = _euler(adj, next(u for u in U if adj[u]))
        for k in range(0, len(walk) - 1, rows - 1):
            out.append((W, [n[1:] for n in walk[k:k + rows]]))
    return out


def vertical_blocks(lib, rows=VERTICAL_ROWS):
    """Stacks of `rows` rows of the columns of vertical_columns(), side by side from a tap
    column to a tap column, a tap column wherever the tap distance asks for one; a cell
    narrower than its column is padded with fill on its right, a column with fewer cells than
    rows with fill above them."""
    wt = lib.w[lib.tap]
    wmax = max(lib.w.values())
    blocks = []
    cur = x = last = None

    def tap_column():
        nonlocal x, last
        for k, r in enumerate(cur):
            if not lib.can(lib.tap, k % 2 == 1, False):
                raise ValueError(f"the tap '{lib.tap}' has no orientation in a "
                                 f"{'flipped' if k % 2 else 'unflipped'} row")
            r.append((lib.tap, False))
        last = x + wt / 2
        x += wt

    for W, cells in vertical_columns(lib, rows):
        if cur is not None and x + W + wt > MAX_ROW_SITES * lib.site:
            tap_column()
            blocks.append((False, cur))
            cur = None
        if cur is None:
            cur, x = [[] for _ in range(rows)], 0
            tap_column()
        if x + W + wmax + wt / 2 - last > lib.D:
            tap_column()
        for k, r in enumerate(cur):
            flipped = k % 2 == 1
            if k < len(cells):
                c, o = cells[k]
                r.append((c, o != ORIENT[(flipped, False)]))
                pad = W - lib.w[c]
            else:
                pad = W
            r += [(lib.fill, False)] * (pad // lib.site)
        x += W
    tap_column()
    blocks.append((False, cur))
    return blocks


RIGHTS = 8   # two-cell columns tried per step: towards the pairs of left groups with most to build


def corner_blocks(lib, rails=RAILS):
    """Per rail of `rails`, row pairs whose column boundaries are 2x2 windows, chosen greedily
    so that each new window is one not yet built and columns stay narrow (a column shows one
    cell's two corners when it can, else two cells with fill, or a tap, between them)."""
    blocks = []
    opp = {"L": "R", "R": "L"}
    for rail in rails:
        real = {p: realizable(lib, rail, p) for p in POSITIONS}
        g = {m: lib.group_of[m + (rail,)] for c in lib.cells for m in ((c, "L"), (c, "R"))}
        # members of each group at each position, narrowest first
        by = {p: defaultdict(list) for p in POSITIONS}
        for p in POSITIONS:
            for m in sorted(real[p], key=lambda m: (lib.w[m[0]], lib.cells.index(m[0]), m[1])):
                by[p][g[m]].append(m)
        todo = defaultdict(set)      # (gBL, gTL) -> {(gBR, gTR)} still to build
        for k in required_corner(lib):
            if k[0] == rail:
                todo[(k[1], k[3])].add((k[2], k[4]))
        tap = (lib.tap, "R")
        while todo:
            rp = RowPair(lib, rail)
            cur = (tap, tap)        # right corners of the last column (bottom, top)
            while todo and rp.x < MAX_ROW_SITES * lib.site:
                gl = (g[cur[0]], g[cur[1]])
                if gl in todo:      # build one of them: the column's left corners are its BR, TR
                    lefts = [(lb, lt) for gb, gt in sorted(todo[gl])
                             for lb, lt in product(by["BR"][gb], by["TR"][gt])]
                else:               # nothing left here: a cheap column towards a window to build
                    lefts = [(mb[0], mt[0]) for mb, mt in product(by["BR"].values(),
                                                                  by["TR"].values())]
                rights = sorted(((by["BL"][a][0], by["TL"][b][0]) for a, b in todo),
                                key=lambda r: (max(lib.w[r[0][0]], lib.w[r[1][0]]),
                                               -len(todo[(g[r[0]], g[r[1]])]), r))[:RIGHTS]
                best = None
                fits, lim0, lim1 = rp.fits, rp.lim[0], rp.lim[1]
                for lb, lt in lefts:
                    single = ((lb[0], opp[lb[1]]), (lt[0], opp[lt[1]]))
                    for rb, rt in [single] + rights:
                        nxt = len(todo.get((g[rb], g[rt]), ()))
                        W = fits.get((lb, lt, rb, rt))      # rp.width(), its common case inline
                        if W is None or W > lim0 or W > lim1:
                            W = rp.width(lb, lt, rb, rt)
                        cost = (nxt == 0, W, -nxt)
                        if best is None or cost < best[0]:
                            best = (cost, lb, lt, rb, rt)
                _, lb, lt, rb, rt = best
                if gl in todo:
                    todo[gl].discard((g[lb], g[lt]))
                    if not todo[gl]:
                        del todo[gl]
                rp.column(lb, lt, rb, rt)
                cur = (rb, rt)
            blocks.append(rp.close())
    return blocks


def random_block(lib, seed=RANDOM_SEED, nrows=RANDOM_ROWS, sites=RANDOM_ROW_SITES):
    """Rows as a placer builds them: flipped alternately, the tap at both ends and on a pitch of
    tech.tap_distance() (offset by half a pitch on odd rows, a checkerboard), random cells in
    random allowed orientations between the taps, fill where nothing else fits.  A (cell,
    orientation) the block does not hold yet is taken first wherever it fits (chosen at random
    among those), so that the block holds every cell in every orientation a row allows however
    wide the cells are; the rest is drawn at random."""
    rng = random.Random(seed)
    wt = lib.w[lib.tap] // lib.site
    pitch = int(math.floor(lib.D / lib.site + 1e-9))
    pool = [c for c in lib.cells if c != lib.tap]
    held = set()
    rows = []
    for r in range(nrows):
        flipped = r % 2 == 1
        starts = [0]
        x = pitch // 2 if flipped else pitch
        while x + wt <= sites - wt:
            starts.append(x)
            x += pitch
        end = sites - wt
        if end - starts[-1] < wt:
            raise ValueError(f"random block: {sites} sites leave no room for the end tap")
        if end - starts[-1] > pitch:
            starts.append(starts[-1] + pitch)
        starts.append(end)
        row = []

        def put(c, o=None):
            o = o or rng.choice(sorted(set(lib.allowed(c, flipped)) - held, key=str)
                                or lib.allowed(c, flipped))
            held.add((c, o))
            row.append((c, o != ORIENT[(flipped, False)]))
        for a, b in zip(starts, starts[1:]):
            put(lib.tap)
            room = b - a - wt
            while room > 0:
                fit = [c for c in pool if lib.w[c] // lib.site <= room]
                new = [(c, o) for c in fit for o in lib.allowed(c, flipped) if (c, o) not in held]
                if new:
                    put(*rng.choice(new))
                    c = row[-1][0]
                else:
                    c = rng.choice(fit)
                    put(c)
                room -= lib.w[c] // lib.site
        put(lib.tap)
        rows.append(row)
    return [(False, rows)]


# ---- the layouts -----------------------------------------------------------------------------

LAYOUTS = ("abut_pairs", "abut_corners", "abut_random")
GATES = {"abut_pairs": ("side", "vertical"), "abut_corners": ("corner",), "abut_random": ()}


def blocks(lib, name, rails=RAILS):
    if name == "abut_pairs":
        return side_blocks(lib) + vertical_blocks(lib)
    if name == "abut_corners":
        return corner_blocks(lib, rails)
    if name == "abut_random":
        return random_block(lib)
    raise ValueError(f"unknown abutment layout '{name}' (one of {', '.join(LAYOUTS)})")


def build(lib, name, out_dir, rails=RAILS):
    """Write layout `name` to out_dir/<name>.gds (the corner layout: around `rails` only);
    returns (gds, top)."""
    insts = array.stack(blocks(lib, name, rails), lib.w)
    out = Path(out_dir) / f"{name}.gds"
    array.write(insts, lib.gds_dir, out, name)
    return out, name


def coverage(lib, gds, top):
    """Cases found in a written layout and the rows' problems."""
    insts = array.read_back(gds, top)
    return insts, cases(lib, insts), row_problems(lib, insts)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("out_dir")
    ap.add_argument("--gds-dir", default=str(REPO / "build" / "gds"))
    a = ap.parse_args(argv)
    try:
        lib = Library(a.gds_dir)
    except (OSError, ValueError, KeyError) as e:
        print(f"lurdet.abutment: {e}", file=sys.stderr)
        return 2
    for rail in RAILS:
        for name, members in lib.groups[rail].items():
            print(f"{rail} corner group {name}: {len(members)} member(s)")
    req = {"side": required_side(lib), "vertical": required_vertical(lib),
           "corner": required_corner(lib)}
    bad = 0
    for name in LAYOUTS:
        gds, top = build(lib, name, a.out_dir)
        insts, c, probs = coverage(lib, gds, top)
        held = ", ".join(f"{k} {len(set(c[k]) & req[k])}/{len(req[k])}" for k in GATES[name])
        print(f"{gds}: {len(insts)} cells; {held or 'placer-style block'}; "
              f"row problems {len(probs)}")
        for p in probs:
            print("  " + p)
        bad += len(probs) + sum(len(req[k] - set(c[k])) for k in GATES[name])
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
