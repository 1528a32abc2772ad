"""LEF abstract of the top cell: its size, each pin on its own metal at the edge, and obstructions over the rest."""

import klayout.db as db

from devices import layer

# layout layer, LEF layer
METAL_NAMES = [("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"), ("met4", "met4"),
               ("met5", "met5")]
POWER = {"vdd", "vdd_su"}
GROUND = {"vss", "vss_su"}


def pin_use(name):
    if name in POWER:
        return "INOUT", "POWER"
    if name in GROUND:
        return "INOUT", "GROUND"
    if name.startswith("iout"):
        return "OUTPUT", "ANALOG"
    return "INPUT", "SIGNAL"


def um(value):
    return f"{value / 1000:.3f}"


def rects(region):
    """A region as rectangles, each of its polygons cut into boxes."""
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        if not polygon.is_box():
            raise ValueError(f"{polygon} is not a box")
        boxes.append(polygon.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def write_lef(cell, pins, path):
    """pins: {name: (metal, (x0, y0, x1, y1))} in um, in the cell's frame, whose bounding box starts at 0, 0."""
    box = cell.bbox()
    if box.left != 0 or box.bottom != 0:
        raise ValueError("the cell's bounding box must start at the origin")
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {cell.name}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {um(box.width())} BY {um(box.height())} ;"]

    pin_regions = {}
    for name, (metal, (x0, y0, x1, y1)) in pins.items():
        direction, use = pin_use(name)
        shape = db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000))
        pin_regions.setdefault(metal, db.Region()).insert(shape)
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {dict(METAL_NAMES)[metal]} ;",
                  f"        RECT {um(shape.left)} {um(shape.bottom)} {um(shape.right)} {um(shape.top)} ;",
                  "    END", f"  END {name}"]

    # every other piece of metal, flattened, less the pins
    lines.append("  OBS")
    for metal, lef_name in METAL_NAMES:
        region = db.Region(cell.begin_shapes_rec(layer(metal)))
        if metal in pin_regions:
            region -= pin_regions[metal]
        if region.is_empty():
            continue
        lines.append(f"    LAYER {lef_name} ;")
        for piece in rects(region):
            lines.append(f"      RECT {um(piece.left)} {um(piece.bottom)} {um(piece.right)} {um(piece.top)} ;")
    lines += ["  END", f"END {cell.name}", "END LIBRARY", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
