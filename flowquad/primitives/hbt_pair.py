# ==============================================================================
# hbt_pair.py  Common-centroid npn13G2 pair, shared or split emitters
# ==============================================================================

from dataclasses import dataclass

from .. import params as check
from .hbt_row import Device, HbtRowCell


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
                "%s: instances_per_side must be even for a common-centroid row, got %d" % (self.kind, count)
            )
        check.choice(self.kind, "emitters", self.emitters, ("shared", "split"))

    @property
    def split(self):
        return self.emitters == "split"

    def ports(self):
        emitters = ["E1", "E2"] if self.split else ["E"]
        return ["C1", "C2", "B1", "B2"] + emitters + ["VSS"]

    def devices(self):
        """ABBA repeated; the right half is mirrored so the row is symmetric."""
        pattern = []
        for _ in range(self.instances_per_side // 2):
            pattern += [1, 2, 2, 1]
        count = {1: 0, 2: 0}
        devices = []
        for slot, side in enumerate(pattern):
            count[side] += 1
            emitter = "E%d" % side if self.split else "E"
            devices.append(
                Device(
                    name="Q%d_%d" % (side, count[side]),
                    collector="C%d" % side,
                    base="B%d" % side,
                    emitter=emitter,
                    mirrored=slot >= len(pattern) // 2,
                )
            )
        return devices

    def pairs(self):
        pairs = [("C1", "C2", "C"), ("B1", "B2", "B")]
        if self.split:
            pairs.append(("E1", "E2", "E"))
        return pairs

    def singles(self):
        return [] if self.split else [("E", "E", "below")]

    def leg_groups(self):
        groups = [("collector", "C"), ("base", "B")] + ([("emitter", "E")] if self.split else [])
        return [{"group": group, "legs": {"%s%d" % (prefix, side): ["%s%d" % (prefix, side)] for side in (1, 2)}}
                for group, prefix in groups]

    def guarantees(self):
        return {
            "placement": "common centroid, ABBA repeated, mirror symmetric about the row centre",
            "instances_per_side": self.instances_per_side,
            "one_instance_per_hbt": True,
            "emitters": self.emitters,
            "legs": "each net of a pair has the same tap length, wire width and via count",
        }
