# ==============================================================================
# kit.py  Device values read from the ihp-sg13g2 ngspice models
# ==============================================================================

import ast
import functools
import math
import operator
import os
import re
import tomllib

from ..hbt_probes import ProbeError, logical_lines, tokens

KIT         = "ihp-sg13g2"
KELVIN      = 273.15
HBT_MODELS  = "sg13g2_hbt_mod.lib"
HBT_SUBCKT  = "npn13g2"
RESISTORS   = "resistors_mod.lib"
CAPACITORS  = "capacitors_mod.lib"
CORNER_LIBS = {"hbt": "cornerHBT.lib", "mos": "cornerMOShv.lib", "res": "cornerRES.lib", "cap": "cornerCAP.lib"}
CORNER_KEYS = {"name": str, "process": str, "vdd": (int, float), "temp": (int, float)}

# VBIC takes xrbi, xrbx from xrb and xrci, xrcx from xrc unless the card gives them
TEMPERATURE_EXPONENTS = {"re":  ("xre",),
                         "rbx": ("xrbx", "xrb"),
                         "rbi": ("xrbi", "xrb"),
                         "rcx": ("xrcx", "xrc"),
                         "rci": ("xrci", "xrc")}

# r3_cmc terms left out of the resistor formula below. A card that sets one is refused.
R3_UNHANDLED = ("nwxw", "wexw", "fdxwinf", "xl", "xlw", "rcw", "tc1l", "tc2l", "tc1w", "tc2w", "tc1wl", "tc2wl")

SCALE   = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
LITERAL = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)

BINARY    = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow}
COMPARE   = {ast.Gt: operator.gt, ast.Lt: operator.lt, ast.GtE: operator.ge,
             ast.LtE: operator.le, ast.Eq: operator.eq, ast.NotEq: operator.ne}
FUNCTIONS = {"exp": math.exp, "log": math.log, "ln": math.log, "sqrt": math.sqrt,
             "abs": abs, "pow": math.pow, "min": min, "max": max}


class KitError(Exception):
    """The kit or the corner table cannot give a device value."""


# ------------------------------------------------------------------------------
# SPICE numbers and expressions
# ------------------------------------------------------------------------------

def literal(match):
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def spice_number(text, where):
    match = LITERAL.fullmatch(text.strip())
    if not match:
        raise KitError("%s: %r is not a number" % (where, text))
    return literal(match)


def evaluate(text, names, where):
    body = text.strip()
    if body[:1] in ("'", "{") and len(body) > 1:
        body = body[1:-1]
    python = LITERAL.sub(lambda match: repr(literal(match)), body.lower()).replace("^", "**")
    try:
        tree = ast.parse(python, mode="eval")
        value = _node(tree.body, names)
    except SyntaxError:
        raise KitError("%s: cannot read expression %r" % (where, text)) from None
    except KeyError as error:
        raise KitError("%s: %r names unknown parameter %s" % (where, text, error.args[0])) from None
    except (ArithmeticError, TypeError, ValueError) as error:
        raise KitError("%s: %r cannot be evaluated (%s)" % (where, text, error)) from None
    if isinstance(value, complex) or not math.isfinite(value):
        raise KitError("%s: %r gives %r" % (where, text, value))
    return float(value)


def _node(node, names):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return node.value
    if isinstance(node, ast.Name):
        return names[node.id]
    if isinstance(node, ast.BinOp) and type(node.op) in BINARY:
        return BINARY[type(node.op)](_node(node.left, names), _node(node.right, names))
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
        value = _node(node.operand, names)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.Compare) and len(node.ops) == 1 and type(node.ops[0]) in COMPARE:
        return float(COMPARE[type(node.ops[0])](_node(node.left, names), _node(node.comparators[0], names)))
    if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in FUNCTIONS:
        return FUNCTIONS[node.func.id](*[_node(argument, names) for argument in node.args])
    raise ValueError("unsupported term %s" % ast.dump(node))


# ------------------------------------------------------------------------------
# Kit files
# ------------------------------------------------------------------------------

