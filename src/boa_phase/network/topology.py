"""The quadrature networks that the package knows, as lists of elements between named nodes.

Every topology is differential. The ring family is the reference paper's network: two
series RLC resonators between the inputs, each running from one input through L to a Q
node, through R to an I node and through C to the other input (see doc/topologies.md).
The bridge family is our own: each output is a bridge between the inputs, with a series
resonator in the I bridges and a parallel one in the Q bridges. The load of the next
stage is not part of a topology.
"""
import functools
import math
from dataclasses import dataclass, field

import numpy as np

PAPER = "A 17 to 22 GHz RCL quadrature generator with load compensation"
PINS = ("inp", "inn", "ip", "in", "qp", "qn")
GROUND = "0"
KINDS = ("R", "L", "C", "K")
FAMILIES = ("ring", "bridge")
CENTRE = 19.5e9

# golden-ratio point of the bridge pair: 90 deg with zero slope at 0.618 f0 when R = (1 + sqrt 2) sqrt(L/C)
FLAT_POINT = (math.sqrt(5) - 1) / 2
R_RATIO = 1 + math.sqrt(2)


@dataclass(frozen=True)
class Element:
    name: str
    kind: str
    a: str
    b: str
    value: str


@dataclass(frozen=True)
class Topology:
    name: str
    title: str
    elements: tuple
    bounds: dict
    published: dict = field(default_factory=dict)
    published_result: dict = field(default_factory=dict)
    source: str = ""
    family: str = "bridge"
    variant: str = ""

    @functools.cached_property
    def values(self):
        """Names of the free values, in the order of first use."""
        names = []
        for element in self.elements:
            if element.value not in names:
                names.append(element.value)
        return tuple(names)

    @property
    def nodes(self):
        """Every node but the inputs and ground: the four outputs first, then inner nodes."""
        inner = []
        for element in self.elements:
            if element.kind == "K":
                continue
            for node in (element.a, element.b):
                if node not in PINS and node != GROUND and node not in inner:
                    inner.append(node)
        return ("ip", "in", "qp", "qn") + tuple(inner)

    @property
    def raux(self):
        """The elements that carry Raux, which the raux_short fault shorts."""
        return tuple(element for element in self.elements if element.value == "Raux")

    @property
    def couplings(self):
        """Value names of the K elements, whose values are coupling factors between -1 and 1."""
        return {element.value for element in self.elements if element.kind == "K"}

    def check_values(self, values):
        """Refuse a value set that misses a value, adds one, or holds a non-positive one (|k| < 1 for K)."""
        missing = [name for name in self.values if name not in values]
        extra = [name for name in values if name not in self.values]
        if missing or extra:
            raise ValueError("%s takes the values %s; missing %s, unknown %s"
                             % (self.name, ", ".join(self.values), missing or "none", extra or "none"))
        couplings = self.couplings
        for name in self.values:
            value = values[name]
            try:
                items = np.asarray(_flat(value), dtype=float)
                if name in couplings:
                    bad = not np.all(np.isfinite(items) & (np.abs(items) < 1))
                else:
                    bad = not np.all(np.isfinite(items) & (items > 0))
            except (TypeError, ValueError):
                bad = True
            if bad:
                raise ValueError("%s: %s=%r is not %s" % (
                    self.name, name, value,
                    "a coupling factor between -1 and 1" if name in couplings else "a positive finite value"))


def _flat(value):
    if isinstance(value, (str, bytes, bool)):
        raise TypeError("not a number")
    if isinstance(value, np.ndarray):
        if value.dtype.kind not in "iuf" or value.size == 0:
            raise TypeError("not an array of numbers")
        return value.ravel()
    try:
        items = [float(v) for v in value]
    except TypeError:
        return [float(value)]
    if not items:
        raise TypeError("empty")
    return items


def mirror_node(node):
    """The node of the other half that mirrors this one."""
    swap = {"inp": "inn", "inn": "inp", "ip": "in", "in": "ip", "qp": "qn", "qn": "qp"}
    if node in swap:
        return swap[node]
    if node.endswith("_p"):
        return node[:-2] + "_n"
    if node.endswith("_n"):
        return node[:-2] + "_p"
    return node


# ring family

