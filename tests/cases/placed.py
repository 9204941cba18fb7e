"""Instances of a test layout read back by their outlines (not their shapes)."""
import klayout.db as db

ORIENT = {0: "R0", 2: "R180", 4: "MX", 6: "MY"}


def boxes(gds, top):
    """[(cell name, orientation, (x0, y0, x1, y1) nm)] of top's instances, outlines
    (prBoundary 235/4 or areaid.sc 81/4) transformed as placed."""
    ly = db.Layout()
    ly.read(str(gds))
    out = []
    for inst in ly.cell(top).each_inst():
        c = inst.cell
        box = None
        for l, d in ((235, 4), (81, 4)):
            li = ly.find_layer(l, d)
            if li is not None and not c.bbox_per_layer(li).empty():
                box = c.bbox_per_layer(li)
                break
        b = box.transformed(inst.trans)
        f = round(ly.dbu * 1000)
        out.append((c.name, ORIENT[inst.trans.rot], (b.left * f, b.bottom * f, b.right * f, b.top * f)))
    return out
