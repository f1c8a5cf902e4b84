# ==============================================================================
# closed.py  Closed forms of the mixer core, derived with sympy
# ==============================================================================

import argparse
import functools
import math
import sys

import sympy as sp

from .matrix import AnalysisError

# ------------------------------------------------------------------------------
# Symbols
# ------------------------------------------------------------------------------

s, s_if, s_rf = sp.symbols("s s_IF s_RF")
g, c_on, c_off, rb, re = sp.symbols("g C_on C_off r_b r_e", positive=True)
rl, ccs, rsub = sp.symbols("R_L C_cs R_sub", positive=True)
gm, cbe, r_deg, c_peak, c_block, c_tail = sp.symbols("g_m C_be R_E C_E C_B C_T", positive=True)
g_f, g_l, g_c, c_in, c_out = sp.symbols("G_F G_L G_C C_i C_o", positive=True)
PI = sp.pi
HARMONICS = (-1, 0, 1)


# ------------------------------------------------------------------------------
# Switching pair
# ------------------------------------------------------------------------------

def square_coefficients(on, off):
    """Fourier coefficients of the 50 % square wave, on for |t| < T/4."""
    return {n: (on + off) / 2 if n == 0 else (on - off) * sp.sin(n * PI / 2) / (n * PI) for n in range(-2, 3)}


def conversion(coefficients):
    return sp.Matrix(3, 3, lambda row, col: coefficients.get(HARMONICS[row] - HARMONICS[col], 0))


def pair_current_gain(frequencies):
    """IF collector-current difference of the pair over the RF current drawn
    from its common emitter, from the pair's conversion-matrix equations.

    Device a: A v_a = -v_E with A = U + rb S C + re (G + S C); device b is device
    a half an LO period later, P A P with P = diag(-1, 1, -1). The emitter
    currents sum to the excitation, so v_E has only sideband parts and the IF
    output is Q[0, sidebands] W_ss^-1 e_USB with Q = G A^-1, W = (G + S C) A^-1.
    """
    big_g = conversion(square_coefficients(g, 0))
    big_c = conversion(square_coefficients(c_on, c_off))
    big_s = sp.diag(*frequencies)
    inverse = (sp.eye(3) + rb * big_s * big_c + re * (big_g + big_s * big_c)).inv()
    sidebands = [0, 2]
    q = (big_g * inverse).extract([1], sidebands)
    w = ((big_g + big_s * big_c) * inverse).extract(sidebands, sidebands)
    return (q * w.inv() * sp.Matrix([0, 1]))[0]


@functools.lru_cache(maxsize=None)
def switching_forms():
    """Low-frequency gain and the first-order IF and RF time constants.

    1/K(s) is expanded to first order in the three mixing frequencies; with
    s_-1 = 2 s_IF - s_RF the IF and RF time constants follow.
    """
    low = sp.factor(sp.cancel(pair_current_gain([0, 0, 0])))
    epsilon = sp.Symbol("epsilon")
    slopes = {}
    for index, harmonic in enumerate(HARMONICS):
        frequencies = [0, 0, 0]
        frequencies[index] = epsilon
        slope = sp.diff(pair_current_gain(frequencies), epsilon).subs(epsilon, 0)
        slopes[harmonic] = sp.factor(sp.cancel(-slope / low))
    tau_if = sp.factor(sp.cancel(slopes[0] + 2 * slopes[-1]))
    tau_rf = sp.factor(sp.cancel(slopes[1] - slopes[-1]))

    # dotted output node: two collector-substrate branches, RL
    load = rl * (1 + s * ccs * rsub) / (1 + s * 2 * ccs * (rl + rsub / 2))
    return {"k0": low, "tau_if": tau_if, "tau_rf": tau_rf, "load": load,
            "zero_if": 1 / (ccs * rsub), "pole_if_load": 1 / (2 * ccs * (rl + rsub / 2))}


