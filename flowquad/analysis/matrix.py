# ==============================================================================
# matrix.py  Three-frequency conversion matrix of the mixer core
# ==============================================================================

import math
from dataclasses import dataclass, field

import numpy as np

# Mixing frequencies w_n = w_IF + n w_LO. With the LO below the RF, n = +1 is
# the RF input (upper sideband) and n = -1 the image at w_IF - w_LO, a
# negative frequency, so every element keeps its plain admittance Y(j w_n).
HARMONICS = (-1, 0, 1)
USB, IF, LSB = 1, 0, -1
SHORT = 1e-6    # ohm, a resistance given as zero


class AnalysisError(Exception):
    """The analysis was given values it cannot use."""


# ------------------------------------------------------------------------------
# Switching waveforms
# ------------------------------------------------------------------------------

def square_wave(on, off, shift=False):
    """Fourier coefficients X_n, n = -2..2, of a 50 % square wave.

    The wave is `on` for |t| < T/4 and `off` for the rest of the LO period.
    shift: the wave of the other device of the pair, half a period later.
    """
    coefficients = {}
    for n in range(-2, 3):
        value = (on + off) / 2 if n == 0 else (on - off) * math.sin(n * math.pi / 2) / (n * math.pi)
        coefficients[n] = value * (-1) ** n if shift else value
    return coefficients


def toeplitz(coefficients):
    """Conversion matrix [X_(n-k)] over the mixing frequencies."""
    return np.array([[coefficients.get(n - k, 0.0) for k in HARMONICS] for n in HARMONICS], dtype=complex)


# ------------------------------------------------------------------------------
# Network over the mixing frequencies
# ------------------------------------------------------------------------------