def models_dir():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, "libs.tech", "ngspice", "models")
    if not os.path.isdir(path):
        raise KitError("no %s ngspice models at %s" % (KIT, path))
    return path


def statements(name):
    return read_statements(os.path.join(models_dir(), name))


@functools.lru_cache(maxsize=None)
def read_statements(path):
    # the HBT card carries a latin-1 micro sign in a comment
    try:
        with open(path, encoding="latin-1") as handle:
            text = handle.read()
        return tuple(statement for _, statement in logical_lines(path, text))
    except OSError as error:
        raise KitError("cannot read %s: %s" % (path, error.strerror)) from None
    except ProbeError as error:
        raise KitError(str(error)) from None


def words(statement, where):
    try:
        return tokens(where, 0, statement)
    except ProbeError as error:
        raise KitError(str(error)) from None


def assignments(items, where):
    pairs = {}
    for item in items:
        key, equals, value = item.partition("=")
        if not equals or not key or not value:
            raise KitError("%s: %r is not name=value" % (where, item))
        pairs[key.lower()] = value
    return pairs


def block(name, start, end, label):
    """Statements between the first start line and the next end line, both lower-case word lists."""
    lines, inside = [], False
    for statement in statements(name):
        head = statement.lower().split()
        if not inside and head[:len(start)] == start:
            inside = True
        elif inside and head[:1] == end:
            return lines
        elif inside:
            lines.append(statement)
    raise KitError("%s has no %s" % (name, label))


def section(name, section_name):
    return block(name, [".lib", section_name], [".endl"], "section %s" % section_name)


def subckt(name, subckt_name):
    return block(name, [".subckt", subckt_name], [".ends"], "subcircuit %s" % subckt_name)


def section_params(name, section_name):
    where = "%s %s" % (name, section_name)
    values = {}
    for statement in section(name, section_name):
        items = words(statement, where)
        if items[0].lower() == ".param":
            for key, text in assignments(items[1:], where).items():
                values[key] = evaluate(text, values, where)
    return values


def model(name, model_name):
    """Parameters of a .model card anywhere in the file, with its type."""
    for statement in statements(name):
        items = statement.split(None, 3)
        if len(items) >= 3 and items[0].lower() == ".model" and items[1].lower() == model_name:
            body = items[3] if len(items) > 3 else ""
            bracketed = re.fullmatch(r"\s*\((.*)\)\s*", body)
            if bracketed:
                body = bracketed.group(1)
            return items[2].lower(), assignments(words(body, name), "%s .model %s" % (name, model_name))
    raise KitError("%s has no .model %s" % (name, model_name))


def defaults(lines, given, names, where):
    """Subcircuit .param defaults in order, with the given instance values in their place."""
    values = dict(names)
    for statement in lines:
        items = words(statement, where)
        if items[0].lower() != ".param":
            continue
        for key, text in assignments(items[1:], where).items():
            values[key] = given[key] if key in given else evaluate(text, values, where)
    return values


