# ==============================================================================
# ring.py  Closed p+ substrate ring drawn from rule values
# ==============================================================================

import numpy as np
from laygo2.object.physical import Pin, Rect

from .tech import CONTACT_IN_ACTIV, CONTACT_SIZE, CONTACT_SPACE, CONTACT_SPACE_ARRAY, PSD_OVER_ACTIV


def _rect(layer, x0, y0, x1, y1):
    return Rect(xy=np.array([[x0, y0], [x1, y1]]), layer=[layer, "drawing"])


def _fit(length, space):
    return (length + space) // (CONTACT_SIZE + space)


def _contacts(x0, y0, x1, y1):
    """Contact array centred in a box already inset from the Activ edge.

    An array of more than four rows and columns needs Cnt.b1 in one
    direction, which is taken across the longer side.
    """
    shapes = []
    space_x = space_y = CONTACT_SPACE
    columns, rows = _fit(x1 - x0, space_x), _fit(y1 - y0, space_y)
    if columns > 4 and rows > 4:
        if x1 - x0 >= y1 - y0:
            space_y = CONTACT_SPACE_ARRAY
        else:
            space_x = CONTACT_SPACE_ARRAY
        columns, rows = _fit(x1 - x0, space_x), _fit(y1 - y0, space_y)
    if columns < 1 or rows < 1:
        return shapes
    pitch_x, pitch_y = CONTACT_SIZE + space_x, CONTACT_SIZE + space_y
    start_x = x0 + ((x1 - x0) - (columns * pitch_x - space_x)) // 2
    start_y = y0 + ((y1 - y0) - (rows * pitch_y - space_y)) // 2
    start_x -= start_x % 5
    start_y -= start_y % 5
    for column in range(columns):
        for row in range(rows):
            x = start_x + column * pitch_x
            y = start_y + row * pitch_y
            shapes.append(_rect("Cont", x, y, x + CONTACT_SIZE, y + CONTACT_SIZE))
    return shapes


def substrate_ring(x0, y0, x1, y1, width, net):
    """Shapes of a ring whose inner edge is the box (x0, y0, x1, y1).

    The bottom and top sides run the full outer width; the left and right
    sides stop a contact space short of their contacts so the corner rows
    keep Cnt.b.
    """
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    shapes = []
    for index, (left, bottom, right, top) in enumerate(sides):
        shapes.append(_rect("Activ", left, bottom, right, top))
        shapes.append(_rect("Metal1", left, bottom, right, top))
        shapes.append(_rect("pSD", left - PSD_OVER_ACTIV, bottom - PSD_OVER_ACTIV, right + PSD_OVER_ACTIV, top + PSD_OVER_ACTIV))
        inset = CONTACT_IN_ACTIV
        if index < 2:
            shapes += _contacts(left + inset, bottom + inset, right - inset, top - inset)
        else:
            # the corner contacts of the full-width sides end CONTACT_IN_ACTIV inside them
            shapes += _contacts(left + inset, bottom + CONTACT_SPACE, right - inset, top - CONTACT_SPACE)
    shapes.append(
        Pin(xy=np.array([[outer[0], outer[1]], [outer[0] + 2 * width, y0]]), layer=["Metal1", "pin"], netname=net)
    )
    return shapes