# ------------------------------------------------------------------------------
# Transconductor half circuit
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def transconductor_forms():
    """i_c1 / v_d of one side: v_d / 2 at the base, rb, C_be, gm, re, then the
    tail capacitance C_T to ground beside RE parallel to CE in series with 2 CB
    to the virtual ground. The poles and zeros are taken without C_T."""
    v_in, v_b, v_e, v_x = sp.symbols("v_in v_b v_e v_x")
    z_e = r_deg / (1 + s * r_deg * c_peak) + 1 / (2 * s * c_block)
    v_be = v_b - v_e
    equations = [sp.Eq((v_in - v_b) / rb, s * cbe * v_be),
                 sp.Eq(s * cbe * v_be + gm * v_be, (v_e - v_x) / re),
                 sp.Eq((v_e - v_x) / re, v_x / z_e + s * c_tail * v_x)]
    solution = sp.solve(equations, [v_b, v_e, v_x], dict=True)[0]
    with_tail = sp.factor(sp.cancel(gm * (solution[v_b] - solution[v_e]) / v_in / 2))
    full = sp.factor(with_tail.subs(c_tail, 0))

    unblocked = sp.factor(sp.cancel(sp.limit(full, c_block, sp.oo)))
    plain = sp.factor(sp.cancel(unblocked.subs(c_peak, 0)))
    mid = sp.factor(sp.cancel(plain.subs(s, 0)))
    pole = sp.factor(sp.solve(sp.denom(sp.together(plain)), s)[0])
    numerator, denominator = sp.fraction(sp.together(unblocked))
    quadratic = sp.Poly(sp.expand(denominator), s).all_coeffs()[::-1]
    quadratic = [sp.factor(term / quadratic[0]) for term in quadratic]
    blocked = sp.factor(sp.cancel(full.subs({cbe: 0, c_peak: 0})))
    corner = sp.factor(-sp.solve(sp.denom(sp.together(blocked)), s)[0])
    return {"with_tail": with_tail, "full": full, "gm0": mid, "pole_plain": -pole, "zero_peak": 1 / (r_deg * c_peak),
            "a1": quadratic[1], "a2": quadratic[2], "corner_block": corner, "unblocked": unblocked}


# ------------------------------------------------------------------------------
# Shunt-feedback half circuit
# ------------------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def feedback_forms():
    """v_IF / i_in of one side, after the reference's Appendix: input node with
    RL and C_i, output node with RC and C_o, RF between them, gm' from input to
    output. gm' and C_i take re in as gm / (1 + gm re) and C_be / (1 + gm re)."""
    i_in, v_o, v_x = sp.symbols("i_in v_o v_x")
    equations = [sp.Eq(i_in, v_o * (g_l + s * c_in) + (v_o - v_x) * g_f),
                 sp.Eq(0, gm * v_o + v_x * (g_c + s * c_out) + (v_x - v_o) * g_f)]
    solution = sp.solve(equations, [v_o, v_x], dict=True)[0]
    zt = sp.factor(sp.cancel(solution[v_x] / i_in))
    numerator, denominator = sp.fraction(sp.together(zt))
    d2, d1, d0 = sp.Poly(sp.expand(denominator), s).all_coeffs()
    scale = sp.cancel(d2 / (c_in * c_out))
    d2, d1, d0 = (sp.factor(sp.cancel(term / scale)) for term in (d2, d1, d0))
    zt0 = sp.factor(sp.cancel(zt.subs(s, 0)))
    omega = sp.sqrt(d0 / d2)
    zeta = sp.factor(d1 / (2 * sp.sqrt(d0 * d2)))
    loop = sp.factor(sp.cancel(d0 / ((g_l + g_f) * (g_c + g_f)) - 1))
    return {"zt": zt, "zt0": zt0, "omega_n": omega, "zeta": zeta, "loop_gain": loop}


# ------------------------------------------------------------------------------
# Evaluation at a design point
# ------------------------------------------------------------------------------

def number(expression, values):
    missing = sorted(str(symbol) for symbol in expression.free_symbols - set(values))
    if missing:
        raise AnalysisError("the closed form needs values for %s" % ", ".join(missing))
    return complex(expression.subs(values).evalf())


def real(expression, values):
    return number(expression, values).real


def switching_values(device, r_load):
    return {g: device.g_on, c_on: device.c_on, c_off: device.c_off, rb: device.rb, re: device.re,
            rl: r_load, ccs: device.ccs, rsub: device.rsub}


def transconductor_values(core):
    device = core.transconductor
    return {gm: device.gm, cbe: device.cbe, rb: device.rb, re: device.re, r_deg: core.re,
            c_peak: core.ce, c_block: core.cb, c_tail: core.c_tail}


def feedback_values(core):
    device = core.feedback
    fold = 1 + device.gm * device.re
    return {gm: device.gm / fold, g_l: 1 / core.rl, g_c: 1 / core.rc, g_f: 1 / core.rf,
            c_in: device.cbe / fold + 2 * core.quad.ccs, c_out: core.c_if + device.ccs}


def switching_gain(device, r_load, f_if, f_rf, forms=None):
    """Closed-form v_out / i_s of one pair into RL with the dotted node's branches."""
    forms = forms or switching_forms()
    values = switching_values(device, r_load)
    k0 = real(forms["k0"], values)
    load = number(forms["load"].subs(s, 2j * math.pi * f_if), values)
    return -k0 * load / ((1 + 2j * math.pi * f_if * real(forms["tau_if"], values))
                         * (1 + 2j * math.pi * f_rf * real(forms["tau_rf"], values)))


def transconductance(core, f, block=True):
    forms = transconductor_forms()
    expression = forms["with_tail"] if block else forms["unblocked"]
    return number(expression.subs(s, 2j * math.pi * f), transconductor_values(core))