@dataclass
class Network:
    """Nodal equations of a small-signal network at the mixing frequencies.

    Node "0" is ground. Every element adds a 3 x 3 block between its nodes;
    a time-invariant element's block is diagonal.
    """
    nodes: dict = field(default_factory=dict)
    stamps: list = field(default_factory=list)
    sources: list = field(default_factory=list)

    def node(self, name):
        if name == "0":
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def admittance(self, a, b, value):
        """Two-terminal element; value(w) is its admittance at angular frequency w."""
        if not callable(value):
            constant = value
            value = lambda w: constant  # noqa: E731
        self.stamps.append(("y", self.node(a), self.node(b), value))

    def resistor(self, a, b, ohms):
        if not ohms > 0:
            raise AnalysisError("resistor %s-%s must be positive, got %r" % (a, b, ohms))
        self.admittance(a, b, 1.0 / ohms)

    def capacitor(self, a, b, farads):
        if farads < 0:
            raise AnalysisError("capacitor %s-%s must not be negative, got %r" % (a, b, farads))
        self.admittance(a, b, lambda w: 1j * w * farads)

    def substrate(self, a, b, ccs, rsub, csub=0.0):
        """Collector-substrate junction ccs in series with the substrate, rsub
        parallel to csub."""
        def value(w):
            if w == 0 or ccs == 0:
                return 0.0
            return 1 / (1 / (1j * w * ccs) + rsub / (1 + 1j * w * rsub * csub))
        self.admittance(a, b, value)

    def transconductance(self, out_a, out_b, ctl_a, ctl_b, coefficients):
        """Current from out_a through the element to out_b, g(t) v(ctl_a, ctl_b)."""
        nodes = tuple(self.node(name) for name in (out_a, out_b, ctl_a, ctl_b))
        self.stamps.append(("g", nodes, toeplitz(coefficients)))

    def charge(self, a, b, coefficients):
        """Time-varying capacitance C(t) between a and b: i = d/dt (C(t) v)."""
        nodes = (self.node(a), self.node(b), self.node(a), self.node(b))
        self.stamps.append(("c", nodes, toeplitz(coefficients)))

    def current(self, node, harmonic, amps):
        """Current of the given mixing frequency driven into a node."""
        self.sources.append(("i", self.node(node), harmonic, amps))

    def voltage(self, node, harmonic, volts):
        """Ideal source from ground holding a node at `volts` at one mixing frequency
        and at zero at the others."""
        self.sources.append(("v", self.node(node), harmonic, volts))

    def solve(self, w_if, w_lo):
        """Node voltages, an array [node, harmonic], at the mixing frequencies."""
        size = len(self.nodes)
        count = len(HARMONICS)
        w = np.array([w_if + n * w_lo for n in HARMONICS])
        held = [source for source in self.sources if source[0] == "v"]
        unknowns = size * count + len(held) * count
        matrix = np.zeros((unknowns, unknowns), dtype=complex)
        rhs = np.zeros(unknowns, dtype=complex)

        def block(row_node, col_node, values):
            if row_node is None or col_node is None:
                return
            matrix[row_node * count:(row_node + 1) * count, col_node * count:(col_node + 1) * count] += values

        for stamp in self.stamps:
            if stamp[0] == "y":
                _, a, b, value = stamp
                values = np.diag([value(frequency) for frequency in w])
                block(a, a, values)
                block(b, b, values)
                block(a, b, -values)
                block(b, a, -values)
            else:
                kind, (out_a, out_b, ctl_a, ctl_b), conversion = stamp
                values = np.diag(1j * w) @ conversion if kind == "c" else conversion
                block(out_a, ctl_a, values)
                block(out_a, ctl_b, -values)
                block(out_b, ctl_a, -values)
                block(out_b, ctl_b, values)

        for kind, node, harmonic, value in self.sources:
            if kind == "i" and node is not None:
                rhs[node * count + HARMONICS.index(harmonic)] += value
        for index, (_, node, harmonic, value) in enumerate(held):
            for slot in range(count):
                branch = size * count + index * count + slot
                matrix[node * count + slot, branch] += 1
                matrix[branch, node * count + slot] += 1
                rhs[branch] = value if slot == HARMONICS.index(harmonic) else 0.0

        try:
            solution = np.linalg.solve(matrix, rhs)
        except np.linalg.LinAlgError as error:
            raise AnalysisError("the network has no unique solution (%s)" % error) from None
        return solution[:size * count].reshape(size, count)

    def voltage_of(self, solution, node, harmonic):
        index = self.nodes.get(node)
        if index is None:
            raise AnalysisError("no node %r in the network" % node)
        return solution[index, HARMONICS.index(harmonic)]


# ------------------------------------------------------------------------------
# Element values
# ------------------------------------------------------------------------------

@dataclass
class Switch:
    """A quad device in the hard-switched model: on carries the whole pair current."""
    g_on: float
    c_on: float
    c_off: float
    rb: float
    re: float
    ccs: float
    rsub: float
    csub: float = 0.0


@dataclass
class Amplifier:
    """A time-invariant npn13G2 at its bias: the transconductor and feedback devices."""
    gm: float
    cbe: float
    cbc: float
    rb: float
    re: float
    ccs: float
    rsub: float
    csub: float = 0.0


@dataclass
class Core:
    """Small-signal values of the mixer core at one corner."""
    transconductor: Amplifier
    quad: Switch
    feedback: Amplifier
    re: float          # degeneration, each side
    ce: float          # peaking capacitor across each RE, 0 for none
    cb: float          # DC block between the two RE
    rl: float
    rc: float          # collector load of the feedback pair
    rf: float
    c_if: float        # bench load on each IF output
    c_tail: float = 0.0  # tail drain capacitance on each transconductor emitter
    r_lo: float = 50.0   # LO source resistance, each side


def check_values(values, names):
    for name in names:
        value = getattr(values, name)
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise AnalysisError("%s must be a finite number of at least 0, got %r" % (name, value))


# ------------------------------------------------------------------------------
# Switching pair, the reference's time-varying model
# ------------------------------------------------------------------------------

