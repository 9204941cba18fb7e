"""Generator properties: deterministic output, storage pairs split between rows."""
import hashlib

from riglet.cells import dicelat, stick
from riglet.signoff import storage
from riglet.tech.rules import Rules


def _digest(lay):
    return hashlib.sha256(repr(sorted((k, sorted(v)) for k, v in lay.rects.items())).encode()).hexdigest()


def test_same_inputs_same_cell():
    """Two routings of one stick in one process give the same shapes (fixed seed,
    every search limit a count)."""
    r = Rules("kit")
    a = stick.place_and_route(r, dicelat.NAME, dicelat.devices(), dicelat.STICK, dicelat.IO)
    b = stick.place_and_route(r, dicelat.NAME, dicelat.devices(), dicelat.STICK, dicelat.IO)
    assert _digest(a.layout) == _digest(b.layout)


def test_storage_pairs_in_different_rows():
    from riglet import cells
    b = cells.built(dicelat.NAME, "kit")
    ok, res = storage.check(b, dicelat.STORAGE_PAIRS)
    for a, c, ra, rc, d in res:
        print(f"{a} rows {ra} / {c} rows {rc}: {d:.3f} um")
    assert ok


def test_storage_check_catches_pair_in_one_row():
    # X1 and X2 share the bottom row: asked to keep them apart, the check fails
    from riglet import cells
    b = cells.built(dicelat.NAME, "kit")
    ok, res = storage.check(b, [("X1", "X2")])
    assert res[0][2] == res[0][3] == [0]
    assert not ok
