# ==============================================================================
# substitute.py  Core tails replaced by a tail-array netlist
# ==============================================================================
# usage: substitute.py CELLS.spice TAIL.spice SUBCKT OUT.spice
# The mixer_core subcircuit of CELLS.spice loses MT1, MT2, MT3 and MNB and
# gains one instance of SUBCKT (ports REF OUT1 OUT2 OUT3 VSS) on vbn, e1, e2,
# et and gnd; TAIL.spice is appended.

import re
import sys

TAILS = ("xmt1", "xmt2", "xmt3", "xmnb")
NETS = "vbn e1 e2 et gnd"


def main(cells, tail, subckt, out):
    lines = open(cells).read().splitlines()
    inside = False
    removed = []
    result = []
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "mixer_core"]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            result.append("Xtail %s %s" % (NETS, subckt))
            inside = False
        if inside and fields and fields[0].lower() in TAILS:
            removed.append(fields[0].lower())
            continue
        result.append(line)
    if sorted(removed) != sorted(TAILS):
        sys.exit("substitute.py: found %s in mixer_core, expected %s" % (removed, list(TAILS)))

    body = open(tail).read()
    if not re.search(r"^\.subckt %s REF OUT1 OUT2 OUT3 VSS\b" % re.escape(subckt), body, re.MULTILINE | re.IGNORECASE):
        sys.exit("substitute.py: %s holds no .subckt %s REF OUT1 OUT2 OUT3 VSS" % (tail, subckt))
    with open(out, "w") as handle:
        handle.write("\n".join(result) + "\n" + body)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__ or "usage: substitute.py CELLS.spice TAIL.spice SUBCKT OUT.spice")
    main(*sys.argv[1:])
