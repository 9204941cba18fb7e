"""Tracks per layer in one axis: the grid construction of the seed paper.

Seed paper sections: "Wiring Tracks", "Non-uniform Grid", "Algorithm for Grid
Construction". The data are a ``Stack`` (routing layers bottom-up and the cuts
between them), read from ``riglet/tech/stack.yaml`` through the rule table, or
from a case file of numbers (``tests/cases/tech2.yaml``).

* track-width = max(wire width, cut size + 2 x enclosure): the widest landing
  across the track, over the cuts the layer takes.
* track spacing: ``wire-to-cut`` (default, the paper's choice): the wire of a
  track keeps the layer's space from a landing on the next track, so two
  landings may not sit side by side on adjacent tracks; ``cut-to-cut``: the
  landings of both tracks keep the space (and the cuts the cut space).
  Wires and landings are centred on their track.
* The lowest layer (the reference) is laid at its own pitch. Each layer above
  is placed track by track from the low end over the layer directly below
  (its reference), each track at the lowest position that meets
  - the track-spacing condition: it keeps the spacing from its previous track;
  - the overlap criterion (``overlap_ok``): the two tracks overlap by at least
    the lower layer's wire width, where a cut between them is legal;
  - the previous-reference-track condition (``ref_ok``): the landing of such a
    cut in the lower layer keeps that layer's space from the lower track before;
  - the next-reference-track condition (``ref_ok`` again, on the track after):
    where it fails, the paper moves that next lower track; riglet moves it and
    every lower track after it together (only the bottom layer's tracks move,
    so the spacing within every layer stays as placed).

Two kinds of track beyond the paper, each made by the same conditions:

* ``between``: where a cut has a ``between`` spacing (licon1 on diffusion
  between two gates: licon.11), a track of the upper layer may run between
  two tracks of the lower one in the axis where the lower layer runs in its
  preferred direction; its cut keeps ``between`` from both lower wires (the
  next one moved as above). This is how the contact between two gates sits
  on the grid: gate, diffusion contact, gate = 0.15 + 2 x 0.055 + 0.17 um.
* ``free``: in an axis where the lower layer does not run in its preferred
  direction (poly in y), an upper layer that is denser than it (li1) is not
  held to its tracks: it may also take a track that overlaps none of them
  (no cut down on it).

When several positions are legal, the lowest wins; at equal positions one
that moves fewer lower tracks, then on > between > free. Last, each ``on``
track moves toward the centre of its lower track as far as every condition
allows (the counts stay; a cut on it then lands mid-wire where there is room).

``uniform`` gives every layer the pitch of the coarsest one, all on one line
(the paper's uniform grid, riglet's comparison mode).

Coordinates are integers (nm, or the case's design units), every position on
the stack's manufacturing grid; geometry is compared in half units so that
half widths need no rounding.
"""
from dataclasses import dataclass, field
from pathlib import Path

import yaml

WIRE_TO_CUT = "wire-to-cut"
CUT_TO_CUT = "cut-to-cut"
SPACINGS = (WIRE_TO_CUT, CUT_TO_CUT)
KINDS = ("nonuniform", "uniform")
STACK_YAML = Path(__file__).resolve().parents[1] / "tech" / "stack.yaml"


@dataclass(frozen=True)
class Cut:
    name: str
    below: str
    above: str
    size: int
    space: int
    enc_below: int
    enc_above: int
    enc_below_end: int
    enc_above_end: int
    between: int = None     # space from the cut to the lower wires when it sits between them

    def landing(self, layer):
        """Width across a track of the cut's landing in ``layer``."""
        if layer == self.below:
            return self.size + 2 * self.enc_below
        if layer == self.above:
            return self.size + 2 * self.enc_above
        raise KeyError(f"{self.name} does not land on {layer}")


@dataclass(frozen=True)
class Layer:
    name: str
    width: int
    space: int
    direction: str          # preferred: vertical | horizontal | either
    cost: float
    landing: int            # widest landing across a track over the cuts it takes
    cut: int                # widest cut it takes
    cut_space: int          # widest cut-to-cut space among those cuts

    @property
    def track_width(self):
        return max(self.width, self.landing)


