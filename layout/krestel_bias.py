"""Layout of the top cell krestel_bias: draws every block from its own script and places and wires them.

python3 layout/krestel_bias.py build/gds writes build/gds/CELL.gds for each block and the top, and the top's
abstract build/lef/krestel_bias.lef.
"""

import os
import sys

import klayout.db as db

from devices import layout, label, nm, ports_of, rect, snap, via_stack, write
from krestel_core import draw_core
from krestel_enable import draw_enable
from krestel_mirror import draw_mirror
from krestel_startup import draw_startup
from krestel_trim import draw_trim
from lef import write_lef


def draw_top(blocks):
    """Blocks side by side, port edges level; a channel of met2 tracks above them joins the shared nets.

    Each block brings its ports to one edge on met3, and a block with them on
    its bottom edge is turned by 180 degrees. A net that joins blocks gets a met2 track across
    the channel; a port that is also a pin of the top cell runs on up to the
    top cell's edge and is labelled there.
    """
    cell = layout.create_cell("krestel_bias")
    gap = 4.0
    edge = 0.0

    stubs = {}
    x = 0.0
    for block in blocks:
        box = block.bbox()
        ports = ports_of(block)
        flipped = all(py - box.bottom / 1000 < box.top / 1000 - py for _, py in ports.values())
        if flipped:
            trans = db.Trans(db.Trans.R180, db.Vector(nm(snap(x)) + box.right, box.bottom))
        else:
            trans = db.Trans(db.Vector(nm(snap(x)) - box.left, -box.top))
        cell.insert(db.CellInstArray(block.cell_index(), trans))
        for name, (px, _) in ports.items():
            stubs.setdefault(name, []).append(snap((-px if flipped else px) + trans.disp.x / 1000))
        x += box.width() / 1000 + gap

    # vp, the ripple-critical net, runs between two vdd tracks; vc, which hangs from vdd, and the
    # enable block's lines lie above them, run (at vdd, with its ripple) away from tap, sb and x
    tracks = ["tap", "sb", "x", "vss", "vdd", "vp", "vdd", "vc", "run", "stby", "hold",
              "off0", "off1", "off2", "off3"]
    pins = ["vdd", "vdd_su", "vss", "iout0", "iout1", "iout2", "iout3",
            "tc4", "tc3", "tc2", "tc1", "tc0", "r14", "r13", "r12", "r11", "r10", "ena", "en0", "en1", "en2", "en3",
            "vss_su"]
    pitch, width = 1.6, 0.6
    levels = {}
    for index, name in enumerate(tracks):
        levels.setdefault(name, []).append(edge + 2.0 + index * pitch)
    top_edge = edge + 2.0 + len(tracks) * pitch + 1.0

    pin_boxes = {}

    # a pin with a track leaves the channel only at its labelled stub, so that the
    # start-up's vss does not cross the vp track on its way to the edge
    for name, xs in stubs.items():
        for index, px in enumerate(xs):
            if name in pins and (index == 0 or name not in levels):
                reach = top_edge
            else:
                reach = max(levels.get(name, [edge])) + width / 2
            rect(cell, "met3", px - 0.25, edge - 0.5, px + 0.25, reach)
        for y in levels.get(name, []):
            if len(xs) > 1 or name in pins:
                rect(cell, "met2", min(xs) - 0.3, y - width / 2, max(xs) + 0.3, y + width / 2)
                for px in xs:
                    via_stack(cell, (px - 0.25, y - width / 2, px + 0.25, y + width / 2), "met2", "met3")
        if name in pins:
            label(cell, "met3", xs[0], top_edge - 0.3, name)
            pin_boxes[name] = ("met3", (xs[0] - 0.25, top_edge - 1.0, xs[0] + 0.25, top_edge))

    # a met1 vdd plate under the vp track and its two vdd neighbours, so that vp's
    # wiring faces vdd and not the substrate
    low, high = levels["vdd"][0] - width / 2, levels["vdd"][1] + width / 2
    shield = rect(cell, "met1", min(stubs["vp"]) - 0.3, low, max(stubs["vp"]) + 0.3, high)
    for y in levels["vdd"]:
        via_stack(cell, (shield[0], y - width / 2, shield[2], y + width / 2), "met1", "met2")

    # the abstract's frame: bounding box from the origin
    box = cell.bbox()
    cell.transform(db.Trans(-box.left, -box.bottom))
    shift_x, shift_y = box.left / 1000, box.bottom / 1000
    pin_boxes = {name: (metal, (x0 - shift_x, y0 - shift_y, x1 - shift_x, y1 - shift_y))
                 for name, (metal, (x0, y0, x1, y1)) in pin_boxes.items()}
    return cell, pin_boxes


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    lef_folder = os.path.join(os.path.dirname(os.path.abspath(folder)), "lef")
    os.makedirs(folder, exist_ok=True)
    os.makedirs(lef_folder, exist_ok=True)
    blocks = [draw() for draw in BLOCKS]
    for block in blocks:
        write(block, folder)
    top, pins = draw_top(blocks)
    write(top, folder)
    write_lef(top, pins, os.path.join(lef_folder, top.name + ".lef"))


# left to right in the top cell: the trim network beside the core, the start-up and the enable block
# between the core and the mirror, so that the vp track stays short
BLOCKS = [draw_trim, draw_core, draw_startup, draw_enable, draw_mirror]

if __name__ == "__main__":
    main()
