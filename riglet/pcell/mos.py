"""Transistor PCells: a diffusion chain of gates with contacted columns.

``mos_chain`` is the primitive the cells are built from: one diffusion island
of width ``w`` crossed by gates at every other column of pitch P (li1 width +
li1 space); each column between two gates (and at both ends) is a diffusion
column carrying a stack of licon1 cuts. ``mos`` is the fingered device
(``nf`` gates on one island, shared diffusion between fingers) with its gate
contacts, implant and well: a stand-alone PCell.

Coordinates: x of the first diffusion column is 0; the diffusion spans
y in [0, w]. All values are integer nm.
"""
from dataclasses import dataclass, field

from riglet.pcell.geom import Layout
from riglet.tech.rules import Rules


def pitch(r: Rules):
    """Column pitch: one li1 line and one li1 space."""
    return r.li_width + r.li_space


def cut_stack(r: Rules, lo, hi, size, space, enc):
    """Centres of as many cuts as fit in [lo, hi] with enclosure enc (nm)."""
    avail = hi - lo - 2 * enc
    n = max(0, (avail + space) // (size + space))
    if n == 0:
        return []
    span = n * size + (n - 1) * space
    start = lo + (hi - lo - span) // 2
    start -= start % 5
    return [start + size // 2 + i * (size + space) for i in range(n)]


@dataclass
class Chain:
    layout: Layout
    diff_cols: list          # [(x, net, (y_li_lo, y_li_hi), ncuts)]
    gate_cols: list          # [(x, net)]
    notes: list = field(default_factory=list)


def mos_chain(r: Rules, kind, w, l, gates, nets, contacted=None, name="chain", li_lo=None,
              col_pitch=None, li_bounds=None, xs=None):
    """gates: gate nets (len G); nets: diffusion nets (len G+1), left to right.

    contacted[i] False leaves diffusion column i without cuts (a series node).
    li_lo: lowest y the li1 over the cuts may reach (to keep li1 space from a
    rail below); the cut stack moves up as far as the diffusion enclosure allows.
    col_pitch: distance between a diffusion column and the next gate (default:
    one li1 pitch); a larger one makes room for long gates (a decap's).
    li_bounds: net -> (lo, hi), the y range (None: open) that the li1 over a
    column of that net must stay in; its cuts are as many as fit there, as low
    as they can sit. It replaces li_lo for the columns it is given.
    xs: x of every column, diffusion and gate alternating from the first
    diffusion column (at 0), where the columns are not evenly spaced: a
    contacted column at least ``col_pitch`` from the gates beside it, two gates
    at least the poly space apart (an uncontacted column between them).
    """
    assert len(nets) == len(gates) + 1
    contacted = contacted or [True] * len(nets)
    P = col_pitch or pitch(r)
    if col_pitch and l > 2 * P - r.licon_size - 2 * r.licon_space_gate:
        raise ValueError(f"{name}: l={l} nm does not fit between contacted columns at pitch {P} nm")
    lay = Layout(name)
    half = r.licon_size // 2
    if xs is None:
        xs = [P * k for k in range(2 * len(gates) + 1)]
    elif len(xs) != 2 * len(gates) + 1 or xs[0] != 0 or any(
            b - a < P for k, (a, b) in enumerate(zip(xs, xs[1:])) if contacted[(k + 1) // 2]) or any(
            b - a < l + r.poly_space for a, b in zip(xs[1::2], xs[3::2])):
        raise ValueError(f"{name}: column positions {xs} for {len(gates)} gates at pitch {P} nm")
    x_last = xs[-1]
    # diffusion: licon end enclosure beyond the outer columns
    ext = half + r.diff_enc_licon_end
    lay.add("diff", -ext, 0, x_last + ext, w)
    ch = Chain(lay, [], [])
    ys = cut_stack(r, 0, w, r.licon_size, r.licon_space, r.diff_enc_licon)
    if not ys:
        raise ValueError(f"w={w} nm too narrow for a licon")
    if li_lo is not None:
        up = li_lo - (ys[0] - half - r.li_enc_licon_end)
        if up > 0:
            up += (-up) % 5
            if ys[-1] + half + up > w - r.diff_enc_licon:
                raise ValueError(f"{name}: no room for the cuts above li1 y={li_lo}")
            ys = [y + up for y in ys]
    base_ys = ys
    for i, net in enumerate(nets):
        x = xs[2 * i]
        if not contacted[i]:
            continue
        ys = base_ys
        if li_bounds is not None:
            blo, bhi = li_bounds(net)
            e = r.li_enc_licon_end
            a = max(r.diff_enc_licon, (blo + e) if blo is not None else r.diff_enc_licon)
            b = min(w - r.diff_enc_licon, (bhi - e) if bhi is not None else w)
            n = max(0, (b - a + r.licon_space) // (r.licon_size + r.licon_space))
            if n == 0:
                raise ValueError(f"{name}: no licon fits for {net} between li1 y={blo} and {bhi}")
            ys = [a + half + k * (r.licon_size + r.licon_space) for k in range(n)]
            ys = [y + (-y) % 5 for y in ys]
        for y in ys:
            lay.add("licon1", x - half, y - half, x + half, y + half)
        lo = ys[0] - half - r.li_enc_licon_end
        hi = ys[-1] + half + r.li_enc_licon_end
        lay.add("li1", x - r.li_width // 2, lo, x + r.li_width // 2, hi)
        ch.diff_cols.append((x, net, (lo, hi), len(ys)))
        if len(ys) < 2:
            ch.notes.append(f"single licon1/diff: {name}: diffusion column {i} ({net}) "
                            f"has one licon: w={w} nm holds one cut")
    for i, g in enumerate(gates):
        x = xs[2 * i + 1]
        lay.add("poly", x - l // 2, -r.poly_endcap, x + l // 2, w + r.poly_endcap)
        ch.gate_cols.append((x, g))
    return ch


def poly_contact(r: Rules, x, yc, name="pc"):
    """A poly pad with one licon1 at (x, yc), li1 over it and npc around it.

    Returns (layout, poly rect). One cut: a second cut needs a pad taller
    than the gap between the n and p diffusions of a row.
    """
    lay = Layout(name)
    h = r.licon_size // 2
    lay.add("licon1", x - h, yc - h, x + h, yc + h)
    pad = (x - h - r.poly_enc_licon, yc - h - r.poly_enc_licon_end,
           x + h + r.poly_enc_licon, yc + h + r.poly_enc_licon_end)
    lay.add("poly", *pad)
    e = r.npc_enc_polycon
    lay.add("npc", x - h - e, yc - h - e, x + h + e, yc + h + e)
    lay.add("li1", x - r.li_width // 2, yc - h - r.li_enc_licon_end,
            x + r.li_width // 2, yc + h + r.li_enc_licon_end)
    return lay, pad


def mos(r: Rules, kind, w, l, nf=1, name=None):
    """Fingered sky130_fd_pr__nfet_01v8 (kind 'n') or __pfet_01v8_hvt ('p').

    Shared diffusion between fingers; source/drain columns alternate S, D, S ...;
    each gate carries a poly contact above the diffusion. Includes implant
    (nsdm/psdm), and for 'p' the n-well and hvtp.
    """
    name = name or f"{kind}fet_w{w}_l{l}_nf{nf}"
    nets = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    ch = mos_chain(r, kind, w, l, ["G"] * nf, nets, name=name)
    lay = ch.layout
    yc = w + r.polycon_space_diff + r.licon_size // 2
    yc += (-yc) % 5
    for x, _ in ch.gate_cols:
        pc, pad = poly_contact(r, x, yc)
        lay.place(pc)
        lay.add("poly", x - l // 2, w, x + l // 2, pad[1] + 5)
    x1, y1, x2, y2 = lay.bbox("diff")
    e = r.sdm_enc_diff
    lay.add("nsdm" if kind == "n" else "psdm", x1 - e, y1 - e, x2 + e, y2 + e)
    if kind == "p":
        e = r.nwell_enc_pdiff
        lay.add("nwell", x1 - e, y1 - e, x2 + e, y2 + e)
        e = r.hvtp_enc_pdiff
        lay.add("hvtp", x1 - e, y1 - e, x2 + e, y2 + e)
    lay.notes.extend(ch.notes)
    lay.single("licon1/poly", "poly contacts have one licon each (pad height)")
    return lay
