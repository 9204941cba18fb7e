"""Substrate (p+ in p-substrate) and well (n+ in n-well) ties."""
from riglet.pcell.geom import Layout
from riglet.pcell.mos import cut_stack
from riglet.tech.rules import Rules


def tie(r: Rules, kind, x1, y1, x2, y2, name="tie"):
    """A tap rectangle with licon1 cuts and li1 over them.

    kind 'p': substrate tie (tap under psdm); 'n': well tie (tap under nsdm,
    inside an n-well drawn by the caller's template). The caller gives the
    tap rectangle; cuts are arrayed inside it with the tap enclosure.
    """
    lay = Layout(name)
    lay.add("tap", x1, y1, x2, y2)
    e = r.sdm_enc_diff
    lay.add("psdm" if kind == "p" else "nsdm", x1 - e, y1 - e, x2 + e, y2 + e)
    h = r.licon_size // 2
    xs = cut_stack(r, x1, x2, r.licon_size, r.licon_space, r.diff_enc_licon)
    ys = cut_stack(r, y1, y2, r.licon_size, r.licon_space, r.tap_enc_licon)
    if not xs or not ys:
        raise ValueError(f"{name}: tap too small for a licon")
    for x in xs:
        for y in ys:
            lay.add("licon1", x - h, y - h, x + h, y + h)
    lay.add("li1", xs[0] - h, ys[0] - h - r.li_enc_licon_end,
            xs[-1] + h, ys[-1] + h + r.li_enc_licon_end)
    if len(xs) * len(ys) < 2:
        lay.single("licon1/tap", f"one licon: tap {x2 - x1}x{y2 - y1} nm holds one cut")
    return lay
