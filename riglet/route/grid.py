"""The grid model: virtual grid lines with capacities, the track-overlap graph,
and lookups between physical and virtual coordinates.

Seed paper: "Non-uniform Grid" (grid lines of overlapping tracks; a line's
capacity is the number of tracks on it, the paper's v-mu for vertical lines
and h-mu for horizontal ones; the track-overlapping graph, whose edges join
tracks of adjacent layers that overlap enough for a cut) and "Physical to
Virtual Grid Translation".

A line is made of the tracks that share one virtual coordinate: each
bottom-layer track starts a line; a track placed ``on`` a lower track joins
that track's line; a ``between`` or ``free`` track starts a line of its own.
A line's physical position is that of its lowest track.

``Axis`` is one direction (x: the vertical tracks, one per x line; y: the
horizontal ones). ``Grid`` is the pair; grid point (i, j) is x line i and y
line j.
"""
import bisect
from dataclasses import dataclass, field

from riglet.route import tracks as T


@dataclass
class Line:
    pos: int
    tracks: dict = field(default_factory=dict)   # layer -> tracks.Track

    @property
    def capacity(self):
        return len(self.tracks)


class Axis:
    def __init__(self, st, placement, axis, spacing, kind, lo, hi):
        self.st, self.axis, self.spacing, self.kind = st, axis, spacing, kind
        self.lo, self.hi = lo, hi
        self.moves = placement.moves
        ids = {}          # (layer, index) -> line key
        lines = {}
        names = st.names
        for k, name in enumerate(names):
            for i, t in enumerate(placement.tracks[name]):
                if k > 0 and t.kind == "on":
                    key = ids[(names[k - 1], t.ref)]
                else:
                    key = (name, i)
                    lines[key] = Line(t.x)
                ids[(name, i)] = key
                lines[key].tracks[name] = t
        self.lines = sorted(lines.values(), key=lambda l: l.pos)
        self.pos = [l.pos for l in self.lines]

    def __len__(self):
        return len(self.lines)

    # ---- capacities and counts ---------------------------------------------
    def capacity(self, i):
        """Tracks on line i (the paper's mu)."""
        return self.lines[i].capacity

    def count(self, layer=None):
        """Tracks of ``layer`` (all layers if None) in this axis."""
        return sum(1 for l in self.lines for n in l.tracks if layer in (None, n))

    def lines_of(self, layer):
        return [i for i, l in enumerate(self.lines) if layer in l.tracks]

    def track(self, i, layer):
        return self.lines[i].tracks.get(layer)

    # ---- the track-overlap graph ---------------------------------------------
    def overlap_graph(self):
        """Edges ((i, lower), (i, upper)) joining tracks of adjacent layers on one
        line that meet the overlap criterion and the reference conditions: a cut
        between them is legal there. A path through a line's tracks is that line;
        its length, the line's capacity."""
        edges = []
        names = self.st.names
        for i, l in enumerate(self.lines):
            for a, b in zip(names, names[1:]):
                if a in l.tracks and b in l.tracks and self.via_ok(i, self.st.cut_between(a, b).name):
                    edges.append(((i, a), (i, b)))
        return edges

    def via_ok(self, i, cut):
        """A cut of ``cut`` centred on the upper track of line i is legal in this
        axis: both tracks on the line, overlapping, and the cut's lower landing
        clear of the lower layer's tracks on the other lines."""
        c = self.st.cut(cut)
        lo_t, up_t = self.track(i, c.below), self.track(i, c.above)
        if lo_t is None or up_t is None:
            return False
        if not T.overlap_ok(self.st, c.below, lo_t.x, c.above, up_t.x) or not T.touches(self.st, cut, lo_t, up_t.x):
            return False
        return all(T.ref_ok(self.st, cut, self.track(k, c.below), up_t.x, self.spacing)
                   for k in self.lines_of(c.below) if k != i)

    # ---- clashes between lines (for the router) ------------------------------
    def clashes(self, layer, i, shape="landing"):
        """Lines k whose ``layer`` wire comes closer than the layer's space to a
        ``shape`` ('landing' or 'wire') of ``layer`` centred on line i (at its
        track of that layer, else at the line's position): shapes of two nets
        there may not meet at one coordinate along the lines."""
        L = self.st.layer(layer)
        t = self.track(i, layer)
        x = t.x if t else self.pos[i]
        w = L.landing if shape == "landing" else L.width
        mine = T._iv(x, w)
        out = []
        for k, l in enumerate(self.lines):
            if k == i:
                continue
            o = l.tracks.get(layer)
            other = T._iv(o.wire if o else l.pos, L.width)
            if T._gap(mine, other) < 2 * L.space:
                out.append(k)
        return out

    # ---- physical <-> virtual -------------------------------------------------
    def to_virtual(self, coord, layer=None):
        """Index of the line nearest ``coord`` (among lines with a ``layer`` track)."""
        cand = self.lines_of(layer) if layer else range(len(self.lines))
        return min(cand, key=lambda i: (abs(self._at(i, layer) - coord), i))

    def bracket(self, coord, layer=None):
        """Lines at ``coord``: (i,) where a line (its ``layer`` track) is exactly
        there, else the nearest line on each side that exists: 1 or 2 indices."""
        cand = self.lines_of(layer) if layer else list(range(len(self.lines)))
        xs = [self._at(i, layer) for i in cand]
        k = bisect.bisect_left(xs, coord)
        if k < len(xs) and xs[k] == coord:
            return (cand[k],)
        return tuple(cand[m] for m in (k - 1, k) if 0 <= m < len(cand))

    def to_physical(self, i, layer=None):
        """Centre of line i's ``layer`` track (the line's position if None)."""
        return self._at(i, layer)

    def _at(self, i, layer):
        if layer is None:
            return self.pos[i]
        t = self.lines[i].tracks.get(layer)
        if t is None:
            raise KeyError(f"{self.axis} line {i} has no {layer} track")
        return t.x

    def shifted(self, d):
        """The same axis moved by d (the track origin)."""
        new = object.__new__(Axis)
        new.__dict__.update(self.__dict__)
        new.lines = [Line(l.pos + d, {n: T.Track(t.layer, t.x + d, t.kind, t.ref, t.wire + d)
                                      for n, t in l.tracks.items()}) for l in self.lines]
        new.pos = [p + d for p in self.pos]
        new.lo, new.hi = self.lo + d, self.hi + d
        return new

    def window(self, lo, hi):
        """The lines with positions in [lo, hi]."""
        new = object.__new__(Axis)
        new.__dict__.update(self.__dict__)
        new.lines = [l for l in self.lines if lo <= l.pos <= hi]
        new.pos = [l.pos for l in new.lines]
        new.lo, new.hi = lo, hi
        return new


