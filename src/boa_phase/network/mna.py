"""Nodal analysis of a topology for many candidates and frequencies at once.

The admittance matrices of every candidate at every frequency are stamped into one
array of shape (candidates, frequencies, nodes, nodes) and solved by np.linalg.solve, in
chunks of candidates to bound memory. The ideal source holds V(inp) at +0.5 V and
V(inn) at -0.5 V, so VOI and VOQ are the differential gains.
"""
import numpy as np

from boa_phase.network.topology import GROUND

SOURCES = {"inp": 0.5, "inn": -0.5, GROUND: 0.0}
OUTPUTS = ("ip", "in", "qp", "qn")

# complex entries of the matrix array per chunk (about 80 MB)
CHUNK = 5e6


def _frequencies(freqs):
    try:
        grid = np.asarray(freqs, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("the frequencies %r are not numbers" % (freqs,))
    if grid.ndim != 1 or grid.size == 0:
        raise ValueError("the frequencies must be a non-empty 1-D array, not shape %s" % (grid.shape,))
    if not np.all(np.isfinite(grid) & (grid > 0)):
        raise ValueError("every frequency must be positive and finite")
    return grid


def _columns(topology, values):
    """Every value as a 1-D array over the candidates, and the number of candidates."""
    topology.check_values(values)
    arrays = {}
    for name in topology.values:
        # check_values reads a string such as "95" digit by digit, so the type is checked here
        array = np.asarray(values[name])
        if array.dtype.kind not in "iuf":
            raise ValueError("%s: %s=%r is not a real number" % (topology.name, name, values[name]))
        array = array.astype(float)
        if array.ndim > 1:
            raise ValueError("%s: %s has shape %s; a value is a scalar or a 1-D array"
                             % (topology.name, name, array.shape))
        arrays[name] = array
    lengths = {array.size for array in arrays.values() if array.ndim == 1}
    if len(lengths) > 1:
        raise ValueError("%s: the value arrays have unequal lengths %s" % (topology.name, sorted(lengths)))
    count = lengths.pop() if lengths else 1
    if count == 0:
        raise ValueError("%s: the value arrays are empty" % topology.name)
    return {name: np.broadcast_to(array, (count,)) for name, array in arrays.items()}, count


def _load(load, grid):
    """The admittance from each output pin to ground at each frequency."""
    if isinstance(load, (bool, np.bool_)) or isinstance(load, str):
        raise ValueError("the load %r is neither a capacitance nor an admittance array" % (load,))
    array = np.asarray(load)
    if array.ndim == 0:
        if not np.isrealobj(array) or not np.issubdtype(array.dtype, np.number):
            raise ValueError("a load capacitance must be a real number, not %r" % (load,))
        capacitance = float(array)
        if not np.isfinite(capacitance) or capacitance < 0:
            raise ValueError("the load capacitance %r F is not a finite value of 0 or more" % (load,))
        return 2j * np.pi * grid * capacitance
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError("the load admittance is not numeric")
    if array.shape != grid.shape:
        raise ValueError("the load admittance has shape %s for %d frequencies" % (array.shape, grid.size))
    array = array.astype(complex)
    if not np.all(np.isfinite(array)):
        raise ValueError("the load admittance holds a value that is not finite")
    return array


def _floating(topology, loaded):
    """Nodes with no path through elements (or the load) to a source or ground."""
    neighbours = {}
    for element in topology.elements:
        if element.kind == "K":
            continue
        neighbours.setdefault(element.a, set()).add(element.b)
        neighbours.setdefault(element.b, set()).add(element.a)
    if loaded:
        for pin in OUTPUTS:
            neighbours.setdefault(pin, set()).add(GROUND)
            neighbours.setdefault(GROUND, set()).add(pin)
    reached = set(SOURCES)
    stack = list(SOURCES)
    while stack:
        for node in neighbours.get(stack.pop(), ()):
            if node not in reached:
                reached.add(node)
                stack.append(node)
    return [node for node in topology.nodes if node not in reached]


def _admittance(kind, value, s):
    if kind == "R":
        return np.broadcast_to(1.0 / value[:, None], (value.size, s.size))
    if kind == "L":
        return 1.0 / (s[None, :] * value[:, None])
    if kind == "C":
        return s[None, :] * value[:, None]
    raise ValueError("unknown element kind %r" % kind)


def coupled_groups(topology):
    """The inductors joined by K elements, as groups: (inductors, {(i, j): k element}) with i < j indices."""
    inductors = {element.name: element for element in topology.elements if element.kind == "L"}
    parent = {}

    def find(name):
        while parent.setdefault(name, name) != name:
            name = parent[name]
        return name

    couplings = []
    seen = set()
    for element in topology.elements:
        if element.kind != "K":
            continue
        if element.a == element.b:
            raise ValueError("%s: %s couples %s with itself" % (topology.name, element.name, element.a))
        for name in (element.a, element.b):
            if name not in inductors:
                raise ValueError("%s: %s couples %s, which is no inductor of the topology"
                                 % (topology.name, element.name, name))
        pair = frozenset((element.a, element.b))
        if pair in seen:
            raise ValueError("%s: %s couples %s and %s a second time" % (topology.name, element.name, element.a,
                                                                          element.b))
        seen.add(pair)
        parent[find(element.a)] = find(element.b)
        couplings.append(element)
    groups = {}
    for name in parent:
        groups.setdefault(find(name), []).append(name)
    result = []
    for names in groups.values():
        order = [element.name for element in topology.elements if element.name in names]
        position = {name: i for i, name in enumerate(order)}
        links = {}
        for element in couplings:
            if element.a in position:
                i, j = sorted((position[element.a], position[element.b]))
                links[(i, j)] = element
        result.append(([inductors[name] for name in order], links))
    return result


def _branch(matrix, rhs, index, first, second, y):
    """Stamps the current y (V(first.a) - V(first.b)) leaving first.a and entering first.b.

    Both ends of both branches may be sources or ground, whose voltages go to the right-hand side.
    """
    for node, sign in ((first.a, 1.0), (first.b, -1.0)):
        row = index.get(node)
        if row is None:
            continue
        for other, other_sign in ((second.a, 1.0), (second.b, -1.0)):
            column = index.get(other)
            if column is None:
                rhs[row] -= sign * other_sign * y * SOURCES[other]
            else:
                matrix[row, column] += sign * other_sign * y


def _stamp(topology, columns, s, load, index):
    """Matrix and right-hand side with the node axes first, so every stamp is contiguous."""
    count, size = next(iter(columns.values())).size, len(index)
    matrix = np.zeros((size, size, count, s.size), dtype=complex)
    rhs = np.zeros((size, count, s.size), dtype=complex)

    # coupled inductors: the inverse of the inductance matrix over s
    coupled = set()
    for inductors, links in coupled_groups(topology):
        size = len(inductors)
        inductance = np.zeros((count, size, size))
        for i, element in enumerate(inductors):
            inductance[:, i, i] = columns[element.value]
        for (i, j), k_element in links.items():
            mutual = columns[k_element.value] * np.sqrt(inductance[:, i, i] * inductance[:, j, j])
            inductance[:, i, j] = inductance[:, j, i] = mutual
        try:
            gamma = np.linalg.inv(inductance)
        except np.linalg.LinAlgError:
            raise ValueError("%s: the inductance matrix of %s is singular"
                             % (topology.name, ", ".join(e.name for e in inductors)))
        if not np.all(np.linalg.eigvalsh(inductance) > 0):
            raise ValueError("%s: the inductance matrix of %s is not positive definite"
                             % (topology.name, ", ".join(e.name for e in inductors)))
        inverse_s = 1.0 / s[None, :]
        for i, one in enumerate(inductors):
            for j, other in enumerate(inductors):
                _branch(matrix, rhs, index, one, other, gamma[:, i, j][:, None] * inverse_s)
        coupled.update(element.name for element in inductors)

    # elements
    for element in topology.elements:
        if element.kind == "K" or element.name in coupled:
            continue
        y = _admittance(element.kind, columns[element.value], s)
        a, b = index.get(element.a), index.get(element.b)
        if a is not None:
            matrix[a, a] += y
        if b is not None:
            matrix[b, b] += y
        if a is not None and b is not None:
            matrix[a, b] -= y
            matrix[b, a] -= y
        elif a is not None:
            rhs[a] += y * SOURCES[element.b]
        elif b is not None:
            rhs[b] += y * SOURCES[element.a]

    # load of the next stage
    for pin in OUTPUTS:
        matrix[index[pin], index[pin]] += load[None, :]
    return matrix.transpose(2, 3, 0, 1), rhs.transpose(1, 2, 0)


def solve(topology, values, freqs, load):
    """Complex node voltages, each of shape (candidates, frequencies), keyed by node name."""
    grid = _frequencies(freqs)
    columns, count = _columns(topology, values)
    admittance = _load(load, grid)
    floating = _floating(topology, loaded=bool(np.all(admittance != 0)))
    if floating:
        raise ValueError("%s: nodes %s have no path to a source or ground, so the network is singular"
                         % (topology.name, ", ".join(floating)))

    nodes = topology.nodes
    index = {node: i for i, node in enumerate(nodes)}
    s = 2j * np.pi * grid
    step = max(1, int(CHUNK // (grid.size * len(nodes) ** 2)))
    result = np.empty((count, grid.size, len(nodes)), dtype=complex)
    for start in range(0, count, step):
        part = {name: column[start:start + step] for name, column in columns.items()}
        matrix, rhs = _stamp(topology, part, s, admittance, index)
        try:
            result[start:start + step] = np.linalg.solve(matrix, rhs[..., None])[..., 0]
        except np.linalg.LinAlgError:
            raise ValueError("%s: the nodal matrix is singular for candidates %d to %d"
                             % (topology.name, start, min(start + step, count) - 1))

    # near-singular matrices solve to inf or nan rather than raising
    bad = ~np.all(np.isfinite(result), axis=(1, 2))
    if np.any(bad):
        raise ValueError("%s: the solution is not finite for candidates %s"
                         % (topology.name, np.flatnonzero(bad)[:10].tolist()))
    return {node: result[:, :, i] for i, node in enumerate(nodes)}


def voi_voq(topology, values, freqs, load):
    voltages = solve(topology, values, freqs, load)
    return voltages["ip"] - voltages["in"], voltages["qp"] - voltages["qn"]
