"""Device-level reference: VOI and VOQ of a network of R, L, C and coupled inductors, from scikit-rf.

Every R, L and C becomes a lumped series two-port of scikit-rf's media, and every group of
inductors that K elements couple becomes one multiport built from its inductance matrix.
An skrf Circuit joins them at the nodes, with a port to ground at each of inp, inn, ip, in,
qp and qn, and the ideal sources and the loads are then applied to the Y parameters of
that six-port. The figures are computed here with code of their own, apart from the cost path.
"""
import math
import numbers
import warnings

import numpy as np
import skrf
from skrf.circuit import Circuit

from boa_phase.network.reference import load_admittance
from boa_phase.network.topology import GROUND

SOURCES = {"inp": 0.5, "inn": -0.5}
OUTPUTS = ("ip", "in", "qp", "qn")
PINS = tuple(SOURCES) + OUTPUTS
LUMPED = ("R", "L", "C")
COUPLING = "K"
CENTRE = 19.5e9

# reference impedance of every port inside the circuit; it cancels in the Y parameters
Z0 = 50.0

# beyond this the Y parameters would keep fewer than six good digits
MAX_CONDITION = 1e10


def _grid(freqs):
    try:
        grid = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the frequencies %r are not numbers" % (freqs,))
    if grid.ndim != 1 or grid.size == 0 or not np.all(np.isfinite(grid) & (grid > 0)):
        raise ValueError("the frequencies must be a non-empty 1-D array of positive finite values")
    return grid


def _number(topology, name, value):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (numbers.Real, np.floating, np.integer)):
        raise ValueError("%s: %s=%r is not one real number" % (topology.name, name, value))
    value = float(value)
    if not math.isfinite(value):
        raise ValueError("%s: %s=%r is not finite" % (topology.name, name, value))
    return value


def _numbers(topology, values):
    """The value of every element by element name, with R, L and C positive and k inside (-1, 1)."""
    used = []
    for element in topology.elements:
        if element.value not in used:
            used.append(element.value)
    missing = [name for name in used if name not in values]
    extra = [name for name in values if name not in used]
    if missing or extra:
        raise ValueError("%s takes the values %s; missing %s, unknown %s"
                         % (topology.name, ", ".join(used), missing or "none", extra or "none"))

    result = {}
    for element in topology.elements:
        value = _number(topology, element.value, values[element.value])
        if element.kind == COUPLING and not -1.0 < value < 1.0:
            raise ValueError("%s: %s couples with k=%r, which is not inside (-1, 1)"
                             % (topology.name, element.name, value))
        if element.kind in LUMPED and not value > 0:
            raise ValueError("%s: %s=%r is not positive" % (topology.name, element.value, value))
        result[element.name] = value
    return result


def _check(topology):
    """Refuse unknown kinds, repeated names, shorted elements and K elements that do not name two inductors."""
    names = [element.name for element in topology.elements]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError("%s: the element names %s are used more than once" % (topology.name, ", ".join(repeated)))
    kinds = {element.name: element.kind for element in topology.elements}
    pairs = set()
    for element in topology.elements:
        if element.kind in LUMPED:
            if element.a == element.b:
                raise ValueError("%s: %s runs from %s to itself" % (topology.name, element.name, element.a))
            continue
        if element.kind != COUPLING:
            raise ValueError("%s: element %s has the unknown kind %r" % (topology.name, element.name, element.kind))
        for inductor in (element.a, element.b):
            if kinds.get(inductor) != "L":
                raise ValueError("%s: %s couples %s, which is not an inductor of the network"
                                 % (topology.name, element.name, inductor))
        pair = frozenset((element.a, element.b))
        if len(pair) == 1:
            raise ValueError("%s: %s couples %s with itself" % (topology.name, element.name, element.a))
        if pair in pairs:
            raise ValueError("%s: %s couples %s and %s a second time"
                             % (topology.name, element.name, element.a, element.b))
        pairs.add(pair)


