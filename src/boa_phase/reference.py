"""Analytic reference: transfer functions of the ideal half circuit, from lcapy.

Every topology is mirror-symmetric with nothing between its halves, so with V(inp) = +1/2
and V(inn) = -1/2 the minus half mirrors the plus half and VOI = 2 V(ip), VOQ = 2 V(qp).
lcapy solves the plus half once per topology with a symbol for every value and for the
load capacitance CL, and sympy turns the results into numpy functions of s and the values.
The figures are computed here with code of their own, apart from the cost path.
"""
import functools
import math
from collections import Counter
from dataclasses import dataclass

import numpy as np
import sympy

from boa_phase.topology import GROUND, mirror_node

SHARED = ("inp", "inn", GROUND)
LOAD = "CL"
CENTRE = 19.5e9


@dataclass(frozen=True)
class Transfer:
    """V(ip)(s) and V(qp)(s) of the half circuit and their numpy functions."""
    topology: str
    values: tuple
    ip: sympy.Expr
    qp: sympy.Expr
    ip_function: object
    qp_function: object

    def evaluate(self, s, load_capacitance, values):
        """VOI and VOQ at the complex frequencies s."""
        arguments = [s, load_capacitance] + [values[name] for name in self.values]
        voi = 2 * np.broadcast_to(self.ip_function(*arguments), s.shape)
        voq = 2 * np.broadcast_to(self.qp_function(*arguments), s.shape)
        return voi.astype(complex), voq.astype(complex)


def _half(node):
    if node in SHARED:
        return None
    if node in ("ip", "qp") or node.endswith("_p"):
        return "plus"
    if node in ("in", "qn") or node.endswith("_n"):
        return "minus"
    return "unknown"


def _signature(element, mirror=False):
    a, b = (mirror_node(element.a), mirror_node(element.b)) if mirror else (element.a, element.b)
    return element.kind, element.value, frozenset((a, b))


def half_circuit(topology):
    """The elements of the plus half, after checking that the minus half mirrors them."""
    plus, minus, between_sources = [], [], []
    for element in topology.elements:
        halves = {_half(element.a), _half(element.b)} - {None}
        if "unknown" in halves:
            raise NotImplementedError("%s: %s sits on a node of neither half, so it needs its own half circuit"
                                      % (topology.name, element.name))
        if halves == {"plus", "minus"}:
            raise NotImplementedError("%s: %s joins the two halves, so it needs its own half circuit"
                                      % (topology.name, element.name))
        if halves == {"plus"}:
            plus.append(element)
        elif halves == {"minus"}:
            minus.append(element)
        else:
            between_sources.append(element)

    # elements on inp, inn and ground alone change no output and need no mirror
    if Counter(_signature(e, mirror=True) for e in plus) != Counter(_signature(e) for e in minus):
        raise NotImplementedError("%s: the minus half does not mirror the plus half, so it needs its own half circuit"
                                  % topology.name)
    return tuple(plus + between_sources)


def netlist(topology):
    """lcapy netlist of the plus half with its load, both driven in the Laplace domain."""
    if LOAD in topology.values:
        raise ValueError("%s: the value name %s is kept for the load" % (topology.name, LOAD))
    lines = ["Vp inp 0 s {1/2}", "Vn inn 0 s {-1/2}"]
    # numbered names, because lcapy reads the element type from the leading letters
    for number, element in enumerate(half_circuit(topology), 1):
        lines.append("%s%d %s %s {%s}" % (element.kind, number, element.a, element.b, element.value))
    lines += ["Cload1 ip 0 {%s}" % LOAD, "Cload2 qp 0 {%s}" % LOAD]
    return "\n".join(lines)


@functools.lru_cache(maxsize=None)
def _transfer(name, elements, values, text):
    import lcapy

    circuit = lcapy.Circuit(text)
    # cancel() clears CL from the denominators, so CL = 0 evaluates
    ip = sympy.cancel(circuit.ip.V(lcapy.s).sympy)
    qp = sympy.cancel(circuit.qp.V(lcapy.s).sympy)

    symbols = {symbol.name: symbol for symbol in ip.free_symbols | qp.free_symbols}
    expected = {"s", LOAD} | set(values)
    if set(symbols) != expected:
        raise RuntimeError("%s: lcapy returned the symbols %s where %s were expected"
                           % (name, sorted(symbols), sorted(expected)))
    arguments = [symbols[key] for key in ("s", LOAD) + values]
    return Transfer(name, values, ip, qp,
                    sympy.lambdify(arguments, ip, "numpy"), sympy.lambdify(arguments, qp, "numpy"))


def transfer(topology):
    return _transfer(topology.name, topology.elements, topology.values, netlist(topology))


def _grid(freqs):
    try:
        grid = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the frequencies %r are not numbers" % (freqs,))
    if grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid) & (grid > 0)):
        raise ValueError("the frequencies must be a non-empty 1-D array of positive finite values")
    return grid


def _scalars(topology, values, load_capacitance):
    topology.check_values(values)
    for name in topology.values:
        if np.asarray(values[name]).dtype.kind not in "iuf":
            raise ValueError("%s: %s=%r is not a real number" % (topology.name, name, values[name]))
        if np.ndim(values[name]) != 0:
            raise ValueError("%s: the reference takes one candidate, but %s is an array" % (topology.name, name))
    if isinstance(load_capacitance, (bool, str)) or np.ndim(load_capacitance) != 0:
        raise ValueError("the load capacitance %r is not a number" % (load_capacitance,))
    try:
        load = float(load_capacitance)
    except (TypeError, ValueError):
        raise ValueError("the load capacitance %r is not a number" % (load_capacitance,))
    if not (math.isfinite(load) and load >= 0):
        raise ValueError("the load capacitance %r F is not a finite value of 0 or more" % (load_capacitance,))
    return {name: float(values[name]) for name in topology.values}, load


def voltages(topology, values, freqs, load_capacitance):
    """VOI and VOQ of one candidate over the frequencies, for a 1 V differential source."""
    grid = _grid(freqs)
    numbers, load = _scalars(topology, values, load_capacitance)
    with np.errstate(all="ignore"):
        voi, voq = transfer(topology).evaluate(2j * np.pi * grid, load, numbers)
    if not (np.all(np.isfinite(voi)) and np.all(np.isfinite(voq))):
        raise ValueError("%s: the reference is not finite at these values" % topology.name)
    return voi, voq


def figures(topology, values, freqs, load_capacitance):
    """Worst phase error (deg) and gain error over the band, and the mean gain at 19.5 GHz."""
    grid = _grid(freqs)
    voi, voq = voltages(topology, values, grid, load_capacitance)
    if np.any(np.abs(voi) == 0):
        raise ValueError("%s: VOI is zero at some frequency" % topology.name)

    # phase of Q relative to I, folded into -180..180 deg
    lead = np.degrees(np.angle(voq) - np.angle(voi))
    phase_error = np.mod(90.0 - lead + 180.0, 360.0) - 180.0
    gain_error = np.abs(voq) / np.abs(voi) - 1.0

    centre = np.flatnonzero(np.abs(grid - CENTRE) <= 1e-9 * CENTRE)
    if centre.size != 1:
        raise ValueError("the frequencies hold 19.5 GHz %d times, not once" % centre.size)
    k = centre[0]
    return {
        "phase_error_deg": float(np.max(np.abs(phase_error))),
        "gain_error": float(np.max(np.abs(gain_error))),
        "gain_mean": float((abs(voi[k]) + abs(voq[k])) / 2.0),
    }