@dataclass(frozen=True)
class Stack:
    layers: tuple           # bottom-up
    cuts: tuple
    grid: int = 5           # manufacturing grid (positions are multiples of it)
    unit: str = "nm"
    landings: tuple = ()    # (shape layer, cut name, enclosure across, enclosure along)

    def landing_rule(self, shape):
        for s, cut, enc, enc_end in self.landings:
            if s == shape:
                return self.cut(cut), enc, enc_end
        raise KeyError(f"no cut lands on {shape!r}")

    def layer(self, name) -> Layer:
        for L in self.layers:
            if L.name == name:
                return L
        raise KeyError(f"no routing layer {name!r} (layers: {', '.join(self.names)})")

    @property
    def names(self):
        return tuple(L.name for L in self.layers)

    def index(self, name):
        return self.names.index(name)

    def cut(self, name) -> Cut:
        for c in self.cuts:
            if c.name == name:
                return c
        raise KeyError(f"no cut {name!r}")

    def cut_between(self, lower, upper) -> Cut:
        for c in self.cuts:
            if c.below == lower and c.above == upper:
                return c
        raise KeyError(f"no cut from {lower} to {upper}")

    def pitch(self, layer, spacing=WIRE_TO_CUT):
        """Smallest legal distance of two tracks of ``layer`` (track-spacing condition)."""
        x = self.grid
        while not track_gap_ok(self, layer, 0, x, spacing):
            x += self.grid
        return x


def load_stack(spec, value=int, grid=5, unit="nm", directions=None, costs=None):
    """A Stack from a dict like stack.yaml; ``value`` turns each figure into an
    integer (a rule name through the rule table, or a number of design units).
    ``directions`` / ``costs``: {layer: ...} overriding the file's parameters."""
    cuts = tuple(Cut(c["name"], c["below"], c["above"], value(c["size"]), value(c["space"]),
                     value(c["enc_below"]), value(c["enc_above"]),
                     value(c.get("enc_below_end", c["enc_below"])),
                     value(c.get("enc_above_end", c["enc_above"])),
                     value(c["between"]) if c.get("between") is not None else None)
                 for c in spec.get("cuts", []))
    layers = []
    for L in spec["layers"]:
        mine = [c for c in cuts if L["name"] in (c.below, c.above)]
        w = value(L["width"])
        direction = (directions or {}).get(L["name"], L.get("direction", "either"))
        if direction not in ("vertical", "horizontal", "either"):
            raise ValueError(f"{L['name']}: direction {direction!r} (vertical | horizontal | either)")
        layers.append(Layer(L["name"], w, value(L["space"]), direction,
                            float((costs or {}).get(L["name"], L.get("cost", 1.0))),
                            max([c.landing(L["name"]) for c in mine], default=w),
                            max([c.size for c in mine], default=0),
                            max([c.space for c in mine], default=0)))
    names = [L.name for L in layers]
    for c in cuts:
        if c.below not in names or c.above not in names or names.index(c.above) != names.index(c.below) + 1:
            raise ValueError(f"cut {c.name}: {c.below} -> {c.above} must join adjacent layers of {names}")
    landings = tuple((s, d["cut"], value(d["enc"]), value(d.get("enc_end", d["enc"])))
                     for s, d in (spec.get("landings") or {}).items())
    return Stack(tuple(layers), cuts, grid, unit, landings)


def sky130_stack(r, directions=None, costs=None):
    """The stack of riglet/tech/stack.yaml in the rule mode of ``r`` (riglet.tech.rules.Rules)."""
    spec = yaml.safe_load(STACK_YAML.read_text())
    return load_stack(spec, lambda v: getattr(r, v) if isinstance(v, str) else int(v), grid=5,
                      unit="nm", directions=directions, costs=costs)


# ---- geometry in half units ------------------------------------------------
def _iv(x, width):
    return (2 * x - width, 2 * x + width)


def _gap(a, b):
    """Distance (half units) between two intervals; negative where they overlap."""
    return max(b[0] - a[1], a[0] - b[1])


def _xw(t):
    """(track centre, wire centre) of a Track or of a bare position."""
    return (t.x, t.wire) if isinstance(t, Track) else (t, t)


# ---- the placement conditions ----------------------------------------------
def track_gap_ok(st, layer, a, b, spacing=WIRE_TO_CUT):
    """Track-spacing condition: tracks of ``layer`` a and b (Tracks, or positions
    of tracks with centred wires)."""
    L = st.layer(layer)
    s2 = 2 * L.space
    (xa, ya), (xb, yb) = _xw(a), _xw(b)
    wa, wb = _iv(ya, L.width), _iv(yb, L.width)
    pa, pb = _iv(xa, L.landing), _iv(xb, L.landing)
    if spacing not in SPACINGS:
        raise ValueError(f"track spacing {spacing!r}: one of {SPACINGS}")
    if _gap(wa, wb) < s2 or _gap(wa, pb) < s2 or _gap(pa, wb) < s2:
        return False
    if spacing == WIRE_TO_CUT:
        return True
    if spacing == CUT_TO_CUT:
        return _gap(pa, pb) >= s2 and (not L.cut or _gap(_iv(xa, L.cut), _iv(xb, L.cut)) >= 2 * L.cut_space)
    raise ValueError(f"track spacing {spacing!r}: one of {SPACINGS}")


