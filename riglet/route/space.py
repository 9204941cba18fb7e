"""Room on the grid: which layer a net may use at a grid point, from the shapes
already there (pins, obstacles, other nets' routes).

Every use of a layer at a grid point is a rectangle: a ``wire`` square (the
layer's width, centred on the point's place for that layer) or a cut's
landing: ``landing-h`` / ``landing-v`` with its end enclosure along x / y (the
direction of the net's wire there, as emission draws it; a landing with no
wire lies along ``stub_direction``), or
``landing`` with the end enclosure on every side (either way). A wire
between two points of one line is covered by its two end squares and the
track between them, which the grid keeps clear of other tracks. Two nets'
rectangles on one layer must keep the layer's space (poly.2, li.3, m1.2), as
checked here with the projections on x and y (conservative at corners); a
net's own shapes never conflict. Fixed shapes (pins, rails, device poly and
li1) come in as rectangles with their net; obstacles from the mapping as
blocked points.

The initial routing asks ``layers_at`` for the layers a net may take at a
point in one direction; the routing modification asks ``free`` for one layer
and shape.
"""
from collections import defaultdict

from riglet.route import tracks as T

BUCKET = 700       # nm: spatial buckets for the occupied rectangles


def stub_direction(layer):
    """Direction of a landing with no wire of its layer at its point (a stacked
    via's middle layer): the layer's preferred direction; for a layer with none
    (li1), horizontal: along the row gaps, where the contact columns beside it
    run vertically."""
    return "v" if layer.direction == "vertical" else "h"


