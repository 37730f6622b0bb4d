"""Resistance and partial inductance of drawn wires, from their metal shapes.

Each connected piece of metal is laid on a tensor grid taken from its own vertices, and
a DC current flow on that grid (sheet resistance per layer, via cuts between layers)
gives the current in every cell for a unit current between two contacts. Every cell is a
rectangular bar with a uniform current along each axis, so the partial inductance of a
flow, and the mutual inductance of two flows, is a double sum over cell pairs of the
exact mutual inductance of parallel rectangular bars (Hoer and Love), with the filament
formula where two bars are far apart. Lengths are in um, results in ohm and henry.
"""

import math
import re
from dataclasses import dataclass, field

import numpy as np

from boa_phase.sg13g2 import inductor
from boa_phase.sg13g2.inductor import skin_factor

# mu0/4pi in henry per um
MU0_4PI_UM = 1e-7 * 1e-6

# beyond this many section sizes apart, two bars are taken as filaments at the mean
# distance of their sections
FAR = 4.0
# grid lines closer than this are one line (um)
SNAP = 1e-4
# a cell whose current density is below this share of the flow's median carries none of it
ON_PATH = 0.25
# CG stops at this residual, and after this many iterations per unknown
RESIDUAL = 1e-12
ITERATIONS_PER_UNKNOWN = 20


class DrawnError(Exception):
    pass


def _fail(message):
    raise DrawnError(message)


# device sizes of a schematic

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "m": 1e-3, "p": 1e-12}
NUMBER = re.compile(r"([0-9]*\.?[0-9]+(?:[eE][+-]?[0-9]+)?)([unmp]?)$")


def schematic_geometry(path):
    """Device sizes of the block's schematic netlist in um, by floorplan name (xLP -> LP)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        _fail("%s: %s" % (path, error.strerror))
    sizes = {}
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        values = {}
        for word in words:
            if "=" in word:
                key, _, text = word.partition("=")
                match = NUMBER.match(text)
                if match is None:
                    _fail("%s: unreadable value %s" % (path, word))
                values[key] = float(match.group(1)) * SCALE[match.group(2)]
        kind = [word for word in words if "=" not in word][-1]
        name = words[0][1:]
        try:
            if kind == "inductor2":
                sizes[name] = (round(values["w"] * 1e6, 6), round(values["s"] * 1e6, 6), round(values["d"] * 1e6, 6),
                               int(values["nr_r"]))
            elif kind in ("rppd", "cap_cmim"):
                sizes[name] = (round(values["w"] * 1e6, 6), round(values["l"] * 1e6, 6))
        except KeyError as error:
            _fail("%s: %s has no %s" % (path, words[0], error))
    if not sizes:
        _fail("%s: no device" % path)
    return sizes


# layer stack

@dataclass(frozen=True)
class Conductor:
    name: str
    bottom: float       # um above the substrate
    thickness: float    # um
    sheet: float        # ohm per square

    @property
    def middle(self):
        return self.bottom + self.thickness / 2

    @property
    def skin(self):
        return skin_factor(self.sheet, self.thickness * 1e-6)


@dataclass(frozen=True)
class Via:
    name: str
    lower: str
    upper: str
    resistance: float   # ohm a cut


@dataclass(frozen=True)
class Stack:
    conductors: dict
    vias: dict

    def via_between(self, first, second):
        for via in self.vias.values():
            if {via.lower, via.upper} == {first, second}:
                return via
        raise DrawnError("the stack has no via between %s and %s" % (first, second))


ITF_LINE = re.compile(r"^(DIELECTRIC|CONDUCTOR|VIA)\s+(\S+)\s*\{([^}]*)\}\s*$")
ITF_VALUE = re.compile(r"(\w+)\s*=\s*(\S+)")


def read_stack(path):
    """Conductors and vias of an interconnect technology file (ITF), with the heights of the metals.

    The file lists the stack from the top down, and each conductor sits at the bottom of
    the dielectric listed just above it.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DrawnError("%s: %s" % (path, error.strerror))
    layers, vias = [], {}
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("$") or line.startswith("TECHNOLOGY"):
            continue
        match = ITF_LINE.match(line)
        if match is None:
            raise DrawnError("%s:%d: unreadable line: %s" % (path, number, line))
        kind, name, body = match.groups()
        values = dict(ITF_VALUE.findall(body))

        def number_of(key):
            try:
                value = float(values[key])
            except (KeyError, ValueError):
                raise DrawnError("%s:%d: %s %s has no number %s" % (path, number, kind, name, key))
            if not math.isfinite(value) or value <= 0:
                raise DrawnError("%s:%d: %s %s has %s=%s" % (path, number, kind, name, key, values[key]))
            return value

        if kind == "VIA":
            if "FROM" not in values or "TO" not in values:
                raise DrawnError("%s:%d: via %s has no FROM and TO" % (path, number, name))
            vias[name] = Via(name, values["FROM"], values["TO"], number_of("RPV"))
        elif kind == "CONDUCTOR":
            layers.append((kind, name, number_of("THICKNESS"), number_of("RPSQ")))
        else:
            layers.append((kind, name, number_of("THICKNESS"), None))
    conductors = {}
    height = 0.0
    for kind, name, thickness, sheet in reversed(layers):
        if kind == "CONDUCTOR":
            conductors[name] = Conductor(name, height, thickness, sheet)
        else:
            height += thickness
    if not conductors:
        raise DrawnError("%s: no conductor" % path)
    for via in vias.values():
        for end in (via.lower, via.upper):
            if end not in conductors:
                raise DrawnError("%s: via %s joins %s, which is no conductor" % (path, via.name, end))
    return Stack(conductors, vias)