def overlap(st, lower, x_lower, upper, x_upper):
    """Overlap (half units) of a track of ``lower`` at x_lower and one of ``upper`` at x_upper."""
    a = _iv(x_lower, st.layer(lower).track_width)
    b = _iv(x_upper, st.layer(upper).track_width)
    return min(a[1], b[1]) - max(a[0], b[0])


def overlap_ok(st, lower, x_lower, upper, x_upper):
    """Overlap criterion: a cut between the two tracks is legal where they overlap
    by at least the lower layer's wire width."""
    return overlap(st, lower, x_lower, upper, x_upper) >= 2 * st.layer(lower).width


def ref_ok(st, cut, ref, x_via, spacing=WIRE_TO_CUT):
    """Previous/next reference-track condition: the landing in the lower layer of
    ``cut`` at x_via keeps the lower layer's space from the lower track ``ref``
    (from its wire; from its landing and cut too in cut-to-cut mode)."""
    c = st.cut(cut)
    L = st.layer(c.below)
    x_ref, w_ref = _xw(ref)
    mine = _iv(x_via, c.landing(c.below))
    if _gap(mine, _iv(w_ref, L.width)) < 2 * L.space:
        return False
    if spacing == CUT_TO_CUT:
        return (_gap(mine, _iv(x_ref, L.landing)) >= 2 * L.space
                and _gap(_iv(x_via, c.size), _iv(x_ref, L.cut)) >= 2 * c.space)
    return True


def between_ok(st, cut, ref, x_via):
    """A cut on a track between two lower tracks keeps the cut's ``between``
    space from the wire of the lower track ``ref``."""
    c = st.cut(cut)
    if c.between is None:
        return False
    return _gap(_iv(x_via, c.size), _iv(_xw(ref)[1], st.layer(c.below).width)) >= 2 * c.between


def touches(st, cut, ref, x_via):
    """The lower landing of a cut at x_via meets the wire of the track it sits on."""
    c = st.cut(cut)
    return _gap(_iv(x_via, c.landing(c.below)), _iv(_xw(ref)[1], st.layer(c.below).width)) < 0


# ---- placement ---------------------------------------------------------------
@dataclass
class Track:
    layer: str
    x: int                   # centre line: landings (and cuts) are centred on it
    kind: str = "ref"        # ref (bottom layer) | on | between | free
    ref: int = None          # index of the lower track it sits on ('on') or after ('between')
    wire: int = None         # centre of the wire: x unless the next-reference condition moved it
    fixed: bool = False      # a required track: never moved

    def __post_init__(self):
        if self.wire is None:
            self.wire = self.x

    def moved(self, dx):
        self.x += dx
        self.wire += dx


@dataclass
class Placement:
    """Tracks of every layer in one axis, bottom-up, and how many the next-reference
    condition moved."""
    tracks: dict = field(default_factory=dict)     # layer -> [Track] by position
    moves: int = 0


def _first(pred, x, step, limit):
    while x <= limit:
        if pred(x):
            return x
        x += step
    return None


def _axis_dir(axis):
    return {"x": "vertical", "y": "horizontal"}[axis]


def place_reference(st, layer, lo, hi, spacing, required=()):
    """The bottom layer at its pitch from lo, with a track at each ``required``
    position (a track that would crowd one gives way to it)."""
    P = st.pitch(layer, spacing)
    req = sorted(set(required))
    out, x = [], lo
    while x <= hi or req:
        r = req[0] if req else None
        if r is not None and (x > r or not track_gap_ok(st, layer, x, r, spacing)):
            if out and not track_gap_ok(st, layer, out[-1], r, spacing):
                raise ValueError(f"required {layer} tracks at {out[-1].x} and {r} are too close")
            out.append(Track(layer, r, fixed=True))
            req.pop(0)
            x = r + P
            continue
        if x > hi:
            break
        out.append(Track(layer, x))
        x += P
    return out


