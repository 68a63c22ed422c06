# klayout -zz -r layout/switch_quad.py -rd output=build/gds/switch_quad.gds [-rd nx=2] [-rd instances=4]

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import klayout.db as db

from henquad.draw import Drawing
from henquad.kit import Kit, KitError
from henquad.primitives import guard, hbt

# clearance from the devices to the isolation ring and between the two rings
RING_CLEARANCE = 1.0


def build(output, nx, instances):
    kit = Kit()
    layout = kit.new_layout()
    top = layout.create_cell("switch_quad")
    quad, pins = hbt.switch_quad(kit, layout, nx=nx, instances=instances)
    top.insert(db.DCellInstArray(quad.cell_index(), db.DTrans()))

    drawing = Drawing(kit, layout, top)
    for net, box in pins.items():
        drawing.pin("Metal2", net, box)

    well = guard.isolation_ring(kit, layout, top, top.dbbox().enlarged(RING_CLEARANCE, RING_CLEARANCE), net="VDD")
    guard.substrate_ring(kit, layout, top, well.enlarged(RING_CLEARANCE, RING_CLEARANCE), net="VSS")

    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)


try:
    build(globals().get("output", "build/gds/switch_quad.gds"),
          int(globals().get("nx", "2")), int(globals().get("instances", "4")))
except (KitError, ValueError) as error:
    print(f"switch_quad: {error}", file=sys.stderr)
    sys.exit(1)
