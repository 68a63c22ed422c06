"""Geometry queries on a built GDS for the layout tests."""

import klayout.db as db

from henquad.kit import Kit

KIT = Kit()


def region(layout, name):
    top = layout.top_cell()
    index = layout.find_layer(*KIT.layer(name))
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def texts(layout, name):
    top = layout.top_cell()
    index = layout.find_layer(*KIT.layer(name))
    found = {}
    if index is not None:
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = shape.text_pos
    return found


def net(layout, start):
    """Metal1, Via1 and Metal2 connected to a point on Metal2, grown until nothing more joins."""
    metal1 = region(layout, "Metal1.drawing")
    via1 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*KIT.layer("Via1.drawing"))))
    metal2 = region(layout, "Metal2.drawing")
    on2 = metal2.interacting(db.Region(db.Box(start, start).enlarged(1, 1)))
    on1 = db.Region()
    size = None
    while size != (on1.count(), on2.count()):
        size = (on1.count(), on2.count())
        vias = via1.interacting(on2) + via1.interacting(on1)
        on1 = metal1.interacting(vias)
        on2 = metal2.interacting(vias) + metal2.interacting(on2)
        on2.merge()
    return {"Metal1": on1, "Via1": via1.interacting(on2), "Metal2": on2}


def measures(parts):
    """Area and perimeter of each metal and the number of cuts, in database units."""
    return (parts["Metal1"].area(), parts["Metal1"].perimeter(),
            parts["Metal2"].area(), parts["Metal2"].perimeter(), parts["Via1"].count())


def rings(layout, name):
    """Polygons of a layer that have exactly one hole, largest first."""
    found = [polygon for polygon in region(layout, name).each() if polygon.holes() == 1]
    return sorted(found, key=lambda polygon: polygon.bbox().area(), reverse=True)
