"""Switching quad of npn13G2 with a common emitter and mirrored routing."""

import klayout.db as db

from henquad.draw import Drawing

# the npn13G2 PCell's own range of emitters
NX_RANGE = (1, 10)

# quadrant of each switch: top left, top right, bottom right, bottom left, so that switches 1 and 3
# (the I phases) lie on one diagonal and 2 and 4 (the Q phases) on the other
MIRRORS = (db.DTrans.R0, db.DTrans.M90, db.DTrans.R180, db.DTrans.M0)


def check_size(nx, instances):
    if isinstance(nx, bool) or not isinstance(nx, int) or not NX_RANGE[0] <= nx <= NX_RANGE[1]:
        raise ValueError(f"npn13G2 Nx must be an integer from {NX_RANGE[0]} to {NX_RANGE[1]}, not {nx!r}")
    if isinstance(instances, bool) or not isinstance(instances, int) or instances < 1:
        raise ValueError(f"a switch needs at least one npn13G2 instance, not {instances!r}")


def terminals(layout, device, kit):
    """The collector, base and emitter pins of a PCell variant, found from its C, B and E texts."""
    texts = {}
    for shape in device.shapes(layout.layer(*kit.layer("TEXT.drawing"))).each():
        if shape.is_text() and shape.text_string in ("C", "B", "E"):
            texts[shape.text_string] = shape.text_dpos
    pins = {}
    for metal in ("Metal1", "Metal2"):
        for shape in device.shapes(layout.layer(*kit.layer(f"{metal}.pin"))).each():
            box = shape.dbbox()
            for name, position in texts.items():
                if box.contains(position):
                    pins[name] = (metal, box)
    if set(pins) != {"C", "B", "E"} or pins["E"][0] != "Metal2":
        raise ValueError(f"npn13G2 PCell pins not as expected: {pins}")
    return {name: box for name, (_, box) in pins.items()}


def switch_quad(kit, layout, nx=2, instances=4, name="hbt_quad"):
    """Four switches of repeated npn13G2 instances around a common emitter at the origin.

    Returns the cell and the pin boxes of E, B1 to B4 and C1 to C4 (all on Metal2)."""
    check_size(nx, instances)
    device = kit.pcell(layout, "npn13G2", Nx=nx)
    pins = terminals(layout, device, kit)
    extent = device.dbbox()
    quadrant = layout.create_cell(f"{name}_switch")
    drawing = Drawing(kit, layout, quadrant)
    space = drawing.snap(max(kit.rule("pSD_b"), kit.rule("Act_b")))
    pitch = drawing.snap(extent.width() + space)
    spine = 2 * drawing.snap(pins["E"].height() / 2)

    # row of instances, innermost beside the vertical axis
    row_y = drawing.snap(space / 2 - extent.bottom)
    inner_x = drawing.snap(-space / 2 - extent.right)
    xs = [inner_x - (instances - 1 - k) * pitch for k in range(instances)]
    for x in xs:
        quadrant.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, row_y)))

    def bar(metal, box, left, right):
        return drawing.rect(f"{metal}.drawing", left, row_y + box.bottom, right, row_y + box.top)

    # emitter bar to the vertical axis and half of the spine down to the origin
    emitter = bar("Metal2", pins["E"], xs[0] + pins["E"].left, 0)
    drawing.rect("Metal2.drawing", -spine / 2, 0, 0, emitter.top)

    # collector and base bars out past the outermost instance to their pads
    pad = drawing.snap_up(max(kit.rule("V1_a") + 2 * max(kit.rule("V1_c1"), kit.rule("Vn_c1")),
                              kit.rule("Mn_d") ** 0.5))
    pad_right = drawing.snap(xs[0] + extent.left - space)
    ports = {}
    for terminal in ("C", "B"):
        box = pins[terminal]
        bar("Metal1", box, pad_right - pad, xs[-1] + box.right)
        centre = row_y + box.center().y
        pad_box = db.DBox(pad_right - pad, drawing.snap(centre - pad / 2), pad_right, drawing.snap(centre + pad / 2))
        drawing.via("Via1", pad_box)
        ports[terminal] = pad_box

    quad = layout.create_cell(name)
    result = {"E": db.DBox(-spine / 2, -spine / 2, spine / 2, spine / 2)}
    for number, mirror in enumerate(MIRRORS, start=1):
        trans = db.DTrans(mirror)
        quad.insert(db.DCellInstArray(quadrant.cell_index(), trans))
        for terminal, box in ports.items():
            result[f"{terminal}{number}"] = box.transformed(trans)
    return quad, result
