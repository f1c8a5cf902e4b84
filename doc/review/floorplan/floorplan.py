# ==============================================================================
# floorplan.py  Bounding box of the mixer core from the built cells
# ==============================================================================
# usage: python floorplan.py [BUILD_JSON_DIR]
# Rows run from the bottom of the core to the top, as the plan places them,
# each centred on the core's axis. A part is a built cell, read from its JSON
# record, or a box drawn by hand where no cell exists yet (its reason given).

import json
import math
import os
import sys

CHANNEL = 6.0      # um between parts and between rows, for a shielded pair of routes
EDGE    = 3.0      # um from the outermost part to the core's box

# cap_cmim at 1.5 fF/um2 (kit's typical area capacitance) with 0.6 um of
# Metal5 beyond the top plate and a 1 um ring channel on each side
MIM_MARGIN = 2 * (0.6 + 1.0)


def mim_side(picofarad):
    return math.sqrt(picofarad * 1e3 / 1.5)


ROWS = [
    ("tail array", [("tail_array_core", None)]),
    ("transconductor", [
        ("rppd_array_4x2_w1_l4", None),
        ("hbt_pair_split_nx2", None),
        ("rsil_array_2x2_w4", None),
        ("quad_nx2", None),
    ]),
    ("load", [("rppd_array_4x2_w6", None), ("hbt_pair_split_nx2", None), ("rppd_array_2x2_w6_l11p4", None)]),
]

# Metal5 and TopMetal1 only, so the MIM capacitors may stand over the tail array
OVER = [
    ("CB half, 2.5 pF", (mim_side(2.5) + MIM_MARGIN,) * 2),
    ("CE, 18 um x 18 um", (18 + MIM_MARGIN,) * 2),
    ("CE, 18 um x 18 um", (18 + MIM_MARGIN,) * 2),
    ("CB half, 2.5 pF", (mim_side(2.5) + MIM_MARGIN,) * 2),
]
BESIDE = [("mixer_bias", None)]


def box(folder, name, size):
    if size is not None:
        return size
    path = os.path.join(folder, name + ".json")
    try:
        with open(path) as handle:
            left, bottom, right, top = json.load(handle)["box_um"]
    except (OSError, KeyError, ValueError) as error:
        sys.exit("floorplan.py: cannot read the box of %s from %s: %s" % (name, path, error))
    return right - left, top - bottom


def main(folder):
    widths, heights = [], []
    print("%-16s %-28s %9s %9s" % ("row", "part", "w (um)", "h (um)"))
    for row, parts in ROWS:
        sizes = [box(folder, name, size) for name, size in parts]
        for (name, _), (width, height) in zip(parts, sizes):
            print("%-16s %-28s %9.1f %9.1f" % (row, name, width, height))
        widths.append(sum(width for width, _ in sizes) + CHANNEL * (len(sizes) - 1))
        heights.append(max(height for _, height in sizes))
        print("%-16s %-28s %9.1f %9.1f" % (row, "(row)", widths[-1], heights[-1]))

    over = [box(folder, name, size) for name, size in OVER]
    for (name, _), (width, height) in zip(OVER, over):
        print("%-16s %-28s %9.1f %9.1f" % ("over tails", name, width, height))
    over_width = sum(width for width, _ in over) + CHANNEL * (len(over) - 1)
    if over_width > widths[0] or max(height for _, height in over) > heights[0]:
        sys.exit("floorplan.py: the capacitors (%.1f um wide) do not fit over the tail array" % over_width)

    stack_width = max(widths)
    stack_height = sum(heights) + CHANNEL * (len(heights) - 1)
    beside = [box(folder, name, size) for name, size in BESIDE]
    for (name, _), (width, height) in zip(BESIDE, beside):
        print("%-16s %-28s %9.1f %9.1f" % ("beside", name, width, height))
    beside_width = sum(width for width, _ in beside) + CHANNEL * len(beside)
    beside_height = max(height for _, height in beside)

    # beside the rows above the tail array, in the room that the widest of
    # them leaves on one side of the axis, or else beside the whole stack
    room = (stack_width - max(widths[1:])) / 2
    upper = sum(heights[1:]) + CHANNEL * (len(heights) - 2)
    if beside_width <= room and beside_height <= upper:
        print("bias block in the room beside the upper rows (%.1f um by %.1f um)" % (room, upper))
        width = stack_width + 2 * EDGE
    else:
        print("bias block beside the stack (room beside the upper rows %.1f um by %.1f um)" % (room, upper))
        width = stack_width + beside_width + 2 * EDGE
    height = max(stack_height, beside_height) + 2 * EDGE
    print("core box %.1f um x %.1f um = %.0f um2" % (width, height, width * height))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "json"))