# exact mutual inductance of parallel bars

def _hoer_love(x, y, z):
    """The function whose second differences in x, y and z give the double volume integral of 1/r."""
    x2, y2, z2 = x * x, y * y, z * z
    r = np.sqrt(x2 + y2 + z2)
    out = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * x2 * y2 - 3 * x2 * z2 - 3 * y2 * z2) * r / 60
    with np.errstate(divide="ignore", invalid="ignore"):
        for a, b2, c2 in ((x, y2, z2), (y, x2, z2), (z, x2, y2)):
            rho = np.sqrt(b2 + c2)
            safe = np.where(rho > 0, rho, 1.0)
            out = out + np.where(rho > 0, (b2 * c2 / 4 - b2 * b2 / 24 - c2 * c2 / 24) * a * np.arcsinh(a / safe), 0.0)
        for a, b, c in ((x, y, z), (x, z, y), (y, z, x)):
            den = c * r
            safe = np.where(den != 0, den, 1.0)
            out = out - np.where(den != 0, a * b * c ** 3 / 6 * np.arctan(a * b / safe), 0.0)
    return out


# the second difference over two intervals: sign of each (end of the first, end of the second)
_CORNERS = [(p, q, -1.0 if p == q else 1.0) for p in (0, 1) for q in (0, 1)]


def exact_mutual(lo1, hi1, lo2, hi2):
    """Partial mutual inductance (H) of pairs of bars along x, boxes in um, shapes (n, 3).

    Hoer and Love, "Exact inductance equations for rectangular conductors with
    applications to more complicated geometries": a sum of 64 terms of one function.
    """
    ends1, ends2 = (lo1, hi1), (lo2, hi2)
    total = np.zeros(len(lo1))
    for px, qx, sx in _CORNERS:
        x = ends2[qx][:, 0] - ends1[px][:, 0]
        for py, qy, sy in _CORNERS:
            y = ends2[qy][:, 1] - ends1[py][:, 1]
            for pz, qz, sz in _CORNERS:
                z = ends2[qz][:, 2] - ends1[pz][:, 2]
                total += sx * sy * sz * _hoer_love(x, y, z)
    areas = (hi1[:, 1] - lo1[:, 1]) * (hi1[:, 2] - lo1[:, 2]) * (hi2[:, 1] - lo2[:, 1]) * (hi2[:, 2] - lo2[:, 2])
    return MU0_4PI_UM * total / areas


def filament_mutual(a1, a2, b1, b2, distance):
    """Partial mutual inductance (H) of parallel filaments from a1 to a2 and b1 to b2 (um), distance apart.

    At distance 0 the two must not overlap along their axis.
    """
    def primitive(t):
        with np.errstate(divide="ignore", invalid="ignore"):
            apart = t * np.arcsinh(t / np.where(distance > 0, distance, 1.0)) - np.sqrt(t * t + distance * distance)
            size = np.abs(t)
            collinear = np.where(size > 0, size * np.log(np.where(size > 0, size, 1.0)) - size, 0.0)
        return np.where(distance > 0, apart, collinear)
    return MU0_4PI_UM * (primitive(b2 - a1) - primitive(b1 - a1) - primitive(b2 - a2) + primitive(b1 - a2))


@dataclass
class Bars:
    """Rectangular bars in um, each with its current along one axis (0 x, 1 y, 2 z)."""
    axis: np.ndarray
    lo: np.ndarray
    hi: np.ndarray

    def __len__(self):
        return len(self.axis)


def _axis_block(lo1, hi1, lo2, hi2):
    """Mutual inductances (H) of bars along the first coordinate, near pairs exact and far ones as filaments."""
    block = np.zeros((len(lo1), len(lo2)))
    centre1, centre2 = (lo1 + hi1) / 2, (lo2 + hi2) / 2
    side = np.hypot(centre1[:, None, 1] - centre2[None, :, 1], centre1[:, None, 2] - centre2[None, :, 2])
    gap = np.maximum(0.0, np.maximum(lo1[:, None, 0] - hi2[None, :, 0], lo2[None, :, 0] - hi1[:, None, 0]))
    size = np.maximum(np.max(hi1[:, 1:] - lo1[:, 1:], axis=1)[:, None], np.max(hi2[:, 1:] - lo2[:, 1:], axis=1)[None, :])
    near = (side < FAR * size) & (gap < FAR * size)
    a, b = np.nonzero(near)
    if len(a):
        block[a, b] = exact_mutual(lo1[a], hi1[a], lo2[b], hi2[b])
    a, b = np.nonzero(~near)
    if len(a):
        block[a, b] = filament_mutual(lo1[a, 0], hi1[a, 0], lo2[b, 0], hi2[b, 0],
                                      mean_distance(centre2[b, 1:] - centre1[a, 1:], hi1[a, 1:] - lo1[a, 1:],
                                                    hi2[b, 1:] - lo2[b, 1:]))
    return block


