import klayout.db as db

from layout_geometry import KIT, region, rings, texts


def closed_ring(layout, cover, outside=None):
    """The largest closed Activ ring wholly under cover, and clear of outside."""
    cover = region(layout, cover)
    for polygon in rings(layout, "Activ.drawing"):
        ring = db.Region(polygon)
        if (ring - cover).is_empty() and (outside is None or (ring & outside).is_empty()):
            return ring
    raise AssertionError("no closed Activ ring under the layer")


def contacted_on_every_side(layout, ring):
    contacts = region(layout, "Cont.drawing") & ring
    box = ring.bbox()
    depth = 1000
    sides = [db.Box(box.left, box.bottom, box.right, box.bottom + depth),
             db.Box(box.left, box.top - depth, box.right, box.top),
             db.Box(box.left, box.bottom + depth, box.left + depth, box.top - depth),
             db.Box(box.right - depth, box.bottom + depth, box.right, box.top - depth)]
    covered = (ring - region(layout, "Metal1.drawing")).is_empty()
    return covered and all(not (contacts & db.Region(side)).is_empty() for side in sides)


def labelled(layout, ring, net):
    position = texts(layout, "Metal1.pin")[net]
    ring_metal = region(layout, "Metal1.drawing").interacting(ring)
    return not (ring_metal & db.Region(db.Box(position, position).enlarged(1, 1))).is_empty()


def test_substrate_ring_is_closed_contacted_and_outermost(switch_quad_gds):
    ring = closed_ring(switch_quad_gds, "pSD.drawing", outside=region(switch_quad_gds, "NWell.drawing"))
    assert contacted_on_every_side(switch_quad_gds, ring)
    assert labelled(switch_quad_gds, ring, "VSS")
    inside = db.Region(ring.bbox())
    for layer in ("Metal1.drawing", "Metal2.drawing", "Activ.drawing", "NWell.drawing"):
        assert (region(switch_quad_gds, layer) - inside).is_empty(), layer


def test_isolation_ring_is_closed_contacted_and_in_nwell(switch_quad_gds):
    ring = closed_ring(switch_quad_gds, "NWell.drawing")
    assert (ring & region(switch_quad_gds, "pSD.drawing")).is_empty()
    assert contacted_on_every_side(switch_quad_gds, ring)
    assert labelled(switch_quad_gds, ring, "VDD")
    emitters = region(switch_quad_gds, "EmWind.drawing")
    assert emitters.count() == 32
    assert (emitters - ring.holes()).is_empty()


def test_a_ring_with_a_gap_is_not_closed(switch_quad_gds):
    ring = closed_ring(switch_quad_gds, "NWell.drawing")
    box = ring.bbox()
    cut = ring - db.Region(db.Box(box.center().x - 500, box.bottom, box.center().x + 500, box.top))
    assert cut.count() == 2
    assert all(polygon.holes() == 0 for polygon in cut.each())


def test_a_ring_without_contacts_on_one_side_is_refused(switch_quad_gds):
    ring = closed_ring(switch_quad_gds, "NWell.drawing")
    box = ring.bbox()
    left = ring & db.Region(db.Box(box.left, box.bottom, box.left + 1000, box.top))
    assert contacted_on_every_side(switch_quad_gds, ring)
    contacts = region(switch_quad_gds, "Cont.drawing")
    uncontacted = switch_quad_gds.dup()
    uncontacted.top_cell().flatten(True)
    index = uncontacted.find_layer(*KIT.layer("Cont.drawing"))
    uncontacted.top_cell().shapes(index).clear()
    uncontacted.top_cell().shapes(index).insert(contacts - left)
    assert not contacted_on_every_side(uncontacted, ring)