def _ring(series_rs=False, asymmetric=False, raux=False):
    """Both resonators. The plus one runs inp, L1, its Q node, R, ip, C2, inn; the minus one is its mirror
    image in wiring, with L2 on inn and C1 on inp, so that L1 and C1 both sit on inp."""
    elements = []
    for side, start, end, inductor, capacitor in (("p", "inp", "inn", "L1", "C2"), ("n", "inn", "inp", "L2", "C1")):
        if not asymmetric:
            inductor, capacitor = "L", "C"
        q_pin, i_pin = ("qp", "ip") if side == "p" else ("qn", "in")
        q = "q1_" + side if raux else q_pin
        upper = side.upper()
        if series_rs:
            # Rs between each reactive element and the R side: the order inside a series branch moves no output
            elements += [Element("L" + upper, "L", start, "l1_" + side, inductor),
                         Element("RSL" + upper, "R", "l1_" + side, q, "Rs"),
                         Element("R" + upper, "R", q, i_pin, "R"),
                         Element("RSC" + upper, "R", i_pin, "c1_" + side, "Rs"),
                         Element("C" + upper, "C", "c1_" + side, end, capacitor)]
        else:
            elements += [Element("L" + upper, "L", start, q, inductor),
                         Element("R" + upper, "R", q, i_pin, "R"),
                         Element("C" + upper, "C", i_pin, end, capacitor)]
        if raux:
            elements.append(Element("RAUX" + upper, "R", q, q_pin, "Raux"))
    return tuple(elements)


# bridge family

def _both_halves(half):
    """The plus half as given and the minus half as its mirror image."""
    elements = []
    for name, kind, a, b, value in half:
        elements.append(Element(name + "p", kind, a, b, value))
        elements.append(Element(name + "n", kind, mirror_node(a), mirror_node(b), value))
    return tuple(elements)


def _bridge(series_rs=False, asymmetric=False, raux=False, q_spiral=True):
    c_i, l_i = ("C1", "L1") if asymmetric else ("C", "L")
    c_q, l_q = ("C2", "L2") if asymmetric else ("C", "L")
    half = []

    # I: series L and C from inp, R to inn
    if series_rs:
        half += [("LI", "L", "inp", "i1_p", l_i), ("RSLI", "R", "i1_p", "i2_p", "Rs"),
                 ("CI", "C", "i2_p", "i3_p", c_i), ("RSCI", "R", "i3_p", "ip", "Rs")]
    else:
        half += [("LI", "L", "inp", "i1_p", l_i), ("CI", "C", "i1_p", "ip", c_i)]
    half.append(("RI", "R", "ip", "inn", "R"))

    # Q: R from inp, L and C in parallel to inn
    q = "q1_p" if raux else "qp"
    half.append(("RQ", "R", "inp", q, "R"))
    if series_rs:
        half += [("LQ", "L", q, "q2_p", l_q), ("RSLQ", "R", "q2_p", "inn", "Rs"),
                 ("CQ", "C", q, "q3_p", c_q), ("RSCQ", "R", "q3_p", "inn", "Rs")]
    elif q_spiral:
        half += [("LQ", "L", q, "inn", l_q), ("CQ", "C", q, "inn", c_q)]
    else:
        half.append(("CQ", "C", q, "inn", c_q))
    if raux:
        half.append(("RAUX", "R", q, "qp", "Raux"))
    return _both_halves(half)


BOUNDS = {
    "R": (10.0, 500.0), "Rs": (1.0, 200.0), "Raux": (1.0, 200.0),
    "C": (20e-15, 1e-12), "C1": (20e-15, 1e-12), "C2": (20e-15, 1e-12),
    "L": (50e-12, 1e-9), "L1": (50e-12, 1e-9), "L2": (50e-12, 1e-9),
}


def _bounds(elements):
    return {element.value: BOUNDS[element.value] for element in elements}


def _paper(subsection):
    return "%s, section Topology, subsection %s" % (PAPER, subsection)


# the paper's published values and results, section Topology, subsections A to D
PUBLISHED = {
    "A": (dict(R=100.0, C=100e-15, L=300e-12, Rs=50.0),
          dict(phase_error_deg=(2.0, "below"), gain_error=(0.13, "below"), gain_mean=(0.56, "at"))),
    "B": (dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12),
          dict(phase_error_deg=(5.4, "at"), gain_error=(0.28, "at"), gain_mean=(1.13, "at"))),
    "C": (dict(R=100.0, C=190e-15, L=150e-12, Raux=50.0),
          dict(phase_error_deg=(2.0, "below"), gain_error=(0.22, "below"), gain_mean=(0.91, "at"))),
    "D": (dict(R=95.0, C1=190e-15, C2=240e-15, L1=120e-12, L2=200e-12, Raux=50.0),
          dict(phase_error_deg=(2.0, "below"), gain_error=(0.17, "below"), gain_mean=(0.93, "at"))),
}