def mean_distance(offset, first, second):
    """Geometric mean distance of two rectangular sections (sizes first and second, centres offset), to second order.

    ln g = ln d - (a1^2 + a2^2 - b1^2 - b2^2)(u^2 - v^2)/(24 d^4) with d = |(u, v)|, a the
    sizes along u and b along v; the next term falls as the fourth power of size over d.
    Sections closer than twice their size keep the centre distance, which serves for bars
    that are far apart along their axis only.
    """
    u, v = offset[:, 0], offset[:, 1]
    d2 = u * u + v * v
    spread = first[:, 0] ** 2 + second[:, 0] ** 2 - first[:, 1] ** 2 - second[:, 1] ** 2
    size = np.maximum(np.max(first, axis=1), np.max(second, axis=1))
    apart = d2 >= 4 * size * size
    correction = np.zeros(len(u))
    correction[apart] = spread[apart] * (u[apart] ** 2 - v[apart] ** 2) / (24 * d2[apart] ** 2)
    return np.sqrt(d2) * np.exp(-correction)


def _axis_order(bars, axis, index):
    order = [axis] + [k for k in range(3) if k != axis]
    return bars.lo[index][:, order], bars.hi[index][:, order]


ROWS = 256


def bar_matrix(first, second):
    """Partial mutual inductances (H) between every bar of first and every bar of second.

    Bars along different axes couple by nothing. Along one axis the exact form serves
    where two bars are near, and the filament form at their centres where they are more
    than FAR section sizes apart, sideways or along the axis, because the exact sum then
    loses its digits to cancellation.
    """
    result = np.zeros((len(first), len(second)))
    for axis in range(3):
        i = np.flatnonzero(first.axis == axis)
        j = np.flatnonzero(second.axis == axis)
        if len(i) and len(j):
            lo1, hi1 = _axis_order(first, axis, i)
            lo2, hi2 = _axis_order(second, axis, j)
            for start in range(0, len(i), ROWS):
                rows = slice(start, start + ROWS)
                result[np.ix_(i[rows], j)] = _axis_block(lo1[rows], hi1[rows], lo2, hi2)
    return result


def projected(first, currents_first, second, currents_second):
    """Sum over bar pairs of current times current times partial inductance: (flows of first, flows of second).

    The same as currents_first @ bar_matrix(first, second) @ currents_second.T, in rows
    of bars, so that large pieces need no whole matrix.
    """
    result = np.zeros((len(currents_first), len(currents_second)))
    for axis in range(3):
        i = np.flatnonzero(first.axis == axis)
        j = np.flatnonzero(second.axis == axis)
        if len(i) and len(j):
            lo1, hi1 = _axis_order(first, axis, i)
            lo2, hi2 = _axis_order(second, axis, j)
            right = currents_second[:, j].T
            for start in range(0, len(i), ROWS):
                rows = slice(start, start + ROWS)
                result += currents_first[:, i[rows]] @ (_axis_block(lo1[rows], hi1[rows], lo2, hi2) @ right)
    return result


# geometry on a tensor grid

def _inside(px, py, edges):
    """Even-odd test of points against the edges (x1, y1, x2, y2) of polygons with their holes."""
    inside = np.zeros(px.shape, dtype=bool)
    for x1, y1, x2, y2 in edges:
        if y1 == y2:
            continue
        crosses = (y1 > py) != (y2 > py)
        at = x1 + (py - y1) * (x2 - x1) / (y2 - y1)
        inside ^= crosses & (px < at)
    return inside


def _edges(polygons):
    edges = []
    for polygon in polygons:
        for ring in polygon:
            ring = np.asarray(ring, dtype=float)
            if ring.ndim != 2 or ring.shape[1] != 2 or len(ring) < 3 or not np.all(np.isfinite(ring)):
                raise DrawnError("a polygon is not a ring of three points or more")
            for a, b in zip(ring, np.roll(ring, -1, axis=0)):
                edges.append((a[0], a[1], b[0], b[1]))
    return edges


def _lines(values, spacing=SNAP, required=()):
    """Grid lines: every required one, and of the others those further than spacing from any line kept."""
    kept = []
    for value in np.sort(np.asarray(list(required), dtype=float)):
        if not kept or value - kept[-1] > SNAP:
            kept.append(value)
    kept = np.array(kept)
    for value in np.sort(np.asarray(values, dtype=float)):
        if len(kept) == 0 or np.min(np.abs(kept - value)) > spacing:
            kept = np.sort(np.append(kept, value))
    return kept


@dataclass
class Contact:
    """Where a current enters or leaves a piece of metal.

    kind "cuts": via cuts (centres) from a device's metal on another layer to the wire's
    layer; "abut": the device's polygons touch the wire on its own layer; "pin": the
    wire's cells inside a rectangle (left, bottom, right, top).
    """
    name: str
    kind: str
    layer: str
    device_layer: str = ""
    centres: np.ndarray = None
    polygons: list = field(default_factory=list)
    box: tuple = None