def element(lines, letter, where):
    """Model name and parameters of the first element of the given letter."""
    for statement in lines:
        if statement[:1].lower() == letter:
            items = words(statement, where)
            first = next((index for index, item in enumerate(items) if "=" in item), len(items))
            if first < 3:
                raise KitError("%s: %r names no model" % (where, statement))
            return items[first - 1].lower(), assignments(items[first:], where)
    raise KitError("%s has no %s element" % (where, letter.upper()))


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def corners(limits_path):
    """The [[corner]] tables of the limits file, by name."""
    try:
        with open(limits_path, "rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise KitError("no limits file at %s" % limits_path) from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise KitError("cannot read %s: %s" % (limits_path, error)) from None

    if table.get("kit") != KIT:
        raise KitError("%s: kit is %r, not %s" % (limits_path, table.get("kit"), KIT))
    rows = table.get("corner")
    if not isinstance(rows, list) or not rows:
        raise KitError("%s: no [[corner]] table" % limits_path)

    found = {}
    for number, row in enumerate(rows, start=1):
        for key, kind in CORNER_KEYS.items():
            if key not in row:
                raise KitError("%s: corner %d has no %s" % (limits_path, number, key))
            if isinstance(row[key], bool) or not isinstance(row[key], kind):
                raise KitError("%s: corner %d has %s = %r" % (limits_path, number, key, row[key]))
        if row["name"] in found:
            raise KitError("%s: corner %s is given twice" % (limits_path, row["name"]))
        found[row["name"]] = dict(row)
    return found


def corner(limits_path, name):
    table = corners(limits_path)
    if name not in table:
        raise KitError("%s: no corner %s (has %s)" % (limits_path, name, ", ".join(table)))
    return table[name]


def sections(corner_table):
    return {"hbt": "hbt_" + corner_table.get("hbt", "typ"),
            "mos": "mos_" + corner_table["process"],
            "res": "res_" + corner_table.get("res", "typ"),
            "cap": "cap_" + corner_table.get("cap", "typ")}


def lib_lines(corner_table):
    lines = []
    for kind, section_name in sections(corner_table).items():
        section(CORNER_LIBS[kind], section_name)
        lines.append(".lib %s %s" % (CORNER_LIBS[kind], section_name))
    return lines


# ------------------------------------------------------------------------------
# npn13G2 model card
# ------------------------------------------------------------------------------

class ModelCard:
    """The npn13G2 VBIC card at one HBT corner, evaluated for Nx and temperature."""

    def __init__(self, hbt="typ"):
        self.section = "hbt_" + hbt
        self.factors = section_params(CORNER_LIBS["hbt"], self.section)
        where = "%s %s" % (HBT_MODELS, HBT_SUBCKT)
        self.lines = subckt(HBT_MODELS, HBT_SUBCKT)

        model_name, _ = element(self.lines, "q", where)
        kind, self.card = model(HBT_MODELS, model_name)
        if kind != "npn":
            raise KitError("%s: model %s is %s, not npn" % (where, model_name, kind))
        for name in ("rsub", "csub"):
            items = [item for item in (words(line, where) for line in self.lines) if item[0].lower() == name]
            if not items:
                raise KitError("%s has no %s" % (where, name.capitalize()))
            self.card[name] = assignments(items[0][3:], where)[name[0]]
        self.tnom_c = self.parameter("tnom", 1)

    @classmethod
    def for_corner(cls, corner_table):
        return cls(corner_table.get("hbt", "typ"))

    def scaling(self, name):
        """The card's expression of a parameter as text."""
        if name not in self.card:
            raise KitError("npn13G2 card has no parameter %s" % name)
        return self.card[name].strip("'{}")

    def parameter(self, name, nx, temp_c=27.0):
        """The card value with corner factors at temper = temp_c, before VBIC's temperature mapping."""
        names = defaults(self.lines, {"nx": nx}, dict(self.factors, temper=temp_c), HBT_MODELS)
        return evaluate(self.scaling(name), names, "npn13G2 %s" % name)

    def temperature_factor(self, name, temp_c):
        """VBIC resistance mapping R(T) = R(Tnom) * (T / Tnom) ** x in kelvin."""
        if name not in TEMPERATURE_EXPONENTS:
            return 1.0
        exponent = next((key for key in TEMPERATURE_EXPONENTS[name] if key in self.card), None)
        if exponent is None:
            raise KitError("npn13G2 card has no %s" % " or ".join(TEMPERATURE_EXPONENTS[name]))
        ratio = (temp_c + KELVIN) / (self.tnom_c + KELVIN)
        return ratio ** self.parameter(exponent, 1)

    def value(self, name, nx, temp_c=27.0):
        return self.parameter(name, nx, temp_c) * self.temperature_factor(name, temp_c)

    def re(self, nx, temp_c=27.0):
        return self.value("re", nx, temp_c)

    def rbx(self, nx, temp_c=27.0):
        return self.value("rbx", nx, temp_c)

    def rbi(self, nx, temp_c=27.0):
        return self.value("rbi", nx, temp_c)

    def rcx(self, nx, temp_c=27.0):
        return self.value("rcx", nx, temp_c)

    def rci(self, nx, temp_c=27.0):
        return self.value("rci", nx, temp_c)

    def tf(self, nx, temp_c=27.0):
        return self.value("tf", nx, temp_c)

    def cje(self, nx):
        return self.value("cje", nx)

    def cjcp(self, nx):
        return self.value("cjcp", nx)

    def rsub(self, nx):
        return self.value("rsub", nx)

    def csub(self, nx):
        return self.value("csub", nx)


# ------------------------------------------------------------------------------
# Resistors and MIM capacitor
# ------------------------------------------------------------------------------

def resistor_card(kind, w, l, corner_table):
    if kind not in ("rsil", "rppd"):
        raise KitError("resistor kind %r is not rsil or rppd" % kind)
    where = "%s %s" % (RESISTORS, kind)
    corner_params = section_params(CORNER_LIBS["res"], sections(corner_table)["res"])
    lines = subckt(RESISTORS, kind)
    names = defaults(lines, {"w": w, "l": l}, corner_params, where)
    model_name, given = element(lines, "n", where)
    model_kind, card = model(RESISTORS, model_name)
    if model_kind != "r3_cmc":
        raise KitError("%s: model %s is %s, not r3_cmc" % (where, model_name, model_kind))
    unhandled = [key for key in R3_UNHANDLED if key in card and evaluate(card[key], names, where) != 0]
    if unhandled:
        raise KitError("%s: r3_cmc %s is not handled" % (where, ", ".join(unhandled)))
    instance = {key: evaluate(text, names, where) for key, text in given.items()}
    values = {key: evaluate(text, names, where) for key, text in card.items()}
    return instance, values


def resistor(kind, w, l, corner_table, temp_c=None):
    """rsil or rppd in ohms at low field and zero body bias, w and l in metres."""
    temp_c = corner_table["temp"] if temp_c is None else temp_c
    instance, card = resistor_card(kind, w, l, corner_table)

    width_um  = instance["w"] * 1e6 + card.get("xw", 0.0)
    length_um = instance["l"] * 1e6
    delta     = temp_c + instance.get("trise", 0.0) - card.get("tnom", 27.0)

    # r3_cmc's depletion factor (1 - df sqrt(dp)) divides out of the zero-bias conductance
    body     = card["rsh"] * length_um / width_um * (1 + delta * (card.get("tc1", 0.0) + delta * card.get("tc2", 0.0)))
    contacts = sum(card.get("rc", 0.0) / instance.get(end, 1.0) for end in ("c1", "c2") if instance.get(end, 1.0) > 0)
    contacts *= 1 + delta * (card.get("tc1rc", 0.0) + delta * card.get("tc2rc", 0.0))
    return (body + contacts) / instance.get("m", 1.0)


def rsil_tc_ppm():
    _, card = resistor_card("rsil", 1e-6, 1e-6, {"process": "tt"})
    return card["tc1"] * 1e6


def cmim(w, l, corner_table, temp_c=None):
    """cap_cmim in farads, w and l in metres, without its 55 mohm series resistor."""
    temp_c = corner_table["temp"] if temp_c is None else temp_c
    where = "%s cap_cmim" % CAPACITORS
    corner_params = section_params(CORNER_LIBS["cap"], sections(corner_table)["cap"])
    lines = subckt(CAPACITORS, "cap_cmim")
    names = defaults(lines, {"w": w, "l": l}, corner_params, where)

    model_name, given = element(lines, "c", where)
    kind, card = model(CAPACITORS, model_name)
    if kind != "c":
        raise KitError("%s: model %s is %s, not c" % (where, model_name, kind))
    instance = {key: evaluate(text, names, where) for key, text in given.items()}
    card = {key: evaluate(text, names, where) for key, text in card.items()}

    length = instance["l"] - card.get("short", 0.0)
    width  = instance["w"] - card.get("narrow", 0.0)
    delta  = temp_c - card.get("tnom", 27.0)
    value  = card["cj"] * length * width + 2 * card.get("cjsw", 0.0) * (length + width)
    return value * instance.get("scale", 1.0) * (1 + delta * (card.get("tc1", 0.0) + delta * card.get("tc2", 0.0)))