def transimpedance(core, f):
    forms = feedback_forms()
    return number(forms["zt"].subs(s, 2j * math.pi * f), feedback_values(core))


def evaluate(core, f_rf, f_if):
    """Every closed form at the design point, and their product as a gain."""
    switching, gm_forms, fb_forms = switching_forms(), transconductor_forms(), feedback_forms()
    sw = switching_values(core.quad, core.rl)
    tc = transconductor_values(core)
    fb = feedback_values(core)
    k0 = real(switching["k0"], sw)
    tau_if, tau_rf = real(switching["tau_if"], sw), real(switching["tau_rf"], sw)
    a1, a2 = real(gm_forms["a1"], tc), real(gm_forms["a2"], tc)
    roots = sorted(abs(root) for root in _quadratic_roots(a2, a1, 1.0))

    gm_rf = transconductance(core, f_rf)
    zt_if = transimpedance(core, f_if)
    delay = 1 / ((1 + 2j * math.pi * f_if * tau_if) * (1 + 2j * math.pi * f_rf * tau_rf))
    device = core.transconductor
    return {
        "k0": k0,
        "switching_gain0": 2 * k0 * core.rl,
        "pole_if_pair_hz": 1 / (2 * math.pi * tau_if),
        "pole_if_load_hz": real(switching["pole_if_load"], sw) / (2 * math.pi),
        "zero_if_hz": real(switching["zero_if"], sw) / (2 * math.pi),
        "pole_rf_hz": 1 / (2 * math.pi * tau_rf),
        "gm0": real(gm_forms["gm0"], tc),
        "pole_gm_plain_hz": real(gm_forms["pole_plain"], tc) / (2 * math.pi),
        "zero_gm_peak_hz": real(gm_forms["zero_peak"], tc) / (2 * math.pi),
        "poles_gm_peak_hz": [root / (2 * math.pi) for root in roots],
        "corner_block_hz": real(gm_forms["corner_block"], tc) / (2 * math.pi),
        "zt0": real(fb_forms["zt0"], fb),
        "natural_hz": real(fb_forms["omega_n"], fb) / (2 * math.pi),
        "damping": real(fb_forms["zeta"], fb),
        "loop_gain": real(fb_forms["loop_gain"], fb),
        "gain": -2 * k0 * gm_rf * zt_if * delay,
        "simple_gain": 2 / math.pi * core.rf / (core.re + 1 / device.gm),
    }


def _quadratic_roots(a2, a1, a0):
    """Roots of a2 s^2 + a1 s + a0, in rad/s."""
    if a2 == 0:
        return [-a0 / a1]
    disc = complex(a1 * a1 - 4 * a2 * a0) ** 0.5
    return [(-a1 + disc) / (2 * a2), (-a1 - disc) / (2 * a2)]


def table(forms):
    """Rows of name, value and unit for the report."""
    rows = [("switching K0 (of 2/pi)", forms["k0"] * math.pi / 2, ""),
            ("switching gain, RL load", forms["switching_gain0"], "ohm"),
            ("IF pole, pair", forms["pole_if_pair_hz"] / 1e9, "GHz"),
            ("IF pole, output load", forms["pole_if_load_hz"] / 1e9, "GHz"),
            ("IF zero, substrate", forms["zero_if_hz"] / 1e9, "GHz"),
            ("RF pole, switching delay", forms["pole_rf_hz"] / 1e9, "GHz"),
            ("Gm mid-band", forms["gm0"] * 1e3, "mS"),
            ("Gm pole, no peaking", forms["pole_gm_plain_hz"] / 1e9, "GHz"),
            ("Gm zero, peaking", forms["zero_gm_peak_hz"] / 1e9, "GHz")]
    rows += [("Gm pole %d, peaking" % (index + 1), pole / 1e9, "GHz")
             for index, pole in enumerate(forms["poles_gm_peak_hz"])]
    rows += [("Gm DC-block corner", forms["corner_block_hz"] / 1e9, "GHz"),
             ("Zt low frequency", forms["zt0"], "ohm"),
             ("feedback natural frequency", forms["natural_hz"] / 1e9, "GHz"),
             ("feedback damping", forms["damping"], ""),
             ("feedback loop gain", forms["loop_gain"], "")]
    return rows


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m flowquad.analysis.closed",
                                     description="Print the closed forms that sympy derives")
    parser.parse_args(argv)
    groups = (("switching pair", switching_forms()), ("transconductor", transconductor_forms()),
              ("shunt feedback", feedback_forms()))
    for title, forms in groups:
        print(title)
        for name, expression in forms.items():
            print("  %-14s %s" % (name, expression))
    return 0


if __name__ == "__main__":
    sys.exit(main())
