# ==============================================================================
# merge.py  Parallel MOS fingers of an extracted netlist merged
# ==============================================================================

import argparse
import math
import os
import re
import sys

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)
SUMMED = ("w", "as", "ad", "ps", "pd")


class MergeError(Exception):
    """The netlist cannot be merged without changing the circuit."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise MergeError("%s: %r is not a number" % (where, text))
    value = float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise MergeError("%s: %r is not finite" % (where, text))
    return value


def logical_lines(text, path):
    """(line number, text) with continuation lines joined."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise MergeError("%s:%d: a continuation line opens the file" % (path, number_))
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def device(fields, where):
    """(name, [d, g, s, b], model, {parameter: value}) of a MOS line."""
    if len(fields) < 6:
        raise MergeError("%s: a MOS line needs four nets, a model and its sizes" % where)
    name, nets, model = fields[0], fields[1:5], fields[5]
    values = {}
    for item in fields[6:]:
        key, equals, value = item.partition("=")
        if not equals:
            raise MergeError("%s: %r is not a key=value parameter" % (where, item))
        values[key.lower()] = value
    for key in ("w", "l"):
        if key not in values:
            raise MergeError("%s: %s has no %s" % (where, name, key))
    if number(values.get("m", "1"), where) != 1:
        raise MergeError("%s: %s carries m=%s; merge takes one device a line" % (where, name, values["m"]))
    if number(values.get("ng", "1"), where) != 1:
        raise MergeError("%s: %s already has ng=%s; merge takes single fingers" % (where, name, values["ng"]))
    return name, nets, model, values


# ------------------------------------------------------------------------------
# Merging
# ------------------------------------------------------------------------------

def merge_text(text, path="netlist"):
    """The netlist with every set of parallel, equal MOS fingers as one device."""
    lines = logical_lines(text, path)
    if not any(line.lower().startswith(".subckt") for _, line in lines):
        raise MergeError("%s: no .subckt" % path)

    groups = {}
    order = []
    kept = []
    fingers = 0
    subckt = None
    for number_, line in lines:
        fields = line.split()
        where = "%s:%d" % (path, number_)
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1:
            subckt = fields[1]
        if not fields or line.startswith("*") or fields[0][0].upper() != "X" or len(fields) < 6 \
                or fields[5].lower() not in MOS_MODELS:
            if fields and fields[0][0].upper() == "R" and any("__" in net for net in fields[1:3]):
                raise MergeError("%s: wiring resistor %s; merge takes a netlist extracted with C only"
                                 % (where, fields[0]))
            kept.append(line)
            continue

        name, (drain, gate, source, bulk), model, values = device(fields, where)
        sizes = {key: number(values.get(key, "0"), where) for key in SUMMED + ("l",)}
        # fingers that share a diffusion come out with drain and source swapped;
        # nets are local to their subcircuit
        key = (subckt, model.lower(), tuple(sorted((drain, source))), gate, bulk, sizes["w"], sizes["l"])
        if key not in groups:
            groups[key] = {"nets": (drain, gate, source, bulk), "model": model, "count": 0,
                           "sums": dict.fromkeys(SUMMED, 0.0), "l": sizes["l"], "names": []}
            order.append(key)
            kept.append(key)
        group = groups[key]
        swapped = (drain, source) != (group["nets"][0], group["nets"][2]) and drain != source
        group["count"] += 1
        group["names"].append(name)
        for item in SUMMED:
            own = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}.get(item, item) if swapped else item
            group["sums"][item] += sizes[own]
        fingers += 1

    if not fingers:
        raise MergeError("%s: no MOS finger to merge" % path)

    out = []
    index = 0
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        sums = dict(group["sums"])
        drain, gate, source, bulk = group["nets"]
        # the side on the bulk's net is written as the source
        if drain == bulk != source:
            drain, source = source, drain
            sums["as"], sums["ad"], sums["ps"], sums["pd"] = sums["ad"], sums["as"], sums["pd"], sums["ps"]
        out.append("XM%d %s %s %s %s %s w=%.6gu l=%.6gu ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu m=1 pre_layout=0"
                   % (index, drain, gate, source, bulk, group["model"], sums["w"] * 1e6, group["l"] * 1e6,
                      group["count"], sums["as"] * 1e12, sums["ad"] * 1e12, sums["ps"] * 1e6, sums["pd"] * 1e6))
        index += 1
    return "\n".join(out) + "\n", fingers, len(order)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.merge",
                                     description="Merge parallel MOS fingers of an extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)

    try:
        try:
            with open(arguments.netlist) as handle:
                text = handle.read()
        except OSError as error:
            raise MergeError("cannot read %s: %s" % (arguments.netlist, error.strerror)) from None
        merged, fingers, devices = merge_text(text, arguments.netlist)
    except MergeError as error:
        print("flowquad.merge: %s" % error, file=sys.stderr)
        return 2

    header = "* %s: %d MOS fingers merged into %d devices by flowquad.merge\n" % (
        os.path.basename(arguments.netlist), fingers, devices)
    os.makedirs(os.path.dirname(os.path.abspath(arguments.out)), exist_ok=True)
    staging = arguments.out + ".new"
    with open(staging, "w") as handle:
        handle.write(header + merged)
    os.replace(staging, arguments.out)
    print("merged %d fingers into %d devices" % (fingers, devices))
    return 0


if __name__ == "__main__":
    sys.exit(main())
