"""The quadrature networks that the package knows, as lists of elements between named nodes.

Every topology is differential and mirror-symmetric. The I pair is a bridge with a
series RLC resonator and the Q pair a bridge with a parallel one (see doc/topologies.md),
and the published variants A to D of the reference paper change that network. The load
of the next stage is not part of a topology.
"""
import math
from dataclasses import dataclass, field

PAPER = "A 17 to 22 GHz RCL quadrature generator with load compensation"
PINS = ("inp", "inn", "ip", "in", "qp", "qn")
GROUND = "0"
KINDS = ("R", "L", "C")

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

    @property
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
            for node in (element.a, element.b):
                if node not in PINS and node != GROUND and node not in inner:
                    inner.append(node)
        return ("ip", "in", "qp", "qn") + tuple(inner)

    def check_values(self, values):
        """Refuse a value set that misses a value, adds one, or holds a non-positive one."""
        missing = [name for name in self.values if name not in values]
        extra = [name for name in values if name not in self.values]
        if missing or extra:
            raise ValueError("%s takes the values %s; missing %s, unknown %s"
                             % (self.name, ", ".join(self.values), missing or "none", extra or "none"))
        for name in self.values:
            value = values[name]
            try:
                bad = not all(math.isfinite(v) and v > 0 for v in _flat(value))
            except (TypeError, ValueError):
                bad = True
            if bad:
                raise ValueError("%s: %s=%r is not a positive finite value" % (self.name, name, value))


def _flat(value):
    if isinstance(value, (str, bytes, bool)):
        raise TypeError("not a number")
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
    return node


def _both_halves(half):
    """The plus half as given and the minus half as its mirror image."""
    elements = []
    for name, kind, a, b, value in half:
        elements.append(Element(name + "p", kind, a, b, value))
        elements.append(Element(name + "n", kind, mirror_node(a), mirror_node(b), value))
    return tuple(elements)


def _half(series_rs=False, asymmetric=False, raux=False, q_spiral=True):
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


def _topology(name, title, elements, published=None, result=None, subsection=""):
    source = "%s, section Topology%s" % (PAPER, ", subsection " + subsection if subsection else "")
    return Topology(name, title, elements, _bounds(elements), published or {}, result or {}, source)


TOPOLOGIES = {
    topology.name: topology for topology in (
        _topology("symmetric", "symmetric bridge pair (R, C, L)", _half()),
        _topology("series_rs", "A: Rs in series with every L and C", _half(series_rs=True),
                  dict(R=100.0, C=100e-15, L=300e-12, Rs=50.0),
                  dict(phase_error_deg=(2.0, "below"), gain_error=(0.13, "below"), gain_mean=(0.56, "at")), "A"),
        _topology("asymmetric", "B: asymmetric, C1 L1 in I and C2 L2 in Q", _half(asymmetric=True),
                  dict(R=95.0, C1=500e-15, C2=190e-15, L1=550e-12, L2=225e-12),
                  dict(phase_error_deg=(5.4, "at"), gain_error=(0.28, "at"), gain_mean=(1.13, "at")), "B"),
        _topology("raux", "C: symmetric with two Raux in the Q branch", _half(raux=True),
                  dict(R=100.0, C=190e-15, L=150e-12, Raux=50.0),
                  dict(phase_error_deg=(2.0, "below"), gain_error=(0.22, "below"), gain_mean=(0.91, "at")), "C"),
        _topology("hybrid", "D: asymmetric with two Raux in the Q branch", _half(asymmetric=True, raux=True),
                  dict(R=95.0, C1=190e-15, C2=240e-15, L1=120e-12, L2=200e-12, Raux=50.0),
                  dict(phase_error_deg=(2.0, "below"), gain_error=(0.17, "below"), gain_mean=(0.93, "at")), "D"),
        Topology("rc_q", "E: B without the Q spiral, R and C2 alone in the Q bridge",
                 _half(asymmetric=True, q_spiral=False),
                 _bounds(_half(asymmetric=True, q_spiral=False)),
                 source="ours, added after a design review of the corner study found L2 of B doing almost nothing"),
    )
}


def get(name):
    try:
        return TOPOLOGIES[name]
    except KeyError:
        raise KeyError("unknown topology %r; the package knows %s" % (name, ", ".join(TOPOLOGIES)))


def symmetric_values(frequency=19.5e9, inductance=150e-12):
    """The symmetric network sized for no load: 90 deg with zero slope and equal gains at frequency."""
    omega0 = 2 * math.pi * frequency / FLAT_POINT
    capacitance = 1 / (omega0 ** 2 * inductance)
    return dict(R=R_RATIO * math.sqrt(inductance / capacitance), C=capacitance, L=inductance)


def example_values(net):
    """A value set for any topology: the published one, the symmetric sizing, or the centre of the bounds."""
    if net.published:
        return dict(net.published)
    if net.name == "symmetric":
        return symmetric_values()
    return {name: math.sqrt(low * high) for name, (low, high) in net.bounds.items()}
