"""Stick diagram -> placed devices -> routed, rule-clean double-height cell.

The stick lists gate columns from left to right. Each column names up to four
devices, in the order they meet a vertical poly line from the bottom edge up:
(bottom-row n, bottom-row p, top-row p, top-row n); the top row is the mirror
of the bottom one. Consecutive columns holding devices at one position form a
diffusion island; each device is turned so that neighbours share a diffusion
net (the stick must allow it). Two islands at one position keep two empty
columns between them on the non-uniform grid (difftap.3).

``place_and_route`` puts the stick on the seed paper's grid (gates on poly
lines, diffusion contacts on the li1 lines between them) and routes it with
riglet.route. Poly: devices of one column with the same gate net share one
poly line ("strip"), also across the two rows through the n-well between
them, which is how the DICE cross-coupling is wired without metal, where the
neighbouring columns leave the crossed position empty (poly.4). A strip
reaches the contact row of each row gap, and of the band under the VPWR rail,
that it may enter; its points off the diffusion are equivalent pins: the
router needs to reach only one, and places the poly contact.
"""
import itertools
from dataclasses import dataclass

from riglet.cells import template as T
from riglet.pcell.geom import Layout
from riglet.pcell.mos import mos_chain
from riglet.tech.rules import Rules, snap_up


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


def strips(col, devices, beside=()):
    """Poly strips of one column: [(net, [positions])], checked against the rules above.
    ``beside``: the neighbouring columns; two gates of one net with an empty
    position between them share a strip only where the neighbours leave that
    position empty too (their diffusion would reach under the strip: poly.4)."""
    out = []
    for pos, dev in enumerate(col):
        if not dev:
            continue
        net = devices[dev].g
        if out and out[-1][0] == net and not any(
                nb[q] for q in range(out[-1][1][-1] + 1, pos) for nb in beside):
            out[-1][1].append(pos)
        else:
            if out and (pos, out[-1][1][-1]) not in ((2, 1), (2, 0), (3, 1), (3, 0)) and \
                    not (out[-1][1][-1] <= 1 < pos) and out[-1][0] != net:
                raise ValueError(f"column {col}: gates {out[-1][0]} and {net} meet inside a row")
            out.append((net, [pos]))
    return out


def beside(stick, i):
    return [stick[j] for j in (i - 1, i + 1) if 0 <= j < len(stick)]


def row_of(r: Rules, devices, stick):
    """The row geometry of a stick's devices, once the stick is checked: one width
    per polarity, every device placed once per finger."""
    wn = {d.w for d in devices.values() if d.kind == "n"}
    wp = {d.w for d in devices.values() if d.kind == "p"}
    if len(wn) > 1 or len(wp) > 1:
        raise ValueError("one width per polarity in a cell for now")
    used = [d for col in stick for d in col if d]
    want = [k for k, d in devices.items() for _ in range(d.nf)]
    if sorted(used) != sorted(want):
        raise ValueError("stick must place every device once per finger")
    return T.row_geom(r, wn.pop(), wp.pop())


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


