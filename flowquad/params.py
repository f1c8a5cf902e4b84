# ==============================================================================
# params.py  Typed parameter checks for the primitives
# ==============================================================================

import math
import numbers

from .tech import EMITTER_LENGTH_UM, MANUFACTURING_GRID


class ParameterError(ValueError):
    """A primitive parameter is out of range or of the wrong type."""


def _is_bool(value):
    return isinstance(value, bool)


def integer(owner, name, value, low, high):
    if _is_bool(value) or not isinstance(value, numbers.Integral):
        raise ParameterError("%s: %s must be an integer, got %r" % (owner, name, value))
    if not low <= value <= high:
        raise ParameterError("%s: %s must be from %d to %d, got %d" % (owner, name, low, high, value))
    return int(value)


def length_um(owner, name, value, low, high):
    """A length in um, on the 5 nm manufacturing grid."""
    if _is_bool(value) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError("%s: %s must be a number of um, got %r" % (owner, name, value))
    if not low <= value <= high:
        raise ParameterError("%s: %s must be from %g um to %g um, got %g um" % (owner, name, low, high, value))
    steps = value * 1000 / MANUFACTURING_GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ParameterError("%s: %s = %g um is off the %d nm grid" % (owner, name, value, MANUFACTURING_GRID))
    return float(value)


def choice(owner, name, value, options):
    if not isinstance(value, str) or value not in options:
        raise ParameterError("%s: %s must be one of %s, got %r" % (owner, name, ", ".join(options), value))
    return value


def emitter_length(owner, value):
    """npn13G2 is modelled at one emitter length; the model ignores le."""
    if _is_bool(value) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ParameterError("%s: emitter_length_um must be a number of um, got %r" % (owner, value))
    if abs(value - EMITTER_LENGTH_UM) > 1e-9:
        raise ParameterError(
            "%s: emitter_length_um = %g um is not modelled; npn13G2 takes %g um only" % (owner, value, EMITTER_LENGTH_UM)
        )
    return float(value)


def no_unknown(owner, given, known):
    unknown = sorted(set(given) - set(known))
    if unknown:
        raise ParameterError("%s: unknown parameter %s" % (owner, ", ".join(unknown)))
