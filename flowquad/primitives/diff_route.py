# ==============================================================================
# diff_route.py  Shielded differential pair of straight wires
# ==============================================================================
# P runs above the centre line and N below it. Every shape of the upper half
# is drawn once and reflected, so the cell is its own mirror image about the
# line between the legs.

from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin

from .. import params as check
from .. import tech
from .guard_ring import Ring, ring_shapes

# ------------------------------------------------------------------------------
# Layers and drawing values (nm)
# ------------------------------------------------------------------------------

METALS        = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS          = ("Via1", "Via2", "Via3", "Via4")      # VIAS[k] joins METALS[k] and METALS[k + 1]
SIGNAL_LAYERS = ("Metal2", "Metal3", "Metal4")

WALL_WIDTH    = 300         # side shield, one via with 55 nm of metal on every side
STITCH_PITCH  = 1000
PIN_LENGTH    = 500
RING_CLEAR    = 1000        # shields to the ring's inner edge, over M1.f beside a wide Metal1 plane
WIDE_LINE     = 390         # Mn.e: a line wider than this over a run above 1 um
WIDE_SPACE    = 240         # needs this space to its neighbours

# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------


def nm(value):
    return int(round(value * 1000))


def _even_nm(owner, name, value):
    """Halves of the value must stay on the 5 nm grid."""
    if nm(value) % (2 * tech.MANUFACTURING_GRID):
        raise check.ParameterError(
            "%s: %s = %g um must be a multiple of 10 nm, so the cell mirrors onto the 5 nm grid" % (owner, name, value)
        )


