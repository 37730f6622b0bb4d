"""Analytic reference: transfer functions of ideal networks, from lcapy.

The ideal sources hold V(inp) = +1/2 and V(inn) = -1/2, so the parts of a network that
meet only at inp, inn and ground never load each other. Each such part (a resonator of
the ring, a bridge of the bridge pair) is solved once per topology by lcapy, with a
symbol for every value and for the load admittance YL of each output pin, and sympy
turns the results into numpy functions of s, YL and the values. This holds for the
asymmetric ring too, whose two resonators are not mirror images in value. The figures
are computed here with code of their own, apart from the cost path.
"""
import functools
import math
from dataclasses import dataclass

import numpy as np
import sympy

from boa_phase.network.topology import GROUND

SOURCES = ("inp", "inn", GROUND)
OUTPUTS = ("ip", "in", "qp", "qn")
LOAD = "YL"
CENTRE = 19.5e9


@dataclass(frozen=True)
class Transfer:
    """The voltage of every output pin as an expression of s, YL and the values, and its numpy function."""
    topology: str
    values: tuple
    pins: dict
    functions: dict

    def evaluate(self, s, admittance, values):
        """VOI and VOQ at the complex frequencies s, with the load admittance of each pin (array like s)."""
        voltage = {}
        for pin in OUTPUTS:
            arguments = [s, admittance] + [values[name] for name in self.values]
            voltage[pin] = np.broadcast_to(self.functions[pin](*arguments), s.shape).astype(complex)
        return voltage["ip"] - voltage["in"], voltage["qp"] - voltage["qn"]


def parts(topology):
    """The elements grouped into parts that meet only at the sources; elements between sources alone are left out."""
    groups = []
    for element in topology.elements:
        inner = {node for node in (element.a, element.b) if node not in SOURCES}
        if not inner:
            continue
        touching = [group for group in groups if group[0] & inner]
        merged = (set(inner), [element])
        for group in touching:
            merged[0].update(group[0])
            merged[1].extend(group[1])
            groups.remove(group)
        groups.append(merged)
    result = []
    for nodes, elements in groups:
        order = {element.name: index for index, element in enumerate(topology.elements)}
        result.append((tuple(pin for pin in OUTPUTS if pin in nodes), tuple(sorted(elements, key=lambda e: order[e.name]))))
    return result


def netlist(topology, part):
    """lcapy netlist of one part with its sources and the load admittance on each of its output pins."""
    pins, elements = part
    if LOAD in topology.values:
        raise ValueError("%s: the value name %s is kept for the load" % (topology.name, LOAD))
    lines = ["Vp inp 0 s {1/2}", "Vn inn 0 s {-1/2}"]
    # numbered names, because lcapy reads the element type from the leading letters
    for number, element in enumerate(elements, 1):
        if element.kind not in "RLC" or len(element.kind) != 1:
            raise ValueError("%s: element %s has the unknown kind %r" % (topology.name, element.name, element.kind))
        lines.append("%s%d %s %s {%s}" % (element.kind, number, element.a, element.b, element.value))
    lines += ["Yload%d %s 0 {%s}" % (number, pin, LOAD) for number, pin in enumerate(pins, 1)]
    return "\n".join(lines)


@functools.lru_cache(maxsize=None)
def _transfer(name, elements, values, texts):
    import lcapy

    expressions, functions = {}, {}
    for pins, text in texts:
        circuit = lcapy.Circuit(text)
        for pin in pins:
            # cancel() clears YL from the denominators, so YL = 0 evaluates
            expression = sympy.cancel(circuit[pin].V(lcapy.s).sympy)
            symbols = {symbol.name: symbol for symbol in expression.free_symbols}
            unknown = set(symbols) - ({"s", LOAD} | set(values))
            if unknown:
                raise RuntimeError("%s: lcapy returned the symbols %s for %s" % (name, sorted(unknown), pin))
            arguments = [symbols.get(key, sympy.Symbol(key)) for key in ("s", LOAD) + values]
            expressions[pin] = expression
            functions[pin] = sympy.lambdify(arguments, expression, "numpy")
    missing = [pin for pin in OUTPUTS if pin not in expressions]
    if missing:
        raise ValueError("%s: no element reaches %s, so the reference has no voltage there" % (name, ", ".join(missing)))
    return Transfer(name, values, expressions, functions)


