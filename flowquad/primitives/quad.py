# ==============================================================================
# quad.py  Collector-dotted switching quad, Q3 to Q6
# ==============================================================================

from dataclasses import dataclass

from .hbt_row import Device, HbtRowCell


@dataclass(frozen=True)
class Quad(HbtRowCell):
    kind = "quad"

    def ports(self):
        return ["OUTP", "OUTN", "LOP", "LON", "EP", "EN", "VSS"]

    def devices(self):
        """Q3 Q4 Q6 Q5: the output legs share a centroid, and a linear
        gradient gives both switching pairs the same offset, which cancels
        at the LO frequency."""
        return [
            Device("Q3", collector="OUTP", base="LOP", emitter="EP"),
            Device("Q4", collector="OUTN", base="LON", emitter="EP"),
            Device("Q6", collector="OUTN", base="LOP", emitter="EN", mirrored=True),
            Device("Q5", collector="OUTP", base="LON", emitter="EN", mirrored=True),
        ]

    def pairs(self):
        return [("OUTP", "OUTN", "C"), ("LOP", "LON", "B"), ("EP", "EN", "E")]

    def singles(self):
        return []

    def leg_groups(self):
        return [{"group": group, "legs": {net: [net] for net in nets}}
                for group, nets in (("output", ("OUTP", "OUTN")), ("lo", ("LOP", "LON")), ("emitter", ("EP", "EN")))]

    def guarantees(self):
        return {
            "placement": "Q3 Q4 Q6 Q5 in one row, mirror symmetric about the row centre",
            "collectors": "dotted crosswise: Q3 and Q5 to OUTP, Q4 and Q6 to OUTN",
            "one_instance_per_hbt": True,
            "legs": "each net of a pair has the same tap length, wire width and via count",
        }
