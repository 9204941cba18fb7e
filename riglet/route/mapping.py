"""A cell's routing problem mapped onto the grid: track origin, pins, obstacles.

Seed paper: "Positioning of Wiring Tracks", "Assignment of Pins to Virtual
Grids", "Assignment of Obstacles to Virtual Grids", "Wiring Obstacles", "Via
Obstacles", "Equivalent Pins", "Virtual Pins".

* Track origin: the grid is built over twice the larger dimension of the
  problem and the pins are slid over it from offset 0 to the region's width
  (height), in steps of half the narrowest wire width (on the manufacturing
  grid); the offset with the least sum of pin offsets xi (distance of each
  pin to the nearest track of its layer) wins, the lowest offset on a tie.
* Pins: a pin is aligned with a track of its layer when a wire on the track
  fits inside the pin, or the track runs through the pin's centre. In each
  axis a pin takes its aligned lines, else the nearest line of its layer on
  each side; so a pin blocks 1, 2 or 4 grid points (a pin aligned with
  several lines in an axis, an area pin, has each of them as an equivalent
  terminal). Every grid point keeps the list of pins blocking it. Each pin is
  then assigned the grid points it is aligned with, else one of its points
  blocked by no pin of another net (the nearest); where there is none the
  mapping stops with ``UnassignablePin`` naming the pin and its net (the
  paper's local gridless routing to a farther point is not done).
* Components: pins of one net with the same ``group`` are equivalent pins,
  one component (both ends of a gate strip, the cuts of an arrayed contact, a
  rail). A virtual pin is an optional terminal of its component: it blocks no
  grid point for other nets until the router connects it.
* Obstacles: a rectangle on a routing layer (wiring obstacle) or for a cut
  (via obstacle) becomes a virtual rectangle of grid points: the points inside
  it (the paper's definition, ``space=None``), or the points whose shape (a
  wire of the layer; the cut's landing) would come closer to it than
  ``space``. An obstacle with a ``net`` does not block that net.
* Wiring obstacles of a cell: no poly over or near diffusion (poly.4); no
  other net's li1 over the li1 of an arrayed diffusion contact.
* Via obstacles: a diffusion or poly shape narrower than cut + 2 x enclosure
  (across; + 2 x end enclosure along) takes no cut.
"""
from dataclasses import dataclass, field

from riglet.route import tracks as T
from riglet.route.grid import Grid, build_axis


@dataclass(frozen=True)
class Pin:
    name: str
    net: str
    layer: str
    rect: tuple             # x0, y0, x1, y1
    group: str = None       # pins of one net with the same group are equivalent
    virtual: bool = False   # optional terminal: blocks nothing until connected

    @property
    def component(self):
        return (self.net, self.group or self.name)


@dataclass(frozen=True)
class Obstacle:
    layer: str              # routing layer (wiring) or cut name (via)
    rect: tuple
    kind: str = "wiring"    # wiring | via
    net: str = None         # the net it does not block
    space: int = None       # keep-out; None: the points inside it (the paper's rule)
    why: str = ""


@dataclass
class Problem:
    region: tuple           # x0, y0, x1, y1
    pins: list
    obstacles: list = field(default_factory=list)


class UnassignablePin(ValueError):
    pass


@dataclass
class Mapped:
    grid: Grid
    origin: tuple                                    # track origin offsets (ox, oy)
    xi: tuple                                        # the least sum of pin offsets in x and y
    blocking: dict = field(default_factory=dict)     # (i, j) -> [pin names]
    points: dict = field(default_factory=dict)       # pin name -> [(i, j)] it blocks
    assigned: dict = field(default_factory=dict)     # pin name -> [(i, j)] its terminals
    components: dict = field(default_factory=dict)   # (net, group) -> [pin names]
    virtual: dict = field(default_factory=dict)      # (layer, i, j) -> component
    obstacles: dict = field(default_factory=dict)    # layer or cut -> {(i, j): set of nets it spares}
    rects: list = field(default_factory=list)        # (obstacle, (i0, i1, j0, j1) or None)

    def blocked(self, layer, i, j, net=None):
        """Is grid point (i, j) closed to ``net`` on ``layer`` (or to a cut named so)?"""
        spare = self.obstacles.get(layer, {}).get((i, j))
        return spare is not None and net not in spare


# ---- pins ---------------------------------------------------------------------
def _aligned_iv(st, pin, axis):
    """Track centres (half units) at which a track is aligned with the pin in ``axis``."""
    a, b = (pin.rect[0], pin.rect[2]) if axis == "x" else (pin.rect[1], pin.rect[3])
    w = st.layer(pin.layer).width
    if b - a >= w:
        return (2 * a + w, 2 * b - w)
    return (a + b, a + b)


def _offset(t, iv):
    """Distance (half units) from track centre t (half units) to interval iv."""
    return max(iv[0] - t, 0, t - iv[1])


