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
    count = 0
    for y1, y2 in ((outer.bottom, inner.bottom), (inner.top, outer.top)):
        count += drawing.cuts("Cont", db.DBox(outer.left, y1, outer.right, y2), enclosure)
    for x1, x2 in ((outer.left, inner.left), (inner.right, outer.right)):
        count += drawing.cuts("Cont", db.DBox(x1, inner.bottom, x2, inner.top), enclosure, end)
    return count


def contact_row_width(kit):
    """The narrowest Activ that holds a row of contacts."""
    return kit.rule("Cnt_a") + 2 * kit.rule("Cnt_c")


def substrate_ring(kit, layout, cell, inner, net="VSS", width=None):
    """A closed, contacted ptap ring around the box inner; returns the box it covers and its Metal1 ring."""
    drawing = Drawing(kit, layout, cell)
    width = drawing.snap(width or contact_row_width(kit))
    outer, ring = _ring(drawing, inner, width)
    drawing.region("Activ.drawing", ring)
    drawing.region("Metal1.drawing", ring)
    implant = drawing.snap(kit.rule("pSD_c1"))
    implant_outer, implant_ring = _ring(drawing, inner.enlarged(-implant, -implant), width + 2 * implant)
    drawing.region("pSD.drawing", implant_ring)
    _contacts(drawing, inner, width)
    _label(drawing, inner, width, net)
    return implant_outer


def isolation_ring(kit, layout, cell, inner, net="VDD", width=None):
    """A closed, contacted ntap ring in an NWell ring around the box inner; returns the box it covers."""
    drawing = Drawing(kit, layout, cell)
    width = drawing.snap(width or contact_row_width(kit))
    _, ring = _ring(drawing, inner, width)
    drawing.region("Activ.drawing", ring)
    drawing.region("Metal1.drawing", ring)
    well = drawing.snap(kit.rule("NW_e"))
    well_outer, well_ring = _ring(drawing, inner.enlarged(-well, -well), width + 2 * well)
    drawing.region("NWell.drawing", well_ring)
    _contacts(drawing, inner, width)
    _label(drawing, inner, width, net)
    return well_outer


def _label(drawing, inner, width, net):
    outer = inner.enlarged(width, width)
    x = inner.center().x
    drawing.pin("Metal1", net, db.DBox(x - width, outer.bottom, x + width, inner.bottom))
