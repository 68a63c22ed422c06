"""Contacted guard rings: a ptap substrate ring and an ntap isolation ring in NWell."""

import klayout.db as db

from henquad.draw import Drawing


def _ring(drawing, inner, width):
    outer = inner.enlarged(width, width)
    dbu = drawing.layout.dbu
    return outer, db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))


def _contacts(drawing, inner, width):
    """One row of contacts along each side; the side rows stop short of the corners."""
    kit = drawing.kit
    enclosure = kit.rule("Cnt_c")
    end = max(enclosure, kit.rule("Cnt_b") - enclosure)
    outer = inner.enlarged(width, width)
    for y1, y2 in ((outer.bottom, inner.bottom), (inner.top, outer.top)):
        drawing.cuts("Cont", db.DBox(outer.left, y1, outer.right, y2), enclosure)
    for x1, x2 in ((outer.left, inner.left), (inner.right, outer.right)):
        drawing.cuts("Cont", db.DBox(x1, inner.bottom, x2, inner.top), enclosure, end)


def contact_row_width(kit):
    """The narrowest Activ that holds a row of contacts."""
    return kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")


def _tap_ring(kit, layout, cell, inner, net, width, cover, margin_rule):
    drawing = Drawing(kit, layout, cell)
    width = drawing.snap(width or contact_row_width(kit))
    _, ring = _ring(drawing, inner, width)
    drawing.region("Activ.drawing", ring)
    drawing.region("Metal1.drawing", ring)
    margin = drawing.snap(kit.rule(margin_rule))
    cover_outer, cover_ring = _ring(drawing, inner.enlarged(-margin, -margin), width + 2 * margin)
    drawing.region(cover, cover_ring)
    _contacts(drawing, inner, width)
    _label(drawing, inner, width, net)
    return cover_outer


def substrate_ring(kit, layout, cell, inner, net="VSS", width=None):
    """A closed, contacted ptap ring around the box inner; returns the box that its pSD covers."""
    return _tap_ring(kit, layout, cell, inner, net, width, "pSD.drawing", "pSD_c1")


def isolation_ring(kit, layout, cell, inner, net="VDD", width=None):
    """A closed, contacted ntap ring in an NWell ring around the box inner; returns the box of the well."""
    return _tap_ring(kit, layout, cell, inner, net, width, "NWell.drawing", "NW_e")


def _label(drawing, inner, width, net):
    outer = inner.enlarged(width, width)
    x = inner.center().x
    drawing.pin("Metal1", net, db.DBox(x - width, outer.bottom, x + width, inner.bottom))