def build_axis(st, lo, hi, axis="x", spacing=T.WIRE_TO_CUT, kind="nonuniform", required=None):
    return Axis(st, T.place(st, lo, hi, axis, spacing, kind, required), axis, spacing, kind, lo, hi)


class Grid:
    """x lines (vertical tracks) by y lines (horizontal tracks)."""

    def __init__(self, x: Axis, y: Axis):
        self.x, self.y = x, y
        self.st = x.st

    @property
    def shape(self):
        return len(self.x), len(self.y)

    def v_mu(self, i):
        return self.x.capacity(i)

    def h_mu(self, j):
        return self.y.capacity(j)

    def layers_at(self, i, j):
        """{layer: directions} present at grid point (i, j)."""
        out = {}
        for n in self.x.lines[i].tracks:
            out.setdefault(n, set()).add("v")
        for n in self.y.lines[j].tracks:
            out.setdefault(n, set()).add("h")
        return out

    def to_virtual(self, px, py, layer=None):
        return self.x.to_virtual(px, layer), self.y.to_virtual(py, layer)

    def to_physical(self, i, j, layer=None):
        return self.x.to_physical(i, layer), self.y.to_physical(j, layer)

    def count(self, layer=None):
        return self.x.count(layer) + self.y.count(layer)


def build_grid(st, region, spacing=T.WIRE_TO_CUT, kind="nonuniform", origin=(0, 0)):
    """The grid over ``region`` (x0, y0, x1, y1) with its first tracks at ``origin``
    offsets (x0 + ox, y0 + oy)."""
    x0, y0, x1, y1 = region
    ox, oy = origin
    return Grid(build_axis(st, x0 + ox, x1, "x", spacing, kind),
                build_axis(st, y0 + oy, y1, "y", spacing, kind))


# ---- what the grid gives a row of transistors -------------------------------------
def _contact_ok(axis, gate_line, contact_line):
    """A diffusion cut (the first cut, landing between two bottom-layer wires) on the
    contact line's track clears the gate line's wire."""
    st = axis.st
    g, u = st.layers[0].name, st.layers[1].name
    cut = st.cut_between(g, u)
    gt, ct = axis.track(gate_line, g), axis.track(contact_line, u)
    if gt is None or ct is None or cut.between is None:
        return False
    return T.between_ok(st, cut.name, gt, ct.x)


def gate_columns(axis, n):
    """The narrowest run of lines giving n gates with a diffusion contact before,
    between and after them (contact, gate, contact, ..., gate, contact): the
    bottom layer's wires for the gates, the next layer's tracks for the
    contacts, each contact's cut clear of the gate wires on both sides.
    Returns (span from the first to the last contact centre, [line indices]),
    or None where the axis has no such run."""
    st = axis.st
    g, u = st.layers[0].name, st.layers[1].name
    G, C = axis.lines_of(g), axis.lines_of(u)
    best = None
    for c0 in C:
        seq, c = [c0], c0
        for _ in range(n):
            gate = next((k for k in G if axis.track(k, g).wire > axis.track(c, u).x
                         and _contact_ok(axis, k, c)), None)
            if gate is None:
                break
            nxt = next((k for k in C if axis.track(k, u).x > axis.track(gate, g).wire
                        and _contact_ok(axis, gate, k)), None)
            if nxt is None:
                break
            seq += [gate, nxt]
            c = nxt
        if len(seq) == 2 * n + 1:
            span = axis.track(seq[-1], u).x - axis.track(seq[0], u).x
            if best is None or span < best[0]:
                best = (span, seq)
    return best


def contacted_gate_pitch(axis):
    """The least distance between two gate wires with a diffusion contact between
    them that clears both (gate, contact, gate), or None."""
    st = axis.st
    g = st.layers[0].name
    best = None
    G = axis.lines_of(g)
    for a in G:
        for b in G:
            wa, wb = axis.track(a, g).wire, axis.track(b, g).wire
            if wb <= wa or (best is not None and wb - wa >= best):
                continue
            if any(axis.track(a, g).wire < axis.track(c, st.layers[1].name).x < wb
                   and _contact_ok(axis, a, c) and _contact_ok(axis, b, c)
                   for c in axis.lines_of(st.layers[1].name)):
                best = wb - wa
    return best