@dataclass(frozen=True)
class DiffRoute:
    length_um: float
    width_um: float
    spacing_um: float
    layer: str = "Metal3"
    shield_layers: tuple = ()
    ring_width_um: float = 1.0

    kind = "diff_route"

    def __post_init__(self):
        check.length_um(self.kind, "length_um", self.length_um, 2.0, 1000.0)
        check.length_um(self.kind, "width_um", self.width_um, 0.2, 10.0)
        check.length_um(self.kind, "spacing_um", self.spacing_um, 0.21, 3.0)
        _even_nm(self.kind, "spacing_um", self.spacing_um)
        if nm(self.width_um) > WIDE_LINE and nm(self.spacing_um) < WIDE_SPACE:
            raise check.ParameterError(
                "%s: spacing_um must be at least %g um beside a wire wider than %g um (Mn.e), got %g um"
                % (self.kind, WIDE_SPACE / 1000, WIDE_LINE / 1000, self.spacing_um)
            )
        check.choice(self.kind, "layer", self.layer, SIGNAL_LAYERS)
        check.length_um(self.kind, "ring_width_um", self.ring_width_um, 0.3, 10.0)
        _even_nm(self.kind, "ring_width_um", self.ring_width_um)

        shields = self.shield_layers
        if not isinstance(shields, (list, tuple)):
            raise check.ParameterError("%s: shield_layers must be a list of layer names, got %r" % (self.kind, shields))
        for name in shields:
            check.choice(self.kind, "each of shield_layers", name, METALS)
            if name == self.layer:
                raise check.ParameterError("%s: shield_layers holds the signal layer %s" % (self.kind, name))
        if len(set(shields)) != len(shields):
            raise check.ParameterError("%s: shield_layers names a layer twice: %s" % (self.kind, ", ".join(shields)))
        object.__setattr__(self, "shield_layers", tuple(shields))

    # --------------------------------------------------------------------------
    # Cross-section of the upper half, from the centre line up (nm)
    # --------------------------------------------------------------------------

    def leg(self):
        space, width = nm(self.spacing_um), nm(self.width_um)
        return space // 2, space // 2 + width

    def wall(self):
        top = self.leg()[1] + nm(self.spacing_um)
        return top, top + WALL_WIDTH

    def plane_width(self):
        return 2 * self.wall()[1]

    def top_level(self):
        """Highest metal of the shield stack, counted from Metal1 = 0."""
        return max(METALS.index(name) for name in (self.layer,) + self.shield_layers)

    def stitches(self):
        """x of the lower left corner of each via along a wall."""
        length = nm(self.length_um)
        count = (length - tech.VIA_SIZE - 2 * tech.VIA_END) // STITCH_PITCH + 1
        span = (count - 1) * STITCH_PITCH + tech.VIA_SIZE
        start = (length - span) // 2
        start -= start % tech.MANUFACTURING_GRID
        return [start + index * STITCH_PITCH for index in range(count)]

    def vias_per_leg(self):
        return len(self.stitches()) * self.top_level()

    # --------------------------------------------------------------------------
    # Netlist and records
    # --------------------------------------------------------------------------

    def ports(self):
        return ["P", "N", "VSS"]

    def netlist(self):
        return []

    def leg_groups(self):
        return [{"group": "signal", "legs": {"P": ["P"], "N": ["N"]}}]

    def guarantees(self):
        planes = sorted(self.shield_layers, key=METALS.index)
        stack = METALS[: self.top_level() + 1]
        return {
            "symmetry": "every layer mirror symmetric about the centre line between P and N",
            "legs": "P and N alike, each one straight %s wire %g um long and %g um wide, with no via"
                    % (self.layer, self.length_um, self.width_um),
            "leg_length_um": self.length_um,
            "squares_per_leg": round(self.length_um / self.width_um, 3),
            "pin_length_um": PIN_LENGTH / 1000,
            "squares_between_pins": round((self.length_um - 2 * PIN_LENGTH / 1000) / self.width_um, 3),
            "signal_vias_per_leg": 0,
            "shield_vias_per_leg": self.vias_per_leg(),
            "shield_layers": planes,
            "side_shields": "%s, %g um wide, %g um outside each leg, walled from %s to %s"
                            % (self.layer, WALL_WIDTH / 1000, self.spacing_um, stack[0], stack[-1]),
            "plane_width_um": self.plane_width() / 1000 if planes else 0.0,
            "stitch_pitch_um": STITCH_PITCH / 1000,
            "shield_net": "VSS, tied to the ptap ring in Metal1 at both ends",
        }

    # --------------------------------------------------------------------------
    # Drawing
    # --------------------------------------------------------------------------

    def draw(self, cell_name, templates):
        length = nm(self.length_um)
        ring_width = nm(self.ring_width_um)
        leg, wall = self.leg(), self.wall()
        edge = wall[1]
        design = Design(name=cell_name, libname="flowquad")

        def mirrored(layer, x0, y0, x1, y1):
            return [tech.rect(layer, x0, y0, x1, y1), tech.rect(layer, x0, -y1, x1, -y0)]

        shapes = []

        # shield stack, Metal1 running on to the ring at both ends
        for level in range(self.top_level() + 1):
            name = METALS[level]
            left, right = (-RING_CLEAR, length + RING_CLEAR) if level == 0 else (0, length)
            if name in self.shield_layers:
                shapes.append(tech.rect(name, left, -edge, right, edge))
            else:
                shapes += mirrored(name, left, wall[0], right, wall[1])
        inset = (WALL_WIDTH - tech.VIA_SIZE) // 2
        for level in range(self.top_level()):
            for x in self.stitches():
                shapes += mirrored(VIAS[level], x, wall[0] + inset, x + tech.VIA_SIZE, wall[1] - inset)

        # legs and their end pins
        shapes += mirrored(self.layer, 0, leg[0], length, leg[1])
        for x in (0, length - PIN_LENGTH):
            shapes.append(Pin(xy=np.array([[x, leg[0]], [x + PIN_LENGTH, leg[1]]]), layer=[self.layer, "pin"], netname="P"))
            shapes.append(Pin(xy=np.array([[x, -leg[1]], [x + PIN_LENGTH, -leg[0]]]), layer=[self.layer, "pin"], netname="N"))

        # ring, with its port on the left side across the centre line
        inner = (-RING_CLEAR, -edge - RING_CLEAR, length + RING_CLEAR, edge + RING_CLEAR)
        shapes += ring_shapes(*inner, ring_width, "ptap", port=False)
        half = ring_width // 2
        shapes.append(
            Pin(xy=np.array([[inner[0] - ring_width, -half], [inner[0], half]]), layer=["Metal1", "pin"], netname="VSS")
        )

        for shape in shapes:
            design.append(shape)
        return design, [Ring("ring", "ptap", inner, ring_width)]
