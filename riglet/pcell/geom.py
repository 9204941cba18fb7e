"""One data model for layout: rectangles per layer in integer nm, and labels.

A PCell is a plain function returning a ``Layout``; a ``Layout`` can be
placed into another, written to GDS (gdstk) and to Magic's ``.mag``
(see ``magwrite``).
"""
from dataclasses import dataclass, field

import gdstk

from riglet import tech


@dataclass
class Label:
    text: str
    layer: str          # layer name of layers.yaml carrying the label and pin
    rect: tuple         # (x1, y1, x2, y2) nm: the pin shape under the label
    direction: str = "inout"   # input | output | inout
    use: str = "signal"        # signal | clock | power | ground


@dataclass
class Layout:
    name: str
    rects: dict = field(default_factory=dict)     # layer -> [(x1, y1, x2, y2)] nm
    labels: list = field(default_factory=list)
    size: tuple = None                            # (w, h) nm: the cell outline
    notes: list = field(default_factory=list)     # e.g. why a contact is single

    def add(self, layer, x1, y1, x2, y2):
        if x2 < x1:
            x1, x2 = x2, x1
        if y2 < y1:
            y1, y2 = y2, y1
        for v in (x1, y1, x2, y2):
            if v % 5:
                raise ValueError(f"off-grid coordinate {v} nm on {layer}")
        if x2 > x1 and y2 > y1:
            self.rects.setdefault(layer, []).append((x1, y1, x2, y2))
        return self

    def single(self, kind, reason):
        """Record why contacts of ``kind`` (see riglet.signoff.contacts.KINDS)
        have one cut here; the contact check reads these lines."""
        self.notes.append(f"single {kind}: {self.name}: {reason}")

    def add_label(self, text, layer, rect, direction="inout", use="signal"):
        self.labels.append(Label(text, layer, tuple(rect), direction, use))

    def place(self, other, dx=0, dy=0, mirror_y=False):
        """Copy other's shapes into self, shifted; mirror_y flips about y=0 first."""
        def tf(r):
            x1, y1, x2, y2 = r
            if mirror_y:
                y1, y2 = -y2, -y1
            return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)
        for layer, rs in other.rects.items():
            for r in rs:
                self.add(layer, *tf(r))
        for lb in other.labels:
            self.labels.append(Label(lb.text, lb.layer, tf(lb.rect), lb.direction, lb.use))
        self.notes.extend(other.notes)
        return self

    def bbox(self, layer):
        rs = self.rects.get(layer, [])
        if not rs:
            return None
        return (min(r[0] for r in rs), min(r[1] for r in rs),
                max(r[2] for r in rs), max(r[3] for r in rs))

    # ---- GDS ------------------------------------------------------------
    def gds_cell(self):
        cell = gdstk.Cell(self.name)
        lmap = tech.layers()
        for layer, rs in sorted(self.rects.items()):
            ly, dt = lmap[layer]["gds"]
            for x1, y1, x2, y2 in rs:
                cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000),
                                         layer=ly, datatype=dt))
        for lb in self.labels:
            ent = lmap[lb.layer]
            x1, y1, x2, y2 = lb.rect
            if "pin" in ent:
                ly, dt = ent["pin"]
                cell.add(gdstk.rectangle((x1 / 1000, y1 / 1000), (x2 / 1000, y2 / 1000),
                                         layer=ly, datatype=dt))
            ly, dt = ent.get("label", ent["gds"])
            cell.add(gdstk.Label(lb.text, ((x1 + x2) / 2000, (y1 + y2) / 2000),
                                 layer=ly, texttype=dt))
        if self.size:
            w, h = self.size
            for key in ("prboundary", "areaid_sc"):
                ly, dt = lmap[key]["gds"]
                cell.add(gdstk.rectangle((0, 0), (w / 1000, h / 1000), layer=ly, datatype=dt))
        return cell

    def write_gds(self, path):
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        lib.add(self.gds_cell())
        lib.write_gds(str(path))
        return path
