"""Stick diagram -> placed devices -> routed, rule-clean double-height cell.

The stick lists gate columns from left to right. Each column names up to four
devices, in the order they meet a vertical poly line from the bottom edge up:
(bottom-row n, bottom-row p, top-row p, top-row n); the top row is the mirror
of the bottom one. Consecutive columns holding devices at one position form a
diffusion island; each device is turned so that neighbours share a diffusion
net (the stick must allow it). Two islands at one position keep two empty
columns between them on the non-uniform grid (difftap.3).

Rows (riglet.cells.template.row_geom): each diffusion grows from its rail, n
up from the VGND side and p down from the VPWR side, each island at its own
width (stick rule 'one width per island': the devices of one island share
theirs); the row is set by the cell's widest n and p devices, and its gap
holds one or two poly-contact levels (template.pad_levels).

``place_and_route`` puts the stick on the seed paper's grid (gates on poly
lines, diffusion contacts on the li1 lines between them) and routes it with
riglet.route. Poly: devices of one column with the same gate net share one
poly line ("strip"), also across the two rows through the n-well between
them, which is how the DICE cross-coupling is wired without metal, where the
neighbouring columns leave the crossed position empty (poly.4). The n and the
p gate of one column in one row may be different nets where the row gap holds
two levels (stick rule 'two gate nets per column'): the n strip then reaches
the lowest level and the p strip the highest, each contacted at its own. A
strip of one net through the gap reaches every level, and the contact rows of
the band under the VPWR rail where they fit; its points off the diffusion are
equivalent pins: the router needs to reach only one, and places the poly
contact.

Single height (``rows=1``, a cell on the kit's site ``unithd``): positions
r0n and r0p only (anything at r1p/r1n is refused naming the column); y lines
0..2.72 um with the VGND rails (li1, met1) at the bottom and the VPWR rails
(li1, met1) at the top as router pins; tracks within half their space of the
top or bottom edge dropped (an hd row mirrored beyond has its own shapes
there), two met1 lines over the n contacts (``bottom_met1``), and in the band
above the p diffusion a poly-contact row only where its li1 keeps li.3 from
the VPWR li1 rail (``top_lines``: in neither rule mode for the kit's 0.42/0.64
um diffusions). So one poly-contact row serves every gate: the builder joins
strips of one gate net (``joins``: neighbours by a bar in the row gap, others
by a bar over the p gates' end caps where it fits, ``top_join_line``), drops
the contact of a diffusion column whose node only joins two devices in series
(``uncontacted``; its gates the poly space apart) and spreads the contacted
gate pitch where the contacts, one per joined group, would otherwise clash
(``pad_plan``).
"""
import dataclasses
import itertools
import math
from dataclasses import dataclass

from riglet.cells import template as T
from riglet.pcell.geom import Layout
from riglet.pcell.mos import mos_chain
from riglet.tech.rules import Rules, snap_down, snap_up


@dataclass(frozen=True)
class Device:
    name: str
    kind: str       # 'n' (sky130_fd_pr__nfet_01v8) or 'p' (sky130_fd_pr__pfet_01v8_hvt)
    d: str
    g: str
    s: str
    w: int          # nm, of one finger
    l: int          # nm
    nf: int = 1     # fingers: the device takes nf slots of the stick


def table_devices(cell):
    """{name: Device} of a cell's device table (riglet.netlist.table), in nm; a
    device of nf fingers appears nf times in the stick, each finger w/nf wide."""
    from riglet.netlist.table import CELLS
    return {d["name"]: Device(d["name"], d["kind"], d["d"], d["g"], d["s"],
                              round(d["w"] * 1000 / d["nf"]), round(d["l"] * 1000), d["nf"])
            for d in CELLS[cell]["devices"]}


def orient(devs):
    """Diffusion nets left to right for a chain of devices, sharing at each joint."""
    for flips in itertools.product((False, True), repeat=len(devs)):
        ends = [(dv.s, dv.d) if not f else (dv.d, dv.s) for dv, f in zip(devs, flips)]
        if all(a[1] == b[0] for a, b in zip(ends, ends[1:])):
            return [ends[0][0]] + [e[1] for e in ends]
    raise ValueError("stick: no orientation shares diffusion along "
                     + " ".join(d.name for d in devs))


POS = ("r0n", "r0p", "r1p", "r1n")


def islands(columns, pos):
    """Runs of consecutive columns with a device at position pos (0..3)."""
    run = []
    for i, col in enumerate(columns):
        if col[pos]:
            run.append(i)
        elif run:
            yield run
            run = []
    if run:
        yield run


def strips(col, devices, beside=(), levels=(1, 1)):
    """Poly strips of one column: [(net, [positions])], checked against the rules above.
    ``beside``: the neighbouring columns; two gates of one net with an empty
    position between them share a strip only where the neighbours leave that
    position empty too (their diffusion would reach under the strip: poly.4).
    ``levels``: the poly-contact levels in each row's gap (bottom row, top
    row); an n and a p gate of different nets may share a column in a row
    only where it has two (each strip is contacted at its own level)."""
    out = []
    for pos, dev in enumerate(col):
        if not dev:
            continue
        net = devices[dev].g
        if out and out[-1][0] == net and not any(
                nb[q] for q in range(out[-1][1][-1] + 1, pos) for nb in beside):
            out[-1][1].append(pos)
        else:
            prev = out[-1][1][-1] if out else None
            if out and out[-1][0] != net and (prev, pos) in ((0, 1), (2, 3)):
                row = pos // 2
                if levels[row] < 2:
                    raise ValueError(
                        f"column {col}: gates {out[-1][0]} and {net} meet inside row {row}, whose "
                        f"gap holds one poly-contact level (stick rule 'two gate nets per column': "
                        f"an n and a p gate of different nets need two levels)")
            elif out and (pos, prev) not in ((2, 1), (2, 0), (3, 1), (3, 0)) and \
                    not (prev <= 1 < pos) and out[-1][0] != net:
                raise ValueError(f"column {col}: gates {out[-1][0]} and {net} meet inside a row")
            out.append((net, [pos]))
    return out