def add_switch(net, base, collector, emitter, device, name, shift):
    """One quad device: rb, C(t) and g(t) across the internal junction, re."""
    inner_base, inner_emitter = name + ".b", name + ".e"
    net.resistor(base, inner_base, max(device.rb, SHORT))
    net.charge(inner_base, inner_emitter, square_wave(device.c_on, device.c_off, shift))
    net.transconductance(collector, inner_emitter, inner_base, inner_emitter, square_wave(device.g_on, 0.0, shift))
    net.resistor(inner_emitter, emitter, max(device.re, SHORT))


def pair_gain(device, rl, w_if, w_lo, excite=USB, dotted=True):
    """Conversion switching gain of one pair, v_out(IF) / i_s(excited sideband).

    The pair's emitters are driven by an ideal current i_s drawn out of the
    common emitter, and each collector has RL with the collector-substrate
    branch, doubled in C and halved in R for the collector dotting as in the
    reference's Section II-A. The gain of the dotted quad is twice this, because
    the other pair carries -i_s with its LO reversed.
    """
    check_values(device, ("g_on", "c_on", "c_off", "rb", "re", "ccs", "rsub"))
    net = Network()
    scale = 2 if dotted else 1
    for name, collector, shift in (("a", "ca", False), ("b", "cb", True)):
        add_switch(net, "0", collector, "e", device, name, shift)
        net.resistor(collector, "0", rl)
        if device.ccs > 0:
            net.substrate(collector, "0", device.ccs * scale, device.rsub / scale, device.csub * scale)
    net.current("e", excite, -1.0)
    solution = net.solve(w_if, w_lo)
    return net.voltage_of(solution, "ca", IF) - net.voltage_of(solution, "cb", IF)


# ------------------------------------------------------------------------------
# Transconductor and shunt-feedback stage, time-invariant half circuits
# ------------------------------------------------------------------------------

def add_amplifier(net, base, collector, emitter, device, name):
    inner_base, inner_emitter = name + ".b", name + ".e"
    net.resistor(base, inner_base, max(device.rb, SHORT))
    net.capacitor(inner_base, inner_emitter, device.cbe)
    net.transconductance(collector, inner_emitter, inner_base, inner_emitter, {0: device.gm})
    net.resistor(inner_emitter, emitter, max(device.re, SHORT))
    if device.cbc > 0:
        net.capacitor(inner_base, collector, device.cbc)
    if device.ccs > 0:
        net.substrate(collector, "0", device.ccs, device.rsub, device.csub)


def transconductance(core, w):
    """Gm(w) = i_c1 / (v_rfp - v_rfn) with the collectors held at AC ground."""
    check_values(core, ("re", "ce", "cb", "c_tail"))
    net = Network()
    for side, sign in (("1", 1.0), ("2", -1.0)):
        add_amplifier(net, "rf" + side, "0", "e" + side,
                      Amplifier(**{**core.transconductor.__dict__, "cbc": 0.0, "ccs": 0.0}), "q" + side)
        net.capacitor("e" + side, "0", core.c_tail)
        net.resistor("e" + side, "d" + side, core.re)
        if core.ce > 0:
            net.capacitor("e" + side, "d" + side, core.ce)
        net.voltage("rf" + side, IF, sign / 2)
    net.capacitor("d1", "d2", core.cb)
    solution = net.solve(w, 0.0)

    # collector current of Q1: g v(b', e')
    v_be = net.voltage_of(solution, "q1.b", IF) - net.voltage_of(solution, "q1.e", IF)
    return core.transconductor.gm * v_be


def transimpedance(core, w, quad_load=False):
    """Zt(w) = (v_ifp - v_ifn) / (i_p - i_n) of the shunt-feedback stage, driven
    by currents into the quad outputs; with quad_load, the collector-substrate
    branches of the two quad devices on each output are added."""
    check_values(core, ("rl", "rc", "rf", "c_if"))
    net = Network()
    for side, sign in (("p", 1.0), ("n", -1.0)):
        add_amplifier(net, "out" + side, "if" + side, "et", core.feedback, "q" + side)
        if quad_load:
            for _ in range(2):
                net.substrate("out" + side, "0", core.quad.ccs, core.quad.rsub, core.quad.csub)
        net.resistor("out" + side, "0", core.rl)
        net.resistor("if" + side, "0", core.rc)
        net.resistor("if" + side, "out" + side, core.rf)
        net.capacitor("if" + side, "0", core.c_if)
        net.current("out" + side, IF, sign)
    solution = net.solve(w, 0.0)
    return (net.voltage_of(solution, "ifp", IF) - net.voltage_of(solution, "ifn", IF)) / 2