def _ring_topology(name, title, elements, variant=""):
    published, result = PUBLISHED[variant] if variant else ({}, {})
    source = _paper(variant) if variant else "%s, section Topology (the network before compensation)" % PAPER
    return Topology(name, title, elements, _bounds(elements), dict(published), dict(result), source, "ring", variant)


def _bridge_topology(name, title, elements, source):
    return Topology(name, title, elements, _bounds(elements), source="ours: " + source, family="bridge")


BRIDGE_SOURCE = "the package's first reconstruction of the paper, which reproduces none of its figures"

TOPOLOGIES = {
    topology.name: topology for topology in (
        _ring_topology("ring", "ring of two RLC resonators (R, C, L)", _ring()),
        _ring_topology("ring_rs", "A: ring with Rs in series with every L and C", _ring(series_rs=True), "A"),
        _ring_topology("ring_asym", "B: asymmetric ring, L1 and C1 on inp", _ring(asymmetric=True), "B"),
        _ring_topology("ring_raux", "C: ring with Raux from each Q node to its Q pin", _ring(raux=True), "C"),
        _ring_topology("ring_hybrid", "D: asymmetric ring with Raux", _ring(asymmetric=True, raux=True), "D"),
        _bridge_topology("bridge", "bridge pair (R, C, L)", _bridge(), BRIDGE_SOURCE),
        _bridge_topology("bridge_rs", "bridge pair with Rs in series with every L and C",
                         _bridge(series_rs=True), BRIDGE_SOURCE),
        _bridge_topology("bridge_asym", "asymmetric bridge pair, C1 L1 in I and C2 L2 in Q",
                         _bridge(asymmetric=True), BRIDGE_SOURCE),
        _bridge_topology("bridge_raux", "bridge pair with Raux from each Q bridge node to its Q pin",
                         _bridge(raux=True), BRIDGE_SOURCE),
        _bridge_topology("bridge_hybrid", "asymmetric bridge pair with Raux",
                         _bridge(asymmetric=True, raux=True), BRIDGE_SOURCE),
        _bridge_topology("bridge_rc_q", "asymmetric bridge pair without the Q spiral, R and C2 alone in Q",
                         _bridge(asymmetric=True, q_spiral=False),
                         "added after a design review of the first corner study found L2 doing almost nothing"),
    )
}


def get(name):
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError("unknown topology %r; the package knows %s" % (name, ", ".join(TOPOLOGIES)))


def ring_lead(frequency, r, l, c):
    """Degrees by which Q leads I in the unloaded ring: 2 atan(wRC / (1 + w^2 LC))."""
    omega = 2 * math.pi * frequency
    return math.degrees(2 * math.atan(omega * r * c / (1 + omega ** 2 * l * c)))


def ring_values(frequency=CENTRE, inductance=150e-12):
    """The ring sized for no load: 90 deg with zero slope at 1/sqrt(LC) when R = 2 sqrt(L/C)."""
    omega0 = 2 * math.pi * frequency
    capacitance = 1 / (omega0 ** 2 * inductance)
    return dict(L=inductance, R=2 * math.sqrt(inductance / capacitance), C=capacitance)


def bridge_values(frequency=CENTRE, inductance=150e-12):
    """The bridge pair sized for no load: 90 deg with zero slope and equal gains at frequency."""
    omega0 = 2 * math.pi * frequency / FLAT_POINT
    capacitance = 1 / (omega0 ** 2 * inductance)
    return dict(R=R_RATIO * math.sqrt(inductance / capacitance), C=capacitance, L=inductance)


def example_values(net):
    """A value set for any topology: the published one, the sizing for no load, or the centre of the bounds."""
    if net.published:
        return dict(net.published)
    if net.name == "ring":
        return ring_values()
    if net.name == "bridge":
        return bridge_values()
    return {name: math.sqrt(low * high) for name, (low, high) in net.bounds.items()}


def shorted_raux(net, values, ohms=1e-3):
    """The values with Raux at a near short, as the raux_short fault draws it; refused where there is none."""
    if not net.raux:
        raise ValueError("%s has no Raux to short" % net.name)
    result = dict(values)
    result["Raux"] = ohms
    return result


def format_values(values):
    """Four significant digits, enough to reproduce a figure from the printed values."""
    parts = []
    for name, value in values.items():
        if name.startswith("C"):
            parts.append("%s %.4g fF" % (name, value * 1e15))
        elif name.startswith("L"):
            parts.append("%s %.4g pH" % (name, value * 1e12))
        else:
            parts.append("%s %.4g ohm" % (name, value))
    return ", ".join(parts)