class Space:
    def __init__(self, grid, mapped=None, fixed=(), area=None):
        self.g = grid
        # {layer: least area nm^2} of the rule table (li.6, m1.6): emission lengthens
        # a shape below it, and the room model checks those shapes as emission draws
        # them (riglet.route.modify.fill_errors)
        self.area = dict(area or {})
        self._fill = {}               # (net, layer, shapes) -> emission's added shapes
        # pin access (riglet.route.modify.RESERVE): {net: li1 points of its access port}
        # and {net: the point where room is kept for a block router's mcon and landing}
        self.access = {}
        self.reserve = {}
        # npc (riglet.route.emit.npc_bands): (enclosure, space, a diffusion contact's
        # space from npc) and the cell's diffusion contacts; None: not checked
        self.npc = None
        self.diff_cuts = ()
        self.st = grid.st
        self.mapped = mapped
        self.space = {L.name: L.space for L in self.st.layers}
        # cuts: a cut of any net keeps the cut space from every other cut (licon.2, ct.2)
        self.cuts = {c.name: c for c in self.st.cuts}
        self.space.update({c.name: c.space for c in self.st.cuts})
        self.half = {}                 # (layer, kind) -> (half x, half y)
        self.stub = {}                 # layer -> orientation of a landing with no wire
        for L in self.st.layers:
            cuts = [c for c in self.st.cuts if L.name in (c.below, c.above)]
            along = max([c.size + 2 * (c.enc_below_end if c.below == L.name else c.enc_above_end)
                         for c in cuts] + [L.width])
            across = max([c.landing(L.name) for c in cuts] + [L.width])
            a, c_ = -(-along // 2), -(-across // 2)
            self.half[(L.name, "wire")] = (L.width // 2, L.width // 2)
            self.half[(L.name, "landing-h")] = (a, c_)
            self.half[(L.name, "landing-v")] = (c_, a)
            self.half[(L.name, "landing")] = (a, a)
            self.stub[L.name] = stub_direction(L)
        self.fixed = defaultdict(lambda: defaultdict(list))   # layer -> bucket -> [(net, rect)]
        for layer, net, rect in fixed:
            if layer == "licon1/poly":
                layer = "licon1"
            if layer in self.space:
                self._put(self.fixed[layer], net, rect)
        self.used = defaultdict(lambda: defaultdict(list))    # layer -> bucket -> [(net, rect, key)]
        self.owner = {}                                       # (layer, p, kind) -> set of nets
        self._rects = {}
        self._fixed_ok = {}
        self._fixed_of = {}           # (net, layer) -> its fixed rectangles (fixed_rects)

    # ---- geometry ------------------------------------------------------------
    def place(self, layer, p):
        """(x, y) of point p for ``layer``: its track's wire where the line has one."""
        i, j = p
        tx, ty = self.g.x.track(i, layer), self.g.y.track(j, layer)
        return (tx.wire if tx else self.g.x.pos[i], ty.wire if ty else self.g.y.pos[j])

    def rect(self, layer, p, kind="wire"):
        k = (layer, p, kind)
        r = self._rects.get(k)
        if r is None:
            r = self._rects[k] = self._rect(layer, p, kind)
        return r

    def _cut_place(self, cut, p):
        """The cut's centre, as emission puts it: in each axis the upper layer's
        track centre on that line, else the lower layer's, else the line."""
        c = self.cuts[cut]
        out = []
        for ax, k in ((self.g.x, p[0]), (self.g.y, p[1])):
            t = ax.track(k, c.above) or ax.track(k, c.below)
            out.append(t.x if t else ax.pos[k])
        return tuple(out)

    def _rect(self, layer, p, kind="wire"):
        if layer in self.cuts:
            x, y = self._cut_place(layer, p)
            h = self.cuts[layer].size // 2
            return (x - h, y - h, x + h, y + h)
        """kind: wire; landing-h / landing-v (long side along x / y: the wire's
        direction at the point, as emission draws it); landing (either way). A
        landing kind may name its cuts after a slash (``landing-h/mcon``): the
        landing of those cuts only, else of the largest cut the layer takes."""
        x, y = self.place(layer, p)
        if "/" in kind:
            hx, hy = self._cut_half(layer, kind)
        else:
            hx, hy = self.half[(layer, kind)]
        return (x - hx, y - hy, x + hx, y + hy)

    def _cut_half(self, layer, kind):
        base, cuts = kind.split("/")
        along = across = self.st.layer(layer).width
        for name in cuts.split(","):
            c = self.st.cut(name)
            along = max(along, c.size + 2 * (c.enc_below_end if c.below == layer else c.enc_above_end))
            across = max(across, c.landing(layer))
        a, c_ = -(-along // 2), -(-across // 2)
        return {"landing-h": (a, c_), "landing-v": (c_, a), "landing": (a, a)}[base]

    @staticmethod
    def _buckets(rect, grow=0):
        x1, y1, x2, y2 = rect
        for bx in range((x1 - grow) // BUCKET, (x2 + grow) // BUCKET + 1):
            for by in range((y1 - grow) // BUCKET, (y2 + grow) // BUCKET + 1):
                yield bx, by

    def _put(self, table, net, rect, key=None):
        for b in self._buckets(rect):
            table[b].append((net, rect) if key is None else (net, rect, key))

    @staticmethod
    def too_close(a, b, s):
        gx = max(b[0] - a[2], a[0] - b[2])
        gy = max(b[1] - a[3], a[1] - b[3])
        return gx < s and gy < s

    # ---- queries -------------------------------------------------------------
    def blocked(self, net, layer, p):
        """An obstacle of the mapping closes (layer, p) to the net."""
        return self.mapped is not None and self.mapped.blocked(layer, p[0], p[1], net)

    def fixed_ok(self, net, layer, p, kind="wire"):
        """No obstacle and no fixed shape of another net in the way (cached: both
        are fixed for the life of the Space)."""
        k = (net, layer, p, kind)
        v = self._fixed_ok.get(k)
        if v is None:
            v = not self.blocked(net, layer, p)
            if v:
                r = self.rect(layer, p, kind)
                s = self.space[layer]
                cut = layer in self.cuts
                v = not any((n != net or (cut and o != r)) and self.too_close(r, o, s)
                            for b in self._buckets(r, s) for n, o in self.fixed[layer].get(b, ()))
            self._fixed_ok[k] = v
        return v

    def free(self, net, layer, p, kind="wire", fixed_only=False):
        """May ``net`` put a ``kind`` shape of ``layer`` at point p?"""
        if not self.fixed_ok(net, layer, p, kind):
            return False
        return fixed_only or not self.conflicts(net, layer, p, kind)

    def conflicts(self, net, layer, p, kind="wire"):
        """Nets other than ``net`` whose routed shapes a ``kind`` shape at p would violate."""
        r = self.rect(layer, p, kind)
        s = self.space[layer]
        out = set()
        used = self.used[layer]
        cut = layer in self.cuts
        for b in self._buckets(r, s):
            for n, o, _k in used.get(b, ()):
                if (n != net or (cut and o != r)) and n not in out and self.too_close(r, o, s):
                    out.add(n)
        return out

    def rect_conflicts(self, net, layer, r):
        """Nets other than ``net`` whose routed or fixed shapes of ``layer`` come closer
        than the layer's space to rectangle r (a shape emission adds: a bridge),
        measured as emission's check measures (Euclidean at corners)."""
        from riglet.route.emit import _too_close
        s = self.space[layer]
        out = set()
        for b in self._buckets(r, s):
            for n, o, _k in self.used[layer].get(b, ()):
                if n != net and _too_close(r, o, s):
                    out.add(n)
            for n, o in self.fixed[layer].get(b, ()):
                if n != net and _too_close(r, o, s):
                    out.add(n)
        return out

    def fixed_rects(self, net, layer):
        """The fixed shapes of ``net`` on ``layer``."""
        key = (net, layer)
        if key not in self._fixed_of:
            self._fixed_of[key] = sorted({o for items in self.fixed[layer].values()
                                          for n, o in items if n == net})
        return self._fixed_of[key]

    def layers_at(self, net, p, direction):
        """Layers with a track through p in ``direction`` ('v' or 'h') that the
        fixed shapes and obstacles leave open to ``net``."""
        i, j = p
        line = self.g.x.lines[i] if direction == "v" else self.g.y.lines[j]
        return [L for L in self.st.names if L in line.tracks and self.free(net, L, p, "wire", fixed_only=True)]

    # ---- occupation ----------------------------------------------------------
    def occupy(self, net, layer, p, kind="wire"):
        key = (layer, p, kind)
        self.owner.setdefault(key, set()).add(net)
        self._put(self.used[layer], net, self.rect(layer, p, kind), key)

    def release(self, net):
        for layer, tab in self.used.items():
            for b, items in tab.items():
                tab[b] = [it for it in items if it[0] != net]
        for key in list(self.owner):
            self.owner[key].discard(net)
            if not self.owner[key]:
                del self.owner[key]