# ------------------------------------------------------------------------------
# Whole core
# ------------------------------------------------------------------------------

def core_network(core, ideal_transconductor=False):
    """Small-signal network of the whole core, the quad explicit and dotted.

    The RF pins are held by a differential source of 1 V at the RF. With
    ideal_transconductor, the quad's emitters are driven instead by +-1 A at
    the RF, for the switching gain alone.
    """
    check_values(core, ("re", "ce", "cb", "rl", "rc", "rf", "c_if", "c_tail", "r_lo"))
    net = Network()

    # transconductor
    if ideal_transconductor:
        net.current("c1", USB, -1.0)
        net.current("c2", USB, 1.0)
    else:
        for side, sign in (("1", 1.0), ("2", -1.0)):
            add_amplifier(net, "rf" + side, "c" + side, "e" + side, core.transconductor, "q" + side)
            net.capacitor("e" + side, "0", core.c_tail)
            net.resistor("e" + side, "d" + side, core.re)
            if core.ce > 0:
                net.capacitor("e" + side, "d" + side, core.ce)
            net.voltage("rf" + side, USB, sign / 2)
        net.capacitor("d1", "d2", core.cb)

    # quad, collectors dotted: Q3 and Q6 on LOP
    for name, base, collector, emitter, shift in (("q3", "lop", "outp", "c1", False),
                                                  ("q4", "lon", "outn", "c1", True),
                                                  ("q5", "lon", "outp", "c2", True),
                                                  ("q6", "lop", "outn", "c2", False)):
        add_switch(net, base, collector, emitter, core.quad, name, shift)
        if core.quad.ccs > 0:
            net.substrate(collector, "0", core.quad.ccs, core.quad.rsub, core.quad.csub)
    for base in ("lop", "lon"):
        net.resistor(base, "0", max(core.r_lo, SHORT))

    # shunt-feedback load
    for side in ("p", "n"):
        add_amplifier(net, "out" + side, "if" + side, "et", core.feedback, "q" + side + "7")
        net.resistor("out" + side, "0", core.rl)
        net.resistor("if" + side, "0", core.rc)
        net.resistor("if" + side, "out" + side, core.rf)
        net.capacitor("if" + side, "0", core.c_if)
    return net


def conversion_gain(core, f_rf, f_if, excite=USB, ideal_transconductor=False):
    """Complex v_IF,diff / v_RF,diff of the core (per ampere of RF current into
    each pair with ideal_transconductor), LO at f_rf - f_if for the upper
    sideband, f_rf + f_if for the lower."""
    if not (f_rf > 0 and f_if > 0):
        raise AnalysisError("RF and IF must be positive frequencies, got %r and %r" % (f_rf, f_if))
    if excite == USB:
        f_lo = f_rf - f_if
    elif excite == LSB:
        f_lo = f_rf + f_if
    else:
        raise AnalysisError("the RF is the upper (+1) or lower (-1) sideband, got %r" % excite)
    if not f_lo > 0:
        raise AnalysisError("the LO at %g Hz is not a positive frequency" % f_lo)

    net = core_network(core, ideal_transconductor)
    if excite == LSB:
        # the RF drive sits at w_IF - w_LO = -w_RF: conjugate phasor of the same tone
        net.sources = [(kind, node, LSB if harmonic == USB else harmonic, np.conj(value))
                       for kind, node, harmonic, value in net.sources]
    solution = net.solve(2 * math.pi * f_if, 2 * math.pi * f_lo)
    return net.voltage_of(solution, "ifp", IF) - net.voltage_of(solution, "ifn", IF)