def transfer(topology):
    texts = tuple((part[0], netlist(topology, part)) for part in parts(topology))
    return _transfer(topology.name, topology.elements, topology.values, texts)


def _grid(freqs):
    try:
        grid = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the frequencies %r are not numbers" % (freqs,))
    if grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid) & (grid > 0)):
        raise ValueError("the frequencies must be a non-empty 1-D array of positive finite values")
    return grid


def _scalars(topology, values):
    topology.check_values(values)
    for name in topology.values:
        if np.asarray(values[name]).dtype.kind not in "iuf":
            raise ValueError("%s: %s=%r is not a real number" % (topology.name, name, values[name]))
        if np.ndim(values[name]) != 0:
            raise ValueError("%s: the reference takes one candidate, but %s is an array" % (topology.name, name))
    return {name: float(values[name]) for name in topology.values}


def load_admittance(load, grid):
    """The admittance of each output pin to ground: a capacitance in F, or one complex value a frequency."""
    if isinstance(load, (bool, str)):
        raise ValueError("the load %r is neither a capacitance nor an admittance array" % (load,))
    if np.ndim(load) == 0:
        try:
            capacitance = float(load)
        except (TypeError, ValueError):
            raise ValueError("the load capacitance %r is not a number" % (load,))
        if not (math.isfinite(capacitance) and capacitance >= 0):
            raise ValueError("the load capacitance %r F is not a finite value of 0 or more" % (load,))
        return 2j * np.pi * grid * capacitance
    array = np.asarray(load)
    if not np.issubdtype(array.dtype, np.number) or array.shape != grid.shape:
        raise ValueError("the load admittance is not one number for each of the %d frequencies" % grid.size)
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise ValueError("the load admittance holds a value that is not finite")
    return array


def voltages(topology, values, freqs, load):
    """VOI and VOQ of one candidate over the frequencies, for a 1 V differential source."""
    grid = _grid(freqs)
    numbers = _scalars(topology, values)
    admittance = load_admittance(load, grid)
    with np.errstate(all="ignore"):
        voi, voq = transfer(topology).evaluate(2j * np.pi * grid, admittance, numbers)
    if not (np.all(np.isfinite(voi)) and np.all(np.isfinite(voq))):
        raise ValueError("%s: the reference is not finite at these values" % topology.name)
    return voi, voq


def figures(topology, values, freqs, load, centre=CENTRE):
    """Worst phase error (deg) and gain error over the band, and the mean gain at the centre frequency."""
    grid = _grid(freqs)
    voi, voq = voltages(topology, values, grid, load)
    if np.any(np.abs(voi) == 0):
        raise ValueError("%s: VOI is zero at some frequency" % topology.name)

    # phase of Q relative to I, folded into -180..180 deg
    lead = np.degrees(np.angle(voq) - np.angle(voi))
    phase_error = np.mod(90.0 - lead + 180.0, 360.0) - 180.0
    gain_error = np.abs(voq) / np.abs(voi) - 1.0

    at = np.flatnonzero(np.abs(grid - centre) <= 1e-9 * centre)
    if at.size != 1:
        raise ValueError("the frequencies hold %g Hz %d times, not once" % (centre, at.size))
    k = at[0]
    return {
        "phase_error_deg": float(np.max(np.abs(phase_error))),
        "gain_error": float(np.max(np.abs(gain_error))),
        "gain_mean": float((abs(voi[k]) + abs(voq[k])) / 2.0),
    }
