"""Floorplan of core: the driver stack west of the supply part, joined by their vdd1, vx and vss straps."""

import sys
from pathlib import Path

import gdstk

from stack import draw_stack
from supply import draw_supply

GDS = Path(__file__).resolve().parents[1] / "build" / "gds" / "core.gds"

# floorplan
GAP = 6.0  # stack to supply; each part keeps its own shapes 2 um inside its box
JOIN_W = 4.0  # vdd1 riser in the gap

MET3, VIA3, MET4 = (70, 20), (70, 44), (71, 20)
BOUNDARY = (235, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def strap(cell, net, layer):
    """Box of the labelled strap of net on layer, in cell's coordinates."""
    (text,) = [label for label in cell.labels if label.text == net and label.layer == layer[0]]
    x, y = text.origin
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer and polygon.contain(text.origin):
            return polygon.bounding_box()
    raise ValueError(f"no {layer} shape under the label {net} at ({x}, {y})")


def merge(top, part, x, y):
    """Shapes, labels and device references of part, moved by (x, y), into top."""
    for polygon in part.polygons:
        if (polygon.layer, polygon.datatype) != BOUNDARY:
            top.add(polygon.copy().translate(x, y))
    for label in part.labels:
        moved = label.copy()
        moved.origin = (label.origin[0] + x, label.origin[1] + y)
        top.add(moved)
    for reference in part.references:
        moved = reference.copy()
        moved.origin = (reference.origin[0] + x, reference.origin[1] + y)
        top.add(moved)


def via3_field(cell, x0, y0, x1, y1):
    """met3 and met4 over the box, joined by a via3 array 0.1 um inside it."""
    box(cell, MET3, x0, y0, x1, y1)
    box(cell, MET4, x0, y0, x1, y1)
    x = x0 + 0.1
    while x + 0.2 <= x1 - 0.1:
        y = y0 + 0.1
        while y + 0.2 <= y1 - 0.1:
            box(cell, VIA3, round(x, 3), round(y, 3), round(x + 0.2, 3), round(y + 0.2, 3))
            y += 0.4
        x += 0.4


def draw_core(lib):
    stack = draw_stack(lib)
    supply = draw_supply(lib)
    core = gdstk.Cell("core")
    lib.add(core)

    (_, _), (stack_w, _) = stack.bounding_box()
    supply_x = round(stack_w + GAP, 3)

    # The stack is raised until its vx strap faces the middle of the supply's.
    (sx0, sy0), (sx1, sy1) = strap(stack, "vx", MET4)
    (px0, py0), (px1, py1) = strap(supply, "vx", MET4)
    stack_y = max(0.0, round(((py0 + py1) - (sy0 + sy1)) / 2, 1))
    merge(core, stack, 0, stack_y)
    merge(core, supply, supply_x, 0)

    # joins across the gap, each overlapping both straps
    sy0, sy1 = sy0 + stack_y, sy1 + stack_y
    assert py0 <= sy0 and sy1 <= py1, "vx straps must face each other"
    box(core, MET4, stack_w - 1.0, sy0, supply_x + 1.0, sy1)

    (sx0, sy0), (sx1, sy1) = strap(stack, "vss", MET4)
    sy0, sy1 = sy0 + stack_y, sy1 + stack_y
    (px0, py0), (px1, py1) = strap(supply, "vss", MET3)
    low, high = max(sy0, py0), min(sy1, py1)
    assert high - low > 2.0, "vss straps must face each other"
    box(core, MET4, stack_w - 1.0, sy0, supply_x, sy1)
    via3_field(core, stack_w + 1.0, low, supply_x + px1 - 0.5, high)

    # vdd1 rises in the gap to the supply's strap above
    (sx0, sy0), (sx1, sy1) = strap(stack, "vdd1", MET4)
    (px0, py0), (px1, py1) = strap(supply, "vdd1", MET4)
    sy0, sy1 = sy0 + stack_y, sy1 + stack_y
    lib.remove(stack, supply)
    riser = (stack_w + (GAP - JOIN_W) / 2, stack_w + (GAP + JOIN_W) / 2)
    box(core, MET4, stack_w - 1.0, sy0, riser[1], sy1)
    box(core, MET4, riser[0], sy0, riser[1], py1)
    box(core, MET4, riser[0], py0, supply_x + 1.0, py1)
    return core


def main():
    lib = gdstk.Library()
    core = draw_core(lib)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(GDS))
    (x0, y0), (x1, y1) = core.bounding_box()
    print(f"core: {x1 - x0:.2f} x {y1 - y0:.2f} um, {GDS}")


if __name__ == "__main__":
    sys.exit(main())