def pin_lines(axis, pin):
    """Lines of ``axis`` the pin takes: aligned ones, else the nearest on each side."""
    st = axis.st
    cand = axis.lines_of(pin.layer) or list(range(len(axis)))
    iv = _aligned_iv(st, pin, axis.axis)
    at = [(axis.track(i, pin.layer).x if axis.track(i, pin.layer) else axis.pos[i]) for i in cand]
    aligned = [i for i, t in zip(cand, at) if _offset(2 * t, iv) == 0]
    if aligned:
        return aligned, True
    c2 = (iv[0] + iv[1]) // 2
    below = [i for i, t in zip(cand, at) if 2 * t < c2]
    above = [i for i, t in zip(cand, at) if 2 * t > c2]
    return [i for i in (below[-1:] + above[:1])], False


def xi(axis, pins):
    """Sum over pins of the distance (half units) to the nearest track of the pin's layer."""
    total = 0
    for p in pins:
        iv = _aligned_iv(axis.st, p, axis.axis)
        cand = axis.lines_of(p.layer) or list(range(len(axis)))
        ts = [axis.track(i, p.layer).x if axis.track(i, p.layer) else axis.pos[i] for i in cand]
        total += min(_offset(2 * t, iv) for t in ts)
    return total


def choose_origin(st, problem, spacing=T.WIRE_TO_CUT, kind="nonuniform", step=None):
    """Track origin by the paper's offset minimisation: returns ((ox, oy), (xi_x, xi_y)),
    the grid starting ox, oy before the region's low corner."""
    x0, y0, x1, y1 = problem.region
    big = 2 * max(x1 - x0, y1 - y0)
    if step is None:
        half = min(L.width for L in st.layers if any(p.layer == L.name for p in problem.pins)) // 2 \
            if problem.pins else st.grid
        step = max(st.grid, half - half % st.grid)
    pins = [p for p in problem.pins if not p.virtual]
    out = []
    for axis, lo, hi, size in (("x", x0, x1, x1 - x0), ("y", y0, y1, y1 - y0)):
        ax = build_axis(st, 0, big, axis, spacing, kind)
        best = None
        for o in range(0, size + 1, step):
            moved = [Pin(p.name, p.net, p.layer, _shift(p.rect, o - lo if axis == "x" else 0,
                                                        o - lo if axis == "y" else 0)) for p in pins]
            v = xi(ax, moved)
            if best is None or v < best[1]:
                best = (o, v)
        out.append(best)
    return (out[0][0], out[1][0]), (out[0][1], out[1][1])


def _shift(rect, dx, dy):
    return (rect[0] + dx, rect[1] + dy, rect[2] + dx, rect[3] + dy)


def grid_for(st, problem, spacing=T.WIRE_TO_CUT, kind="nonuniform", origin=None):
    """The grid of ``problem``: built from the chosen origin (the offset
    minimisation unless ``origin`` is given) and cut to the region."""
    x0, y0, x1, y1 = problem.region
    if origin is None:
        origin, _xi = choose_origin(st, problem, spacing, kind)
    big = 2 * max(x1 - x0, y1 - y0)
    ox, oy = origin
    gx = build_axis(st, 0, big, "x", spacing, kind).shifted(x0 - ox).window(x0, x1)
    gy = build_axis(st, 0, big, "y", spacing, kind).shifted(y0 - oy).window(y0, y1)
    return Grid(gx, gy), origin


def map_problem(st, problem, spacing=T.WIRE_TO_CUT, kind="nonuniform", origin=None):
    """Grid, pins, components and obstacles of ``problem``."""
    grid, origin = grid_for(st, problem, spacing, kind, origin)
    xs = (xi(grid.x, [p for p in problem.pins if not p.virtual]),
          xi(grid.y, [p for p in problem.pins if not p.virtual]))
    m = Mapped(grid, origin, xs)
    aligned = {}
    for p in sorted(problem.pins, key=lambda p: p.name):
        m.components.setdefault(p.component, []).append(p.name)
        (ii, ax), (jj, ay) = pin_lines(grid.x, p), pin_lines(grid.y, p)
        pts = [(i, j) for i in ii for j in jj]
        if not pts:
            raise UnassignablePin(f"pin {p.name} of net {p.net}: no {p.layer} grid point near "
                                  f"{_fmt(st, p.rect)} in the region")
        m.points[p.name] = pts
        aligned[p.name] = ax and ay
        if p.virtual:
            for pt in pts:
                m.virtual[(p.layer,) + pt] = p.component
            continue
        for pt in pts:
            m.blocking.setdefault(pt, []).append(p.name)
    nets = {p.name: p.net for p in problem.pins}
    for p in sorted(problem.pins, key=lambda p: p.name):
        if p.virtual:
            continue
        pts = m.points[p.name]
        if aligned[p.name]:
            m.assigned[p.name] = pts
            continue
        free = [pt for pt in pts if all(nets[q] == p.net for q in m.blocking[pt])]
        if not free:
            others = sorted({q for pt in pts for q in m.blocking[pt] if nets[q] != p.net})
            raise UnassignablePin(
                f"pin {p.name} of net {p.net} ({p.layer} at {_fmt(st, p.rect)}) cannot be assigned: "
                f"each of its grid points {pts} is also blocked by "
                + ", ".join(f"{q} (net {nets[q]})" for q in others))
        cx, cy = (p.rect[0] + p.rect[2]) / 2, (p.rect[1] + p.rect[3]) / 2
        m.assigned[p.name] = [min(free, key=lambda pt: (abs(grid.x.pos[pt[0]] - cx) + abs(grid.y.pos[pt[1]] - cy), pt))]
    om = obstacle_map(grid, problem.obstacles)
    m.obstacles, m.rects = om.obstacles, om.rects
    return m