def floating(topology):
    """Nodes that reach neither a source nor ground through R, L and C elements, outputs first."""
    neighbours = {}
    nodes = list(OUTPUTS)
    for element in topology.elements:
        if element.kind not in LUMPED:
            continue
        for node, other in ((element.a, element.b), (element.b, element.a)):
            neighbours.setdefault(node, set()).add(other)
            if node not in nodes and node not in SOURCES and node != GROUND:
                nodes.append(node)
    reached = set(SOURCES) | {GROUND}
    stack = list(reached)
    while stack:
        for node in neighbours.get(stack.pop(), ()):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    return [node for node in nodes if node not in reached]


def _groups(topology):
    """The inductors joined by K elements, as lists of element names in the order of the network."""
    groups = []
    for element in topology.elements:
        if element.kind != COUPLING:
            continue
        touching = [group for group in groups if element.a in group or element.b in group]
        merged = {element.a, element.b}.union(*touching)
        groups = [group for group in groups if group not in touching] + [merged]
    order = [element.name for element in topology.elements]
    return [sorted(group, key=order.index) for group in groups]


def _coupled(topology, group, element_values, frequency, s):
    """One multiport of the coupled inductors, ports a and b of each inductor in turn."""
    index = {name: i for i, name in enumerate(group)}
    inductance = np.diag([element_values[name] for name in group])
    for element in topology.elements:
        if element.kind == COUPLING and element.a in index:
            i, j = index[element.a], index[element.b]
            mutual = element_values[element.name] * math.sqrt(element_values[element.a] * element_values[element.b])
            inductance[i, j] = inductance[j, i] = mutual
    if np.min(np.linalg.eigvalsh(inductance)) <= 0:
        raise ValueError("%s: the inductance matrix of %s is not positive definite"
                         % (topology.name, ", ".join(group)))

    # branch currents are inv(sL) times branch voltages, and each branch runs from its port a to its port b
    gamma = np.linalg.inv(inductance)[None, :, :] / s[:, None, None]
    y = np.kron(gamma, np.array([[1.0, -1.0], [-1.0, 1.0]]))
    return skrf.Network(frequency=frequency, s=skrf.network.y2s(y, Z0), z0=Z0, name="coupled:" + "+".join(group))


def six_port(topology, element_values, grid):
    """The network as an skrf Network of the ports inp, inn, ip, in, qp and qn, each to ground."""
    frequency = skrf.Frequency.from_f(grid, unit="Hz")
    media = skrf.media.DefinedGammaZ0(frequency=frequency, z0=Z0)
    s = 2j * np.pi * grid

    # element terminals by node
    terminals = {}
    groups = _groups(topology)
    coupled = {name for group in groups for name in group}
    for group in groups:
        network = _coupled(topology, group, element_values, frequency, s)
        for i, name in enumerate(group):
            element = next(element for element in topology.elements if element.name == name)
            terminals.setdefault(element.a, []).append((network, 2 * i))
            terminals.setdefault(element.b, []).append((network, 2 * i + 1))
    for element in topology.elements:
        if element.kind not in LUMPED or element.name in coupled:
            continue
        value = element_values[element.name]
        if element.kind == "R":
            network = media.resistor(value, name="element:" + element.name)
        elif element.kind == "L":
            network = media.inductor(value, name="element:" + element.name)
        else:
            network = media.capacitor(value, name="element:" + element.name)
        terminals.setdefault(element.a, []).append((network, 0))
        terminals.setdefault(element.b, []).append((network, 1))

    # the six ports come first, so they keep their order in the result
    connections = []
    for pin in PINS:
        connections.append([(Circuit.Port(frequency, name="port:" + pin, z0=Z0), 0)] + terminals.pop(pin, []))
    if GROUND in terminals:
        connections.append([(Circuit.Ground(frequency, name="ground", z0=Z0), 0)] + terminals.pop(GROUND))
    connections += list(terminals.values())

    with warnings.catch_warnings(record=True) as caught:
        warnings.simplefilter("always")
        circuit = Circuit(connections, name=topology.name)
        scattering = circuit.s_external
    # scikit-rf falls back to least squares on a singular circuit and only warns
    problems = [str(warning.message) for warning in caught if issubclass(warning.category, RuntimeWarning)]
    if problems:
        raise ValueError("%s: scikit-rf could not solve the circuit: %s" % (topology.name, problems[0]))
    return skrf.Network(frequency=frequency, s=scattering, z0=Z0, name=topology.name)


