# ==============================================================================
# quad.py  Collector-dotted switching quad, Q3 to Q6
# ==============================================================================

from dataclasses import dataclass

from .hbt_row import Device, HbtRowCell, Outer, Pair


@dataclass(frozen=True)
class Quad(HbtRowCell):
    kind = "quad"

    def ports(self):
        return ["OUTP", "OUTN", "LOP", "LON", "EP", "EN", "VSS"]

    def devices(self):
        """Q3 Q4 above Q6 Q5: the output legs share a centroid, and a linear
        gradient gives both switching pairs the same offset, which cancels
        at the LO frequency."""
        return [
            Device("Q3", collector="OUTP", base="LOP", emitter="EP", column=0, upper=True),
            Device("Q4", collector="OUTN", base="LON", emitter="EP", column=1, upper=True, mirrored=True),
            Device("Q6", collector="OUTN", base="LOP", emitter="EN", column=0),
            Device("Q5", collector="OUTP", base="LON", emitter="EN", column=1, mirrored=True),
        ]

    def channel(self):
        return [Pair("EP", "EN", "E", crossed=False), Pair("OUTP", "OUTN", "C")]

    def outer(self):
        return [Outer("LOP", "LON", "B")]

    def leg_groups(self):
        return [{"group": group, "legs": {net: [net] for net in nets}}
                for group, nets in (("output", ("OUTP", "OUTN")), ("lo", ("LOP", "LON")), ("emitter", ("EP", "EN")))]

    def guarantees(self):
        return {
            "placement": "Q3 Q4 above Q6 Q5, the upper row mirrored onto the lower and the right column onto the left",
            "collectors": "dotted crosswise: Q3 and Q5 to OUTP, Q4 and Q6 to OUTN",
            "one_instance_per_hbt": True,
            "legs": "EP and EN mirror images about the channel centre line; OUTP and OUTN too, apart from one "
                    "Metal3 crossover whose halves are the same shape, 2 um from any other vertical Metal3; "
                    "LOP and LON about the centre column, apart from that crossover",
        }
