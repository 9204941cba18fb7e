"""Contact redundancy (S1, S6), measured on the layout.

A contact is a set of cuts of one cut layer that join the same piece of the
layer below to the same piece of the layer above, each cut within twice the
cut spacing of another cut of the set. A contact of one cut is *single*.

The generator records why a kind of contact could not be doubled (a notes
line ``single KIND: ...``, written by ``Layout.single``), or why the diffusion
contacts under one implant could not be (``single licon1/diff nsdm: ...``,
likewise psdm). The check lists every single-cut contact and fails on any with
no reason recorded for its kind (or for its kind under its implant): removing
one cut of a doubled pair is caught here, where LVS cannot see it.
"""
from dataclasses import dataclass, field
from pathlib import Path

from riglet import tech
from riglet.tech.rules import Rules

# kind -> (cut layer, layer below, layer above, rule-table name of the cut spacing)
KINDS = {
    "licon1/diff": ("licon1", "diff", "li1", "licon_space"),
    "licon1/tap": ("licon1", "tap", "li1", "licon_space"),
    "licon1/poly": ("licon1", "poly", "li1", "licon_space"),
    "mcon": ("mcon", "li1", "met1", "mcon_space"),
    "via": ("via", "met1", "met2", "via_space"),
}


@dataclass
class Result:
    contacts: dict = field(default_factory=dict)   # kind -> number of contacts
    singles: list = field(default_factory=list)    # [(kind, x_um, y_um, implant or None)]
    reasons: dict = field(default_factory=dict)    # kind -> recorded reason
    errors: list = field(default_factory=list)

    @property
    def unexplained(self):
        return [s for s in self.singles
                if s[0] not in self.reasons and f"{s[0]} {s[3]}" not in self.reasons]

    @property
    def ok(self):
        return not self.errors and not self.unexplained and sum(self.contacts.values()) > 0

    def summary(self):
        per = ", ".join(f"{k} {sum(1 for s in self.singles if s[0] == k)}/{n}"
                        for k, n in sorted(self.contacts.items()) if n)
        s = f"single/contacts: {per}"
        if self.unexplained:
            s += "; single with no recorded reason: " + ", ".join(
                f"{k} at ({x:.3f}, {y:.3f})" for k, x, y, _imp in self.unexplained[:6])
        if self.errors:
            s += "; " + "; ".join(self.errors)
        return s


def reasons(notes_text):
    """{kind: first recorded reason} from the generator's notes."""
    out = {}
    for line in notes_text.splitlines():
        if line.startswith("single "):
            kind, _, why = line[len("single "):].partition(": ")
            out.setdefault(kind, why)
    return out


IMPLANTS = ("nsdm", "psdm")


def implant_at(gds, top, points):
    """{(x_nm, y_nm): 'nsdm' | 'psdm' | None}: the implant under each point."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    lmap = tech.layers()
    regs = {}
    for name in IMPLANTS:
        l_, dt = lmap[name]["gds"]
        regs[name] = list(db.Region(cell.begin_shapes_rec(ly.layer(l_, dt))).merged().each())
    out = {}
    for x, y in points:
        pt = db.Point(x, y)
        out[(x, y)] = next((n for n in IMPLANTS if any(p.inside(pt) for p in regs[n])), None)
    return out


def measure(gds, top, mode="kit"):
    """{kind: [[cut boxes in nm] per contact]} measured on the GDS (klayout.db)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise ValueError(f"no cell {top} in {gds}")
    lmap = tech.layers()
    r = Rules(mode)

    def pieces(name):
        ly_, dt = lmap[name]["gds"]
        reg = db.Region(cell.begin_shapes_rec(ly.layer(ly_, dt)))
        return list(reg.merged().each())

    def piece_of(polys, pt):
        return next((i for i, p in enumerate(polys) if p.inside(pt)), None)

    cache = {}
    out = {}
    for kind, (cut, lo, hi, space) in KINDS.items():
        for name in (cut, lo, hi):
            if name not in cache:
                cache[name] = pieces(name)
        groups = {}
        for p in cache[cut]:
            b = p.bbox()
            c = b.center()
            a, z = piece_of(cache[lo], c), piece_of(cache[hi], c)
            if a is None or z is None:
                continue          # not this kind (or a cut with nothing above: DRC's business)
            groups.setdefault((a, z), []).append((b.left, b.bottom, b.right, b.top))
        reach = 2 * getattr(r, space)
        contacts = []
        for boxes in groups.values():
            contacts += _clusters(boxes, reach)
        out[kind] = contacts
    return out


def _clusters(boxes, reach):
    """Split boxes into sets whose members lie within ``reach`` (edge to edge) of another."""
    parent = list(range(len(boxes)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(boxes):
        for j in range(i):
            b = boxes[j]
            dx = max(0, max(a[0], b[0]) - min(a[2], b[2]))
            dy = max(0, max(a[1], b[1]) - min(a[3], b[3]))
            if dx <= reach and dy <= reach:
                parent[find(i)] = find(j)
    sets = {}
    for i, b in enumerate(boxes):
        sets.setdefault(find(i), []).append(b)
    return list(sets.values())


def check(gds, top, notes, mode="kit"):
    """Every single-cut contact of the GDS, each of a kind whose reason the notes record."""
    res = Result()
    try:
        res.reasons = reasons(Path(notes).read_text())
        singles = []
        for kind, contacts in measure(gds, top, mode).items():
            res.contacts[kind] = len(contacts)
            for c in contacts:
                if len(c) == 1:
                    x1, y1, x2, y2 = c[0]
                    singles.append((kind, (x1 + x2) // 2, (y1 + y2) // 2))
        imp = implant_at(gds, top, [(x, y) for _k, x, y in singles]) if singles else {}
        res.singles = [(k, x / 1000, y / 1000, imp.get((x, y))) for k, x, y in singles]
    except (OSError, ValueError) as e:
        res.errors.append(f"{type(e).__name__}: {e}")
    if not res.errors and not sum(res.contacts.values()):
        res.errors.append("no contacts measured (wrong top cell or empty layout?)")
    return res