def place_layer(st, refs, upper, lo, hi, spacing=WIRE_TO_CUT, movable=False, between=False,
                free=False, required=()):
    """Tracks of ``upper`` over the lower tracks ``refs``, placed from ``lo`` to
    ``hi``. The next-reference-track condition first moves the wire of the next
    lower track within its track (where its own spacings still hold), else, if
    ``movable``, moves that lower track and every one after it. Returns
    (tracks, number of such moves); ``refs`` is changed in place."""
    lower = refs[0].layer if refs else None
    cut = st.cut_between(lower, upper).name if refs else None
    U = st.layer(upper)
    step = st.grid
    reach = U.track_width + (st.layer(lower).track_width if refs else 0)
    far = 4 * (st.pitch(upper, spacing) + reach)
    out, moves = [], 0
    req = sorted(set(required))

    def wire_fix(j, ok):
        """Smallest move (away from the new track) of lower track j's wire that makes
        ok(track) hold and keeps its spacing to lower tracks j-1 and j+1."""
        t = refs[j]
        L = st.layer(lower)
        slack = (L.track_width - L.width) // 2
        d = step
        while d <= slack:
            trial = Track(lower, t.x, t.kind, t.ref, t.wire + d)
            if ok(trial) and all(track_gap_ok(st, lower, refs[k], trial, spacing) if k < j else
                                 track_gap_ok(st, lower, trial, refs[k], spacing)
                                 for k in (j - 1, j + 1) if 0 <= k < len(refs)):
                return d
            d += step
        return None

    while True:
        prev = out[-1] if out else None
        lb = lo if prev is None else _first(lambda x: track_gap_ok(st, upper, prev, x, spacing),
                                            prev.x + step, step, prev.x + far)
        if (lb is None or lb > hi) and not req:
            break
        if lb is None:
            lb = hi + step
        best = None   # (key, kind, j, fix)

        def consider(x, fix, order, kind, j):
            nonlocal best
            if x is None or x > hi or fix is None:
                return
            key = (x, fix[1] if fix[0] == "push" else 0, fix[0] == "wire", order)
            if best is None or key < best[0]:
                best = (key, kind, j, fix)

        def next_fix(j, ok):
            """What makes ok() hold for lower track j: nothing, a wire move, or a move
            of the track and all after it (only of a track beyond every track placed)."""
            if j >= len(refs) or ok(refs[j]):
                return ("none", 0)
            d = wire_fix(j, ok)
            if d is not None:
                return ("wire", d)
            if not movable or (prev is not None and refs[j].x <= prev.x) or any(r.fixed for r in refs[j:]):
                return None
            p = step
            while not ok(Track(lower, refs[j].x + p, wire=refs[j].wire + p)):
                p += step
                if p > far:
                    return None
            return ("push", p)

        for j, t in enumerate(refs):
            if t.x - reach > (best[0][0] if best else hi) + reach:
                break
            # on track j: the overlap criterion, the previous reference track, then the next
            x = _first(lambda x: overlap_ok(st, lower, t.x, upper, x) and touches(st, cut, t, x)
                       and (j == 0 or ref_ok(st, cut, refs[j - 1], x, spacing)),
                       max(lb, t.x - reach), step, t.x + reach)
            if x is not None:
                consider(x, next_fix(j + 1, lambda r, x=x: ref_ok(st, cut, r, x, spacing)), 0, "on", j)
        if refs and between:
            for j in range(-1 if prev is None else 0, len(refs)):
                left = refs[j] if j >= 0 else None
                if left is not None and left.x - reach > (best[0][0] if best else hi) + reach:
                    break
                if left is not None and prev is not None and prev.x > left.x:
                    continue        # one track between two lower ones
                x0 = lb if left is None else max(lb, left.x)
                x = _first(lambda x: left is None or between_ok(st, cut, left, x), x0, step, x0 + far)
                if x is not None:
                    consider(x, next_fix(j + 1, lambda r, x=x: r.x > x and between_ok(st, cut, r, x)),
                             1, "between", j)
        if free or not refs:
            consider(lb, ("none", 0), 2, "free", None)
        if req and (best is None or best[0][0] > req[0]
                    or not track_gap_ok(st, upper, best[0][0], req[0], spacing)):
            r = req.pop(0)
            if prev is not None and not track_gap_ok(st, upper, prev, r, spacing):
                raise ValueError(f"required {upper} track at {r} is too close to the one at {prev.x}")
            kind, j = "free", None
            for m, t in enumerate(refs):
                if overlap_ok(st, lower, t.x, upper, r) and touches(st, cut, t, r) and all(
                        ref_ok(st, cut, refs[k], r, spacing) for k in (m - 1, m + 1) if 0 <= k < len(refs)):
                    kind, j = "on", m
                    break
            out.append(Track(upper, r, kind, j, fixed=True))
            continue
        if best is None:
            break
        (x, *_k), kind, j, (fix, amount) = best
        if fix == "wire":
            refs[j + 1].wire += amount
        elif fix == "push":
            moves += 1
            for r in refs[j + 1:]:
                r.moved(amount)
        out.append(Track(upper, x, kind, j))
    _centre(st, out, refs, cut, spacing)
    return out, moves