@dataclass
class Flow:
    """A unit current through a piece of metal, from one contact (or zone) to another."""
    name: str
    start: str
    end: str
    current: np.ndarray     # on the piece's bars
    resistance_dc: float    # the metal and the vias inside it, with the contact cuts
    resistance_ac: float    # the same with each metal's skin factor
    length: float           # current-weighted length of the path
    # each metal's share of resistance_dc with its sheet, thickness (um) and current-weighted
    # length (um), and the rest of resistance_dc (vias and contacts)
    parts: list = field(default_factory=list)
    resistance_other: float = 0.0


# the top metals, whose resistance factor the field solutions fit, by their names in the stack
TOP_METALS = {"TopMetal2": inductor.TM2_TC, "TopMetal1": inductor.TM1_TC}
# a drawn branch is mostly TopMetal2, so its other metals, stacks and heads take that metal's skin-corrected coefficient
WIRE_TC = inductor.skin_temperature_coefficient(inductor.TM2_SHEET, inductor.TM2_THICKNESS, inductor.TM2_TC)


# ohm
NEGLIGIBLE = 1e-9


def branch_resistance(parts, other, model="first"):
    """A branch's resistance and temperature coefficient from its metal parts (Flow.parts) and the rest.

    A top metal takes the model's factor at the width the current sees, its sheet
    times its current-weighted length over its DC resistance (the drawn width of a
    straight wire); the other metals keep the skin factor. The whole branch moves with
    the coefficient of its metal, weighted by resistance.
    """
    total, weighted, metal = float(other), 0.0, 0.0
    for part in parts:
        sheet, thickness, r_dc = float(part["sheet"]), float(part["thickness"]) * 1e-6, float(part["r_dc"])
        # a metal that carries next to nothing of the current has no width worth the name
        if part["layer"] in TOP_METALS and r_dc > NEGLIGIBLE and float(part["length"]) > 0:
            width = sheet * float(part["length"]) / r_dc * 1e-6
            factor, coefficient = inductor.wire_resistance_factor(width, sheet, thickness, TOP_METALS[part["layer"]],
                                                                  model)
        else:
            factor, coefficient = skin_factor(sheet, thickness), WIRE_TC
        total += r_dc * factor
        weighted += r_dc * factor * coefficient
        metal += r_dc * factor
    return total, (weighted / metal if metal > 0 else WIRE_TC)