def _fmt(st, rect):
    if st.unit == "nm":
        return "(" + ", ".join(f"{v / 1000:g}" for v in rect) + ") um"
    return "(" + ", ".join(f"{v:g}" for v in rect) + f") {st.unit}"


# ---- obstacles ------------------------------------------------------------------
def _shape(st, ob):
    """Half width of the shape that a grid point puts on the obstacle's layer."""
    names = st.names
    if ob.layer in names:
        return st.layer(ob.layer).width
    c = st.cut(ob.layer)
    return c.size


def _hit_axis(st, ob, t, lo, hi):
    if ob.space is None:
        return lo <= t <= hi
    w = _shape(st, ob)
    return T._gap(T._iv(t, w), (2 * lo, 2 * hi)) < 2 * ob.space


def _hit(grid, ob, i, j):
    st = grid.st
    lay = ob.layer if ob.layer in st.names else None
    tx = grid.x.track(i, lay) if lay else None
    ty = grid.y.track(j, lay) if lay else None
    x = tx.x if tx else grid.x.pos[i]
    y = ty.x if ty else grid.y.pos[j]
    return _hit_axis(st, ob, x, ob.rect[0], ob.rect[2]) and _hit_axis(st, ob, y, ob.rect[1], ob.rect[3])


def virtual_rect(grid, ob):
    """(i0, i1, j0, j1): the least and greatest grid coordinates the obstacle
    blocks, or None where it blocks no grid point."""
    ii = [i for i in range(len(grid.x)) if any(_hit(grid, ob, i, j) for j in range(len(grid.y)))]
    jj = [j for j in range(len(grid.y)) if any(_hit(grid, ob, i, j) for i in ii)]
    if not ii or not jj:
        return None
    return min(ii), max(ii), min(jj), max(jj)


def via_obstacle(st, shape, rect):
    """A ``shape`` ('diff' or 'poly') rectangle narrower than its cut plus twice the
    enclosure (across), or shorter than the cut plus twice the end enclosure
    (along), takes no cut: (True, why) or (False, '')."""
    cut, enc, enc_end = st.landing_rule(shape)
    w, h = rect[2] - rect[0], rect[3] - rect[1]
    small, big = min(w, h), max(w, h)
    need, need_end = cut.size + 2 * enc, cut.size + 2 * enc_end
    if small < need:
        return True, f"{shape} {small} < {cut.name} {cut.size} + 2 x {enc} = {need}"
    if big < need_end:
        return True, f"{shape} {big} < {cut.name} {cut.size} + 2 x {enc_end} = {need_end}"
    return False, ""


def via_obstacles(st, shapes):
    """Via obstacles (kind 'via', for the cut landing on each shape) of the shapes
    [(shape, rect)] too small for a cut; the cut keeps out of the shape itself."""
    out = []
    for shape, rect in shapes:
        bad, why = via_obstacle(st, shape, rect)
        if bad:
            cut, _e, _ee = st.landing_rule(shape)
            out.append(Obstacle(cut.name, rect, "via", why=why))
    return out


def wiring_obstacles(st, r, diffusions=(), contact_li1=()):
    """Wiring obstacles of a cell: poly keeps poly.4 from every diffusion
    [(rect)] (no poly over diffusion but the gates, which are pins), and other
    nets' li1 keep li.3 from the li1 of an arrayed diffusion contact [(net, rect)]."""
    out = [Obstacle("poly", d, "wiring", space=r.poly_space_diff, why="poly over diffusion (poly.4)")
           for d in diffusions]
    out += [Obstacle("li1", rect, "wiring", net=net, space=st.layer("li1").space,
                     why="li1 over an arrayed diffusion contact (li.3)") for net, rect in contact_li1]
    return out


def obstacle_map(grid, obstacles):
    """A Mapped holding only ``obstacles`` on ``grid`` (pins given elsewhere)."""
    m = Mapped(grid, (0, 0), (0, 0))
    for ob in obstacles:
        r = virtual_rect(grid, ob)
        m.rects.append((ob, r))
        if r is None:
            continue
        i0, i1, j0, j1 = r
        d = m.obstacles.setdefault(ob.layer, {})
        for i in range(i0, i1 + 1):
            for j in range(j0, j1 + 1):
                if _hit(grid, ob, i, j):
                    mine = {ob.net} if ob.net else set()
                    d[(i, j)] = mine if (i, j) not in d else d[(i, j)] & mine
    return m
