"""DELIBERATE TEST BUGS: damaged copies of a built cell's GDS, made with gdstk by
the tests only, for the checks to catch (nothing in riglet/ makes one).

Each function reads ``src`` (a GDS with top cell ``top``), changes one thing
and writes ``dst``. The damage is located from the generator's own data
(grid columns, stick), not from fixed coordinates.
"""
import gdstk

LI1, MCON, MET1, POLY, LICON = (67, 20), (67, 44), (68, 20), (66, 20), (66, 44)
LI1_LBL = (67, 5)


def _load(src, top):
    lib = gdstk.read_gds(str(src))
    cell = {c.name: c for c in lib.cells}[top]
    return lib, cell


def _rects(cell, layer):
    out = []
    for p in cell.polygons:
        if (p.layer, p.datatype) == layer:
            (x1, y1), (x2, y2) = p.bounding_box()
            out.append((p, round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    return out


def met1_spacing(src, top, dst, gap_nm=100):
    """Stretch a met1 wire along its track until it is gap_nm from the next one."""
    lib, cell = _load(src, top)
    tracks = {}
    for p, x1, y1, x2, y2 in _rects(cell, MET1):
        if y2 - y1 < 400:                     # not a rail
            tracks.setdefault((y1, y2), []).append((x1, x2, p))
    for (y1, y2), segs in sorted(tracks.items()):
        segs.sort(key=lambda s: s[0])
        for a, b in zip(segs, segs[1:]):
            if b[0] - a[1] > gap_nm:
                cell.remove(a[2])
                cell.add(gdstk.rectangle((a[0] / 1000, y1 / 1000), ((b[0] - gap_nm) / 1000, y2 / 1000),
                                         layer=MET1[0], datatype=MET1[1]))
                lib.write_gds(str(dst))
                return dst
    raise ValueError("no two met1 wires on one track")


def remove_cut(src, top, dst, layer, x_nm, y_nm):
    """Remove the cut (licon1 or mcon) whose centre is (x_nm, y_nm)."""
    lib, cell = _load(src, top)
    for p, x1, y1, x2, y2 in _rects(cell, layer):
        if (x1 + x2) // 2 == x_nm and (y1 + y2) // 2 == y_nm:
            cell.remove(p)
            lib.write_gds(str(dst))
            return dst
    raise ValueError(f"no cut at ({x_nm}, {y_nm})")


def swap_labels(src, top, dst, a, b):
    """Swap the texts of two pin labels (the pin shapes stay)."""
    lib, cell = _load(src, top)
    for lb in cell.labels:
        if lb.text == a:
            lb.text = b
        elif lb.text == b:
            lb.text = a
    lib.write_gds(str(dst))
    return dst


def cut_poly(src, top, dst, x_nm, y_lo_nm, y_hi_nm):
    """Cut every poly shape crossing column x between y_lo and y_hi."""
    lib, cell = _load(src, top)
    hole = gdstk.rectangle(((x_nm - 200) / 1000, y_lo_nm / 1000), ((x_nm + 200) / 1000, y_hi_nm / 1000))
    polys = [p for p in cell.polygons if (p.layer, p.datatype) == POLY]
    for p in polys:
        cell.remove(p)
    kept = gdstk.boolean(polys, hole, "not", layer=POLY[0], datatype=POLY[1])
    cell.add(*kept)
    lib.write_gds(str(dst))
    return dst


NSDM, PSDM, NWELL = (93, 44), (94, 20), (64, 20)


def replace_rect(src, top, dst, layer, old_nm, new_nm):
    """Replace the rectangle ``old_nm`` (x1, y1, x2, y2) of ``layer`` by ``new_nm``:
    a shape moved or an edge pulled in, located from the generator's own Layout."""
    lib, cell = _load(src, top)
    for p, x1, y1, x2, y2 in _rects(cell, layer):
        if (x1, y1, x2, y2) == tuple(old_nm):
            cell.remove(p)
            a, b, c, d = (v / 1000 for v in new_nm)
            cell.add(gdstk.rectangle((a, b), (c, d), layer=layer[0], datatype=layer[1]))
            lib.write_gds(str(dst))
            return dst
    raise ValueError(f"no {layer} rectangle {old_nm}")


def edit_rects(src, top, dst, layer, cuts=(), adds=()):
    """Remove each rectangle of ``cuts`` (x1, y1, x2, y2 nm) from every shape of
    ``layer`` (a wire cut through), then add each of ``adds`` (a bridge): a link
    cut or a shape joined to another net, located by the caller from the
    generator's own data."""
    lib, cell = _load(src, top)
    if cuts:
        shapes = [p for p in cell.polygons if (p.layer, p.datatype) == layer]
        holes = [gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000)) for a, b, c, d in cuts]
        hit = [p for p in shapes if gdstk.boolean(p, holes, "and")]
        if not hit:
            raise ValueError(f"no {layer} shape under the cuts {list(cuts)}")
        for p in hit:
            cell.remove(p)
        cell.add(*gdstk.boolean(hit, holes, "not", layer=layer[0], datatype=layer[1]))
    for a, b, c, d in adds:
        cell.add(gdstk.rectangle((a / 1000, b / 1000), (c / 1000, d / 1000),
                                 layer=layer[0], datatype=layer[1]))
    lib.write_gds(str(dst))
    return dst