class Piece:
    """One connected piece of drawn metal on its own tensor grid.

    polygons: {layer: [polygon]}, each polygon a list of rings (the hull, then holes) in um.
    cuts: {via name: centres (n, 2)} between two layers of the piece.
    pitch: spacing of extra grid lines across every edge that is not along an axis.
    """

    def __init__(self, name, polygons, cuts, stack, pitch=0.5, margin=0.5, max_cell=None, contacts=(), spacing=SNAP):
        self.name = name
        self.stack = stack
        if not polygons:
            raise DrawnError("piece %s has no metal" % name)
        for layer in polygons:
            if layer not in stack.conductors:
                raise DrawnError("piece %s: %s is no conductor of the stack" % (name, layer))
        # layers from the bottom up
        self.layers = sorted(polygons, key=lambda layer: stack.conductors[layer].bottom)
        edges = {layer: _edges(polygons[layer]) for layer in self.layers}
        xs, ys = [], []
        for layer_edges in edges.values():
            for x1, y1, x2, y2 in layer_edges:
                xs += [x1, x2]
                ys += [y1, y2]
                if abs(x1 - x2) > SNAP and abs(y1 - y2) > SNAP:
                    xs += list(np.arange(min(x1, x2), max(x1, x2), pitch))
                    ys += list(np.arange(min(y1, y2), max(y1, y2), pitch))
        low_x, high_x, low_y, high_y = min(xs) - margin, max(xs) + margin, min(ys) - margin, max(ys) + margin
        # a contact's own edges are grid lines too, where they fall on the piece, and no
        # other line comes closer to them than the spacing
        required_x, required_y = [low_x, high_x], [low_y, high_y]
        for contact in contacts:
            points = []
            if contact.kind == "pin":
                points = [(contact.box[0], contact.box[1]), (contact.box[2], contact.box[3])]
            elif contact.kind == "abut":
                points = [tuple(point) for polygon in contact.polygons for ring in polygon for point in ring]
            for x, y in points:
                if low_x < x < high_x:
                    (required_x if contact.kind == "pin" else xs).append(x)
                if low_y < y < high_y:
                    (required_y if contact.kind == "pin" else ys).append(y)
        self.xs, self.ys = _lines(xs, spacing, required_x), _lines(ys, spacing, required_y)
        if max_cell is not None:
            self.xs, self.ys = self._refine(self.xs, max_cell), self._refine(self.ys, max_cell)
        nx, ny = len(self.xs) - 1, len(self.ys) - 1
        cx = (self.xs[:-1] + self.xs[1:]) / 2
        cy = (self.ys[:-1] + self.ys[1:]) / 2
        self.dx, self.dy = np.diff(self.xs), np.diff(self.ys)
        grid_x, grid_y = np.meshgrid(cx, cy, indexing="ij")

        # cells: (layer, i, j)
        self.index = {}
        cells = []
        for k, layer in enumerate(self.layers):
            inside = _inside(grid_x, grid_y, edges[layer])
            ids = -np.ones((nx, ny), dtype=int)
            i, j = np.nonzero(inside)
            ids[i, j] = np.arange(len(cells), len(cells) + len(i))
            cells += [(k, a, b) for a, b in zip(i, j)]
            self.index[layer] = ids
        if not cells:
            raise DrawnError("piece %s covers no cell of its grid" % name)
        self.cells = np.array(cells)
        count = len(cells)

        # conductances, each (first, second, conductance, kind) with kind 0 x, 1 y, 2 z, and
        # each layer's part for the skin factor
        first, second, value, kind, part = [], [], [], [], []
        for k, layer in enumerate(self.layers):
            sheet = stack.conductors[layer].sheet
            ids = self.index[layer]
            a, b = ids[:-1, :], ids[1:, :]
            both = (a >= 0) & (b >= 0)
            i, j = np.nonzero(both)
            first += list(a[i, j])
            second += list(b[i, j])
            value += list(self.dy[j] / (sheet * (self.dx[i] + self.dx[i + 1]) / 2))
            kind += [0] * len(i)
            part += [layer] * len(i)
            a, b = ids[:, :-1], ids[:, 1:]
            both = (a >= 0) & (b >= 0)
            i, j = np.nonzero(both)
            first += list(a[i, j])
            second += list(b[i, j])
            value += list(self.dx[i] / (sheet * (self.dy[j] + self.dy[j + 1]) / 2))
            kind += [1] * len(i)
            part += [layer] * len(i)
        self.cut_count = {}
        for via_name, centres in cuts.items():
            via = stack.vias.get(via_name)
            if via is None:
                raise DrawnError("piece %s: %s is no via of the stack" % (name, via_name))
            if via.lower not in self.index or via.upper not in self.index:
                continue
            centres = np.asarray(centres, dtype=float).reshape(-1, 2)
            i = np.searchsorted(self.xs, centres[:, 0]) - 1
            j = np.searchsorted(self.ys, centres[:, 1]) - 1
            valid = (i >= 0) & (i < nx) & (j >= 0) & (j < ny)
            i, j = i[valid], j[valid]
            lower = self.index[via.lower][i, j]
            upper = self.index[via.upper][i, j]
            both = (lower >= 0) & (upper >= 0)
            pairs = {}
            for low, high in zip(lower[both], upper[both]):
                pairs[(low, high)] = pairs.get((low, high), 0) + 1
            self.cut_count[via_name] = int(both.sum())
            for (low, high), number in pairs.items():
                first.append(low)
                second.append(high)
                value.append(number / via.resistance)
                kind.append(2)
                part.append(via_name)
        self.first = np.array(first, dtype=int)
        self.second = np.array(second, dtype=int)
        self.conductance = np.array(value, dtype=float)
        self.kind = np.array(kind, dtype=int)
        self.part = np.array(part, dtype=object)
        skin = np.array([stack.conductors[p].skin if p in stack.conductors else 1.0 for p in self.part])
        self.skin = skin

        # the piece must hang together, or a flow through it has no solution
        parent = np.arange(count)

        def root(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node
        for a, b in zip(self.first, self.second):
            ra, rb = root(a), root(b)
            if ra != rb:
                parent[ra] = rb
        roots = {root(node) for node in range(count)}
        if len(roots) != 1:
            raise DrawnError("piece %s falls apart into %d pieces on its grid" % (name, len(roots)))
        self.count = count

    @staticmethod
    def _refine(lines, largest):
        refined = [lines[0]]
        for low, high in zip(lines[:-1], lines[1:]):
            parts = max(1, int(math.ceil((high - low) / largest - 1e-9)))
            refined += list(low + (high - low) * np.arange(1, parts + 1) / parts)
        return np.array(refined)

    # contacts

    def contact_cells(self, contact):
        """Cells of a contact with their weights, and the contact's own resistance (ohm)."""
        if contact.layer not in self.index:
            raise DrawnError("piece %s: contact %s is on %s, where the piece has no metal"
                             % (self.name, contact.name, contact.layer))
        ids = self.index[contact.layer]
        nx, ny = ids.shape
        weights = {}
        resistance = 0.0
        if contact.kind == "cuts":
            via = self.stack.via_between(contact.layer, contact.device_layer)
            centres = np.asarray(contact.centres, dtype=float).reshape(-1, 2)
            i = np.searchsorted(self.xs, centres[:, 0]) - 1
            j = np.searchsorted(self.ys, centres[:, 1]) - 1
            valid = (i >= 0) & (i < nx) & (j >= 0) & (j < ny)
            found = ids[i[valid], j[valid]]
            for cell in found[found >= 0]:
                weights[cell] = weights.get(cell, 0.0) + 1.0
            count = sum(weights.values())
            if count:
                resistance = via.resistance / count
        elif contact.kind == "abut":
            edges = _edges(contact.polygons)
            cx = (self.xs[:-1] + self.xs[1:]) / 2
            cy = (self.ys[:-1] + self.ys[1:]) / 2
            grid_x, grid_y = np.meshgrid(cx, cy, indexing="ij")
            device = _inside(grid_x, grid_y, edges) & (ids < 0)
            for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                shifted = np.zeros_like(device)
                source = device[max(di, 0):nx + min(di, 0), max(dj, 0):ny + min(dj, 0)]
                shifted[max(-di, 0):nx + min(-di, 0), max(-dj, 0):ny + min(-dj, 0)] = source
                i, j = np.nonzero(shifted & (ids >= 0))
                length = self.dy[j] if di else self.dx[i]
                for cell, size in zip(ids[i, j], length):
                    weights[cell] = weights.get(cell, 0.0) + size
        elif contact.kind == "pin":
            left, bottom, right, top = contact.box
            cx = (self.xs[:-1] + self.xs[1:]) / 2
            cy = (self.ys[:-1] + self.ys[1:]) / 2
            i = np.flatnonzero((cx > left) & (cx < right))
            j = np.flatnonzero((cy > bottom) & (cy < top))
            for a in i:
                for b in j:
                    if ids[a, b] >= 0:
                        weights[ids[a, b]] = self.dx[a] * self.dy[b]
        else:
            raise DrawnError("contact %s has an unknown kind %r" % (contact.name, contact.kind))
        if not weights:
            raise DrawnError("piece %s: contact %s meets none of its metal" % (self.name, contact.name))
        cells = np.array(sorted(weights), dtype=int)
        share = np.array([weights[cell] for cell in cells])
        return cells, share / share.sum(), resistance

    # flows

    def _laplacian_apply(self, potential, conductance):
        difference = conductance * (potential[self.first] - potential[self.second])
        out = np.bincount(self.first, difference, self.count)
        out -= np.bincount(self.second, difference, self.count)
        return out

    def solve(self, injection):
        """Potentials (V) for a current injection (A, summing to zero) into the cells, the last cell at 0 V."""
        if abs(injection.sum()) > 1e-9 * np.abs(injection).sum():
            raise DrawnError("piece %s: the injected currents do not sum to zero" % self.name)
        conductance = self.conductance
        diagonal = np.bincount(self.first, conductance, self.count) + np.bincount(self.second, conductance, self.count)
        # the last cell is held at 0 V
        free = np.ones(self.count, dtype=bool)
        free[-1] = False
        potential = np.zeros(self.count)
        residual = injection.copy()
        residual[~free] = 0.0
        scale = np.linalg.norm(residual)
        if scale == 0:
            return potential
        direction = residual / diagonal
        direction[~free] = 0.0
        product = (residual / diagonal) @ residual
        for _ in range(ITERATIONS_PER_UNKNOWN * self.count):
            applied = self._laplacian_apply(direction, conductance)
            applied[~free] = 0.0
            step = product / (direction @ applied)
            potential += step * direction
            residual -= step * applied
            if np.linalg.norm(residual) < RESIDUAL * scale:
                return potential
            preconditioned = residual / diagonal
            preconditioned[~free] = 0.0
            following = preconditioned @ residual
            direction = preconditioned + following / product * direction
            product = following
        raise DrawnError("piece %s: the current flow did not converge in %d iterations"
                         % (self.name, ITERATIONS_PER_UNKNOWN * self.count))

    def injection(self, source, sink):
        """Unit current in at the cells and weights of source, out at those of sink."""
        current = np.zeros(self.count)
        np.add.at(current, source[0], source[1])
        np.add.at(current, sink[0], -sink[1])
        return current

    def cell_box(self, cells):
        k, i, j = self.cells[cells, 0], self.cells[cells, 1], self.cells[cells, 2]
        bottom = np.array([self.stack.conductors[self.layers[a]].bottom for a in k])
        thickness = np.array([self.stack.conductors[self.layers[a]].thickness for a in k])
        lo = np.stack([self.xs[i], self.ys[j], bottom], axis=1)
        hi = np.stack([self.xs[i + 1], self.ys[j + 1], bottom + thickness], axis=1)
        return lo, hi

    def bars(self, contacts):
        """The bars of the piece: an x and a y bar for every cell, a z bar for every via link,
        and a z bar for every cell of a cut contact, from its layer to the device's."""
        cells = np.arange(self.count)
        lo, hi = self.cell_box(cells)
        axis = [np.zeros(self.count, dtype=int), np.ones(self.count, dtype=int)]
        los, his = [lo, lo], [hi, hi]
        links = np.flatnonzero(self.kind == 2)
        if len(links):
            low_lo, low_hi = self.cell_box(self.first[links])
            high_lo, high_hi = self.cell_box(self.second[links])
            middle_low = (low_lo[:, 2] + low_hi[:, 2]) / 2
            middle_high = (high_lo[:, 2] + high_hi[:, 2]) / 2
            z_lo = np.column_stack([low_lo[:, :2], np.minimum(middle_low, middle_high)])
            z_hi = np.column_stack([low_hi[:, :2], np.maximum(middle_low, middle_high)])
            axis.append(np.full(len(links), 2))
            los.append(z_lo)
            his.append(z_hi)
        self.contact_bars = {}
        offset = 2 * self.count + len(links)
        for contact in contacts:
            if contact.kind != "cuts":
                continue
            found, _, _ = self.contact_cells(contact)
            c_lo, c_hi = self.cell_box(found)
            wire_middle = (c_lo[:, 2] + c_hi[:, 2]) / 2
            device_middle = self.stack.conductors[contact.device_layer].middle
            z_lo = np.column_stack([c_lo[:, :2], np.minimum(wire_middle, device_middle)])
            z_hi = np.column_stack([c_hi[:, :2], np.maximum(wire_middle, device_middle)])
            axis.append(np.full(len(found), 2))
            los.append(z_lo)
            his.append(z_hi)
            upward = 1.0 if device_middle < wire_middle[0] else -1.0
            self.contact_bars[contact.name] = (offset, found, upward)
            offset += len(found)
        self.links = links
        return Bars(np.concatenate(axis), np.concatenate(los), np.concatenate(his))

    def bar_currents(self, potential, total_bars, inflow=None):
        """Current (A) in every bar for these potentials; inflow maps a cut contact to the
        current it brings into the piece (negative where it leaves)."""
        flux = self.conductance * (potential[self.first] - potential[self.second])
        current = np.zeros(total_bars)
        for axis in (0, 1):
            mask = self.kind == axis
            # a link of this axis runs from the cell at i (or j) to the one at i + 1 (or j + 1)
            through = np.bincount(self.first[mask], flux[mask], self.count) + np.bincount(
                self.second[mask], flux[mask], self.count)
            current[axis * self.count:(axis + 1) * self.count] = through / 2
        # a via link runs from its lower cell to its upper one, so its flux runs up
        current[2 * self.count:2 * self.count + len(self.links)] = flux[self.links]
        for name, (offset, found, upward) in self.contact_bars.items():
            if inflow and name in inflow:
                cells, weights = inflow[name]
                share = dict(zip(cells, weights))
                current[offset:offset + len(found)] = [upward * share.get(cell, 0.0) for cell in found]
        return current

    def flow(self, name, start, end, source, sink, bars):
        """A unit current from source to sink, each (label, cells, weights, contact resistance)."""
        injection = self.injection(source[1:3], sink[1:3])
        potential = self.solve(injection)
        flux = self.conductance * (potential[self.first] - potential[self.second])
        power = flux * flux / self.conductance
        contact_r = source[3] + sink[3]
        inflow = {}
        if source[0] in self.contact_bars:
            inflow[source[0]] = (source[1], source[2])
        if sink[0] in self.contact_bars:
            inflow[sink[0]] = (sink[1], -sink[2])
        current = self.bar_currents(potential, len(bars), inflow)
        size = np.where(bars.axis == 0, bars.hi[:, 0] - bars.lo[:, 0],
                        np.where(bars.axis == 1, bars.hi[:, 1] - bars.lo[:, 1], bars.hi[:, 2] - bars.lo[:, 2]))
        length = float(np.abs(current) @ size)
        parts, metal = [], 0.0
        weights = np.abs(current[:2 * self.count]) * size[:2 * self.count]
        for k, layer in enumerate(self.layers):
            share = float(power[self.part == layer].sum())
            on_layer = np.tile(self.cells[:, 0] == k, 2)
            conductor = self.stack.conductors[layer]
            parts.append(dict(layer=layer, sheet=conductor.sheet, thickness=conductor.thickness, r_dc=share,
                              length=float(weights[on_layer].sum())))
            metal += share
        return Flow(name, start, end, current, float(power.sum()) + contact_r,
                    float(power @ self.skin) + contact_r, length, parts, float(power.sum()) - metal + contact_r)

    def density(self, potential):
        """Magnitude of the current per um of width in every cell (A/um), from the fluxes through its sides."""
        flux = self.conductance * (potential[self.first] - potential[self.second])
        along = []
        for axis in (0, 1):
            mask = self.kind == axis
            along.append((np.bincount(self.first[mask], flux[mask], self.count)
                          + np.bincount(self.second[mask], flux[mask], self.count)) / 2)
        i, j = self.cells[:, 1], self.cells[:, 2]
        return np.hypot(along[0] / self.dy[j], along[1] / self.dx[i])

    def zone(self, terminals, contacts_of):
        """Cells of the junction of a piece with three terminals.

        For each terminal as the dead end, the flow between the other two passes the
        junction where its potential equals the dead end's; the zone is every cell of that
        flow within half a square of that potential, for all three choices together.
        """
        found = np.zeros(self.count, dtype=bool)
        sheets = np.array([self.stack.conductors[self.layers[k]].sheet for k in self.cells[:, 0]])
        for dead in terminals:
            first, second = [t for t in terminals if t != dead]
            a, b, d = contacts_of[first], contacts_of[second], contacts_of[dead]
            potential = self.solve(self.injection(a[1:3], b[1:3]))
            density = self.density(potential)
            carrying = density >= ON_PATH * np.median(density[density > 1e-9 * density.max()])
            level = float(potential[d[1]] @ d[2])
            found |= carrying & (np.abs(potential - level) <= sheets / 2)
        if not found.any():
            raise DrawnError("piece %s: no junction found between %s" % (self.name, ", ".join(terminals)))
        cells = np.flatnonzero(found)
        lo, hi = self.cell_box(cells)
        area = (hi[:, 0] - lo[:, 0]) * (hi[:, 1] - lo[:, 1])
        return cells, area / area.sum()


def centroid(piece, cells, weights):
    lo, hi = piece.cell_box(cells)
    middle = (lo + hi) / 2
    return (float(weights @ middle[:, 0]), float(weights @ middle[:, 1]))


@dataclass
class Net:
    """A piece of metal with its named contacts, and the branches of the floorplan through it.

    branches: (name, start, end) with start and end contact names, or the junction's
    name for a piece with three contacts.
    """
    name: str
    piece: Piece
    contacts: list
    branches: list
    junction: str = ""
    # a spiral, whose own inductance is the model's: only its mutual inductances are summed
    mutual_only: bool = False


def merged(bars, currents, tolerance=1e-6):
    """Bars that continue one another along their axis with the same section and the same
    current in every flow, joined into one bar each. Partial inductance adds up exactly
    over such pieces, so nothing changes but the count."""
    keep = np.flatnonzero(np.abs(currents).max(axis=0) > tolerance)
    axis, lo, hi, currents = bars.axis[keep], bars.lo[keep], bars.hi[keep], currents[:, keep]
    cross = [[k for k in range(3) if k != a] for a in range(3)]
    keys = {}
    for index in range(len(axis)):
        a = axis[index]
        key = (a,) + tuple(np.round(lo[index, cross[a]], 6)) + tuple(np.round(hi[index, cross[a]], 6))
        keys.setdefault(key, []).append(index)
    new_lo, new_hi, new_axis, new_currents = [], [], [], []
    for key, members in keys.items():
        a = key[0]
        members = sorted(members, key=lambda index: lo[index, a])
        run = members[0]
        start, end = lo[run].copy(), hi[run].copy()
        for index in members[1:] + [None]:
            if index is not None and abs(lo[index, a] - end[a]) < SNAP and np.all(
                    np.abs(currents[:, index] - currents[:, run]) <= tolerance):
                end[a] = hi[index, a]
                continue
            new_lo.append(start)
            new_hi.append(end)
            new_axis.append(a)
            new_currents.append(currents[:, run])
            if index is not None:
                run = index
                start, end = lo[run].copy(), hi[run].copy()
    return (Bars(np.array(new_axis, dtype=int), np.array(new_lo).reshape(-1, 3), np.array(new_hi).reshape(-1, 3)),
            np.array(new_currents).T.reshape(len(currents), -1))


def extract(nets):
    """Flows of every branch of every net, and the partial inductance matrix (H) among all of them."""
    flows = []
    for net in nets:
        piece = net.piece
        bars = piece.bars(net.contacts)
        ends = {}
        for contact in net.contacts:
            cells, weights, resistance = piece.contact_cells(contact)
            ends[contact.name] = (contact.name, cells, weights, resistance)
        if len(ends) != len(net.contacts):
            raise DrawnError("net %s names a contact twice" % net.name)
        names = set(ends)
        for branch, start, end in net.branches:
            names |= {start, end}
        if net.junction:
            if len(net.contacts) != 3:
                raise DrawnError("net %s has a junction but %d contacts, not three" % (net.name, len(net.contacts)))
            cells, weights = piece.zone([c.name for c in net.contacts], ends)
            ends[net.junction] = (net.junction, cells, weights, 0.0)
        elif len(net.contacts) != 2:
            raise DrawnError("net %s has %d contacts and no junction; the extraction takes two, or three "
                             "with a junction" % (net.name, len(net.contacts)))
        unknown = sorted(names - set(ends))
        if unknown:
            raise DrawnError("net %s: the branches name %s, which are no contact or junction of the net"
                             % (net.name, ", ".join(unknown)))
        net_flows = [piece.flow(branch, start, end, ends[start], ends[end], bars) for branch, start, end in net.branches]
        flows.append((net, bars, net_flows, ends))
    count = sum(len(item[2]) for item in flows)
    matrix = np.zeros((count, count))
    starts = np.cumsum([0] + [len(item[2]) for item in flows])
    compact = []
    for _, bars, net_flows, _ in flows:
        compact.append(merged(bars, np.array([flow.current for flow in net_flows])))
    for a in range(len(flows)):
        bars_a, currents_a = compact[a]
        for b in range(a, len(flows)):
            bars_b, currents_b = compact[b]
            if a == b and flows[a][0].mutual_only:
                block = np.full((len(currents_a), len(currents_a)), np.nan)
            else:
                block = projected(bars_a, currents_a, bars_b, currents_b)
            matrix[starts[a]:starts[a + 1], starts[b]:starts[b + 1]] = block
            matrix[starts[b]:starts[b + 1], starts[a]:starts[a + 1]] = block.T
    return flows, matrix