def _centre(st, out, refs, cut, spacing):
    """Move each 'on' track, last first, toward the centre of the lower track it
    sits on as far as every condition still holds: the count stays, and a cut
    on it lands on the middle of the lower wire where the rules leave room."""
    for k in range(len(out) - 1, -1, -1):
        t = out[k]
        if t.kind != "on" or t.fixed:
            continue
        ref = refs[t.ref]
        step = st.grid if ref.x > t.x else -st.grid
        while t.x != ref.x:
            x = t.x + step
            ok = (overlap_ok(st, ref.layer, ref.x, t.layer, x) and touches(st, cut, ref, x)
                  and all(ref_ok(st, cut, refs[m], x, spacing) for m in (t.ref - 1, t.ref + 1)
                          if 0 <= m < len(refs))
                  and (k == 0 or track_gap_ok(st, t.layer, out[k - 1], x, spacing))
                  and (k + 1 == len(out) or track_gap_ok(st, t.layer, x, out[k + 1], spacing)))
            if not ok:
                break
            t.x = t.wire = x


def place(st, lo, hi, axis="x", spacing=WIRE_TO_CUT, kind="nonuniform", required=None):
    """Tracks of every layer of ``st`` with centres in [lo, hi] along ``axis``
    ('x': vertical tracks, 'y': horizontal ones). ``required``: {layer: [positions]}
    where a track of that layer must be (non-uniform grid only)."""
    required = required or {}
    if spacing not in SPACINGS:
        raise ValueError(f"track spacing {spacing!r}: one of {SPACINGS}")
    if kind == "uniform":
        # every layer on every line, the lines at the coarsest layer's pitch (a
        # required position of any layer takes the place of a line it would crowd)
        P = max(st.pitch(L.name, spacing) for L in st.layers)
        req = sorted({x for v in required.values() for x in v})
        xs, x = [], lo
        while x <= hi or req:
            if req and (x > req[0] or req[0] - x < P):
                if xs and req[0] - xs[-1] < P:
                    raise ValueError(f"required tracks at {xs[-1]} and {req[0]} are closer than the uniform pitch {P}")
                xs.append(req.pop(0))
                x = xs[-1] + P
                continue
            if x > hi:
                break
            xs.append(x)
            x += P
        res = Placement()
        for k, L in enumerate(st.layers):
            res.tracks[L.name] = [Track(L.name, x, "ref" if k == 0 else "on", None if k == 0 else i)
                                  for i, x in enumerate(xs)]
        return res
    if kind != "nonuniform":
        raise ValueError(f"grid kind {kind!r}: one of {KINDS}")
    d = _axis_dir(axis)
    res = Placement()
    base = st.layers[0].name
    res.tracks[base] = place_reference(st, base, lo, hi, spacing, required.get(base, ()))
    for k in range(1, len(st.layers)):
        lower, upper = st.layers[k - 1], st.layers[k]
        c = st.cut_between(lower.name, upper.name)
        tr, moves = place_layer(st, res.tracks[lower.name], upper.name, lo, hi, spacing,
                                movable=(k == 1),
                                between=(c.between is not None and lower.direction == d),
                                free=(lower.direction not in (d, "either")
                                      and st.pitch(upper.name, spacing) < st.pitch(lower.name, spacing)),
                                required=required.get(upper.name, ()))
        res.tracks[upper.name] = tr
        res.moves += moves
    # the bottom layer's tracks moved past the region's end are dropped (a track
    # above that sat on one of them keeps no cut down)
    kept = [t for t in res.tracks[base] if t.x <= hi]
    if len(st.layers) > 1:
        for t in res.tracks[st.layers[1].name]:
            if t.kind == "on" and t.ref >= len(kept):
                t.kind, t.ref = "free", None
    res.tracks[base] = kept
    return res
