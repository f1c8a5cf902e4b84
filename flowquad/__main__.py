# ==============================================================================
# __main__.py  Command line: cell table to built primitives
# ==============================================================================

import argparse
import sys
import tomllib

from .params import ParameterError
from .primitives import build_cell, make_params, resolve
from .tech import TemplateError


def read_table(path):
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise ParameterError("no cell table at %s" % path) from None
    except tomllib.TOMLDecodeError as error:
        raise ParameterError("cell table %s is not valid TOML: %s" % (path, error)) from None
    cells = table.get("cell")
    if not isinstance(cells, list) or not cells:
        raise ParameterError("cell table %s has no [[cell]] entries" % path)
    entries = []
    for index, entry in enumerate(cells):
        entry = dict(entry)
        name = entry.pop("name", None)
        primitive = entry.pop("primitive", None)
        entries.append((name, primitive, entry, make_params(name, primitive, entry)))
    names = [entry[0] for entry in entries]
    if len(set(names)) != len(names):
        raise ParameterError("cell table %s names a cell twice" % path)
    table = {name: (primitive, values) for name, primitive, values, _ in entries}
    for name, _, _, item in entries:
        resolve(name, item, table)
    return entries


def main(argv=None):
    parser = argparse.ArgumentParser(prog="flowquad")
    commands = parser.add_subparsers(dest="command", required=True)
    nx = commands.add_parser("nx", help="print the Nx values that the table uses")
    nx.add_argument("--table", required=True)
    strips = commands.add_parser("strips", help="print the resistor strips (kind:w:l) that the table uses")
    strips.add_argument("--table", required=True)
    mos = commands.add_parser("mos", help="print the MOS fingers (kind:w:l) and units (kind:w:l:ng) that the table uses")
    mos.add_argument("--table", required=True)
    build = commands.add_parser("build", help="build the cells of a table")
    build.add_argument("--table", required=True)
    build.add_argument("--templates", required=True)
    build.add_argument("--out", required=True)
    build.add_argument("--cell", action="append", help="build only this cell (repeatable)")
    arguments = parser.parse_args(argv)

    try:
        entries = read_table(arguments.table)
        if arguments.command == "nx":
            values = {item.nx for *_, item in entries if hasattr(item, "nx")}
            values |= {value for *_, item in entries if hasattr(item, "nx_values") for value in item.nx_values()}
            print(",".join(str(value) for value in sorted(values)))
            return 0
        if arguments.command == "strips":
            strips = {item.strip() for *_, item in entries if hasattr(item, "strip")}
            strips |= {strip for *_, item in entries if hasattr(item, "strips") for strip in item.strips()}
            print(",".join("%s:%g:%g" % strip for strip in sorted(strips)))
            return 0
        if arguments.command == "mos":
            # kind:w:l for a single finger, kind:w:l:ng for a PCell of ng fingers
            fingers = {item.finger() for *_, item in entries if hasattr(item, "finger")}
            fingers |= {finger for *_, item in entries if hasattr(item, "fingers") for finger in item.fingers()}
            fingers |= {unit for *_, item in entries if hasattr(item, "mos_units") for unit in item.mos_units()}
            print(",".join(("%s:%g:%g" if len(finger) == 3 else "%s:%g:%g:%d") % finger for finger in sorted(fingers)))
            return 0
        wanted = set(arguments.cell or [entry[0] for entry in entries])
        unknown = wanted - {entry[0] for entry in entries}
        if unknown:
            raise ParameterError("no cell %s in %s" % (", ".join(sorted(unknown)), arguments.table))
        table = {name: (primitive, values) for name, primitive, values, _ in entries}
        for name, primitive, values, _ in entries:
            if name in wanted:
                record = build_cell(name, primitive, values, arguments.templates, arguments.out, table)
                print("built %-24s %9.1f um2" % (name, record["area_um2"]))
    except (ParameterError, TemplateError) as error:
        print("flowquad: %s" % error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
