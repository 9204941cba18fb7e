"""DELIBERATE TEST BUGS: damaged copies of riglet_decapdh, made by the tests only
(for the LVS tests; nothing in riglet/ makes one).

floating_gate: the two licons of the bottom row's n gate pad removed: that
    nfet's gate is left floating (the only contact of its gate node).
gate_on_vgnd: the li1 joining the bottom n gate pad to the p device's VPWR
    column is cut and the pad dropped in li1 to the VGND rail: the nfet's gate
    is tied to the wrong rail.
"""
from riglet.cells import decapdh
from riglet.cells import template as T
from riglet.tech.rules import Rules

DAMAGES = ("floating_gate", "gate_on_vgnd")


def _pad_licons(lay, g):
    """Bottom-row pad licons, left to right (the first two are the n gate's)."""
    ls = [r for r in lay.rects["licon1"] if (r[1] + r[3]) // 2 == g.pad_y]
    return sorted(ls)


def damaged(r: Rules, damage):
    lay = decapdh.build(r)
    wn = round(decapdh.CELLS[decapdh.NAME]["devices"][0]["w"] * 1000)
    g = T.row_geom(r, wn)
    npad = _pad_licons(lay, g)[:2]
    assert len(npad) == 2 and npad[1][0] - npad[0][2] == r.licon_space
    if damage == "floating_gate":
        for c in npad:
            lay.rects["licon1"].remove(c)
        return lay
    if damage == "gate_on_vgnd":
        pad_lo = g.pad_y - r.licon_size // 2 - r.li_enc_licon_end
        # the li1 piece that takes the pad's li1 up to the p column: x-wide as one
        # li1 line, from the pad's li1 bottom up (it ends on the column's li1)
        lw = r.li_width // 2
        ext = [q for q in lay.rects["li1"]
               if q[1] == pad_lo and q[3] > T.ROW_H // 2 and q[3] < T.ROW_H and q[2] - q[0] == 2 * lw
               and q[0] > npad[1][2]]
        assert len(ext) == 1, ext
        lay.rects["li1"].remove(ext[0])
        x = (npad[0][0] + npad[1][2]) // 2
        x -= x % 5
        lay.add("li1", x - lw, 0, x + lw, pad_lo)
        return lay
    raise ValueError(damage)


def write(r: Rules, damage, path):
    return damaged(r, damage).write_gds(path)