def admittances(topology, scattering):
    """Y parameters of S parameters referred to Z0, refused where I + S is too near singular to invert."""
    # skrf's own s2y nudges small eigenvalues of I + S and so would hide a pin shorted to ground
    identity = np.eye(scattering.shape[-1])
    condition = np.linalg.cond(identity + scattering)
    if not np.all(condition < MAX_CONDITION):
        raise ValueError("%s: the six-port has no usable Y parameters (I + S has a condition number of %.3g)"
                         % (topology.name, np.max(condition)))
    return np.linalg.solve(identity + scattering, identity - scattering) / Z0


def voltages(topology, values, freqs, load):
    """VOI and VOQ of one candidate at one corner over the frequencies, for a 1 V differential source."""
    grid = _grid(freqs)
    _check(topology)
    element_values = _numbers(topology, values)
    admittance = load_admittance(load, grid)
    lost = floating(topology)
    if lost:
        raise ValueError("%s: the nodes %s reach neither a source nor ground through elements"
                         % (topology.name, ", ".join(lost)))

    y = admittances(topology, six_port(topology, element_values, grid).s)

    # sources held, outputs loaded: (Yoo + YL) Vo = -Yos Vs
    held = np.array(list(SOURCES.values()), dtype=complex)
    matrix = y[:, 2:, 2:] + admittance[:, None, None] * np.eye(len(OUTPUTS))
    rhs = -y[:, 2:, :2] @ held
    try:
        outputs = np.linalg.solve(matrix, rhs[..., None])[..., 0]
    except np.linalg.LinAlgError:
        raise ValueError("%s: the outputs cannot be solved, because their matrix is singular" % topology.name)
    if not np.all(np.isfinite(outputs)):
        raise ValueError("%s: the output voltages are not finite" % topology.name)
    return outputs[:, 0] - outputs[:, 1], outputs[:, 2] - outputs[:, 3]


def _centre_index(grid, centre):
    """The one grid point that is the centre frequency, to within 1e-9 of it."""
    if isinstance(centre, (bool, np.bool_)) or not isinstance(centre, (numbers.Real, np.floating, np.integer)):
        raise ValueError("the centre frequency %r is not a number" % (centre,))
    at = np.flatnonzero(np.abs(grid - float(centre)) <= 1e-9 * abs(float(centre)))
    if at.size != 1:
        raise ValueError("the centre frequency %g Hz is %d points of the grid, not one" % (centre, at.size))
    return at[0]


def figures_of(grid, voi, voq, centre=CENTRE):
    """Worst phase error (deg) and gain error over the grid, and the mean gain at the centre frequency."""
    grid = _grid(grid)
    voi, voq = np.asarray(voi, dtype=complex), np.asarray(voq, dtype=complex)
    if voi.shape != grid.shape or voq.shape != grid.shape:
        raise ValueError("VOI and VOQ must hold one value for each of the %d frequencies" % grid.size)
    if not (np.all(np.isfinite(voi)) and np.all(np.isfinite(voq))):
        raise ValueError("VOI or VOQ holds a value that is not finite")
    if np.any(voi == 0) or np.any(voq == 0):
        raise ValueError("VOI or VOQ is zero at some frequency, where its phase has no meaning")
    at = _centre_index(grid, centre)

    # 90 deg - (phase VOQ - phase VOI) is the angle of j VOI conj(VOQ), which numpy already wraps to +-180 deg
    phase_error = np.angle(1j * voi * np.conj(voq), deg=True)
    gain_error = (np.abs(voq) - np.abs(voi)) / np.abs(voi)
    return {
        "phase_error_deg": float(np.max(np.abs(phase_error))),
        "gain_error": float(np.max(np.abs(gain_error))),
        "gain_mean": float((abs(voi[at]) + abs(voq[at])) / 2),
    }


def figures(topology, values, freqs, load, centre=CENTRE):
    grid = _grid(freqs)
    _centre_index(grid, centre)
    voi, voq = voltages(topology, values, grid, load)
    return figures_of(grid, voi, voq, centre)