def beside(stick, i):
    return [stick[j] for j in (i - 1, i + 1) if 0 <= j < len(stick)]


def island_widths(devices, stick, npos=4):
    """{(position, first column): w} of every diffusion island of the stick: the
    devices of one island share their width (stick rule 'one width per island':
    a diffusion that steps in width between two gates is not drawn)."""
    out = {}
    for pos in range(npos):
        for run in islands(stick, pos):
            ws = {devices[stick[i][pos]].w for i in run}
            if len(ws) > 1:
                names = ", ".join(f"{stick[i][pos]} ({devices[stick[i][pos]].w} nm)" for i in run)
                raise ValueError(f"stick: {POS[pos]} island of columns {run[0]}-{run[-1]} mixes "
                                 f"widths: {names} (stick rule 'one width per island')")
            out[(pos, run[0])] = ws.pop()
    return out


def row_of(r: Rules, devices, stick, anchor="well"):
    """The row geometry of a stick's devices, once the stick is checked: every device
    placed once per finger, one width per diffusion island; the row is set by the
    widest n and p devices (template.row_geom, ``anchor``)."""
    from collections import Counter
    diff = Counter(d for col in stick for d in col if d)
    diff.subtract({k: d.nf for k, d in devices.items()})
    extra = sorted(k for k, c in diff.items() if c > 0)
    missing = sorted(k for k, c in diff.items() if c < 0)
    if extra or missing:
        why = ([f"not in the table or placed too often: {', '.join(extra)}"] if extra else []) + \
              ([f"placed too seldom: {', '.join(missing)}"] if missing else [])
        raise ValueError("stick must place every device once per finger: " + "; ".join(why))
    island_widths(devices, stick)
    wn = max(d.w for d in devices.values() if d.kind == "n")
    wp = max(d.w for d in devices.values() if d.kind == "p")
    return T.row_geom(r, wn, wp, anchor)


def row_levels(g):
    """The poly-contact levels of each row gap in cell y: (bottom row, top row),
    each listed from the n side to the p side."""
    return (tuple(g.pads), tuple(T.mirror(y) for y in g.pads))


def _place_chain(lay, ch, xoff, row, band):
    """A mos_chain into the cell at its first column's x, in its row's diffusion
    band (the top row mirrored); returns the placed part."""
    part = Layout("part")
    if row == 0:
        part.place(ch.layout, dx=xoff, dy=band[0])
    else:
        part.place(ch.layout, dx=xoff, dy=band[1], mirror_y=True)
    lay.place(part)
    return part


def x0_of(r: Rules, g=None):
    """x of column 0: diffusion and met1 keep half their space from the cell edge,
    and diffusion the template's edge distance (g.edge_x, the n implant step)."""
    ext = r.licon_size // 2 + r.diff_enc_licon_end
    m1 = r.licon_size // 2 + r.m1_enc_mcon_end
    x0 = max(r.diff_space // 2 + ext, r.m1_space // 2 + m1, r.li_space // 2 + r.li_width // 2,
             (g.edge_x if g else 0) + ext)
    return x0 + (-x0) % 5


@dataclass
class Placed:
    """A stick placed on the grid and routed."""
    layout: Layout
    grid: object
    result: object
    contacts: list          # [(x, net, y_lo, y_hi, row)]: li1 over each contacted diffusion column
    col_half: int           # distance from a contact column to the next gate (nm)
    width_sites: int
    kind: str
    method: str
    gates: list = None      # x (nm) of each stick column's gate line
    rows: int = 2           # 2: double height; 1: single height (unithd)


