"""Via stacks: li1-met1 (mcon) and met1-met2 (via), with as many cuts as fit."""
from riglet.pcell.geom import Layout
from riglet.pcell.mos import cut_stack
from riglet.tech.rules import Rules


def via_stack(r: Rules, x1, y1, x2, y2, top="met1", name="via"):
    """Cuts from li1 up to ``top`` over the rectangle (x1, y1)-(x2, y2) nm.

    Each cut layer gets an array of cuts inside the rectangle with its
    enclosures; the metal of each level covers the rectangle. Returns the
    layout; its notes say where only one cut fits.
    """
    lay = Layout(name)
    levels = [("li1", "mcon", "met1", r.mcon_size, r.mcon_space, 0, r.m1_enc_mcon, r.m1_enc_mcon_end)]
    if top == "met2":
        levels.append(("met1", "via", "met2", r.via_size, r.via_space,
                       r.m1_enc_via_end, r.m2_enc_via, r.m2_enc_via_end))
    for lo, cut, hi, size, space, enc_lo, enc_hi, enc_hi_end in levels:
        enc = max(enc_lo, enc_hi_end)
        xs = cut_stack(r, x1, x2, size, space, enc)
        ys = cut_stack(r, y1, y2, size, space, max(enc_lo, enc_hi))
        if not xs or not ys:
            raise ValueError(f"{name}: rectangle too small for one {cut}")
        h = size // 2
        for x in xs:
            for y in ys:
                lay.add(cut, x - h, y - h, x + h, y + h)
        lay.add(lo, x1, y1, x2, y2)
        lay.add(hi, x1, y1, x2, y2)
        if len(xs) * len(ys) < 2:
            lay.single(cut, f"one {cut}: {x2 - x1}x{y2 - y1} nm holds one cut")
    return lay
