# ==============================================================================
# floorplan.py  Bounding box of the mixer core from the built cells
# ==============================================================================
# usage: python floorplan.py [BUILD_JSON_DIR]
# The signal path is one stack of rows centred on the core's axis, from the
# tail array at the bottom to the load at the top, as the plan places it. The
# MIM capacitors stand over the tail array. The bias block is tried beside the
# stack, below it, and beside the tail array, and every box is printed.

import json
import math
import os
import sys

CHANNEL = 6.0      # um between parts and between rows, for a shielded pair of routes
EDGE    = 3.0      # um from the outermost part to the core's box

# cap_cmim at 1.5 fF/um2 (the kit's typical area capacitance) with 0.6 um of
# Metal5 beyond the top plate and a 1 um ring channel on each side
MIM_MARGIN = 2 * (0.6 + 1.0)


def mim_side(picofarad):
    return math.sqrt(picofarad * 1e3 / 1.5)


CB_HALF = ("CB half, 2.5 pF", (mim_side(2.5) + MIM_MARGIN,) * 2)
CE      = ("CE, 18 um x 18 um", (18 + MIM_MARGIN,) * 2)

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

# Metal5 and TopMetal1 only, so the capacitors may stand over the tail array,
# in columns side by side
OVER = [[CB_HALF], [CE, CE], [CB_HALF]]
BIAS = "mixer_bias"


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

    # capacitors over the tail array
    columns = []
    for column in OVER:
        for name, (width, height) in column:
            print("%-16s %-28s %9.1f %9.1f" % ("over tails", name, width, height))
        columns.append((max(width for _, (width, _) in column),
                        sum(height for _, (_, height) in column) + CHANNEL * (len(column) - 1)))
    over_width = sum(width for width, _ in columns) + CHANNEL * (len(columns) - 1)
    over_height = max(height for _, height in columns)
    if over_width > widths[0] or over_height > heights[0]:
        sys.exit("floorplan.py: the capacitors (%.1f um by %.1f um) do not fit over the tail array"
                 % (over_width, over_height))
    print("%-16s %-28s %9.1f %9.1f" % ("over tails", "(columns)", over_width, over_height))

    bias_width, bias_height = box(folder, BIAS, None)
    print("%-16s %-28s %9.1f %9.1f" % ("bias", BIAS, bias_width, bias_height))

    stack_width = max(widths)
    stack_height = sum(heights) + CHANNEL * (len(heights) - 1)
    upper_width = max(widths[1:])
    choices = {
        "beside the stack": (stack_width + CHANNEL + bias_width, max(stack_height, bias_height)),
        "below the stack": (max(stack_width, bias_width), stack_height + CHANNEL + bias_height),
    }
    # beside the tail array, under the upper rows where they overhang it
    overhang = (upper_width - widths[0]) / 2
    left = min(-overhang, 0.0)
    right = max(widths[0] + CHANNEL + bias_width, widths[0] + overhang)
    if bias_height > heights[0] + CHANNEL:
        right = max(right, widths[0] + overhang + CHANNEL + bias_width)
    choices["beside the tail array"] = (right - left, max(stack_height, bias_height))

    best = None
    for name, (width, height) in choices.items():
        width, height = width + 2 * EDGE, height + 2 * EDGE
        print("bias block %-22s core box %6.1f um x %6.1f um = %6.0f um2" % (name, width, height, width * height))
        if best is None or width * height < best[1]:
            best = (name, width * height)
    parts = sum(w * h for w, h in [box(folder, name, size) for _, row in ROWS for name, size in row]) \
        + bias_width * bias_height
    print("least box %.0f um2 (bias block %s); the parts alone take %.0f um2" % (best[1], best[0], parts))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "json"))
