# ==============================================================================
# hbt_pair.py  Cross-coupled npn13G2 pair, shared or split emitters
# ==============================================================================

from dataclasses import dataclass

from .. import params as check
from .hbt_row import Device, HbtRowCell, Pair


@dataclass(frozen=True)
class HbtPair(HbtRowCell):
    instances_per_side: int = 2
    emitters: str = "shared"

    kind = "hbt_pair"

    def __post_init__(self):
        super().__post_init__()
        count = check.integer(self.kind, "instances_per_side", self.instances_per_side, 2, 8)
        if count % 2:
            raise check.ParameterError(
                "%s: instances_per_side must be even for a common-centroid layout, got %d" % (self.kind, count)
            )
        check.choice(self.kind, "emitters", self.emitters, ("shared", "split"))

    @property
    def split(self):
        return self.emitters == "split"

    def ports(self):
        emitters = ["E1", "E2"] if self.split else ["E"]
        return ["C1", "C2", "B1", "B2"] + emitters + ["VSS"]

    def devices(self):
        """Side 1 upper left and lower right, side 2 upper right and lower
        left, the right block mirrored."""
        half = self.instances_per_side // 2
        count = {1: 0, 2: 0}
        # Flipping the upper row puts its emitters 0.225 um above their box centre instead of
        # below it, and with half of each side in each row both centroids stay on the centre line.
        devices = []
        for upper in (True, False):
            for column in range(self.instances_per_side):
                left = column < half
                side = 1 if left == upper else 2
                count[side] += 1
                devices.append(
                    Device(
                        name="Q%d_%d" % (side, count[side]),
                        collector="C%d" % side,
                        base="B%d" % side,
                        emitter="E%d" % side if self.split else "E",
                        column=column,
                        upper=upper,
                        mirrored=not left,
                    )
                )
        return devices

    def channel(self):
        pairs = [Pair("B1", "B2", "B")]
        if self.split:
            pairs.append(Pair("E1", "E2", "E"))
        return pairs + [Pair("C1", "C2", "C")]

    def axis(self):
        return None if self.split else ("E", "E")

    def leg_groups(self):
        groups = [("collector", "C"), ("base", "B")] + ([("emitter", "E")] if self.split else [])
        return [{"group": group, "legs": {"%s%d" % (prefix, side): ["%s%d" % (prefix, side)] for side in (1, 2)}}
                for group, prefix in groups]

    def guarantees(self):
        return {
            "placement": "common centroid in x and y: two rows, side 1 upper left and lower right, "
                         "side 2 upper right and lower left, the upper row mirrored onto the lower",
            "instances_per_side": self.instances_per_side,
            "one_instance_per_hbt": True,
            "emitters": self.emitters,
            "legs": "the two nets of each pair are mirror images about the channel centre line, "
                    "apart from one Metal3 crossover per pair whose two halves are the same shape, "
                    "2 um from any other vertical Metal3",
        }