def _cell_axis(st, kind, n_gates, x0, extra_sites):
    """x lines of the cell: the narrowest run contact, gate, ..., contact for n_gates
    on the grid of ``kind``, its first contact at x0; tracks too near the cell's
    left/right edges (closer than half the layer's space plus half its landing) dropped."""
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
    width = x0 + span + x0
    width = -(-width // T.SITE_W) * T.SITE_W + extra_sites * T.SITE_W
    ax = big.shifted(d).window(0, width)
    for line in ax.lines:
        for name in list(line.tracks):
            Lr = st.layer(name)
            need = Lr.space // 2 + max(Lr.width, Lr.landing) // 2
            t = line.tracks[name]
            if t.x - need < 0 or t.x + need > width:
                del line.tracks[name]
    ax.lines = [l for l in ax.lines if l.tracks]
    ax.pos = [l.pos for l in ax.lines]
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


def place_and_route(r: Rules, name, devices, stick, io, kind="nonuniform", method="anneal",
                    extra_sites=0, seed=1, passes=400):
    """The stick's devices on the grid (gates on poly lines, diffusion contacts on
    the li1 lines between them), routed by riglet.route (initial routing, layer
    assignment by ``method``, routing modification) and emitted."""
    from riglet.route import emit, grid as G, mapping as M
    from riglet.route.model import Terminal
    from riglet.route.initial import RoutingFailed
    from riglet.route.route import route
    from riglet.route.space import Space
    from riglet.route.tracks import sky130_stack
    g = row_of(r, devices, stick)
    st = sky130_stack(r)
    x0 = x0_of(r, g)
    xa, cxs, gxs, half, width = _cell_axis(st, kind, len(stick), x0, extra_sites)
    # y lines: the rails, and the poly-contact row of each row gap (the only y at
    # which a licon1 fits between the n and p diffusions) are lines of their own
    pads = [g.pad_y, T.mirror(g.pad_y)]
    mids, mid_li = mid_lines(r, g)
    req = {"poly": pads + mids, "li1": sorted({0, T.CELL_H} | set(pads + mid_li)),
           "met1": sorted({0, T.CELL_H} | set(mid_li))}
    ya = G.build_axis(st, 0, T.CELL_H, "y", kind=kind, required=req)
    grid = G.Grid(xa, ya)

    lay = T.frame(r, name, width, g)
    fixed = []                       # (layer, net, rect) drawn here: pins, rails
    terms = []
    contacts = []
    diffs = []                       # (kind, rect)
    bands = {0: (0, "n", g.ndiff), 1: (0, "p", g.pdiff),
             2: (1, "p", (T.mirror(g.pdiff[1]), T.mirror(g.pdiff[0]))),
             3: (1, "n", (T.mirror(g.ndiff[1]), T.mirror(g.ndiff[0])))}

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
    for pos in range(4):
        runs = list(islands(stick, pos))
        for a, b in zip(runs, runs[1:]):
            if b[0] - a[-1] < 3 and gap1 < r.diff_space:
                raise ValueError(
                    f"{name}: {POS[pos]} of column {a[-1] + 1} is the only empty place between two "
                    f"diffusions: their ends would be {gap1} nm apart on the {kind} grid (difftap.3 "
                    f"needs {r.diff_space}); leave two columns empty or join them")
    n_room = None
    for pos in range(4):
        row, kd, band = bands[pos]
        for run in islands(stick, pos):
            devs = [devices[stick[i][pos]] for i in run]
            nets = orient(devs)
            # the n rows' contacts: their li1 keeps li.3 from the li1 rail (unless it
            # is the rail's net) and from the li1 of a poly contact in the row gap
            bounds = None
            if kd == "n":
                top = g.pad_y - r.licon_size // 2 - r.li_space - g.ndiff[0]
                rail = T.LI_RAIL_HALF + r.li_space - g.ndiff[0]
                bounds = lambda net, top=top, rail=rail: (None if net == "VGND" else rail, top)
            ch = mos_chain(r, kd, devs[0].w, devs[0].l, [d.g for d in devs], nets,
                           name=f"{name}_{POS[pos]}{run[0]}", col_pitch=half, li_bounds=bounds)
            xoff = cxs[run[0]]
            part = _place_chain(lay, ch, xoff, row, band)
            for rect in part.rects.get("diff", []):
                diffs.append((kd, rect))
            if kd == "n" and any(n == 1 for _x, _net, _iv, n in ch.diff_cols):
                n_room = (min(devs[0].w - r.diff_enc_licon, top - r.li_enc_licon_end)
                          - max(r.diff_enc_licon, rail + r.li_enc_licon_end))
            for x, net, (lo, hi), _n in ch.diff_cols:
                ya_, yb_ = (band[0] + lo, band[0] + hi) if row == 0 else (band[1] - hi, band[1] - lo)
                xc = x + xoff
                if not ylines(ya_, yb_):
                    # no grid line over the contact (the uniform grid): its li1 reaches the
                    # nearest line toward the row's poly-contact row
                    pad = g.pad_y if row == 0 else T.mirror(g.pad_y)
                    cand = [y for y in ya.pos if min(ya_, pad) < y < max(yb_, pad)]
                    if not cand:
                        raise ValueError(f"{name}: no grid line near the contact of {net} at x={xc} nm")
                    y = min(cand, key=lambda y: (abs(y - (ya_ + yb_) / 2), y))
                    ya_, yb_ = min(ya_, y - r.li_width // 2), max(yb_, y + r.li_width // 2)
                    lay.add("li1", xc - r.li_width // 2, ya_, xc + r.li_width // 2, yb_)
                rect = (xc - r.li_width // 2, ya_, xc + r.li_width // 2, yb_)
                fixed.append(("li1", net, rect))
                contacts.append((xc, net, ya_, yb_, row))
                i = xline(xc, "li1")
                terms.append(Terminal(f"{net}@c{i}.{ya_}", net, "li1",
                                      tuple((i, j) for j in ylines(ya_, yb_)), (net, f"c{i}.{ya_}")))
    if n_room is not None:
        lay.single("licon1/diff nsdm", f"the n diffusion contacts of signal nets have one licon: their "
                   f"li1 keeps li.3 from the VGND li1 rail and from the li1 of the row-gap contact "
                   f"row, which leaves {n_room} nm for cuts; two need "
                   f"{2 * r.licon_size + r.licon_space} nm")
    span = {pos: (bands[pos][2][0] - r.poly_endcap, bands[pos][2][1] + r.poly_endcap)
            for pos in range(4)}
    gate_pts = []
    for ci, col in enumerate(stick):
        x = gxs[ci]
        i = xline(x, "poly") if any(xa.lines[k].tracks.get("poly") and xa.lines[k].tracks["poly"].x == x
                                   for k in range(len(xa))) else None
        for k, (net, poss) in enumerate(strips(col, devices, beside(stick, ci))):
            l = devices[col[poss[0]]].l
            lo = min(span[p][0] for p in poss)
            hi = max(span[p][1] for p in poss)
            # the strip reaches the contact row of each row gap it may enter: a row
            # whose other device is absent or on the strip
            for (a, b), yc in (((0, 1), g.pad_y), ((3, 2), T.mirror(g.pad_y))):
                if ({a, b} & set(poss)) and all(col[q] is None or q in poss for q in (a, b)):
                    lo, hi = min(lo, yc - l // 2), max(hi, yc + l // 2)
            # the contact rows between the p diffusions: reached where the other
            # row's gate in this column (if any) keeps poly.2 from the pad
            if {1, 2} & set(poss):
                pad_h = r.licon_size // 2 + r.poly_enc_licon_end
                for yc in mids:
                    if all(q in poss for q in (1, 2)):
                        ok = True
                    elif 1 in poss:
                        ok = col[2] is None or span[2][0] - (yc + pad_h) >= r.poly_space
                        ok = ok and yc > span[1][1] - pad_h
                    else:
                        ok = col[1] is None or (yc - pad_h) - span[1][1] >= r.poly_space
                        ok = ok and yc < span[2][0] + pad_h
                    if ok:
                        lo, hi = min(lo, yc - l // 2), max(hi, yc + l // 2)
            rect = (x - l // 2, lo, x + l // 2, hi)
            lay.add("poly", *rect)
            fixed.append(("poly", net, rect))
            if i is None:
                raise ValueError(f"{name}: gate column {ci} at x={x} nm has no poly track")
            gate_pts.append((net, f"g{ci}.{k}", i, lo, hi))
    # the gate strips' terminals: their points off the diffusion (over it, the
    # strip is a gate and takes no contact or other wiring)
    for net, key, i, lo, hi in gate_pts:
        pts = tuple((i, j) for j in ylines(lo, hi) if not any(
            d[1] - r.poly_space_diff < ya.pos[j] < d[3] + r.poly_space_diff
            and d[0] < xa.pos[i] < d[2] for _k, d in diffs))
        if not pts:
            raise ValueError(f"{name}: gate strip {key} of {net} has no grid point off its diffusion")
        terms.append(Terminal(f"{net}@{key}", net, "poly", pts, (net, key)))
    # rails: the outer VGND rails (li1 and met1, joined by the frame's mcons, which
    # the router's cuts keep their space from), VPWR (met1)
    for k, rect in enumerate(lay.rects.get("mcon", [])):
        fixed.append(("mcon", "VGND", rect))
    rails = {"VGND0": ("VGND", 0, ("li1", "met1")), "VPWR": ("VPWR", T.ROW_H, ("met1",)),
             "VGND1": ("VGND", T.CELL_H, ("li1", "met1"))}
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
        obs.append(M.Obstacle("licon1", (xe, 0, xe, T.CELL_H), "via", space=edge, why="npc.2 at the edge"))
    for tm in terms:
        if not tm.points:
            raise ValueError(f"{name}: pin {tm.name} ({tm.layer}) of net {tm.net} has no grid point "
                             f"on the {kind} grid")
    mapped = M.obstacle_map(grid, obs)
    space = Space(grid, mapped, fixed)
    # a signal pin lies on li1 (S3): a net that reaches no li1 otherwise gets an
    # area port, any li1 point with room for it (the paper's area port)
    for net in sorted(io):
        if not any(t.net == net and t.layer == "li1" for t in terms):
            pts = tuple((i, j) for i in range(len(xa)) for j in range(len(ya))
                        if ("li1" in xa.lines[i].tracks or "li1" in ya.lines[j].tracks)
                        and space.free(net, "li1", (i, j), "wire", fixed_only=True))
            terms.append(Terminal(f"{net}:port", net, "li1", pts, (net, "port"), port=True))
    res = route(grid, space, terms, method=method, seed=seed, passes=passes)
    shp = emit.shapes(grid, res.routed, r, fixed=fixed)
    viol = emit.violations(shp, r, fixed=fixed)
    if viol:
        v = viol[0]
        raise RoutingFailed(f"{name}: {len(viol)} rule violation(s) in the emitted shapes, e.g. "
                            f"{v.rule} on {v.layer} between {v.net_a} and {v.net_b or '-'}: "
                            f"{v.got} < {v.need}")
    emit.draw(lay, shp)
    label_pins(r, lay, shp, fixed, io)
    lay.notes.append(f"{name}: {kind} grid, {len(xa)} x {len(ya)} lines; layer assignment "
                     f"{method} (seed {seed}); {res.initial.searches} searches, "
                     f"{res.initial.ripups} rip-ups; modification {res.modify.passes} pass(es), "
                     f"{res.modify.reroutes} reroute(s)")
    lay.single("licon1/poly", "the router's poly contacts have one licon each (doubling: issue 9)")
    lay.single("mcon", "the router's mcons are single (doubling: issue 9)")
    return Placed(lay, grid, res, contacts, half, width // T.SITE_W, kind, method, gxs)


def label_pins(r, lay, shp, fixed, io):
    """Label each signal net on li1: its tallest li1 shape (a pin shape under the label)."""
    for net, (direction, use) in io.items():
        cands = [rect for n, rect in shp.get("li1", []) if n == net]
        cands += [rect for L, n, rect in fixed if L == "li1" and n == net]
        if not cands:
            raise ValueError(f"io net {net} has no li1 shape")
        best = max(cands, key=lambda q: ((q[3] - q[1]) * (q[2] - q[0]), q))
        lay.add_label(net, "li1", best, direction, use)