def _cell_axis(st, kind, n_gates, x0, extra_sites, spread=None, merge=None):
    """x lines of the cell: the narrowest run contact, gate, ..., contact for n_gates
    on the grid of ``kind``, its first contact at x0; tracks too near the cell's
    left/right edges (closer than half the layer's space plus half its landing) dropped.
    ``spread``: {k: d}, gate k and every line after the contact before it moved d nm
    further (the grid's lines keep their order and only move apart); ``merge``:
    {k: d}, the contact line before gate k dropped (no contact there) and gate k
    and every line after it moved d nm closer."""
    from riglet.route import grid as G
    big = G.build_axis(st, 0, 4 * max(n_gates, 4) * 1000, "x", kind=kind)
    found = G.gate_columns(big, n_gates)
    if found is None:
        raise ValueError(f"the {kind} grid has no run of {n_gates} contacted gates")
    span, seq = found
    L1 = st.layers[1].name
    cx = [big.track(k, L1).x for k in seq[0::2]]
    gx = [big.track(k, st.layers[0].name).wire for k in seq[1::2]]
    halves = {g - c for c, g in zip(cx, gx)} | {c - g for g, c in zip(gx, cx[1:])}
    if len(halves) != 1:
        raise ValueError(f"the {kind} grid's contacted gates are not evenly spaced: {sorted(halves)}")
    half = halves.pop()
    d = x0 - cx[0]
    merge = merge or {}
    spread = {k: v for k, v in (spread or {}).items() if v}
    moves = {k: spread.get(k, 0) - merge.get(k, 0) for k in set(spread) | set(merge)}
    width = x0 + span + sum(moves.values()) + x0
    width = -(-width // T.SITE_W) * T.SITE_W + extra_sites * T.SITE_W
    ax = big.shifted(d)
    for k, dv in sorted(moves.items(), reverse=True):
        if not 0 < k < n_gates or dv % st.grid or not -2 * half < dv:
            raise ValueError(f"spread {dv} nm before gate {k} of {n_gates}")
        at = cx[k] + d
        ax.lines = [l if l.pos < at or (l.pos == at and k not in merge) else
                    G.Line(l.pos + dv, {n: dataclasses.replace(t, x=t.x + dv, wire=t.wire + dv)
                                        for n, t in l.tracks.items()})
                    for l in ax.lines if not (l.pos == at and k in merge)]
        cx = [c + (dv if c + d > at else 0) for c in cx]
        gx = [g + (dv if g + d > at else 0) for g in gx]
    ax.pos = [l.pos for l in ax.lines]
    ax = ax.window(0, width)
    _drop_near_edges(st, ax, width)
    return ax, [c + d for c in cx], [g + d for g in gx], half, width


def mid_lines(r: Rules, g):
    """y lines between the two rows' p diffusions (the n-well band under the VPWR
    rail): (poly-contact rows, li1 lines). A licon1 there keeps licon.9 + psdm.5a
    from the p diffusion beside it: one contact row next to each row's p
    diffusion where their pads keep the poly space apart, else only the lower
    one; li1 lines at the same places where they keep the li1 pitch, else one in
    the middle."""
    lo = snap_up(g.pdiff[1] + r.polycon_space_pdiff + r.licon_size // 2)
    hi = T.mirror(lo)
    if hi < lo:
        return [], [T.ROW_H]
    li = [lo, hi] if hi - lo >= r.li_width + r.li_space else [T.ROW_H]
    pad_w = r.licon_size + 2 * r.poly_enc_licon
    poly = [lo, hi] if hi - lo >= pad_w + r.poly_space else [lo]
    if li == [T.ROW_H]:
        poly = [T.ROW_H]
    return poly, li


def top_lines(r: Rules, g):
    """Single height: y lines required in the band between the p diffusion and the
    VPWR li1 rail at the top edge, (poly-contact rows, li1 lines): a contact row
    (and the li1 line of its contacts) where the rules leave room. A poly
    contact there keeps licon.9 + psdm.5a from the p diffusion, its li1 (the
    cut's height, li.5's end enclosure along x) li.3 from the rail and its pad
    half of poly.2 from the top edge (an hd row mirrored above has its own poly
    there). With the voter's 0.42/0.64 um diffusions it fits in neither rule
    mode (kit: the li1 would end 0.105 um from the rail); the band keeps the
    grid's own tracks."""
    top_li = T.ROW_H - T.LI_RAIL_HALF - r.li_space          # li1 of other nets ends here
    yc = snap_up(g.pdiff[1] + r.polycon_space_pdiff + r.licon_size // 2)
    poly = []
    if (yc + r.licon_size // 2 + r.li_enc_licon <= top_li
            and yc + r.licon_size // 2 + r.poly_enc_licon_end <= T.ROW_H - r.poly_space // 2):
        poly = [yc]
    return poly, poly[:]


def bottom_met1(r: Rules, st, g):
    """Single height: met1 lines over the n diffusion contacts: the lowest that keeps
    m1.2 from the VGND rail (with an mcon's landing), and one met1 pitch above
    it where an mcon there stays inside the n contacts' li1 (which ends li.3 below
    the row gap's contact row). The grid's own met1 lines there are the li1
    lines', the lowest of them too near the rail."""
    land = r.mcon_size + 2 * r.m1_enc_mcon
    lo = T.RAIL_HALF + r.m1_space + land // 2
    lo = snap_up(lo)
    out = [lo]
    nxt = lo + st.pitch("met1")
    if nxt + r.mcon_size // 2 <= g.pad_y - r.licon_size // 2 - r.li_space:
        out.append(nxt)
    return out


def row_met1(r: Rules, st):
    """Double height: met1 lines of both rows, from the rails: the lowest keeps
    m1.2 from the VGND rail's edge with an mcon's landing, the next ones one met1
    pitch apart (the track-spacing condition, riglet.route.tracks: a wire keeps
    m1.2 from a landing on the next line) up to the last that keeps m1.2 from the
    VPWR rail; the top row mirrored. Kit mode: 6 lines a row, 0.325 um apart.
    Without them the grid's met1 lines lie on its li1 lines (kit, bottom row:
    0.34 um, too near the VGND rail to use, then 0.68, 1.165, 1.505 and 1.845
    um): 4 usable in the bottom row and 5 in the top."""
    land = r.mcon_size + 2 * r.m1_enc_mcon
    lo = snap_up(T.RAIL_HALF + r.m1_space + land // 2)
    hi = T.ROW_H - T.RAIL_HALF - r.m1_space - land // 2
    ys = list(range(lo, hi + 1, st.pitch("met1")))
    return sorted(set(ys) | {T.mirror(y) for y in ys})


def top_join_line(r: Rules, g, l):
    """Single height: the y of a poly line over the p gates' end caps (``l`` nm wide)
    that joins two gate strips of one net across the columns between them, or None
    where it does not fit: it keeps poly.2 from those columns' end caps and half
    of poly.2 from the top edge."""
    lo = g.pdiff[1] + r.poly_endcap + r.poly_space
    hi = lo + l
    if hi > T.ROW_H - r.poly_space // 2:
        return None
    return lo + l // 2


def gate_nets(stick, devices):
    """Single height: the gate net of each column (None for an empty column); the
    n and p gates of a column are one net (strips() refuses two in one row)."""
    return [devices[c[0] or c[1]].g if (c[0] or c[1]) else None for c in stick]


def joins(nets, top):
    """Single height: the gate strips the builder joins with poly, so that one
    contact serves them (gap joins, top joins).

    * gap joins (i, i+1): two neighbouring columns of one gate net, by a bar in
      the row gap's poly-contact row; their contact may then sit on the
      diffusion-contact column between them, where no other net's pad is near;
    * top joins (i, j): two strips of one net with other columns between them,
      by a bar over the p gates' end caps (``top``: such a bar fits, see
      top_join_line), shortest first, no two bars of different nets over one
      column.
    """
    gap = [(i, i + 1) for i in range(len(nets) - 1) if nets[i] and nets[i] == nets[i + 1]]
    tops = []
    if top:
        cand = []
        for net in sorted({n for n in nets if n}):
            cols = [i for i, n in enumerate(nets) if n == net]
            cand += [(b - a, a, b) for a, b in zip(cols, cols[1:]) if b - a >= 2]
        for _s, a, b in sorted(cand):
            if all(nets[c] == nets[a] or b < c or d < a for c, d in tops):
                tops.append((a, b))
    return gap, sorted(tops)


def pad_plan(nets, gap, tops, gx, need, strip_need, merged=()):
    """Single height: where the contacts of the gate strips can go, one per group
    of joined strips, in the row gap's one poly-contact row: on a gate of the
    group, or on the diffusion-contact column between a gap join's two gates
    (none where that column has no contact: ``merged``). Two contacts of
    different nets closer than ``need`` nm clash (poly.2 between their pads,
    li.3 between the li1 over their cuts), and so does a contact on a gate with
    the next gate's strip closer than ``strip_need`` nm (poly.2; only where an
    uncontacted column brings two gates that close). ``gx``: gate x.
    Returns (positions, spread): the positions that need the least extra room,
    the first in order among equals, and {k: nm} to add before gate k, found
    left to right (a spread widens every later distance too)."""
    from riglet.route.initial import UnionFind
    uf = UnionFind()
    find = uf.find
    for a, b in gap + tops:
        uf.union(a, b)
    groups = {}
    for i, n in enumerate(nets):
        if n:
            groups.setdefault(find(i), []).append(i)
    opts = []
    for cols in sorted(groups.values()):
        opts.append([c + 0.5 for c in cols if (c, c + 1) in gap and c + 1 not in merged] + list(cols))
    count = 1
    for o in opts:
        count *= len(o)
    if count > 100000:
        raise ValueError(f"single height: {count} ways to place the gate contacts; too many to try")

    def plan(choice):
        xs = list(gx)
        spread = {}

        def x_of(c):
            return xs[int(c)] if c == int(c) else (xs[int(c)] + xs[int(c) + 1]) / 2

        def widen(k, d):
            d = snap_up(int(math.ceil(d)))
            spread[k] = spread.get(k, 0) + d
            for m in range(k, len(xs)):
                xs[m] += d
        # constraints in x order: (left position, right position, need, boundary)
        cons = []
        pads = sorted(choice, key=x_of)
        for a, b in zip(pads, pads[1:]):
            cons.append((a, b, need, int(b)))
        for c in choice:
            if c != int(c):
                continue
            for o in (c - 1, c + 1):
                if 0 <= o < len(nets) and nets[o] and find(o) != find(c):
                    lo, hi = min(c, o), max(c, o)
                    cons.append((lo, hi, strip_need, hi))
        for a, b, nd, k in sorted(cons, key=lambda t: (x_of(t[1]), x_of(t[0]))):
            d = nd - (x_of(b) - x_of(a))
            if d > 0:
                widen(k, d)
        return spread
    best = None
    for choice in itertools.product(*opts):
        spread = plan(choice)
        key = (sum(spread.values()), choice)
        if best is None or key < best[0]:
            best = (key, choice, spread)
    if best is None:
        return (), {}
    return best[1], best[2]


def uncontacted(stick, devices, io, npos=2):
    """Single height: the stick's columns k whose diffusion column before gate k
    needs no contact: at every row position the diffusion runs on through it
    (a device on each side) and its net, an internal node of two devices in
    series, is on no other diffusion column and no pin. Two gates there are
    only the poly space apart."""
    nets = {}
    for pos in range(npos):
        for run in islands(stick, pos):
            for k, net in enumerate(orient([devices[stick[i][pos]] for i in run])):
                nets[(pos, run[0] + k)] = net
    count = {}
    for net in nets.values():
        count[net] = count.get(net, 0) + 1
    out = []
    for k in range(1, len(stick)):
        both = [pos for pos in range(npos) if stick[k - 1][pos] and stick[k][pos]]
        one = [pos for pos in range(npos) if bool(stick[k - 1][pos]) != bool(stick[k][pos])]
        if both and not one and all(count[nets[(pos, k)]] == 1 and nets[(pos, k)] not in io
                                    and nets[(pos, k)] not in ("VGND", "VPWR") for pos in both):
            out.append(k)
    return out


def single_row_plan(r: Rules, g, st, devices, stick, io, kind, x0, extra_sites=0):
    """The x plan of a single-height stick on its one poly-contact row:
    (y_top, gap joins, top joins, merge, spread). Strips of one net are joined
    (in the row gap, and over the p gates' end caps where y_top is not None);
    two gates with an internal series node between them sit only the poly
    space apart (merge: {gate k: nm closer}); the contacted gate pitch is
    spread before a gate whose contact has another net's too near (their pads
    keep poly.2, the li1 over their cuts li.3; spread: {gate k: nm further})."""
    nets = gate_nets(stick, devices)
    lmax = max(d.l for d in devices.values())
    y_top = top_join_line(r, g, lmax)
    gapj, topj = joins(nets, y_top is not None)
    half = _cell_axis(st, kind, len(stick), x0, extra_sites)[3]
    dm = snap_down(2 * half - lmax - r.poly_space)
    merge = {k: dm for k in uncontacted(stick, devices, io, 2)} if dm > 0 else {}
    gx = [0]
    for k in range(1, len(stick)):
        gx.append(gx[-1] + 2 * half - merge.get(k, 0))
    pad_w = r.licon_size + 2 * r.poly_enc_licon
    need = max(pad_w + r.poly_space, r.licon_size + 2 * r.li_enc_licon_end + r.li_space)
    spread = pad_plan(nets, gapj, topj, gx, need, pad_w // 2 + lmax // 2 + r.poly_space,
                      set(merge))[1]
    return y_top, gapj, topj, merge, spread


def place_and_route(r: Rules, name, devices, stick, io, kind="nonuniform", method="anneal",
                    extra_sites=0, seed=1, passes=400, rows=2, spread=None, anchor="well", rounds=3):
    """The stick's devices on the grid (gates on poly lines, diffusion contacts on
    the li1 lines between them), routed by riglet.route (initial routing, layer
    assignment by ``method``, routing modification: ``passes`` a round, at most
    ``rounds`` rounds of layer assignment and modification; riglet.route.route)
    and emitted. ``rows``: 2 for a
    double-height cell (riglet_unitdh), 1 for a single-height one (unithd: one
    row, VGND at the bottom and VPWR at the top, positions r0n and r0p only).
    ``anchor``: the rows' diffusions at the well side ('well', the shipped
    cells) or grown from the rails ('rails': template.row_geom)."""
    from riglet.route import emit, grid as G, mapping as M
    from riglet.route.model import Terminal
    from riglet.route.initial import RoutingFailed
    from riglet.route.route import route
    from riglet.route.space import Space
    from riglet.route.tracks import sky130_stack
    H = T.height(rows)
    if rows == 1:
        for ci, col in enumerate(stick):
            for pos in (2, 3):
                if col[pos]:
                    raise ValueError(f"{name}: column {ci} has {col[pos]} at {POS[pos]}: a single-height "
                                     f"cell has one row (positions {POS[0]} and {POS[1]} only)")
            if col[0] and col[1] and devices[col[0]].g != devices[col[1]].g:
                raise ValueError(f"{name}: column {ci} has gates {devices[col[0]].g} and "
                                 f"{devices[col[1]].g}: a single-height cell's contacts are planned "
                                 f"on one level, one gate net per column (single_row_plan)")
    g = row_of(r, devices, stick, anchor)
    st = sky130_stack(r)
    x0 = x0_of(r, g)
    gapj, topj, y_top, merge = [], [], None, {}
    if rows == 1:
        y_top, gapj, topj, merge, planned = single_row_plan(r, g, st, devices, stick, io, kind,
                                                            x0, extra_sites)
        spread = planned if spread is None else spread
    xa, cxs, gxs, half, width = _cell_axis(st, kind, len(stick), x0, extra_sites, spread, merge)
    # y lines: the rails, and the poly-contact row of each row gap (the only y at
    # which a licon1 fits between the n and p diffusions) are lines of their own
    levels = row_levels(g)
    if rows == 2:
        pads = list(levels[0] + levels[1])
        mids, mid_li = mid_lines(r, g)
    else:
        pads = list(levels[0])
        mids, mid_li = top_lines(r, g)
    req = {"poly": pads + mids, "li1": sorted({0, H} | set(pads + mid_li)),
           "met1": sorted({0, H} | set(mid_li))}
    if rows == 1 and kind == "nonuniform":     # (the uniform grid: one pitch for all)
        req["met1"] = sorted(set(req["met1"]) | set(bottom_met1(r, st, g)))
    if rows == 2 and kind == "nonuniform":
        req["met1"] = sorted(set(req["met1"]) | set(row_met1(r, st)))
    ya = G.build_axis(st, 0, H, "y", kind=kind, required=req)
    if rows == 1:
        _drop_near_edges(st, ya, H, keep={0: ("li1", "met1"), H: ("li1", "met1")})
    grid = G.Grid(xa, ya)

    lay = T.frame(r, name, width, g, rows=rows)
    fixed = []                       # (layer, net, rect) drawn here: pins, rails
    terms = []
    contacts = []
    diffs = []                       # (kind, rect)
    def band_of(pos, w):
        """(row, kind, (y0, y1)) of a diffusion of width w at a stick position (the
        row geometry's band: template.RowGeom.band; the top row mirrored)."""
        row, kd = (0, "n") if pos == 0 else (0, "p") if pos == 1 else (1, "p") if pos == 2 else (1, "n")
        y0, y1 = g.band(kd, w)
        return row, kd, ((y0, y1) if row == 0 else (T.mirror(y1), T.mirror(y0)))

    def ylines(lo, hi):
        return [j for j, y in enumerate(ya.pos) if lo <= y <= hi]

    def xline(x, layer):
        for i, l in enumerate(xa.lines):
            t = l.tracks.get(layer)
            if t is not None and t.x == x:
                return i
        raise ValueError(f"{name}: no {layer} track at x={x} nm")

    # two diffusions at one row position with one empty column between them: each
    # runs a licon and its end enclosure past its last contact
    gap1 = 2 * (half - r.licon_size // 2 - r.diff_enc_licon_end)
    npos = 2 * rows
    for pos in range(npos):
        runs = list(islands(stick, pos))
        for a, b in zip(runs, runs[1:]):
            if b[0] - a[-1] < 3 and gap1 < r.diff_space:
                raise ValueError(
                    f"{name}: {POS[pos]} of column {a[-1] + 1} is the only empty place between two "
                    f"diffusions: their ends would be {gap1} nm apart on the {kind} grid (difftap.3 "
                    f"needs {r.diff_space}); leave two columns empty or join them")
    one_cut = {}                     # kind -> (room for cuts, nm): contacts of one licon
    lv0 = levels[0]
    for pos in range(npos):
        for run in islands(stick, pos):
            devs = [devices[stick[i][pos]] for i in run]
            w = devs[0].w                   # the island's (row_of checked: one per island)
            row, kd, band = band_of(pos, w)
            nets = orient(devs)
            # the contacts' li1 keeps li.3 from the li1 of a poly contact at the row
            # gap's level beside them (n: the lowest, p: the highest), and from an li1
            # rail (the VGND rail below the n diffusion; single height: the VPWR rail
            # above the p diffusion) unless it is the rail's net; y in the chain's
            # own frame (0 at the diffusion edge away from the rail for p)
            y0 = g.band(kd, w)[0]           # the chain's own y = 0 (bottom row)
            lo_b, hi_b, bounds = 0, w, None
            if kd == "n":
                top = lv0[0] - r.licon_size // 2 - r.li_space - y0
                rail = T.LI_RAIL_HALF + r.li_space - y0
                bounds = lambda net, top=top, rail=rail: (None if net == "VGND" else rail, top)
                lo_b, hi_b = rail, top
            elif g.anchor == "rails":
                low = lv0[-1] + r.licon_size // 2 + r.li_space - y0
                rail = (T.ROW_H - T.LI_RAIL_HALF - r.li_space - y0) if rows == 1 else None
                bounds = lambda net, low=low, rail=rail: (low, None if net == "VPWR" else rail)
                lo_b, hi_b = low, rail if rail is not None else w
            xs = [v - cxs[run[0]] for k in run for v in (cxs[k], gxs[k])] + [cxs[run[-1] + 1] - cxs[run[0]]]
            ctd = [run[0] + k not in merge for k in range(len(run) + 1)]
            if merge:      # the dropped column's x: half-way between its gates
                xs = [(xs[k - 1] + xs[k + 1]) // 2 if k % 2 == 0 and not ctd[k // 2] else v
                      for k, v in enumerate(xs)]
            ch = mos_chain(r, kd, w, devs[0].l, [d.g for d in devs], nets,
                           name=f"{name}_{POS[pos]}{run[0]}", col_pitch=half, li_bounds=bounds, xs=xs,
                           contacted=ctd)
            xoff = cxs[run[0]]
            part = _place_chain(lay, ch, xoff, row, band)
            for rect in part.rects.get("diff", []):
                diffs.append((kd, rect))
            if any(n == 1 for _x, _net, _iv, n in ch.diff_cols) and (kd == "n" or g.anchor == "rails"):
                room = (min(w - r.diff_enc_licon, hi_b - r.li_enc_licon_end)
                        - max(r.diff_enc_licon, lo_b + r.li_enc_licon_end))
                one_cut[kd] = min(room, one_cut.get(kd, room))
            for x, net, (lo, hi), _n in ch.diff_cols:
                ya_, yb_ = (band[0] + lo, band[0] + hi) if row == 0 else (band[1] - hi, band[1] - lo)
                xc = x + xoff
                if not ylines(ya_, yb_):
                    # no grid line over the contact (the uniform grid): its li1 reaches the
                    # nearest line toward the row gap
                    pad = levels[row][0 if kd == "n" else -1]
                    cand = [y for y in ya.pos if min(ya_, pad) < y < max(yb_, pad)]
                    if not cand:
                        raise ValueError(f"{name}: no grid line near the contact of {net} at x={xc} nm")
                    y = min(cand, key=lambda y: (abs(y - (ya_ + yb_) / 2), y))
                    ya_, yb_ = min(ya_, y - r.li_width // 2), max(yb_, y + r.li_width // 2)
                    lay.add("li1", xc - r.li_width // 2, ya_, xc + r.li_width // 2, yb_)
                if rows == 1 and kd == "p" and net != "VPWR" and \
                        yb_ > T.ROW_H - T.LI_RAIL_HALF - r.li_space:
                    raise ValueError(f"{name}: the li1 of the p contact of {net} at x={xc} nm comes "
                                     f"closer than li.3 to the VPWR li1 rail")
                rect = (xc - r.li_width // 2, ya_, xc + r.li_width // 2, yb_)
                fixed.append(("li1", net, rect))
                contacts.append((xc, net, ya_, yb_, row))
                i = xline(xc, "li1")
                terms.append(Terminal(f"{net}@c{i}.{ya_}", net, "li1",
                                      tuple((i, j) for j in ylines(ya_, yb_)), (net, f"c{i}.{ya_}")))
    two = 2 * r.licon_size + r.licon_space
    for kd, room in sorted(one_cut.items()):
        if g.anchor == "well":       # (n only: the shipped rows' text)
            why = (f"the n diffusion contacts of signal nets have one licon: their li1 keeps li.3 "
                   f"from the VGND li1 rail and from the li1 of the row-gap contact row")
        else:
            why = (f"the {kd} diffusion contacts of one licon: their li1 keeps li.3 from the li1 "
                   f"of the row gap's poly-contact level beside them"
                   + (" and from the VGND li1 rail" if kd == "n" else
                      " and from the VPWR li1 rail" if rows == 1 else "")
                   + ", or the diffusion's width holds one cut")
        lay.single(f"licon1/diff {kd}sdm", f"{why}, which leaves {room} nm for cuts; two need {two} nm")
    # each gate's span over its own diffusion, end caps included
    span = {}
    for ci, col in enumerate(stick):
        for pos, dv in enumerate(col):
            if dv:
                y0, y1 = band_of(pos, devices[dv].w)[2]
                span[(ci, pos)] = (y0 - r.poly_endcap, y1 + r.poly_endcap)
    gate_pts = []
    for ci, col in enumerate(stick):
        x = gxs[ci]
        i = xline(x, "poly") if any(xa.lines[k].tracks.get("poly") and xa.lines[k].tracks["poly"].x == x
                                   for k in range(len(xa))) else None
        for k, (net, poss) in enumerate(strips(col, devices, beside(stick, ci),
                                              (len(levels[0]), len(levels[1])))):
            l = devices[col[poss[0]]].l
            lo = min(span[(ci, p)][0] for p in poss)
            hi = max(span[(ci, p)][1] for p in poss)
            # the strip reaches the poly-contact levels of each row gap it may enter:
            # all of them where the row's other device is absent or on the strip; only
            # its own side's level (n: the lowest, p: the highest) where the other
            # device is another net's gate, contacted at the other level
            for row, (a, b) in enumerate(((0, 1), (3, 2))):
                if not {a, b} & set(poss) or row >= rows:
                    continue
                lv = levels[row]
                if all(col[q] is None or q in poss for q in (a, b)):
                    reach = lv
                else:
                    reach = (lv[0],) if a in poss else (lv[-1],)
                for yc in reach:
                    lo, hi = min(lo, yc - l // 2), max(hi, yc + l // 2)
            # the contact rows between the p diffusions: reached where the other
            # row's gate in this column (if any) keeps poly.2 from the pad
            if {1, 2} & set(poss):
                pad_h = r.licon_size // 2 + r.poly_enc_licon_end
                for yc in mids:
                    if all(q in poss for q in (1, 2)):
                        ok = True
                    elif 1 in poss:
                        ok = col[2] is None or span[(ci, 2)][0] - (yc + pad_h) >= r.poly_space
                        ok = ok and yc > span[(ci, 1)][1] - pad_h
                    else:
                        ok = col[1] is None or (yc - pad_h) - span[(ci, 1)][1] >= r.poly_space
                        ok = ok and yc < span[(ci, 2)][0] + pad_h
                    if ok:
                        lo, hi = min(lo, yc - l // 2), max(hi, yc + l // 2)
            if any(ci in (a, b) for a, b in topj):
                hi = y_top + l // 2              # up to the bar over the end caps
            rect = (x - l // 2, lo, x + l // 2, hi)
            lay.add("poly", *rect)
            fixed.append(("poly", net, rect))
            if i is None:
                raise ValueError(f"{name}: gate column {ci} at x={x} nm has no poly track")
            gate_pts.append((net, f"g{ci}.{k}", i, lo, hi))
    # single height: the joins' bars; the strips of a join are one terminal, and a
    # gap join's bar gives it the points of the contact columns between its gates
    from riglet.route.initial import UnionFind
    group = UnionFind()
    gfind = group.find
    for a, b in gapj + topj:
        group.union(f"g{a}.0", f"g{b}.0")
    bar_pts = []
    col_nets = gate_nets(stick, devices)
    for (a, b), yc in [(j, g.pad_y) for j in gapj] + [(j, y_top) for j in topj]:
        net = col_nets[a]
        l = max(devices[d].l for c in (stick[a], stick[b]) for d in c if d)
        rect = (gxs[a] - l // 2, yc - l // 2, gxs[b] + l // 2, yc + l // 2)
        lay.add("poly", *rect)
        fixed.append(("poly", net, rect))
        if yc == g.pad_y:
            js = ylines(yc, yc)
            bar_pts.append((net, f"g{a}.0", tuple((i, j) for i, ln in enumerate(xa.lines)
                                                  if gxs[a] < ln.pos < gxs[b] for j in js)))
    # the gate strips' terminals: their points off the diffusion (over it, the
    # strip is a gate and takes no contact or other wiring)
    for net, key, i, lo, hi in gate_pts:
        pts = tuple((i, j) for j in ylines(lo, hi) if not any(
            d[1] - r.poly_space_diff < ya.pos[j] < d[3] + r.poly_space_diff
            and d[0] < xa.pos[i] < d[2] for _k, d in diffs))
        if not pts:
            raise ValueError(f"{name}: gate strip {key} of {net} has no grid point off its diffusion")
        terms.append(Terminal(f"{net}@{key}", net, "poly", pts, (net, gfind(key))))
    for net, key, pts in bar_pts:
        if pts:
            terms.append(Terminal(f"{net}@{key}:bar", net, "poly", pts, (net, gfind(key))))
    # rails: the outer VGND rails (li1 and met1, joined by the frame's mcons, which
    # the router's cuts keep their space from), VPWR (met1); single height: VGND
    # at the bottom, VPWR (li1 and met1, with mcons) at the top
    if rows == 2:
        for k, rect in enumerate(lay.rects.get("mcon", [])):
            fixed.append(("mcon", "VGND", rect))
        rails = {"VGND0": ("VGND", 0, ("li1", "met1")), "VPWR": ("VPWR", T.ROW_H, ("met1",)),
                 "VGND1": ("VGND", T.CELL_H, ("li1", "met1"))}
    else:
        for rect in lay.rects.get("mcon", []):
            fixed.append(("mcon", "VGND" if rect[1] < T.ROW_H // 2 else "VPWR", rect))
        rails = {"VGND0": ("VGND", 0, ("li1", "met1")), "VPWR": ("VPWR", T.ROW_H, ("li1", "met1"))}
    for key, (net, yc, lays) in rails.items():
        for L in lays:
            hw = T.RAIL_HALF if L == "met1" else T.LI_RAIL_HALF
            fixed.append((L, net, (0, yc - hw, width, yc + hw)))
            # the rail's lines: those whose landing on L overlaps the rail
            land = st.layer(L).track_width // 2
            js = [j for j in range(len(ya)) if L in ya.lines[j].tracks
                  and yc - hw < ya.pos[j] + land and ya.pos[j] - land < yc + hw]
            if not js:
                raise ValueError(f"{name}: no y line on the {net} rail at y={yc} nm")
            pts = tuple((i, j) for j in js for i in range(len(xa)))
            # the two VGND rails are one pin (equivalent): the block's power grid joins
            # them, and Magic's extraction joins its same-named labels
            terms.append(Terminal(f"{key}:{L}", net, L, pts, (net, "rail")))
    # obstacles: poly keeps poly.4 from diffusion; a poly contact keeps licon.14 (n) /
    # licon.9 + psdm.5a (p) and its npc keeps npc.4 from the gates over diffusion
    obs = []
    for kd, rect in diffs:
        obs.append(M.Obstacle("poly", rect, "wiring", space=r.poly_space_diff, why="poly.4"))
        sp = r.polycon_space_diff if kd == "n" else r.polycon_space_pdiff
        sp = max(sp, r.npc_enc_polycon + r.npc_space_gate)
        obs.append(M.Obstacle("licon1", rect, "via", space=sp, why="licon.14 / licon.9 / npc.4"))
    # kit cells beside the cell draw npc as bands up to the shared edge: a poly
    # contact's npc keeps npc.2 from the left and right edges
    edge = r.npc_enc_polycon + r.npc_space
    for xe in (0, width):
        obs.append(M.Obstacle("licon1", (xe, 0, xe, H), "via", space=edge, why="npc.2 at the edge"))
    # double height: the hd rows beside the cell run their VPWR li1 rails (the row
    # interface, y = 2.635..2.805 um) up to the shared edge; li1 of other nets keeps
    # li.3 from their ends
    if rows == 2:
        for xe in (0, width):
            obs.append(M.Obstacle("li1", (xe, T.ROW_H - T.LI_RAIL_HALF, xe, T.ROW_H + T.LI_RAIL_HALF),
                                  "wiring", net="VPWR", space=r.li_space,
                                  why="li.3 to an hd neighbour's VPWR li1 rail"))
    for tm in terms:
        if not tm.points:
            raise ValueError(f"{name}: pin {tm.name} ({tm.layer}) of net {tm.net} has no grid point "
                             f"on the {kind} grid")
    mapped = M.obstacle_map(grid, obs)
    space = Space(grid, mapped, fixed, area={L: need for L, (_rule, need) in emit.checks(r)[1].items()})
    # the diffusion contacts (the PCells' licon1 on diffusion) keep licon.4 from npc
    diff_cuts = [tuple(c) for c in lay.rects.get("licon1", ())
                 if any(c[0] < d[2] and d[0] < c[2] and c[1] < d[3] and d[1] < c[3] for _k, d in diffs)]
    space.npc, space.diff_cuts = (r.npc_enc_polycon, r.npc_space, getattr(r, emit.NPC_DIFF)), diff_cuts
    # a signal pin lies on li1 (S3): a net that reaches no li1 otherwise gets an
    # area port, any li1 point with room for it (the paper's area port)
    for net in sorted(io):
        if not any(t.net == net and t.layer == "li1" for t in terms):
            pts = tuple((i, j) for i in range(len(xa)) for j in range(len(ya))
                        if ("li1" in xa.lines[i].tracks or "li1" in ya.lines[j].tracks)
                        and space.free(net, "li1", (i, j), "wire", fixed_only=True))
            terms.append(Terminal(f"{net}:port", net, "li1", pts, (net, "port"), port=True, access=True))
    res = route(grid, space, terms, method=method, seed=seed, passes=passes, rounds=rounds)
    shp = emit.shapes(grid, res.routed, r, fixed=fixed)
    viol = emit.violations(shp, r, fixed=fixed, diff_cuts=diff_cuts)
    if viol:
        v = viol[0]
        raise RoutingFailed(f"{name}: {len(viol)} rule violation(s) in the emitted shapes, e.g. "
                            f"{v.rule} on {v.layer} between {v.net_a} and {v.net_b or '-'}: "
                            f"{v.got} < {v.need}")
    emit.draw(lay, shp)
    label_pins(r, lay, shp, fixed, io,
               {n: space.rect("li1", p, "wire") for n, p in (res.modify.access or {}).items() if n in io})
    lay.notes.append(f"{name}: {kind} grid, {len(xa)} x {len(ya)} lines; layer assignment "
                     f"{method} (seed {seed}); {res.initial.searches} searches, "
                     f"{res.initial.ripups} rip-ups; modification {res.modify.passes} pass(es), "
                     f"{res.modify.reroutes} reroute(s)")
    lay.single("licon1/poly", "the router's poly contacts have one licon each (doubling: issue 9)")
    lay.single("mcon", "the router's mcons are single (doubling: issue 9)")
    return Placed(lay, grid, res, contacts, half, width // T.SITE_W, kind, method, gxs, rows)


def _drop_near_edges(st, ax, size, keep=None):
    """Tracks of ``ax`` too near its ends 0 and ``size`` (closer than half the layer's
    space plus half its landing: a neighbour beyond the edge has its own shapes
    there) removed: the cell's left/right edges, and a single-height cell's top
    and bottom; ``keep``: {position: layers} of tracks that stay (the rails on
    the edges)."""
    keep = keep or {}
    for line in ax.lines:
        for name in list(line.tracks):
            t = line.tracks[name]
            if name in keep.get(t.x, ()):
                continue
            Lr = st.layer(name)
            need = Lr.space // 2 + max(Lr.width, Lr.landing) // 2
            if t.x - need < 0 or t.x + need > size:
                del line.tracks[name]
    ax.lines = [l for l in ax.lines if l.tracks]
    ax.pos = [l.pos for l in ax.lines]


def label_pins(r, lay, shp, fixed, io, access=None):
    """Label each signal net on li1 (a pin shape under the label): where the router
    kept room for a block router's mcon and landing (``access``: {net: the li1
    wire square there}, riglet.route.modify.RESERVE), else its tallest li1 shape."""
    for net, (direction, use) in io.items():
        cands = [rect for n, rect in shp.get("li1", []) if n == net]
        cands += [rect for L, n, rect in fixed if L == "li1" and n == net]
        if not cands:
            raise ValueError(f"io net {net} has no li1 shape")
        best = (access or {}).get(net) or max(cands, key=lambda q: ((q[3] - q[1]) * (q[2] - q[0]), q))
        lay.add_label(net, "li1", best, direction, use)
